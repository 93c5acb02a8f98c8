# ----------------------------------------------------------------------------
# test_committed_index.py
# Flows on a committed index against flows that refine
# ----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from analytic import CellRunner
from dovet.characterise import bench as bench_module
from dovet import config
from dovet.characterise import index_file
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flipflop import flow_type
from dovet.characterise.flow import CellFlow, IndexSettings
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.points import Point
from dovet.characterise.refine import centres
from dovet.characterise.runs import canonical

KIT = get_kit("sky130_fd_sc_hd")
INDEX_POINTS = [Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)]
OTHER = Point("tt", 100.0, 1.5)
UNHELD = Point("tt", 60.0, 1.5)          # no search point, so the file holds no covers there
A22OI = CellInfo("sky130_fd_sc_hd__a22oi_1", 7.5,
                 (PinInfo("A1", "input"), PinInfo("A2", "input"), PinInfo("B1", "input"), PinInfo("B2", "input"),
                  PinInfo("Y", "output", "!((A1&A2)|(B1&B2))")),
                 ("VGND", "VNB", "VPB", "VPWR"))
PARTS = {name: f"{number:064x}" for number, name in enumerate(index_file.PART_NAMES)}


def model(pin, levels, edge, slew, load, vdd):
    # a bend in slew, so that refinement adds points, and states 2 % apart
    scale = 1.2 / vdd
    delay = 3e-11 + 0.3 * slew + 4e3 * load + 4e-11 * np.tanh(slew / 2e-10)
    if pin == "A1" and levels.get("B1") == 1:
        delay *= 1.02 if slew < 2e-10 else 0.99
    return delay * scale, 1e-11 + 1e4 * load * scale


class CountingRunner(CellRunner):
    """Switch runs from the formula, with 2 fF on every input and 1 nW of leakage; keeps each delay run."""

    def switch(self, harness, request) -> list:
        self.positions.append((request.temperature, request.vdd, request.ramp_rise, request.loads[request.output]))
        self.requests.append(request)
        return super().switch(harness, request)

    def __init__(self):
        super().__init__(KIT, model)
        self.positions = []
        self.requests = []


def refined(points=INDEX_POINTS + [OTHER], search=INDEX_POINTS + [OTHER]):
    runner = CountingRunner()
    flow = CellFlow(KIT, A22OI, points, IndexSettings(), runner, search_points=search)
    models = flow.run()
    return flow, models, runner


def stored_entry(flow, tmp_path, change=None):
    """The flow's index written and read back as a committed index file."""
    entry = flow.index_entry()
    if change:
        change(entry)
    path = tmp_path / "index" / "bench.json"
    index_file.write(path, index_file.render("bench.toml", "dovet index bench.toml", PARTS, "ngspice-45",
                                             flow.search_points, {A22OI.name: entry}))
    return index_file.read(path, PARTS, "bench.toml")[A22OI.name]


def tables_of(models):
    return {(model.point.name, arc.arc.name, name): table for model in models for arc in model.arcs
            for name, table in arc.tables.items()}


def test_flow_on_the_committed_index_writes_the_refined_tables(tmp_path):
    flow, models, first_runner = refined()
    assert any(len(flow.slews[arc]) > 7 for arc in flow.arcs)
    stored = stored_entry(flow, tmp_path)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, INDEX_POINTS + [OTHER], IndexSettings(), runner, stored=stored)
    written = tables_of(again.run())
    first = tables_of(models)
    assert written.keys() == first.keys()
    for key, table in first.items():
        assert np.array_equal(written[key], table), key
    for arc in flow.arcs:
        assert again.slews[arc] == flow.slews[arc] and again.loads[arc] == flow.loads[arc]
        for edge in ("rise", "fall"):
            assert again.state_runs.carried.get((arc, edge)) == flow.state_runs.carried.get((arc, edge))
    assert again.refinement[flow.arcs[0]]["worst"] == flow.refinement[flow.arcs[0]]["worst"]
    assert len(runner.positions) < len(first_runner.positions)


def test_flow_on_the_committed_index_runs_no_edge_midpoint(tmp_path):
    # every delay run is a grid entry, a cell centre that the judgement of the written point runs, or the
    # largest-slew run that sets the point's window; refinement's edge midpoints are not run
    flow, _, _ = refined()
    stored = stored_entry(flow, tmp_path)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), runner, stored=stored)
    again.run()
    runs = again.state_runs
    allowed = {(runs.ramps(slew)[0], load) for arc in again.arcs for slew in again.slews[arc]
               for load in again.loads[arc]}
    allowed |= {(runs.ramps(slew)[0], load) for arc in again.arcs
                for slew, load in centres(again.slews[arc], again.loads[arc])}
    allowed |= {(runs.ramps(canonical(KIT.header.default_max_transition))[0], canonical(load))
                for load in again.max_capacitance.values()}
    positions = {(ramp, load) for temperature, _, ramp, load in runner.positions}
    assert positions <= allowed
    assert {temperature for temperature, *_ in runner.positions} == {OTHER.temperature}


def test_file_with_one_arc_left_out(tmp_path):
    flow, _, _ = refined()

    def leave_out(entry):
        entry["arcs"]["A1 to Y"]["verdict"] = {"left_out": True, "worst": 1.3,
                                              "text": "cell_rise between grid points: 6.5 % past the bound"}

    stored = stored_entry(flow, tmp_path, leave_out)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=stored)
    models = again.run()
    assert again.missed == [("A1 to Y", "cell_rise between grid points: 6.5 % past the bound")]
    assert [arc.arc.name for arc in models[0].arcs] == [arc.name for arc in again.arcs if arc.name != "A1 to Y"]


def test_index_whose_carried_state_the_arc_lacks_fails(tmp_path):
    flow, _, _ = refined()

    def garble(entry):
        entry["arcs"]["A1 to Y"]["carried"]["rise"] = ["A2=1 B1=2 B2=0"]

    stored = stored_entry(flow, tmp_path, garble)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=stored)
    with pytest.raises(CharacterisationError, match="carries states"):
        again.run()


def test_index_without_an_arc_of_the_cell_fails(tmp_path):
    flow, _, _ = refined()

    def drop(entry):
        del entry["arcs"]["B2 to Y"]

    stored = stored_entry(flow, tmp_path, drop)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=stored)
    with pytest.raises(CharacterisationError, match="the index holds arcs"):
        again.take_verdicts()
    with pytest.raises(CharacterisationError, match="the index holds arcs"):
        again.run()


def test_index_of_another_first_index_fails(tmp_path):
    flow, _, _ = refined()

    def shift(entry):
        entry["arcs"]["A1 to Y"]["slews"] = [value * 1.01 for value in entry["arcs"]["A1 to Y"]["slews"]]

    stored = stored_entry(flow, tmp_path, shift)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=stored)
    with pytest.raises(CharacterisationError, match="do not hold its first index"):
        again.run()


def test_index_entry_holds_the_states_of_every_arc(tmp_path):
    flow, _, _ = refined()
    stored = stored_entry(flow, tmp_path)
    for arc in flow.arcs:
        assert stored["arcs"][arc.name]["states"] == [state.state.label() for state in arc.states]


def test_index_points_are_found_over_the_search_points():
    # the library points hold neither extreme, the search points both
    flow, _, _ = refined(points=[OTHER], search=INDEX_POINTS + [OTHER])
    assert set(flow.state_runs.index_points) == set(INDEX_POINTS)
    assert OTHER not in flow.state_runs.index_points


# ----------------------------------------------------------------------------
# Stored covers and largest slews
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def first():
    flow, _, _ = refined()
    return flow


def request_key(flow, request):
    """(arc, state, slew, load, input edge) of a delay request."""
    runs = flow.state_runs
    arc = next(arc for arc in flow.arcs if arc.input == request.pin)
    state = next(number for number, item in enumerate(arc.states) if item.state.as_dict() == request.levels)
    centre_slews = {slew for slew, _ in centres(flow.slews[arc], flow.loads[arc])}
    slew = next(slew for slew in set(flow.slews[arc]) | centre_slews | {canonical(KIT.header.default_max_transition)}
                if runs.ramps(slew)[0] == request.ramp_rise)
    return arc, state, slew, canonical(request.loads[request.output]), request.input_edges


def one_state_covers(entry):
    # every arc runs its first state alone at OTHER, so a screening run of any other state shows
    for arc in cell_arcs(A22OI):
        first = arc.states[0].state.label()
        entry["arcs"][arc.name]["carried"] = {"rise": [], "fall": []}
        entry["arcs"][arc.name]["covers"][OTHER.name] = {"rise": [first], "fall": [first]}


def test_index_holds_the_covers_and_largest_slew_of_every_search_point(first):
    # the library point alone is no index point, yet every search point is screened
    flow, _, _ = refined(points=[OTHER], search=INDEX_POINTS + [OTHER])
    entry = flow.index_entry()
    names = sorted(point.name for point in INDEX_POINTS + [OTHER])
    assert sorted(entry["largest_slew"]) == names
    assert entry["largest_slew"] == {point.name: flow.index.largest_slew[point] for point in INDEX_POINTS + [OTHER]}
    runs = flow.state_runs
    for arc in flow.arcs:
        covers = entry["arcs"][arc.name]["covers"]
        assert sorted(covers) == names
        for point in INDEX_POINTS + [OTHER]:
            for edge in ("rise", "fall"):
                assert covers[point.name][edge] == [arc.states[state].state.label()
                                                    for state in runs.covers[(point, arc, edge)]]


def test_round_trip_of_covers_and_largest_slews(first, tmp_path):
    stored = stored_entry(first, tmp_path)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, INDEX_POINTS + [OTHER], IndexSettings(), runner, stored=stored)
    again.prepare()
    assert again.state_runs.screened == set(INDEX_POINTS + [OTHER])
    assert again.state_runs.covers == first.state_runs.covers
    assert again.index.largest_slew == first.index.largest_slew
    assert again.state_runs.slope == first.state_runs.slope
    assert runner.requests == []


def test_stored_covers_are_run_alone_with_no_screen_and_no_largest_slew(first, tmp_path):
    stored = stored_entry(first, tmp_path, one_state_covers)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), runner, stored=stored)
    again.run()
    assert again.state_runs.own_covers == {}
    # the grid entries, then the cell centres that the judgement of the written point runs
    expected = {(arc, 0, canonical(slew), canonical(load), (edge,)) for arc in again.arcs
                for slew, load in [(slew, load) for slew in again.slews[arc] for load in again.loads[arc]]
                + centres(again.slews[arc], again.loads[arc]) for edge in ("rise", "fall")}
    found = [request_key(again, request) for request in runner.requests]
    assert len(found) == len(expected)
    assert set(found) == expected
    assert {(request.temperature, request.vdd) for request in runner.requests} == {(OTHER.temperature, OTHER.vdd)}


def test_point_the_file_does_not_hold_is_screened_at_run_time(first, tmp_path):
    stored = stored_entry(first, tmp_path, one_state_covers)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, [OTHER, UNHELD], IndexSettings(), runner, stored=stored)
    again.run()
    runs = again.state_runs
    assert {point for point, _, _ in runs.own_covers} == {UNHELD}
    at = {"held": [], "unheld": []}
    for request in runner.requests:
        at["held" if request.temperature == OTHER.temperature else "unheld"].append(request_key(again, request))
    assert {state for _, state, *_ in at["held"]} == {0}
    largest = canonical(KIT.header.default_max_transition)
    for arc in again.arcs:
        # every state at every probe entry, and at the largest slew and load
        for state in range(len(arc.states)):
            for slew, load in runs.probes[arc]:
                assert (arc, state, slew, load, ("rise",)) in at["unheld"]
            assert (arc, state, largest, canonical(again.max_capacitance["Y"]), ("rise",)) in at["unheld"]
            assert (arc, state, largest, canonical(again.max_capacitance["Y"]), ("rise",)) not in at["held"]
    assert UNHELD in again.index.largest_slew


def test_candidate_flow_screens_though_the_index_holds_covers(first, tmp_path):
    # a comparison's candidate reads the reference's index but runs its own screen
    stored = stored_entry(first, tmp_path, one_state_covers)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), runner, stored=stored, stored_screen=False)
    again.prepare()
    assert again.state_runs.screened == set() and again.state_runs.covers == {}
    # both input edges of every state at the largest slew and load
    assert len(runner.requests) == 2 * sum(len(arc.states) for arc in again.arcs)
    again.screen()
    assert {point for point, _, _ in again.state_runs.own_covers} == {OTHER}


def edit_cover(arc_name, point_name, change):
    def edit(entry):
        change(entry["arcs"][arc_name]["covers"], point_name)
    return edit


@pytest.mark.parametrize("change, message", [
    (lambda covers, name: covers[name].update(rise=["A2=1 B1=1 B2=1"]),
     r"arc A1 to Y: the rise output's cover at tt_100C_1v50 in the index names states \['A2=1 B1=1 B2=1'\], "
     "which the arc does not have"),
    (lambda covers, name: covers[name].pop("fall"),
     "arc A1 to Y: the index holds no cover of the fall output at tt_100C_1v50"),
    (lambda covers, name: covers.pop(name),
     "arc A1 to Y: the index holds no covers at tt_100C_1v50"),
    (lambda covers, name: covers[name].update(fall=[]),
     "arc A1 to Y: the fall output's cover at tt_100C_1v50 in the index is empty"),
    (lambda covers, name: covers[name].update(rise="A2=1 B1=0 B2=0"),
     "arc A1 to Y: the rise output's cover at tt_100C_1v50 in the index is 'A2=1 B1=0 B2=0', not a list"),
    (lambda covers, name: covers[name].update(rise=covers[name]["rise"] * 2),
     "arc A1 to Y: the rise output's cover at tt_100C_1v50 in the index names a state twice"),
], ids=["unknown state", "edge missing", "point missing", "empty", "garbled", "state twice"])
def test_stored_cover_that_the_arc_cannot_run_fails(first, tmp_path, change, message):
    # the file check refuses some of these already, so the entry is edited after reading
    entry = stored_entry(first, tmp_path)
    edit_cover("A1 to Y", OTHER.name, change)(entry)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=entry)
    with pytest.raises(CharacterisationError, match=f"sky130_fd_sc_hd__a22oi_1 {message}"):
        again.run()


def test_stored_cover_without_a_carried_state_fails(first, tmp_path):
    def carry_another(entry):
        arc = entry["arcs"]["A1 to Y"]
        labels = {label for point in arc["covers"].values() for label in point["rise"]}
        other = next(state.state.label() for state in next(item for item in first.arcs if item.name == "A1 to Y").states
                     if state.state.label() not in labels)
        arc["carried"]["rise"] = arc["carried"]["rise"] + [other]

    entry = stored_entry(first, tmp_path, carry_another)
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=entry)
    with pytest.raises(CharacterisationError, match="rise output's cover at tt_100C_1v50 in the index lacks the "
                                                    "carried states"):
        again.run()


@pytest.mark.parametrize("value", ["1e-9", -1e-9, 0.0, float("nan"), None],
                         ids=["string", "negative", "zero", "nan", "missing"])
def test_stored_largest_slew_that_is_no_positive_number_fails(first, tmp_path, value):
    entry = stored_entry(first, tmp_path)
    if value is None:
        del entry["largest_slew"][OTHER.name]
        match = "the index holds no largest slew at tt_100C_1v50"
    else:
        entry["largest_slew"][OTHER.name] = value
        match = "the index gives the largest slew at tt_100C_1v50 as .*, not a positive number of seconds"
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), CountingRunner(), stored=entry)
    with pytest.raises(CharacterisationError, match=f"sky130_fd_sc_hd__a22oi_1: {match}"):
        again.run()


# ----------------------------------------------------------------------------
# Bench level
# ----------------------------------------------------------------------------

def test_search_points_are_the_default_sweep_and_the_corners():
    bench = config.load()
    points = bench_module.search_points(bench, KIT)
    assert set(bench.points) <= set(points)
    names = {point.name for point in points}
    assert {"tt_025C_1v95", "tt_n40C_1v20", "tt_125C_1v20", "tt_n55C_1v80", "ss_n40C_1v60"} <= names
    # 68 sweep points hold every corner but ss_n40C_1v60
    assert len(points) == 69
    narrowed = dataclasses.replace(bench, points=bench.points[:1])
    assert len(bench_module.search_points(narrowed, KIT)) == 68


def test_index_holds_every_point_of_the_default_sweep():
    # the extrapolated points and the corner on no line take their covers from the file too
    from dovet.sweep import grid
    from dovet.sweep.run import corners_off_lines

    bench = config.load()
    built = grid.build(bench.sweep, KIT.header.nom_voltage)
    search = set(bench_module.search_points(bench, KIT))
    corners = corners_off_lines(bench, built)
    assert set(built.points) | set(corners) <= search
    assert {point.name for point in built.points if point.extrapolated} == {"tt_n55C_1v80", "tt_150C_1v80"}
    assert [point.name for point in corners] == ["ss_n40C_1v60"]


def test_configuration_without_a_committed_index_refines(tmp_path):
    path = tmp_path / "bench.toml"
    path.write_text(config.default_text())
    bench = config.load(str(path))
    assert bench_module.committed_index(bench, KIT) == (None, bench_module.committed_index(bench, KIT)[1])
    assert index_file.locate(bench.source) == tmp_path / "index" / "bench.json"


def test_garbled_committed_index_is_refused(tmp_path):
    path = tmp_path / "bench.toml"
    path.write_text(config.default_text())
    (tmp_path / "index").mkdir()
    (tmp_path / "index" / "bench.json").write_text("{")
    with pytest.raises(index_file.IndexFileError, match=rf"run `dovet index {path}`"):
        bench_module.committed_index(config.load(str(path)), KIT)


@pytest.mark.parametrize("change", ["setting", "option"])
def test_committed_index_of_a_changed_bench_is_refused(change):
    bench = config.load()
    if change == "setting":
        bench = dataclasses.replace(bench, index=dataclasses.replace(bench.index, passes=3))
    else:
        bench = dataclasses.replace(bench, options=(".options reltol=1e-4",))
    with pytest.raises(index_file.IndexFileError, match="out of date, settings differ; run `dovet index`"):
        bench_module.committed_index(bench, KIT)


BENCH_TEXT = (Path(__file__).parent / "cases" / "index_inv.toml").read_text()


def bench_of(tmp_path, cell: str):
    path = tmp_path / "bench.toml"
    path.write_text(BENCH_TEXT.replace("sky130_fd_sc_hd__inv_1", cell))
    return config.load(str(path))


def arc_entry(arc, points) -> dict:
    labels = [state.state.label() for state in arc.states]
    return {"slews": [5e-12, 1e-10], "loads": [5e-16, 4e-15], "states": labels,
            "carried": {"rise": [], "fall": []},
            "covers": {point.name: {"rise": labels[:1], "fall": labels[:1]} for point in points},
            "verdict": {"left_out": False, "worst": 0.5, "text": ""},
            "refinement": {"judged": {point.name: 0.5 for point in points}}}


def committed_with_states(bench, change=None) -> Path:
    """The bench's committed index, current but for its axes, with the states of the cell's arcs."""
    name = bench.cells[0]
    cell = KIT.cell(name)
    arcs = flow_type(KIT, cell).arcs_of(KIT, cell)
    points = bench_module.search_points(bench, KIT)
    entry = {"index_points": [{"section": "tt", "temperature": 25.0, "vdd": 1.8}],
             "max_capacitance": {pin.name: 1e-13 for pin in cell.outputs},
             "largest_slew": {point.name: 1e-9 for point in points},
             "arcs": {arc.name: arc_entry(arc, points) for arc in arcs}}
    if change:
        change(entry["arcs"])
    _, parts = bench_module.committed_index(bench, KIT)
    path = index_file.locate(bench.source)
    label = bench_module.config_label(bench)
    index_file.write(path, index_file.render(label, index_file.command_text(label), parts, "ngspice-45",
                                             points, {name: entry}))
    return path


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__dfxtp_1"])
def test_committed_index_with_the_states_of_the_cell_is_read(tmp_path, cell):
    bench = bench_of(tmp_path, cell)
    committed_with_states(bench)
    cells, _ = bench_module.committed_index(bench, KIT)
    assert list(cells) == [cell]


def refused_states(bench, change) -> str:
    path = committed_with_states(bench, change)
    with pytest.raises(index_file.IndexFileError) as caught:
        bench_module.committed_index(bench, KIT)
    message = str(caught.value)
    assert f"index {path}:" in message and f"run `dovet index {bench.source}` to make it again" in message
    return message


def test_arc_that_gained_a_state_is_refused(tmp_path):
    def drop(arcs):
        arcs["A1 to Y"]["states"].pop()

    message = refused_states(bench_of(tmp_path, A22OI.name), drop)
    assert "cell sky130_fd_sc_hd__a22oi_1 arc A1 to Y has states ['A2=1 B1=0 B2=0', 'A2=1 B1=0 B2=1', " in message
    assert "gained ['A2=1 B1=1 B2=0']" in message and "lost" not in message


def test_arc_that_lost_a_state_is_refused(tmp_path):
    def add(arcs):
        arcs["B2 to Y"]["states"].append("A1=1 A2=1 B1=1")

    message = refused_states(bench_of(tmp_path, A22OI.name), add)
    assert "arc B2 to Y" in message and "lost ['A1=1 A2=1 B1=1']" in message and "gained" not in message


def test_arc_whose_states_changed_order_is_refused(tmp_path):
    def turn(arcs):
        arcs["A1 to Y"]["states"].reverse()

    message = refused_states(bench_of(tmp_path, A22OI.name), turn)
    assert "arc A1 to Y" in message and "the same labels in another order or count" in message


def test_flip_flop_clock_arc_with_a_state_is_refused(tmp_path):
    def add(arcs):
        arcs["CLK to Q"]["states"].append("D=1")

    message = refused_states(bench_of(tmp_path, "sky130_fd_sc_hd__dfxtp_1"), add)
    assert "cell sky130_fd_sc_hd__dfxtp_1 arc CLK to Q has states ['-'], the index holds ['-', 'D=1']" in message


def test_index_with_an_arc_the_cell_lacks_is_refused(tmp_path):
    def add(arcs):
        arcs["C1 to Y"] = dict(arcs["A1 to Y"])

    message = refused_states(bench_of(tmp_path, A22OI.name), add)
    assert "cell sky130_fd_sc_hd__a22oi_1 has arcs" in message and "'C1 to Y'" in message


def test_committed_index_of_the_default_bench_is_current():
    bench = config.load()
    cells, _ = bench_module.committed_index(bench, KIT)
    assert cells is not None and set(cells) == set(bench.all_cells)
    data = json.loads(index_file.locate(bench.source).read_text())
    assert data["command"] == "dovet index"
    assert data["generated"].startswith("Generated by `dovet index`")
