# ----------------------------------------------------------------------------
# fit.py
# Delay fits linear in T and quadratic in V
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dovet.errors import DovetError
from dovet.kits.base import library_units
from dovet.liberty_reader import LibertyError, read_liberty, table_values
from dovet.points import Point

DELAY_TABLES = ("cell_rise", "cell_fall")


class FitError(DovetError):
    """A sweep cannot be fitted as given."""


@dataclass
class Series:
    """One delay table of one arc over the points of a sweep, in seconds and farads."""
    cell:   str
    arc:    str
    table:  str
    slews:  np.ndarray
    loads:  np.ndarray
    values: dict             # Point: array shaped (slews, loads)

    @property
    def key(self) -> tuple:
        return (self.cell, self.arc, self.table)


@dataclass
class LineFit:
    """Least-squares coefficients of every entry on one line, highest power first."""
    line:         object     # grid.Line
    coefficients: np.ndarray # (degree + 1, *entry shape)
    values:       np.ndarray # (points, *entry shape), the data fitted
    fitted:       np.ndarray # the fit at the same points

    def predict(self, value: float) -> np.ndarray:
        powers = np.array([value ** power for power in range(self.line.degree, -1, -1)])
        return np.tensordot(powers, self.coefficients, axes=1)

    @property
    def residuals(self) -> np.ndarray:
        return self.fitted - self.values

    @property
    def relative(self) -> np.ndarray:
        return self.residuals / np.abs(self.values)


def fit_line(line, values: dict) -> LineFit:
    """D(T) = alpha0 T + alpha1 on a T line, D(V) = beta0 V^2 + beta1 V + beta2 on a V line."""
    missing = [point.name for point in line.points if point not in values]
    if missing:
        raise FitError(f"{line.label()}: no data at {', '.join(missing)}")
    if len(line.points) < line.degree + 2:
        raise FitError(f"{line.label()}: {len(line.points)} points for a fit of degree {line.degree}")
    data = np.stack([np.asarray(values[point], dtype=float) for point in line.points])
    if not np.all(np.isfinite(data)):
        raise FitError(f"{line.label()}: data that is not a number")
    shape = data.shape[1:]
    abscissa = np.array([line.value(point) for point in line.points], dtype=float)
    matrix = np.vander(abscissa, line.degree + 1)
    flat = data.reshape(len(line.points), -1)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, flat, rcond=None)
    if rank < line.degree + 1:
        raise FitError(f"{line.label()}: the points do not determine a fit of degree {line.degree}")
    fitted = (matrix @ coefficients).reshape(data.shape)
    return LineFit(line, coefficients.reshape((line.degree + 1,) + shape), data, fitted)


# ----------------------------------------------------------------------------
# Libraries of a sweep
# ----------------------------------------------------------------------------

def _attribute(group, name: str, source: str) -> str:
    if name not in group.attributes:
        raise FitError(f"{source}: library has no {name}")
    return group.attributes[name]


def library_point(library, source: str) -> Point:
    """The operating point of a written library, from its name and nominal conditions."""
    name = library.name
    parts = name.split("_")
    if len(parts) < 5 or parts[0] != "dovet":
        raise FitError(f"{source}: library '{name}' is not named dovet_KIT_PROCESS_TEMP_VOLTAGE")
    try:
        temperature = float(_attribute(library, "nom_temperature", source))
        vdd = float(_attribute(library, "nom_voltage", source))
    except ValueError as error:
        raise FitError(f"{source}: {error}") from None
    point = Point(parts[2], temperature, vdd)
    if name != f"dovet_{parts[1]}_{point.name}":
        raise FitError(f"{source}: library '{name}' holds the point {point.name}")
    return point


def read_library(path: Path) -> tuple[Point, list]:
    """Delay tables of every arc in one written library, in SI units."""
    source = str(path)
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise FitError(str(error)) from None
    point = library_point(library, source)
    time_unit, capacitance_unit = library_units(library, source)
    templates = {group.name: group for group in library.find("lu_table_template")}
    tables = []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                related = timing.attributes.get("related_pin", "").strip('"')
                arc = f"{related} to {pin.name}"
                for name in DELAY_TABLES:
                    for group in timing.find(name):
                        try:
                            slews, loads, values = table_values(group, templates.get(group.name))
                        except LibertyError as error:
                            raise FitError(str(error)) from None
                        if loads is None:
                            raise FitError(f"{source}: {cell.name} {arc} {name} is not a two-axis table")
                        tables.append((cell.name, arc, name, slews * time_unit, loads * capacitance_unit,
                                       values * time_unit))
    if not tables:
        raise FitError(f"{source}: no delay table")
    return point, tables


def read_sweep(paths: list) -> dict:
    """Every delay table of a sweep's libraries, refusing one whose index differs."""
    series: dict = {}
    first_seen: dict = {}
    points: dict = {}
    for path in paths:
        point, tables = read_library(path)
        if point in points:
            raise FitError(f"{path}: point {point.name} is also {points[point]}")
        points[point] = path
        for cell, arc, name, slews, loads, values in tables:
            key = (cell, arc, name)
            if key not in series:
                series[key] = Series(cell, arc, name, slews, loads, {})
                first_seen[key] = path
            known = series[key]
            if (known.slews.shape != slews.shape or known.loads.shape != loads.shape
                    or not np.array_equal(known.slews, slews) or not np.array_equal(known.loads, loads)):
                raise FitError(f"{path}: {cell} {arc} {name} has another index than in {first_seen[key]}; "
                               "a sweep keeps one index for every arc")
            if point in known.values:
                raise FitError(f"{path}: {cell} {arc} {name} is given twice")
            known.values[point] = values
    for key, known in series.items():
        absent = [str(path) for point, path in points.items() if point not in known.values]
        if absent:
            raise FitError(f"{key[0]} {key[1]} {key[2]} is missing from {', '.join(absent)}")
    return series
