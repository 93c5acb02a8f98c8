# ----------------------------------------------------------------------------
# test_cell_centres.py
# Written delay and slew tables against ngspice at every cell centre
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from dovet import config
from dovet.characterise import bench as bench_module
from dovet.characterise.arcs import timing_arc_name
from dovet.characterise.cache import Cache, environment_digest
from dovet.characterise.flipflop import CHECKS, flow_type
from dovet.characterise.interpolate import bilinear
from dovet.characterise.refine import midpoint
from dovet.characterise.runner import Runner
from dovet.characterise.runs import canonical
from dovet.characterise.session import library_path
from dovet.kits import get_kit
from dovet.kits.base import library_units
from dovet.liberty_reader import read_liberty, table_values
from dovet.pending import read_rows
from dovet.sweep import grid
from dovet.sweep.run import point_arc_key
from dovet.sweep.samples import sample_path
from written import written

pytestmark = pytest.mark.slow

ROOT     = Path(__file__).resolve().parent.parent
REPORT   = ROOT / "build" / "report.json"
CACHE    = ROOT / "build" / "cache" / "results.sqlite"
PENDING  = ROOT / "signoff" / "pending"
RELATIVE = 0.05            # the specification's bound: 5 % or 2 ps, whichever is larger
ABSOLUTE = 2e-12
JOBS     = 2

# table: (output edge, figure)
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}

BENCH   = config.load()
KIT     = get_kit(BENCH.kit, model_library=BENCH.library)
CORNERS = {point.name: point for point in BENCH.points}
SAMPLES = {point.name: point for point in grid.sample_points(BENCH.sweep, KIT.header.nom_voltage)}


def bound(actual: float) -> float:
    return max(RELATIVE * abs(actual), ABSOLUTE)


def library_tables(path: Path) -> dict:
    """(cell, arc): {table: (slews, loads, values)} of every delay and slew table of a library, in SI units."""
    library = read_liberty(path)
    time_unit, capacitance_unit = library_units(library, str(path))
    templates = {group.name: group for group in library.find("lu_table_template")}
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                attributes = {key: value.strip('"') for key, value in timing.attributes.items()}
                if attributes.get("timing_type") in CHECKS:
                    continue
                arc = timing_arc_name(attributes["related_pin"], pin.name, attributes.get("timing_sense", ""),
                                      attributes.get("when", ""), attributes.get("timing_type", "combinational"))
                tables = found.setdefault((cell.name, arc), {})
                for name in TABLES:
                    for group in timing.find(name):
                        slews, loads, values = table_values(group, templates.get(group.name))
                        tables[name] = ([canonical(value * time_unit) for value in slews],
                                        [canonical(value * capacitance_unit) for value in loads],
                                        values * time_unit)
    return found


# ----------------------------------------------------------------------------
# The product's runs, set up as `dovet run` sets them up, on the run's cache
# ----------------------------------------------------------------------------

class WrittenRuns:
    """One flow a cell at the given points on the committed index, each running its covering states."""

    def __init__(self, folder: Path, cells, points):
        stored, _ = bench_module.committed_index(BENCH, KIT)
        assert stored is not None, "the default bench has no committed index"
        self.cache = Cache(CACHE, environment_digest(KIT, library_path()))
        self.runner = Runner(folder, jobs=JOBS, cache=self.cache)
        search = bench_module.search_points(BENCH, KIT)
        judged = bench_module.judged_points(BENCH, KIT)
        self.flows = {}
        for name in cells:
            cell = KIT.cell(name)
            flow = flow_type(KIT, cell)(KIT, cell, list(points), BENCH.index, self.runner, BENCH.typical,
                                        BENCH.options, search_points=search, judged_points=judged,
                                        stored=stored[name])
            flow.prepare()
            self.flows[name] = flow

    def close(self) -> None:
        self.runner.close()
        self.cache.close()

    def arc(self, cell: str, name: str):
        return next(arc for arc in self.flows[cell].arcs if arc.name == name)

    def values(self, point, cell: str, arc, positions, table: str) -> list:
        """The largest delay or slew over the point's covering states at each position."""
        runs = self.flows[cell].state_runs
        runs.simulate(runs.items(point, arc, positions))
        edge, figure = TABLES[table]
        return [runs.entry(point, arc, slew, load, edge, figure) for slew, load in positions]

    def centre_misses(self, point, tables: dict) -> tuple[int, list]:
        """Cell centres judged, and a line for each one outside the bound, over every table of a library."""
        jobs = []
        for cell, flow in self.flows.items():
            runs = flow.state_runs
            items = []
            for (owner, name), arc_tables in tables.items():
                if owner != cell:
                    continue
                arc = self.arc(cell, name)
                for table, (slews, loads, values) in arc_tables.items():
                    assert slews == runs.slews[arc] and loads == runs.loads[arc], \
                        f"{cell} {name} {table} at {point.name}: the library's axes differ from the index"
                    for row in range(len(slews) - 1):
                        for column in range(len(loads) - 1):
                            slew, load = midpoint(slews, row), midpoint(loads, column)
                            jobs.append((cell, arc, table, slew, load, bilinear(slews, loads, values, slew, load)))
                            items += runs.items(point, arc, [(slew, load)])
            runs.simulate(items)
        lines = []
        for cell, arc, table, slew, load, guess in jobs:
            edge, figure = TABLES[table]
            actual = self.flows[cell].state_runs.entry(point, arc, slew, load, edge, figure)
            ratio = abs(guess - actual) / bound(actual)
            if not ratio <= 1.0:
                lines.append(f"{cell} {arc.name} {table} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: table "
                             f"{guess * 1e12:.4g} ps, ngspice {actual * 1e12:.4g} ps ({ratio:.2f} times the bound)")
        return len(jobs), lines


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    report = json.loads(written(REPORT).read_text())
    runs = WrittenRuns(tmp_path_factory.mktemp("corners"), BENCH.cells, list(BENCH.points))
    yield runs, report
    runs.close()


@pytest.fixture(scope="module")
def sample_runs(tmp_path_factory):
    runs = WrittenRuns(tmp_path_factory.mktemp("samples"), BENCH.sweep.samples.cells, list(SAMPLES.values()))
    yield runs
    runs.close()


def corner_library(report: dict, name: str) -> Path:
    return written(ROOT / report["libraries"][name])


def committed_sample(name: str) -> Path:
    path = sample_path(ROOT / BENCH.sweep.samples.output, KIT, SAMPLES[name])
    assert path.is_file(), f"{path} is missing; `dovet sweep --samples` writes it"
    return path


# ----------------------------------------------------------------------------
# Every cell centre of every written table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CORNERS))
def test_every_cell_centre_of_a_written_library_lies_within_the_bound(corner_runs, name):
    runs, report = corner_runs
    count, lines = runs.centre_misses(CORNERS[name], library_tables(corner_library(report, name)))
    assert count, f"{name}: the library holds no delay or slew table"
    assert not lines, f"{name}: {len(lines)} of {count} cell centres miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_every_cell_centre_of_a_committed_sample_lies_within_the_bound(sample_runs, name):
    count, lines = sample_runs.centre_misses(SAMPLES[name], library_tables(committed_sample(name)))
    assert count, f"{name}: the sample holds no delay or slew table"
    assert not lines, f"{name}: {len(lines)} of {count} cell centres miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_every_arc_absent_from_a_committed_sample_is_pending(sample_runs, name):
    rows = read_rows(PENDING.read_text())
    present = {key for key in library_tables(committed_sample(name))}
    absent = {(cell, arc.name) for cell, flow in sample_runs.flows.items() for arc in flow.arcs} - present
    unlisted = [point_arc_key(cell, arc, name) for cell, arc in sorted(absent)
                if point_arc_key(cell, arc, name) not in rows]
    assert not unlisted, f"arcs absent from the committed sample at {name} but not on signoff/pending: {unlisted}"
    stale = [key for cell, arc in sorted(present) if (key := point_arc_key(cell, arc, name)) in rows]
    assert not stale, f"signoff/pending lists arcs that the committed sample at {name} holds: {stale}"


# ----------------------------------------------------------------------------
# The two cells of the finding, between the grid points that held them
# ----------------------------------------------------------------------------

def between(first: float, second: float) -> float:
    return canonical(math.sqrt(first * second))


def within_or_listed(runs, point, cell: str, arc_name: str, table: str, path: Path, position, listed: set):
    tables = library_tables(path).get((cell, arc_name))
    if tables is None:
        assert point_arc_key(cell, arc_name, point.name) in listed, \
            f"{cell} {arc_name} is absent from {path} and not listed"
        return
    slews, loads, values = tables[table]
    guess = bilinear(slews, loads, values, *position)
    actual, = runs.values(point, cell, runs.arc(cell, arc_name), [position], table)
    assert abs(guess - actual) <= bound(actual), (f"{cell} {arc_name} {table} at {point.name}: table "
                                                  f"{guess * 1e12:.4g} ps, ngspice {actual * 1e12:.4g} ps")


def test_disable_fall_of_ebufn_2_at_ss_n40C_1v60_between_the_finding_grid_points(corner_runs):
    # 1.296 ns and 0.80 fF: the centre of the cell between 1.018 and 1.65 ns and
    # between 0.5 and 1.275 fF, where the table read 48.4 ps against 45.2 ps
    runs, report = corner_runs
    position = (between(1.017672e-09, 1.65e-09), between(5e-16, 1.275208e-15))
    within_or_listed(runs, CORNERS["ss_n40C_1v60"], "sky130_fd_sc_hd__ebufn_2", "TE_B to Z three_state_disable",
                     "cell_fall", corner_library(report, "ss_n40C_1v60"), position, set())


def test_fall_of_inv_1_in_the_n55_sample_between_the_finding_grid_points(sample_runs):
    # 1.462 ns and 0.80 fF: the centre of the cell between 1.296 and 1.65 ns and
    # between 0.5 and 1.282 fF, where the table read -29.7 ps against -27.2 ps
    position = (between(1.295824e-09, 1.65e-09), between(5e-16, 1.281925e-15))
    within_or_listed(sample_runs, SAMPLES["tt_n55C_1v80"], "sky130_fd_sc_hd__inv_1", "A to Y", "cell_fall",
                     committed_sample("tt_n55C_1v80"), position, set(read_rows(PENDING.read_text())))
