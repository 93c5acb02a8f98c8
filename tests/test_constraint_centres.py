# ----------------------------------------------------------------------------
# test_constraint_centres.py
# Written setup and hold tables against ngspice between points
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from dovet import config
from dovet.characterise import bench as bench_module
from dovet.characterise.cache import Cache, environment_digest
from dovet.characterise.constraints import (CHECKS, Check, ConstraintSearch, ConstraintTable, Probe, Search,
                                            allowed, bound_interval)
from dovet.characterise.flipflop import FlopFlow
from dovet.characterise.interpolate import bilinear, linear
from dovet.characterise.refine import midpoint
from dovet.characterise.runner import Runner
from dovet.characterise.runs import canonical
from dovet.characterise.session import library_path
from dovet.kits import get_kit
from dovet.liberty_reader import parse_liberty, table_values
from written import written

pytestmark = pytest.mark.slow

ROOT        = Path(__file__).resolve().parent.parent
REPORT      = ROOT / "build" / "report.json"
CACHE       = ROOT / "build" / "cache" / "results.sqlite"
FLOP        = "sky130_fd_sc_hd__dfxtp_1"
LONG_LEAD   = 8.0         # windows that the old level stands in a settled probe
EDGES       = ("rise", "fall")


# ----------------------------------------------------------------------------
# The product's runs at the written points
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written_bench(tmp_path_factory):
    """The flip-flop's runs as `dovet run` set them up, on the run's result cache, and its report."""
    report = json.loads(written(REPORT).read_text())
    bench = config.load()
    kit = get_kit(bench.kit, model_library=bench.library)
    stored, _ = bench_module.committed_index(bench, kit)
    assert stored is not None, "the default bench has no committed index"
    cache = Cache(CACHE, environment_digest(kit, library_path()))
    runner = Runner(tmp_path_factory.mktemp("centres"), jobs=1, cache=cache)
    flow = FlopFlow(kit, kit.cell(FLOP), list(bench.points), bench.index, runner, bench.typical, bench.options,
                    search_points=bench_module.search_points(bench, kit), stored=stored[FLOP])
    flow.prepare()
    cells = {cell["cell"]: cell for cell in report["cells"]}
    assert FLOP in cells, f"{REPORT} has no {FLOP}"
    yield bench, kit, flow, cells[FLOP], report
    runner.close()
    cache.close()


def library_tables(path: Path, unit: float) -> dict:
    """(check, edge): clock axis, data axis and values of every setup and hold table, in seconds."""
    library = parse_liberty(path.read_text(), str(path))
    pin = library.get("cell", FLOP).get("pin", "D")
    tables = {}
    for group in pin.find("timing"):
        check = group.attributes["timing_type"]
        if check not in CHECKS:
            continue
        for edge in EDGES:
            found = group.find(f"{edge}_constraint")
            if not found:
                continue
            template = library.get("lu_table_template", found[0].name)
            clocks, datas, values = table_values(found[0], template)
            tables[(check, edge)] = ([canonical(value * unit) for value in clocks],
                                     [canonical(value * unit) for value in datas], values * unit)
    return tables


def search_at(flow, point, tables: dict, leads: dict) -> ConstraintSearch:
    search = ConstraintSearch(flow.state_runs, [point], [])
    for (check, edge), (clocks, datas, _) in tables.items():
        search.tables[(point, check, edge)] = ConstraintTable(point, check, edge, clocks, datas,
                                                              lead=leads[f"{check} {edge}_constraint"])
    return search


def corner(bench, name: str):
    return next(point for point in bench.points if point.name == name)


CORNERS = [point.name for point in config.load().points]


def judged(written_bench, name: str, places) -> tuple[int, list]:
    """Written tables of a corner against the product's search at the places given.

    places(clocks, datas, values) gives the (clock slew, data slew, table
    value) of every place of one table. Each is checked as the product's
    search starts from the bound interval around the table's value: a
    failure at its lower end and a pass at its upper end put the bisected
    value inside the bound. A place outside is searched to its value, and
    its line gives the measured error. Returns the places and the lines.
    """
    bench, kit, flow, record, report = written_bench
    point = corner(bench, name)
    tables = library_tables(written(ROOT / report["libraries"][name]), kit.header.time_unit)
    leads = {table: entry["lead_s"] for table, entry in record["constraints"][name].items()}
    search = search_at(flow, point, tables, leads)

    checks = {}
    for (check, edge), (clocks, datas, values) in tables.items():
        for clock, data, guess in places(check, edge, clocks, datas, values):
            probe = Probe(point, check, edge, clock, data)
            checks[(check, edge, clock, data)] = (guess, Check(probe, search.lead(probe),
                                                               *bound_interval(guess, search.settings)))
    search.execute([job for _, job in checks.values()])

    # measured error of every place outside the bound
    outside = {key: (guess, Search(job.probe, job.lead, search.window(job.probe), search.settings,
                                   (job.low, job.high)))
               for key, (guess, job) in checks.items() if not job.inside}
    search.execute([job for _, job in outside.values()])
    lines = []
    for (check, edge, clock, data), (guess, job) in outside.items():
        error = abs(guess - job.value)
        lines.append(f"{check} {edge}_constraint at clock slew {clock * 1e12:.4g} ps, data slew {data * 1e12:.4g} ps: "
                     f"table {guess * 1e12:.4g} ps, ngspice {job.value * 1e12:.4g} ps "
                     f"({error / allowed(job.value, search.settings):.2f} times the bound)")
    assert checks, f"{name}: the library holds no setup or hold table of {FLOP}"
    return len(checks), lines


def cells(clocks: list, datas: list):
    return [(row, column) for row in range(len(clocks) - 1) for column in range(len(datas) - 1)]


def centres(check, edge, clocks, datas, values) -> list:
    return [(midpoint(clocks, row), midpoint(datas, column),
             bilinear(clocks, datas, values, midpoint(clocks, row), midpoint(datas, column)))
            for row, column in cells(clocks, datas)]


def edge_midpoints(check, edge, clocks, datas, values) -> list:
    """Middle of every cell edge, with the linear interpolation along the edge; shared edges once."""
    places = {}
    for row, column in cells(clocks, datas):
        clock, data = midpoint(clocks, row), midpoint(datas, column)
        for side in (column, column + 1):
            places[(clock, datas[side])] = linear(clocks[row:row + 2], values[row:row + 2, side], clock)
        for side in (row, row + 1):
            places[(clocks[side], data)] = linear(datas[column:column + 2], values[side, column:column + 2], data)
    return [(clock, data, guess) for (clock, data), guess in places.items()]


def quarter_centres(check, edge, clocks, datas, values) -> list:
    """Centre of every quarter of every cell, the geometric middle of each half of both intervals."""
    places = []
    for row, column in cells(clocks, datas):
        middle_clock, middle_data = midpoint(clocks, row), midpoint(datas, column)
        for clock in (midpoint([clocks[row], middle_clock], 0), midpoint([middle_clock, clocks[row + 1]], 0)):
            for data in (midpoint([datas[column], middle_data], 0), midpoint([middle_data, datas[column + 1]], 0)):
                places.append((clock, data, bilinear(clocks, datas, values, clock, data)))
    return places


# ----------------------------------------------------------------------------
# Every cell centre, edge midpoint and quarter centre against the bisection there
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_every_cell_centre_lies_within_the_bound(written_bench, name):
    count, lines = judged(written_bench, name, centres)
    assert not lines, f"{name}: {len(lines)} of {count} cell centres miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", CORNERS)
def test_every_cell_edge_midpoint_lies_within_the_bound(written_bench, name):
    count, lines = judged(written_bench, name, edge_midpoints)
    assert not lines, f"{name}: {len(lines)} of {count} cell edge midpoints miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", CORNERS)
def test_every_cell_quarter_centre_lies_within_the_bound(written_bench, name):
    count, lines = judged(written_bench, name, quarter_centres)
    assert not lines, f"{name}: {len(lines)} of {count} cell quarter centres miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", CORNERS)
def test_fastest_clock_cell_at_the_fastest_data_slew_lies_within_the_bound(written_bench, name):
    # CLK at the middle of the first two start slews (21.3 ps) and D at the
    # first (5 ps), in the rise tables: the edge midpoint of the first start
    # cell where the constraint bends along the CLK slew
    bench, kit, flow, record, report = written_bench
    start = flow.constraint_slews()
    clock, data = midpoint(start, 0), start[0]

    def fixed(check, edge, clocks, datas, values):
        return [(clock, data, bilinear(clocks, datas, values, clock, data))] if edge == "rise" else []

    count, lines = judged(written_bench, name, fixed)
    assert count == 2, f"{name}: {count} rise tables, not setup_rising and hold_rising"
    assert not lines, f"{name}: {len(lines)} of {count} places miss:\n" + "\n".join(lines)


@pytest.mark.parametrize("name", CORNERS)
def test_fastest_clock_cell_between_its_centre_and_edge_lies_within_the_bound(written_bench, name):
    # CLK between the middle of the first two start slews and the second
    # (44.0 ps) and D between the first and that middle (10.3 ps), in the
    # rise tables: between the centre and an edge midpoint of the first
    # start cell, where the constraint bends along the CLK slew
    bench, kit, flow, record, report = written_bench
    start = flow.constraint_slews()
    middle = midpoint(start, 0)
    clock, data = midpoint([middle, start[1]], 0), midpoint([start[0], middle], 0)

    def fixed(check, edge, clocks, datas, values):
        return [(clock, data, bilinear(clocks, datas, values, clock, data))] if edge == "rise" else []

    count, lines = judged(written_bench, name, fixed)
    assert count == 2, f"{name}: {count} rise tables, not setup_rising and hold_rising"
    assert not lines, f"{name}: {len(lines)} of {count} places miss:\n" + "\n".join(lines)


# places inside a quarter, where a probe of the centres of the sixteen
# sub-quarters of every cell found the ss_n40C_1v60 tables past the bound:
# (check, data edge, clock slew, data slew) near the slews printed
BETWEEN_QUARTERS = [("setup_rising", "rise", 52.74e-12, 5.993e-12),
                    ("setup_rising", "rise", 52.74e-12, 8.612e-12),
                    ("setup_rising", "rise", 52.74e-12, 12.37e-12),
                    ("hold_rising", "fall", 508.1e-12, 108.9e-12)]


def sub_quarter(axis: list, near: float) -> float:
    """The geometric centre of the sixteenth of an axis interval (1/8, 3/8, 5/8 or 7/8 of it) nearest a slew."""
    inside = [row for row in range(len(axis) - 1) if axis[row] < near < axis[row + 1]]
    assert inside, f"{near * 1e12:.4g} ps lies on or off the axis {[value * 1e12 for value in axis]}"
    low, high = axis[inside[0]], axis[inside[0] + 1]
    return min((canonical(low ** (1 - share) * high ** share) for share in (0.125, 0.375, 0.625, 0.875)),
               key=lambda value: abs(value - near))


def test_places_inside_the_quarters_lie_within_the_bound(written_bench):
    def fixed(check, edge, clocks, datas, values):
        places = []
        for listed_check, listed_edge, clock, data in BETWEEN_QUARTERS:
            if (listed_check, listed_edge) == (check, edge):
                clock, data = sub_quarter(clocks, clock), sub_quarter(datas, data)
                places.append((clock, data, bilinear(clocks, datas, values, clock, data)))
        return places

    count, lines = judged(written_bench, "ss_n40C_1v60", fixed)
    assert count == len(BETWEEN_QUARTERS), f"{count} of {len(BETWEEN_QUARTERS)} places judged: a table is missing"
    assert lines, "every place passes: row dovet:dfxtp_1:between_quarters of signoff/pending no longer holds"
    pytest.xfail("listed miss dovet:dfxtp_1:between_quarters: " + "; ".join(lines))


def test_every_table_left_out_is_in_the_report(written_bench):
    bench, kit, flow, record, report = written_bench
    for name in CORNERS:
        tables = library_tables(written(ROOT / report["libraries"][name]), kit.header.time_unit)
        missed = {(item["check"], item["edge"]) for item in record["constraints_missed"] if item["point"] == name}
        expected = {(check, edge) for check in CHECKS for edge in EDGES} - missed
        assert set(tables) == expected, f"{name}: tables {sorted(tables)}, report leaves out {sorted(missed)}"


# ----------------------------------------------------------------------------
# Written entries against a probe whose old level stands long
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_first_entry_holds_with_the_old_level_settled_long_before(written_bench, name):
    # the first entry has the fastest slews, so the shortest window
    bench, kit, flow, record, report = written_bench
    point = corner(bench, name)
    tables = library_tables(written(ROOT / report["libraries"][name]), kit.header.time_unit)
    search = search_at(flow, point, tables, {f"{check} {edge}_constraint": 0.0 for check, edge in tables})
    checks = {}
    for (check, edge), (clocks, datas, values) in tables.items():
        probe = Probe(point, check, edge, clocks[0], datas[0])
        lead = LONG_LEAD * search.window(probe)
        checks[(check, edge)] = (values[0][0], Check(probe, lead, *bound_interval(values[0][0], search.settings)))
    search.execute([job for _, job in checks.values()])
    missed = [f"{check} {edge}_constraint {value * 1e12:.4g} ps" for (check, edge), (value, job) in checks.items()
              if not job.inside]
    assert not missed, f"{name}: outside the bound of a probe settled {LONG_LEAD:g} windows: {missed}"
