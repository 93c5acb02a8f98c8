# ----------------------------------------------------------------------------
# test_bench.py
# Report of a run from its cell flows
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from dovet.characterise.arcs import cell_arcs
from dovet.characterise.bench import Outcome, summary
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.characterise.points import Point
from dovet.characterise.refine import CellError

KIT = get_kit("sky130_fd_sc_hd")
POINT = Point("tt", 25.0, 1.8)


def outcome(refinement, point_missed=()):
    cell = KIT.cell("sky130_fd_sc_hd__inv_1")
    arcs = cell_arcs(cell)
    judgement = SimpleNamespace(worst={(POINT.name, "A to Y"): 1.3 if point_missed else 0.4})
    flow = SimpleNamespace(cell=cell, arcs=arcs, refinement=refinement(arcs[0]), runs=10, fastest=POINT,
                           slowest=POINT, slews={arcs[0]: [1e-11, 1e-10]}, loads={arcs[0]: [1e-15, 1e-14]},
                           max_capacitance={"Y": 1e-14}, reach={arcs[0]: (1e-10, 1e-10)}, missed=[],
                           covering_states=lambda arc: {edge: {"carried": ["-"], "fewest": 1, "most": 1}
                                                        for edge in ("rise", "fall")},
                           edge_runs={"rise": 6, "fall": 4}, points=[POINT], judgement=judgement,
                           point_missed=list(point_missed))
    bench = SimpleNamespace(source="configs/test.toml", points=[POINT])
    return Outcome(bench=bench, flows=[flow], timing={"core_share": 0.5})


def test_arc_without_a_refinement_record_fails():
    with pytest.raises(CharacterisationError, match="arc A to Y: no refinement record"):
        summary(outcome(lambda arc: {}))


def test_arc_left_out_at_one_point_is_reported_with_its_worst_centre():
    worst = CellError(0.5, "cell_fall", "tt_025C_1v80", 1.1e-11, 1e-11)
    record = {"cells_checked": 3, "final_cells": 1, "worst": worst, "slew_points": 2, "load_points": 2}
    text = "cell_fall between grid points at tt_025C_1v80: 1.30 times the bound"
    data = summary(outcome(lambda arc: {arc: record}, [(POINT.name, "A to Y", text)]))
    cell = data["cells"][0]
    assert cell["missed_at_points"] == [{"point": POINT.name, "arc": "A to Y", "error": text}]
    assert cell["centres_worst"] == {POINT.name: {"A to Y": 1.3}}
    assert cell["missed"] == []


def test_midpoint_figure_is_the_recorded_worst():
    worst = CellError(1.234, "cell_fall", "tt_025C_1v80", 1.1e-11, 1e-11)
    record = {"cells_checked": 3, "final_cells": 1, "worst": worst, "slew_points": 2, "load_points": 2}
    data = summary(outcome(lambda arc: {arc: record}))
    arc = data["cells"][0]["arcs"][0]
    assert arc["midpoint_worst_of_half_bound"] == 1.234
    assert arc["midpoint_worst_table"] == "cell_fall"
    assert arc["midpoint_worst_point"] == "tt_025C_1v80"
    assert (arc["cells_checked"], arc["final_cells"]) == (3, 1)
