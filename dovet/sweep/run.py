# ----------------------------------------------------------------------------
# run.py
# T and V sweep, line fits and the held-out gate
# ----------------------------------------------------------------------------

import dataclasses
import logging
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dovet.sweep import grid as grid_module
from dovet.characterise.arcs import EDGES, SUFFIXES, arc_name, name_parts
from dovet.errors import ConfigError, DovetError
from dovet.sweep.fit import DELAY_TABLES, Series, choose_order, fit_line, line_data, read_sweep
from dovet.characterise.flipflop import FlopFlow
from dovet.characterise.states import slowest

log = logging.getLogger("dovet")

ARC_RELATIVE = 0.05         # held-out bound: 5 % or 2 ps, whichever is larger
ARC_ABSOLUTE = 2e-12
CI_EVERY     = 4


class GateError(DovetError):
    """The held-out gate cannot be judged."""


def bound(direct: float) -> float:
    return max(ARC_RELATIVE * abs(direct), ARC_ABSOLUTE)


def table_edge(table: str) -> str:
    return table.split("_")[1]


# ----------------------------------------------------------------------------
# Direct values at the five entries
# ----------------------------------------------------------------------------

@dataclass
class Direct:
    """Delays at the five entries of every arc, the largest over the states run at each."""
    entries: dict = field(default_factory=dict)     # (cell, arc): [(slew, load)] x 5
    values:  dict = field(default_factory=dict)     # (cell, arc, table, point): array of 5
    states:  dict = field(default_factory=dict)     # (cell, arc, point): states run, by entry


def slowest_values(runs, point, arc, entries, states_of) -> dict:
    """Largest delay per output edge at each entry over the states that `states_of` gives.

    Only the states that serve an output edge count for it: a state of an
    enable or disable arc runs one input edge and moves its output one way.
    """
    values = {}
    for table in DELAY_TABLES:
        edge = table_edge(table)
        serving = set(runs.serving_states(arc, edge))
        values[table] = np.array([max(runs.edge_result(point, arc, state, slew, load, edge)["delay"]
                                      for state in states_of(slew, load) if state in serving)
                                  for slew, load in entries])
    return values


def held_out_runs(flow, points, direct: Direct) -> None:
    """Every side state at the five entries of every arc at the held-out points."""
    runs = flow.state_runs
    left_out = {name for name, _ in flow.missed}
    arcs = [arc for arc in flow.arcs if arc.name not in left_out]
    every = {arc: flow.index.five_entries(arc) for arc in arcs}
    runs.simulate([(point, arc, state, slew, load) for point in points for arc in arcs
                   for state in range(len(arc.states)) for slew, load in every[arc]])
    for arc in arcs:
        direct.entries[(flow.cell.name, arc.name)] = every[arc]
        for point in points:
            values = slowest_values(runs, point, arc, every[arc], lambda slew, load: range(len(arc.states)))
            for table, array in values.items():
                direct.values[(flow.cell.name, arc.name, table, point)] = array


# ----------------------------------------------------------------------------
# CI sample: the five entries only, the states slowest at 25 C at every point
# ----------------------------------------------------------------------------

def sample_runs(flow, grid, direct: Direct) -> None:
    """Index set-up at the nominal point, then the five entries of every arc at every point.

    Arcs that the committed index leaves out are not run. At the nominal
    point every state is run. The fit points and the held-out points run the
    states slowest at the nominal point for either output edge, so that the
    fit and its judge see the same states.
    """
    runs = flow.state_runs
    index = flow.index
    if flow.stored is None:
        index.find_max_load()
    else:
        index.use_capacitance(flow.stored)
    index.set_axes()
    nominal = flow.nominal
    left_out = {name for name, _ in flow.missed}
    arcs = [arc for arc in flow.arcs if arc.name not in left_out]
    points = sorted({point for line in grid.lines for point in line.points} | set(grid.held_out))
    for arc in arcs:
        entries = index.five_entries(arc)
        direct.entries[(flow.cell.name, arc.name)] = entries

    # A flip-flop's data settles one window before the measured clock edge, and
    # the first guess of the window lay inside dfxtp_1's setup time at 1.20 V
    # (clock-to-Q 44 % long at -25 C), so its points take their windows from
    # their own slopes, as the libraries do.
    if isinstance(flow, FlopFlow):
        flow.set_slopes(sorted(set(points) | {nominal}))
    runs.simulate([(nominal, arc, state, slew, load) for arc in arcs for state in range(len(arc.states))
                   for slew, load in direct.entries[(flow.cell.name, arc.name)]])
    chosen = {}
    for arc in arcs:
        for slew, load in direct.entries[(flow.cell.name, arc.name)]:
            states = set()
            for edge in EDGES:
                delays = runs.delays_at(nominal, arc, slew, load, edge)
                states.add(slowest(delays))
            chosen[(arc, slew, load)] = tuple(sorted(states))
    runs.simulate([(point, arc, state, slew, load) for point in points for arc in arcs
                   for slew, load in direct.entries[(flow.cell.name, arc.name)]
                   for state in chosen[(arc, slew, load)]])
    for arc in arcs:
        entries = direct.entries[(flow.cell.name, arc.name)]
        for point in points:
            values = slowest_values(runs, point, arc, entries, lambda slew, load: chosen[(arc, slew, load)])
            for table, array in values.items():
                direct.values[(flow.cell.name, arc.name, table, point)] = array
            direct.states[(flow.cell.name, arc.name, point)] = [chosen[(arc, *entry)] for entry in entries]


def sample_series(direct: Direct, fit_points) -> dict:
    """Series of the five entries (one row of five) from the CI sample's runs."""
    series = {}
    for (cell, arc), entries in direct.entries.items():
        for table in DELAY_TABLES:
            values = {point: direct.values[(cell, arc, table, point)][np.newaxis, :] for point in fit_points}
            series[(cell, arc, table)] = Series(cell, arc, table, np.array([slew for slew, _ in entries]),
                                                np.array([load for _, load in entries]), values)
    return series


# ----------------------------------------------------------------------------
# Fits and the gate
# ----------------------------------------------------------------------------

def entry_positions(series: Series, entries, sampled: bool) -> list[tuple]:
    """Table positions of the five entries: (0, k) in a CI sample, (row, column) in a library."""
    if sampled:
        return [(0, number) for number in range(len(entries))]
    positions = []
    for slew, load in entries:
        rows = np.flatnonzero(np.isclose(series.slews, slew, rtol=1e-6, atol=0.0))
        columns = np.flatnonzero(np.isclose(series.loads, load, rtol=1e-6, atol=0.0))
        if len(rows) != 1 or len(columns) != 1:
            raise GateError(f"{series.cell} {series.arc} {series.table}: entry ({slew:.4g} s, {load:.4g} F) "
                            "is not on the library's index")
        positions.append((int(rows[0]), int(columns[0])))
    return positions


@dataclass
class HeldOut:
    """Worst held-out error of one arc's fit on one line."""
    cell:      str
    arc:       str
    ratio:     float             # multiple of the bound
    error:     float             # predicted - direct, seconds
    direct:    float
    predicted: float
    table:     str
    point:     str
    line:      str               # label of the line
    entry:     tuple
    name:      str = ""          # name of the line

    @property
    def key(self) -> tuple:
        return (self.cell, self.arc, self.name)

    @property
    def percent(self) -> float:
        return 100.0 * self.error / abs(self.direct)

    def text(self) -> str:
        return (f"{self.percent:+.2f} % ({self.error * 1e12:+.3g} ps) in {self.table} at {self.point} "
                f"({self.line}), slew {self.entry[0] * 1e12:.4g} ps, load {self.entry[1] * 1e15:.4g} fF, "
                f"{self.ratio:.2f} of the bound")


@dataclass
class Fits:
    """Line fits of every delay table: the chosen order, and the paper's form as a study."""
    chosen: dict                 # ((cell, arc, table), line): LineFit
    paper:  dict                 # the same keys
    orders: dict                 # (cell, arc, line): OrderChoice


def fit_all(series: dict, lines) -> Fits:
    """Both forms of every (cell, arc, table) on every line, one order per arc and line."""
    chosen, paper, orders = {}, {}, {}
    arcs = sorted({(cell, arc) for cell, arc, _ in series})
    for cell, arc in arcs:
        keys = [key for key in ((cell, arc, table) for table in DELAY_TABLES) if key in series]
        for line in lines:
            choice = choose_order(line, [line_data(line, series[key].values) for key in keys])
            orders[(cell, arc, line.name)] = choice
            for key in keys:
                chosen[(key, line.name)] = fit_line(line, series[key].values, choice.order)
                paper[(key, line.name)] = (chosen[(key, line.name)] if choice.order == line.degree
                                           else fit_line(line, series[key].values))
    return Fits(chosen, paper, orders)


def judge(series: dict, fits: dict, direct: Direct, lines, sampled: bool) -> dict:
    """Worst held-out error of every arc on every line against the direct runs."""
    worst: dict = {}
    for key, item in series.items():
        cell, arc, table = key
        entries = direct.entries.get((cell, arc))
        if entries is None:
            raise GateError(f"{cell} {arc}: no direct runs at the held-out points")
        positions = entry_positions(item, entries, sampled)
        for line in lines:
            fit = fits[(key, line.name)]
            for point in line.held_out:
                measured = direct.values.get((cell, arc, table, point))
                if measured is None:
                    raise GateError(f"{cell} {arc} {table}: no direct run at {point.name}")
                predicted = fit.predict(line.value(point))
                for number, (row, column) in enumerate(positions):
                    value, guess = float(measured[number]), float(predicted[row, column])
                    if not (np.isfinite(value) and np.isfinite(guess)):
                        raise GateError(f"{cell} {arc} {table} at {point.name}: a value that is not a number")
                    error = guess - value
                    ratio = abs(error) / bound(value)
                    found = HeldOut(cell, arc, ratio, error, value, guess, table, point.name, line.label(),
                                    entries[number], line.name)
                    if found.key not in worst or ratio > worst[found.key].ratio:
                        worst[found.key] = found
    return worst


@dataclass
class Listed:
    """A fit on the exclusion list with the figure its row gives and the one measured now."""
    key:      tuple              # (cell, arc, line)
    row:      float | None       # multiple of the bound on the row, for this kind of run
    measured: HeldOut


@dataclass
class Verdict:
    judged:   list               # HeldOut of the fits in the fitted model
    excluded: list               # HeldOut of the fits on the exclusion list
    failures: list               # messages
    passed:   bool
    notes:    list = field(default_factory=list)
    listed:   list = field(default_factory=list)     # Listed
    absent:   list = field(default_factory=list)     # (cell, arc, line) left out of the libraries, with a row
    expected: int = 0                                # fits the bench holds, arc and line


ROW_AGREEMENT = 0.10        # a row's figure within 10 % of the measured one
ROW_FIGURE    = re.compile(r"(\d+(?:\.\d+)?) times the bound[^()]*\((dovet sweep[^)]*)\)")


def run_kind(sampled: bool) -> str:
    return "CI sample" if sampled else "sweep"


def row_figures(reason: str) -> dict:
    """Multiples of the bound that a fit row gives, by kind of run, each followed by its run in brackets."""
    figures = {}
    for value, command in ROW_FIGURE.findall(reason):
        kind = run_kind("--ci-sample" in command.split())
        if kind in figures:
            raise GateError(f"a fit row gives two figures of the {kind}: {reason}")
        figures[kind] = float(value)
    return figures


def gate(worst: dict, expected: list, exclusions: dict, sampled: bool, index_left_out=frozenset(),
         arc_rows=frozenset(), point_left_out=None, arc_point_rows=frozenset()) -> Verdict:
    """The held-out gate over every fit that the fitted model contains.

    A fit is one arc on one line. `expected` lists (cell, arc, line) of every
    arc the bench holds on every line, and `exclusions` maps (cell, arc, line)
    to the reason on the committed list. A fit not excluded fails the gate
    when it misses or is absent, unless the bench's index leaves its arc out
    of the libraries (`index_left_out`) and a row of `arc_rows` lists it. A
    row of an arc that the index keeps fails too. Every line needs a fit judged.
    An excluded fit is measured all the same, and its row must give that
    figure for this kind of run within 10 %; one that passes is noted, since
    the CI sample and the full sweep read one list. An arc that the judgement
    of cell centres leaves out of some point's library (`point_left_out`,
    (cell, arc): point names) has no fit on any line, and needs a row of
    `arc_point_rows` (cell, arc, point) for each of those points.
    """
    point_left_out = dict(point_left_out or {})
    failures, notes, listed, absent = [], [], [], []
    judged, excluded = [], []
    kind = run_kind(sampled)
    for key in expected:
        cell, arc, line = key
        found = worst.get(key)
        if found is None and (cell, arc) in point_left_out:
            unlisted = [point_arc_key(cell, arc, point) for point in sorted(point_left_out[(cell, arc)])
                        if (cell, arc, point) not in arc_point_rows]
            if unlisted:
                failures.append(f"{cell} {arc} on {line}: left out of the libraries of {len(unlisted)} points by "
                                f"the judgement of its cell centres, and no row lists {', '.join(unlisted)}")
            else:
                absent.append(key)
            continue
        if found is None:
            if (cell, arc) in index_left_out and (cell, arc) in arc_rows:
                absent.append(key)
            elif (cell, arc) in index_left_out:
                failures.append(f"{cell} {arc} on {line}: left out of the libraries by the index, and no row "
                                f"{arc_key(cell, arc)} lists it")
            elif key not in exclusions:
                failures.append(f"{cell} {arc} on {line}: absent from the fits, although the index keeps it")
            else:
                failures.append(f"{cell} {arc} on {line}: listed as left out of the fitted model, but absent "
                                "from the fits, so its figure cannot be measured")
            continue
        if key in exclusions:
            excluded.append(found)
            figure = row_figures(exclusions[key]).get(kind)
            listed.append(Listed(key, figure, found))
            if figure is None:
                failures.append(f"{cell} {arc} on {line}: its row gives no multiple of the bound for the {kind}, "
                                f"measured {found.ratio:.2f}")
            elif abs(figure - found.ratio) > ROW_AGREEMENT * found.ratio:
                failures.append(f"{cell} {arc} on {line}: its row gives {figure:.2f} times the bound for the "
                                f"{kind}, measured {found.ratio:.2f}")
            if found.ratio <= 1.0:
                notes.append(f"{cell} {arc} on {line}: listed as left out of the fitted model, but within the "
                             f"bound in this run ({found.text()})")
            continue
        judged.append(found)
        if found.ratio > 1.0:
            failures.append(f"{cell} {arc} on {line}: held-out error {found.text()}")
    for key in exclusions:
        if key not in expected:
            failures.append(f"{key[0]} {key[1]} on {key[2]}: listed as left out, but the sweep holds no such fit")
    arcs = {(cell, arc) for cell, arc, _ in expected}
    for cell, arc in sorted(set(arc_rows) & arcs - set(index_left_out)):
        failures.append(f"row {arc_key(cell, arc)} lists an arc that the index keeps in the libraries")
    cells = {cell for cell, _ in arcs}
    for cell, arc in sorted(key for key in set(arc_rows) - arcs if key[0] in cells):
        failures.append(f"row {arc_key(cell, arc)} lists an arc that {cell} does not have")
    lines = list(dict.fromkeys(line for _, _, line in expected))
    for line in lines:
        if not any(found.name == line for found in judged):
            failures.append(f"no fit is left to judge on {line}")
    if not lines:
        failures.append("no fit is left to judge")
    return Verdict(judged, excluded, failures, not failures, notes, listed, absent, len(expected))


def key_arc(parts: list, key: str, form: str) -> str:
    """Arc name of the INPUT:OUTPUT or INPUT:OUTPUT:HALF part of a row key."""
    if len(parts) not in (2, 3) or not all(parts) or (len(parts) == 3 and parts[2] not in SUFFIXES):
        raise GateError(f"pending row {key}: {form}")
    return arc_name(*parts)


def exclusions_from(rows: dict) -> dict:
    """Fits left out of the fitted model: rows keyed fit:CELL:INPUT:OUTPUT[:HALF]:LINE."""
    found = {}
    form = "a left-out fit is keyed fit:CELL:INPUT:OUTPUT:LINE, with the half of a binate arc or the three-state " \
           "timing type after OUTPUT"
    for key, reason in rows.items():
        parts = key.split(":")
        if parts[0].lower() != "fit":
            continue
        if len(parts) < 5 or not parts[1] or not parts[-1]:
            raise GateError(f"pending row {key}: {form}")
        found[(parts[1], key_arc(parts[2:-1], key, form), parts[-1])] = reason
    return found


POINT_NAME = re.compile(r"^[A-Za-z0-9]+_n?[0-9]+(p[0-9]+)?C_[0-9]+v[0-9]+$")


def point_row(parts: list) -> bool:
    """Whether an arc row names one point's library: its last part is a point name."""
    return len(parts) >= 5 and bool(POINT_NAME.match(parts[-1]))


def left_out_arcs_from(rows: dict) -> frozenset:
    """Arcs left out of the libraries: rows keyed arc:CELL:INPUT:OUTPUT[:HALF].

    A row that ends in a point name leaves an arc or a setup or hold table out
    of that point's library alone, and is read by point_arcs_from.
    """
    found = set()
    form = "a left-out arc is keyed arc:CELL:INPUT:OUTPUT, with the half of a binate arc or the three-state timing " \
           "type after OUTPUT"
    for key in rows:
        parts = key.split(":")
        if parts[0].lower() != "arc" or point_row(parts):
            continue
        if len(parts) < 4 or not parts[1]:
            raise GateError(f"pending row {key}: {form}")
        found.add((parts[1], key_arc(parts[2:], key, form)))
    return frozenset(found)


def point_arcs_from(rows: dict) -> frozenset:
    """Arcs left out of one point's library: rows keyed arc:CELL:INPUT:OUTPUT[:HALF]:POINT, as (cell, arc,
    point). Rows of setup and hold tables (arc:CELL:CHECK:EDGE_constraint:POINT) are not arcs and are passed by."""
    found = set()
    form = "an arc left out at one point is keyed arc:CELL:INPUT:OUTPUT:POINT, with the half of a binate arc or " \
           "the three-state timing type after OUTPUT"
    for key in rows:
        parts = key.split(":")
        if parts[0].lower() != "arc" or not point_row(parts) or parts[3].endswith("_constraint"):
            continue
        if not parts[1]:
            raise GateError(f"pending row {key}: {form}")
        found.add((parts[1], key_arc(parts[2:-1], key, form), parts[-1]))
    return frozenset(found)


def rows_off_bench(exclusions: dict, arc_rows, cells, lines, arc_point_rows=frozenset()) -> None:
    """Rows of the committed list whose cell or line the configuration does not hold fail, each named."""
    stray = [exclusion_key(*key) for key in exclusions if key[0] not in cells or key[2] not in lines]
    stray += [arc_key(*key) for key in arc_rows if key[0] not in cells]
    stray += [point_arc_key(*key) for key in arc_point_rows if key[0] not in cells]
    if stray:
        raise GateError(f"pending rows {sorted(stray)} name a cell or line that the configuration does not hold")


def arc_key(cell: str, arc: str) -> str:
    return ":".join(["arc", cell, *filter(None, name_parts(arc))])


def point_arc_key(cell: str, arc: str, point: str) -> str:
    """Key of an arc left out of one point's library."""
    return f"{arc_key(cell, arc)}:{point}"


def exclusion_key(cell: str, arc: str, line: str) -> str:
    return ":".join(["fit", cell, *filter(None, name_parts(arc)), line])


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

@dataclass
class SweepOutcome:
    grid:        object
    steps:       str
    every:       int
    sampled:     bool
    libraries:   dict
    series:      dict
    fits:        Fits
    worst:       dict                # (cell, arc, line): HeldOut of the chosen order
    verdict:     Verdict
    simulations: int
    seconds:     float
    jobs:        int
    version:     str
    cache:       dict
    cells:       list
    runs:        dict                # cell: runs
    entries:     dict                # (cell, arc): the five entries
    missed:      list = field(default_factory=list)      # (cell, arc, error) left out of the libraries
    constraints_missed: list = field(default_factory=list)   # (cell, point, check, edge, error) left out
    missed_at_points: list = field(default_factory=list)     # (cell, point, arc, error) left out at one point
    corners:     tuple = ()          # bench corners that no line holds, characterised for the sign-off
    index_points: dict = field(default_factory=dict)     # cell: names of its fastest and slowest points
    paper_worst: dict = field(default_factory=dict)      # (cell, arc, line): HeldOut of the paper's form


def expected_fits(flows, lines) -> list:
    """(cell, arc, line) of every arc of the cells, on every line, those refinement left out included."""
    return [(flow.cell.name, arc.name, line.name) for flow in flows for arc in flow.arcs for line in lines]


def corners_off_lines(bench, grid) -> tuple:
    """Corners of the bench that no line of the sweep holds."""
    points = set(grid.points)
    return tuple(point for point in bench.points if point not in points)


def run(bench, jobs: int, steps: str = "default", sample: bool = False, progress=None,
        cache_path: Path | None = Path("build/cache/results.sqlite"), output: Path = Path("build/sweep/lib"),
        exclusions: dict | None = None, runs_root: Path = Path("build/runs"),
        arc_rows=frozenset(), arc_point_rows=frozenset(), listed=None) -> SweepOutcome:
    """The sweep of a bench: libraries at every point, fits per line and the held-out gate.

    The sweep takes the full run's cells too. With `sample`, the CI sample
    runs instead, on the bench's CI cells: every fourth point of each line and
    its last, the five entries of every arc only, and no library. An arc
    that `listed` ((cell, arc, point): reason) names at a point is left out
    of that point's library, and of every fit where the point lies on a line.
    """
    from dovet.characterise import bench as bench_module
    from dovet.listed import leave_out_listed
    from dovet.kits import get_kit

    if bench.sweep is None:
        raise ConfigError(f"{bench.source} has no [sweep]")
    start = time.monotonic()
    kit = get_kit(bench.kit, model_library=bench.library)
    every = CI_EVERY if sample else 1
    grid = grid_module.build(bench.sweep, kit.header.nom_voltage, steps, every)
    exclusions = dict(exclusions or {})
    for point in (grid.points if not sample else ()):
        if point.extrapolated:
            log.info("point %s is extrapolated: %g C lies outside the model range of -40 to 125 C",
                     point.name, point.temperature)
    direct = Direct()
    point_left_out: dict = {}
    listed_out: list = []

    if sample:
        outcome = _sample(bench, kit, grid, jobs, progress, cache_path, runs_root, direct)
        flows, libraries = outcome["flows"], {}
        series = sample_series(direct, sorted({point for line in grid.lines for point in line.points}))
    else:
        # included corners add up in the sweep's sign-off, so each corner of the
        # bench that no line holds gets its library too
        swept = dataclasses.replace(bench, points=grid.points + corners_off_lines(bench, grid),
                                    output=Path(output), cells=bench.all_cells, full_cells=())
        outcome = bench_module.characterise(swept, jobs, runs_root=runs_root, progress=progress,
                                            cache_path=cache_path, index_bench=bench,
                                            after=lambda flow: held_out_runs(flow, grid.held_out, direct))
        flows = outcome.flows
        listed_out = leave_out_listed(outcome, listed or {})
        libraries = {name: Path(path) for name, path in outcome.libraries.items()}
        for flow in flows:
            for point, name, _ in flow.point_missed:
                point_left_out.setdefault((flow.cell.name, name), set()).add(point)
        line_points = {point.name for point in grid.points}
        for cell, point, name, _ in listed_out:
            if point in line_points:
                point_left_out.setdefault((cell, name), set()).add(point)
        series = read_sweep([libraries[point.name] for point in grid.points], frozenset(point_left_out))
        outcome = {"flows": flows, "simulations": outcome.simulations, "version": outcome.version,
                   "cache": {"hits": outcome.cache_hits, "misses": outcome.cache_misses}, "jobs": outcome.jobs}

    fits = fit_all(series, grid.lines)
    worst = judge(series, fits.chosen, direct, grid.lines, sample)
    paper_worst = judge(series, fits.paper, direct, grid.lines, sample)
    index_left_out = frozenset((flow.cell.name, name) for flow in flows for name, _ in flow.missed)
    verdict = gate(worst, expected_fits(flows, grid.lines), exclusions, sample, index_left_out, arc_rows,
                   point_left_out, arc_point_rows)
    return SweepOutcome(grid=grid, steps=steps, every=every, sampled=sample, libraries=libraries, series=series,
                        fits=fits, worst=worst, verdict=verdict, simulations=outcome["simulations"],
                        seconds=time.monotonic() - start, jobs=outcome["jobs"], version=outcome["version"],
                        cache=outcome["cache"], cells=[flow.cell.name for flow in flows],
                        runs={flow.cell.name: flow.runs for flow in flows}, entries=direct.entries,
                        missed=[(flow.cell.name, name, text) for flow in flows for name, text in flow.missed],
                        missed_at_points=[] if sample else [(flow.cell.name, point, name, text) for flow in flows
                                                            for point, name, text in flow.point_missed]
                        + listed_out,
                        constraints_missed=[(flow.cell.name, *item) for flow in flows
                                            for item in getattr(flow, "constraint_missed", [])],
                        corners=() if sample else corners_off_lines(bench, grid),
                        index_points={} if sample else {flow.cell.name: [flow.fastest.name, flow.slowest.name]
                                                        for flow in flows},
                        paper_worst=paper_worst)


def _sample(bench, kit, grid, jobs, progress, cache_path, runs_root, direct) -> dict:
    from dovet.characterise.bench import committed_index, run_flows
    from dovet.characterise.flipflop import flow_type

    kit.check_files()
    stored, _ = committed_index(bench, kit)

    def make_flows(runner):
        flows = [flow_type(kit, cell)(kit, cell, [], bench.index, runner, bench.typical, bench.options,
                                      stored=stored[cell.name] if stored else None)
                 for cell in map(kit.cell, bench.cells)]
        for flow in flows:
            if flow.stored is not None:
                flow.take_verdicts()
        return flows

    flows, _, runner, cache = run_flows(kit, jobs, runs_root, progress, cache_path, make_flows,
                                        lambda flow: sample_runs(flow, grid, direct))
    return {"flows": flows, "simulations": runner.simulations, "version": runner.version or "",
            "cache": {"hits": cache.hits if cache else 0, "misses": cache.misses if cache else 0},
            "jobs": runner.jobs}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def held_out_record(found: HeldOut) -> dict:
    return {"ratio": round(found.ratio, 4), "error_pct": round(found.percent, 4),
            "error_ps": round(found.error * 1e12, 4), "direct_ps": round(found.direct * 1e12, 4),
            "predicted_ps": round(found.predicted * 1e12, 4), "table": found.table, "point": found.point,
            "slew_ps": round(found.entry[0] * 1e12, 4), "load_ff": round(found.entry[1] * 1e15, 4)}


def residual_record(fits: dict, cell: str, arc: str, line: str) -> dict:
    """Mean and worst relative residual and worst absolute residual over both delay tables."""
    relative = np.concatenate([np.abs(fits[((cell, arc, table), line)].relative).ravel() for table in DELAY_TABLES])
    absolute = np.concatenate([np.abs(fits[((cell, arc, table), line)].residuals).ravel()
                               for table in DELAY_TABLES])
    return {"mean_pct": round(100.0 * float(np.mean(relative)), 4),
            "worst_pct": round(100.0 * float(np.max(relative)), 4),
            "worst_ps": round(float(np.max(absolute)) * 1e12, 4)}


def point_rows(grid, libraries: dict, corners: tuple = ()) -> list[dict]:
    """Report rows of every point, each extrapolated one or locked corner saying so."""
    rows = []
    for point in grid.points + tuple(corners):
        names = [line.name for line in grid.lines if point in line.points]
        row = {"point": point.name, "temperature": point.temperature, "vdd": point.vdd, "lines": names,
               "extrapolated": point.extrapolated}
        if point.extrapolated:
            row["note"] = f"extrapolated, {point.temperature:g} C"
        if point in corners:
            row["note"] = "locked corner on no line, for the sign-off only"
        if point.name in libraries:
            row["library"] = str(libraries[point.name])
        rows.append(row)
    return rows


def summary(outcome: SweepOutcome) -> dict:
    grid = outcome.grid
    lines = [line.name for line in grid.lines]
    paper_orders = {line.name: line.degree for line in grid.lines}
    excluded = {found.key for found in outcome.verdict.excluded}
    arcs = []
    pairs = sorted({(cell, arc) for cell, arc, _ in outcome.worst})
    for cell, arc in pairs:
        item = {"cell": cell, "arc": arc, "tables": {}, "fits": {}}
        for table in DELAY_TABLES:
            series = outcome.series[(cell, arc, table)]
            position, entry = outcome_centre(outcome, series)
            coefficients, paper = {}, {}
            for name in lines:
                for target, fits in ((coefficients, outcome.fits.chosen), (paper, outcome.fits.paper)):
                    fit = fits[((cell, arc, table), name)]
                    target[name] = [float(value) for value in fit.coefficients[(slice(None),) + position]]
            item["tables"][table] = {"centre_slew_ps": round(entry[0] * 1e12, 4),
                                     "centre_load_ff": round(entry[1] * 1e15, 4),
                                     "coefficients": coefficients, "paper_coefficients": paper,
                                     "fitted_model": {name: (cell, arc, name) not in excluded for name in lines}}
        for name in lines:
            choice = outcome.fits.orders[(cell, arc, name)]
            item["fits"][name] = {
                "order": choice.order, "paper_order": paper_orders[name], "order_passed": choice.passed,
                "leave_one_out": [{"order": tried.order, "ratio": round(tried.ratio, 4),
                                   "error_ps": round(tried.error * 1e12, 4),
                                   "simulated_ps": round(tried.simulated * 1e12, 4), "value": tried.value}
                                  for tried in choice.tried],
                "fitted_model": (cell, arc, name) not in excluded,
                "residuals": residual_record(outcome.fits.chosen, cell, arc, name),
                "paper_residuals": residual_record(outcome.fits.paper, cell, arc, name),
                "heldout": held_out_record(outcome.worst[(cell, arc, name)]),
                "paper_heldout": held_out_record(outcome.paper_worst[(cell, arc, name)])}
        arcs.append(item)
    points = point_rows(grid, outcome.libraries, outcome.corners)
    return {
        "steps":       outcome.steps,
        "ci_sample":   outcome.sampled,
        "every":       outcome.every,
        "ngspice":     outcome.version,
        "simulations": outcome.simulations,
        "cache":       outcome.cache,
        "seconds":     round(outcome.seconds, 1),
        "jobs":        outcome.jobs,
        "runs":        outcome.runs,
        "index_points": outcome.index_points,
        "missed":      [{"cell": cell, "arc": arc, "error": text} for cell, arc, text in outcome.missed],
        "constraints_missed": [{"cell": cell, "point": point, "check": check, "edge": edge, "error": text}
                               for cell, point, check, edge, text in outcome.constraints_missed],
        "missed_at_points": [{"cell": cell, "point": point, "arc": arc, "error": text}
                             for cell, point, arc, text in outcome.missed_at_points],
        "lines":       {line.name: {"label": line.label(), "variable": line.variable,
                                    "points": [point.name for point in line.points],
                                    "held_out": [point.name for point in line.held_out]} for line in grid.lines},
        "points":      points,
        "arcs":        arcs,
        "gate":        gate_record(outcome.verdict, lines),
    }


def gate_record(verdict: Verdict, lines: list) -> dict:
    return {"passed": verdict.passed, "judged": len(verdict.judged),
            "fits": verdict.expected,
            "judged_by_line": {name: sum(1 for found in verdict.judged if found.name == name) for name in lines},
            "excluded": [exclusion_key(*found.key) for found in verdict.excluded],
            "listed": [{"key": exclusion_key(*item.key), "row": item.row, "measured": round(item.measured.ratio, 4)}
                       for item in verdict.listed],
            "absent": sorted({arc_key(cell, arc) for cell, arc, _ in verdict.absent}),
            "failures": verdict.failures, "notes": verdict.notes}


def outcome_centre(outcome: SweepOutcome, series: Series) -> tuple:
    entries = outcome.entries[(series.cell, series.arc)]
    return entry_positions(series, entries, outcome.sampled)[4], entries[4]


def report_text(data: dict) -> str:
    kind = ("CI sample (every fourth point of each line and its last, at least six a line)" if data["ci_sample"]
            else "sweep")
    engine = data["ngspice"] or "no ngspice worker (every result came from the cache)"
    lines = [f"DOVET {kind}, {data['steps']} steps, with {engine}",
             f"{data['simulations']} simulations ({data['cache']['hits']} cache hits, {data['cache']['misses']} "
             f"misses), {data['seconds']} s on {data['jobs']} lanes", ""]
    for name, line in data["lines"].items():
        lines.append(f"{line['label']:20} {len(line['points']):4d} points, held out {', '.join(line['held_out'])}")
    for point in data["points"]:
        if point["extrapolated"] or not point["lines"]:
            lines.append(f"{point['point']:20} {point['note']}")
    lines.append("")

    # chosen order beside the paper's form
    names = list(data["lines"])
    lines.append("Order chosen (paper's form), chosen residual mean / worst %, and held-out worst error as a "
                 "multiple of the bound, chosen / paper's form, by line:")
    lines.append(f"{'cell':34} {'arc':8} " + " ".join(f"{name:>32}" for name in names))
    for arc in data["arcs"]:
        cells = []
        for name in names:
            fit = arc["fits"][name]
            mark = "" if fit["fitted_model"] else "*"
            order = f"{fit['order']}{'' if fit['order_passed'] else '!'} ({fit['paper_order']})"
            paper = "-" if fit["paper_heldout"] is None else f"{fit['paper_heldout']['ratio']:.2f}"
            cells.append(f"{order} {fit['residuals']['mean_pct']:.2f}/{fit['residuals']['worst_pct']:.2f} "
                         f"{fit['heldout']['ratio']:.2f}{mark}/{paper}")
        lines.append(f"{arc['cell']:34} {arc['arc']:8} " + " ".join(f"{cell:>32}" for cell in cells))
    lines.append("* left out of the fitted model; ! no order within half the bound at leave-one-out, "
                 "so the third is taken")
    lines.append("")
    for item in data.get("missed", []):
        lines.append(f"Left out of the libraries by refinement: {item['cell']} {item['arc']}: {item['error']}")
    for item in data.get("constraints_missed", []):
        lines.append(f"Left out of the libraries by refinement: {item['cell']} {item['check']} "
                     f"{item['edge']}_constraint at {item['point']}: {item['error']}")
    for item in data.get("missed_at_points", []):
        lines.append(f"Left out of one point's library by the judgement of cell centres, and of every fit: "
                     f"{item['cell']} {item['arc']} at {item['point']}: {item['error']}")

    # gate
    gate = data["gate"]
    judged = ", ".join(f"{count} on {name}" for name, count in gate["judged_by_line"].items())
    missing = gate["fits"] - gate["judged"]
    if gate["passed"]:
        lines.append(f"Held-out gate passed over {gate['judged']} of {gate['fits']} fits (arc and line) of the "
                     f"fitted model ({judged}); {missing} of {gate['fits']} are left out and listed.")
    else:
        lines.append(f"Held-out gate FAILED ({gate['judged']} of {gate['fits']} fits judged: {judged}):")
        lines.extend(f"  {failure}" for failure in gate["failures"])
    for item in gate["listed"]:
        row = "no figure" if item["row"] is None else f"{item['row']:.2f}"
        lines.append(f"Left out of the fitted model: {item['key']}, row {row}, measured {item['measured']:.2f} "
                     "times the bound")
    for key in gate["absent"]:
        lines.append(f"Left out of the libraries by refinement, with its row: {key}")
    for note in gate.get("notes", []):
        lines.append(f"Note: {note}")
    return "\n".join(lines) + "\n"
