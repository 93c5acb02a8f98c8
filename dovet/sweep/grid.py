# ----------------------------------------------------------------------------
# grid.py
# Sweep lines, held-out points and the CI sample
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from dovet.errors import ConfigError
from dovet.sweep.fit import ORDER_HIGHEST, points_needed
from dovet.characterise.points import Point

STEPS        = ("default", "paper")
TOLERANCE    = 1e-9         # values closer than this are one value
LEAST_POINTS = points_needed(ORDER_HIGHEST)


def rounded(value: float) -> float:
    return round(value, 9)


@dataclass(frozen=True)
class LineSettings:
    """One line of a sweep as a configuration gives it."""
    name:       str
    variable:   str          # "temperature" or "vdd"
    fixed:      float | None # the other variable; None takes the header's nom_voltage
    first:      float
    last:       float
    step:       float
    paper_step: float
    held_out:   tuple


@dataclass(frozen=True)
class SampleSettings:
    """Sweep libraries that are committed: their points, cells and folder."""
    points: tuple            # point names, each a point of the default sweep
    cells:  tuple            # cell names
    output: str


@dataclass(frozen=True)
class SweepSettings:
    section:      str
    reference:    float      # temperature of the V line
    lines:        tuple      # LineSettings
    extrapolated: tuple      # temperatures run at the nominal supply
    samples:      SampleSettings | None = None


@dataclass(frozen=True)
class Line:
    """Points of one line: those a fit takes, and those it never sees."""
    name:     str
    variable: str
    fixed:    float
    points:   tuple          # Point
    held_out: tuple          # Point

    @property
    def degree(self) -> int:
        """Order of the paper's form: linear in T, quadratic in V."""
        return 1 if self.variable == "temperature" else 2

    def value(self, point: Point) -> float:
        return point.temperature if self.variable == "temperature" else point.vdd

    def label(self) -> str:
        if self.variable == "temperature":
            return f"T line at {self.fixed:g} V"
        return f"V line at {self.fixed:g} C"


@dataclass(frozen=True)
class Grid:
    lines:        tuple      # Line
    extrapolated: tuple      # Point

    @property
    def points(self) -> tuple:
        """Every point a library is written for, once each."""
        found = {point for line in self.lines for point in line.points} | set(self.extrapolated)
        return tuple(sorted(found))

    @property
    def held_out(self) -> tuple:
        return tuple(sorted({point for line in self.lines for point in line.held_out}))


# ----------------------------------------------------------------------------
# Line values
# ----------------------------------------------------------------------------

def line_values(first: float, last: float, step: float, where: str) -> list[float]:
    if step <= 0.0 or last <= first:
        raise ConfigError(f"{where}: needs first < last and a positive step")
    count = (last - first) / step
    intervals = round(count)
    if abs(count - intervals) > 1e-6 * max(1.0, count):
        raise ConfigError(f"{where}: {first:g} to {last:g} is not a whole number of {step:g} steps")
    return [rounded(first + number * step) for number in range(intervals + 1)]


def sample(values: list[float], every: int, least: int = LEAST_POINTS) -> list[float]:
    """Every n-th value from the first, and the last, so that both end intervals stay covered.

    n drops below `every` until the line keeps `least` points, so that every
    order up to the third can still be chosen on a short line.
    """
    for step in range(every, 0, -1):
        chosen = values[::step]
        if chosen[-1] != values[-1]:
            chosen.append(values[-1])
        if len(chosen) >= least:
            break
    return chosen


def sample_held_out(values: list[float]) -> tuple:
    """Midpoints of the first, the middle and the last interval of a sampled line."""
    intervals = list(zip(values, values[1:]))
    if len(intervals) < 3:
        raise ConfigError(f"a sampled line of {len(values)} points has no three intervals to hold out")
    chosen = (intervals[0], intervals[len(intervals) // 2], intervals[-1])
    return tuple(rounded(0.5 * (low + high)) for low, high in chosen)


def check_held_out(values: list[float], held_out: tuple, where: str) -> None:
    for value in held_out:
        if not values[0] < value < values[-1]:
            raise ConfigError(f"{where}: held-out value {value:g} lies outside {values[0]:g} to {values[-1]:g}")
        if any(abs(value - other) <= TOLERANCE for other in values):
            raise ConfigError(f"{where}: held-out value {value:g} is a point of the line")


def build(settings: SweepSettings, nominal_vdd: float, steps: str = "default", every: int = 1) -> Grid:
    """Points of every line at the chosen steps, or every n-th of them for the CI sample.

    The CI sample holds out the midpoints of the first, the middle and the
    last of its own intervals instead of the configured held-out values.
    """
    if steps not in STEPS:
        raise ConfigError(f"steps must be one of {', '.join(STEPS)}, not '{steps}'")
    if every < 1:
        raise ConfigError(f"every must be at least 1, not {every}")
    lines = []
    for line in settings.lines:
        where = f"sweep line {line.name}"
        step = line.paper_step if steps == "paper" else line.step
        values = line_values(line.first, line.last, step, where)
        check_held_out(values, line.held_out, where)
        held_out = line.held_out
        if every > 1:
            # the sample's own intervals are wider, so it holds out their midpoints
            values = sample(values, every)
            held_out = sample_held_out(values)
        if line.variable == "temperature":
            fixed = nominal_vdd if line.fixed is None else line.fixed
            points = tuple(Point(settings.section, value, fixed) for value in values)
            held = tuple(Point(settings.section, value, fixed) for value in held_out)
        else:
            fixed = settings.reference
            points = tuple(Point(settings.section, fixed, value) for value in values)
            held = tuple(Point(settings.section, fixed, value) for value in held_out)
        if len(points) < LEAST_POINTS:
            raise ConfigError(f"{where}: {len(points)} points, and choosing an order up to {ORDER_HIGHEST} "
                              f"needs {LEAST_POINTS}")
        lines.append(Line(line.name, line.variable, fixed, points, held))
    extrapolated = tuple(Point(settings.section, temperature, nominal_vdd) for temperature in settings.extrapolated)
    for point in extrapolated:
        if not point.extrapolated:
            raise ConfigError(f"extrapolated point {point.temperature:g} C lies inside the model range")
    return Grid(tuple(lines), extrapolated)


def sample_points(settings: SweepSettings, nominal_vdd: float) -> tuple:
    """Points of the committed samples, each a point of the default sweep."""
    if settings.samples is None:
        return ()
    points = {point.name: point for point in build(settings, nominal_vdd).points}
    unknown = [name for name in settings.samples.points if name not in points]
    if unknown:
        raise ConfigError(f"[sweep.samples] names {unknown}, which are no points of the default sweep")
    return tuple(points[name] for name in settings.samples.points)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

LINE_KEYS = {"variable", "vdd", "first", "last", "step", "paper_step", "held_out"}
SWEEP_KEYS = {"section", "reference_temperature", "extrapolated", "line", "samples"}
SAMPLE_KEYS = {"points", "cells", "output"}


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _names(table: dict, key: str, where: str) -> tuple:
    value = table.get(key)
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise ConfigError(f"{where}: '{key}' must be a list of names, not {value!r}")
    if len(set(value)) != len(value):
        raise ConfigError(f"{where}: '{key}' names one twice")
    return tuple(value)


def parse_samples(table, source: str) -> SampleSettings:
    where = f"{source}: [sweep.samples]"
    if not isinstance(table, dict):
        raise ConfigError(f"{where} must be a table")
    unknown = set(table) - SAMPLE_KEYS
    missing = SAMPLE_KEYS - set(table)
    if unknown or missing:
        raise ConfigError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    if not isinstance(table["output"], str) or not table["output"]:
        raise ConfigError(f"{where}: 'output' must be a folder name")
    return SampleSettings(_names(table, "points", where), _names(table, "cells", where), table["output"])


def parse(table: dict, source: str) -> SweepSettings:
    unknown = set(table) - SWEEP_KEYS
    if unknown:
        raise ConfigError(f"{source}: unknown keys in [sweep]: {sorted(unknown)}")
    section = table.get("section")
    if not isinstance(section, str):
        raise ConfigError(f"{source}: [sweep] needs a model 'section'")
    reference = _number(table, "reference_temperature", f"{source}: [sweep]")
    extrapolated = table.get("extrapolated", [])
    if not isinstance(extrapolated, list):
        raise ConfigError(f"{source}: [sweep] 'extrapolated' must be a list of temperatures")
    extrapolated = tuple(_number({"value": value}, "value", f"{source}: [sweep] extrapolated")
                         for value in extrapolated)
    lines = []
    for number, line in enumerate(table.get("line", []), start=1):
        where = f"{source}: [[sweep.line]] {number}"
        if not isinstance(line.get("name"), str):
            raise ConfigError(f"{where} needs a 'name'")
        unknown = set(line) - LINE_KEYS - {"name"}
        if unknown:
            raise ConfigError(f"{where} has unknown keys {sorted(unknown)}")
        variable = line.get("variable")
        if variable not in ("temperature", "vdd"):
            raise ConfigError(f"{where}: 'variable' must be temperature or vdd, not {variable!r}")
        fixed = _number(line, "vdd", where) if "vdd" in line else None
        if variable == "vdd" and fixed is not None:
            raise ConfigError(f"{where}: a V line runs at the reference temperature and takes no 'vdd'")
        held_out = line.get("held_out", [])
        if not isinstance(held_out, list) or len(held_out) != 3:
            raise ConfigError(f"{where}: 'held_out' must list three values (first, a middle and the last interval)")
        lines.append(LineSettings(
            name=line["name"], variable=variable, fixed=fixed,
            first=_number(line, "first", where), last=_number(line, "last", where),
            step=_number(line, "step", where), paper_step=_number(line, "paper_step", where),
            held_out=tuple(_number({"value": value}, "value", where) for value in held_out)))
    if not lines:
        raise ConfigError(f"{source}: [sweep] has no [[sweep.line]]")
    if len({line.name for line in lines}) != len(lines):
        raise ConfigError(f"{source}: two sweep lines share a name")
    samples = parse_samples(table["samples"], source) if "samples" in table else None
    return SweepSettings(section, reference, tuple(lines), extrapolated, samples)
