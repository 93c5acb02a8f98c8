# ----------------------------------------------------------------------------
# test_committed_index.py
# Flows on a committed index against flows that refine
# ----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from analytic import FormulaRunner
from dovet.characterise import bench as bench_module
from dovet import config
from dovet.characterise import index_file
from dovet.characterise.flipflop import flow_type
from dovet.characterise.flow import CellFlow, IndexSettings
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.points import Point
from dovet.characterise.runs import canonical
from dovet.characterise.worker import LeakageRequest

KIT = get_kit("sky130_fd_sc_hd")
INDEX_POINTS = [Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)]
OTHER = Point("tt", 100.0, 1.5)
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


class CountingRunner(FormulaRunner):
    """Switch runs from the formula, with 2 fF on every input and 1 nW of leakage; keeps each delay run."""

    def __init__(self):
        super().__init__(KIT, model)
        self.positions = []

    def run(self, harness, requests):
        results = []
        for request in requests:
            if isinstance(request, LeakageRequest):
                results.append({"power": 1e-9})
            elif request.kind == "capacitance":
                results.append({edge: {"capacitance": 2e-15} for edge in request.input_edges})
            else:
                self.positions.append((request.temperature, request.vdd, request.ramp_rise,
                                       request.loads[request.output]))
                results += super().run(harness, [request])
        return results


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


def test_flow_on_the_committed_index_runs_no_cell_centre(tmp_path):
    # every delay run is a grid entry, or the largest-slew run that sets the point's window
    flow, _, _ = refined()
    stored = stored_entry(flow, tmp_path)
    runner = CountingRunner()
    again = CellFlow(KIT, A22OI, [OTHER], IndexSettings(), runner, stored=stored)
    again.run()
    runs = again.state_runs
    allowed = {(runs.ramps(slew)[0], load) for arc in again.arcs for slew in again.slews[arc]
               for load in again.loads[arc]}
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


def arc_entry(arc) -> dict:
    return {"slews": [5e-12, 1e-10], "loads": [5e-16, 4e-15], "states": [state.state.label() for state in arc.states],
            "carried": {"rise": [], "fall": []}, "verdict": {"left_out": False, "worst": 0.5, "text": ""},
            "refinement": {}}


def committed_with_states(bench, change=None) -> Path:
    """The bench's committed index, current but for its axes, with the states of the cell's arcs."""
    name = bench.cells[0]
    cell = KIT.cell(name)
    arcs = flow_type(KIT, cell).arcs_of(KIT, cell)
    entry = {"index_points": [{"section": "tt", "temperature": 25.0, "vdd": 1.8}],
             "max_capacitance": {pin.name: 1e-13 for pin in cell.outputs},
             "arcs": {arc.name: arc_entry(arc) for arc in arcs}}
    if change:
        change(entry["arcs"])
    _, parts = bench_module.committed_index(bench, KIT)
    path = index_file.locate(bench.source)
    label = bench_module.config_label(bench)
    index_file.write(path, index_file.render(label, index_file.command_text(label), parts, "ngspice-45",
                                             bench_module.search_points(bench, KIT), {name: entry}))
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
