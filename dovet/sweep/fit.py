# ----------------------------------------------------------------------------
# fit.py
# Delay fits in T and V and the order of each
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dovet.characterise.arcs import timing_arc_name
from dovet.errors import CharacterisationError, DovetError
from dovet.kits.base import library_units
from dovet.liberty_reader import LibertyError, read_liberty, table_values
from dovet.characterise.points import Point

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
    order:        int
    coefficients: np.ndarray # (order + 1, *entry shape)
    values:       np.ndarray # (points, *entry shape), the data fitted
    fitted:       np.ndarray # the fit at the same points

    def predict(self, value: float) -> np.ndarray:
        powers = np.array([value ** power for power in range(self.order, -1, -1)])
        return np.tensordot(powers, self.coefficients, axes=1)

    @property
    def residuals(self) -> np.ndarray:
        return self.fitted - self.values

    @property
    def relative(self) -> np.ndarray:
        return self.residuals / np.abs(self.values)


def line_data(line, values: dict) -> np.ndarray:
    """Values of every point of a line stacked in line order, refusing a gap or a value that is no number."""
    missing = [point.name for point in line.points if point not in values]
    if missing:
        raise FitError(f"{line.label()}: no data at {', '.join(missing)}")
    data = np.stack([np.asarray(values[point], dtype=float) for point in line.points])
    if not np.all(np.isfinite(data)):
        raise FitError(f"{line.label()}: data that is not a number")
    return data


def solve(abscissa: np.ndarray, flat: np.ndarray, order: int, where: str) -> np.ndarray:
    """Least squares of every column of `flat` by a polynomial of `order`, highest power first.

    The columns of the Vandermonde matrix span six decades for a cubic in T,
    so they are scaled to unit norm for the solve and the scale is taken off
    the coefficients afterwards.
    """
    matrix = np.vander(abscissa, order + 1)
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0.0] = 1.0
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, flat, rcond=None)
    if rank < order + 1:
        raise FitError(f"{where}: the points do not determine a fit of order {order}")
    return coefficients / scale[:, np.newaxis]


def fit_line(line, values: dict, order: int | None = None) -> LineFit:
    """Polynomial in T or V of every entry; without `order`, the paper's form of the line.

    The paper's forms are D(T) = alpha0 T + alpha1 on a T line and
    D(V) = beta0 V^2 + beta1 V + beta2 on a V line.
    """
    order = line.degree if order is None else order
    data = line_data(line, values)
    if len(line.points) < order + 2:
        raise FitError(f"{line.label()}: {len(line.points)} points for a fit of order {order}")
    shape = data.shape[1:]
    abscissa = np.array([line.value(point) for point in line.points], dtype=float)
    flat = data.reshape(len(line.points), -1)
    coefficients = solve(abscissa, flat, order, line.label())
    fitted = (np.vander(abscissa, order + 1) @ coefficients).reshape(data.shape)
    return LineFit(line, order, coefficients.reshape((order + 1,) + shape), data, fitted)


# ----------------------------------------------------------------------------
# Order of a line's fit
# ----------------------------------------------------------------------------

ORDER_HIGHEST = 3
HALF_RELATIVE = 0.025       # leave-one-out limit: half the held-out bound of 5 % or 2 ps
HALF_ABSOLUTE = 1e-12


def points_needed(order: int) -> int:
    """Points a line needs so that a fit of `order` still has one to spare with a point left out."""
    return order + 3


@dataclass
class LeftOut:
    """Worst leave-one-out error of one order, as a multiple of half the bound."""
    order:     int
    ratio:     float
    error:     float             # predicted - simulated, seconds
    simulated: float
    value:     float             # T or V of the point left out


@dataclass
class OrderChoice:
    """The order a line's fit takes, and the leave-one-out figure of every order tried."""
    order:  int
    passed: bool                 # False when no order was within half the bound
    tried:  list                 # LeftOut, lowest order first

    def worst(self, order: int) -> LeftOut:
        return next(item for item in self.tried if item.order == order)


def leave_one_out(abscissa: np.ndarray, flat: np.ndarray, order: int, where: str) -> LeftOut:
    """Worst error at each interior point of a fit made without it, over every column.

    End points are fitted and never left out: predicting one of them is an
    extrapolation, which the held-out points of a line never ask for.
    """
    worst = None
    for number in range(1, len(abscissa) - 1):
        kept = np.arange(len(abscissa)) != number
        coefficients = solve(abscissa[kept], flat[kept], order, where)
        powers = np.array([abscissa[number] ** power for power in range(order, -1, -1)])
        predicted = powers @ coefficients
        simulated = flat[number]
        ratios = np.abs(predicted - simulated) / np.maximum(HALF_RELATIVE * np.abs(simulated), HALF_ABSOLUTE)
        column = int(np.argmax(ratios))
        if worst is None or ratios[column] > worst.ratio:
            worst = LeftOut(order, float(ratios[column]), float(predicted[column] - simulated[column]),
                            float(simulated[column]), float(abscissa[number]))
    return worst


def choose_order(line, tables: list) -> OrderChoice:
    """Lowest order from the paper's form up to the third whose leave-one-out error is within half the bound.

    `tables` holds one array per delay table, each shaped (points, *entries)
    in line order; every entry of every table must pass. When no order
    passes, the third is taken and the held-out gate decides.
    """
    if not tables:
        raise FitError(f"{line.label()}: no table to choose an order from")
    flat = np.concatenate([np.asarray(table, dtype=float).reshape(len(line.points), -1) for table in tables],
                          axis=1)
    if not np.all(np.isfinite(flat)):
        raise FitError(f"{line.label()}: data that is not a number")
    needed = points_needed(ORDER_HIGHEST)
    if len(line.points) < needed:
        raise FitError(f"{line.label()}: {len(line.points)} points, and an order up to {ORDER_HIGHEST} "
                       f"needs {needed}")
    abscissa = np.array([line.value(point) for point in line.points], dtype=float)
    if np.any(np.diff(abscissa) <= 0.0):
        raise FitError(f"{line.label()}: the points do not rise along the line")
    tried = []
    for order in range(line.degree, ORDER_HIGHEST + 1):
        found = leave_one_out(abscissa, flat, order, line.label())
        tried.append(found)
        if found.ratio <= 1.0:
            return OrderChoice(order, True, tried)
    return OrderChoice(ORDER_HIGHEST, False, tried)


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
                try:
                    arc = timing_arc_name(related, pin.name, timing.attributes.get("timing_sense", "").strip('"'),
                                          timing.attributes.get("when", "").strip('"'),
                                          timing.attributes.get("timing_type", "combinational").strip('"'))
                except CharacterisationError as error:
                    raise FitError(f"{source}: {cell.name}: {error}") from None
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


def read_sweep(paths: list, left_out=frozenset()) -> dict:
    """Every delay table of a sweep's libraries, refusing one whose index differs.

    The arcs of `left_out` (cell, arc), each left out of some point's library
    by the judgement of its cell centres, are taken from none of them.
    """
    series: dict = {}
    first_seen: dict = {}
    points: dict = {}
    for path in paths:
        point, tables = read_library(path)
        if point in points:
            raise FitError(f"{path}: point {point.name} is also {points[point]}")
        points[point] = path
        for cell, arc, name, slews, loads, values in tables:
            if (cell, arc) in left_out:
                continue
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
