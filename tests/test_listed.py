# ----------------------------------------------------------------------------
# test_listed.py
# Arcs that the pending list leaves out of one point's library
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from dovet.characterise.liberty import write_library
from dovet.characterise.points import Point
from dovet.kits import get_kit
from dovet.listed import ListedError, leave_out_listed, listed_arcs
from dovet.sweep.fit import read_library
from test_liberty_writer import inverter_model

KIT = get_kit("sky130_fd_sc_hd")
INVERTER = "sky130_fd_sc_hd__inv_1"
WARM, COLD = Point("tt", 25.0, 1.8), Point("ss", -40.0, 1.6)


def pending(tmp_path, text: str):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_with_a_point_are_listed_with_their_reason(tmp_path):
    path = pending(tmp_path, f"arc:{INVERTER}:A:Y:ss_n40C_1v60    slew 5.2 % past the bound\n"
                             f"arc:{INVERTER}:A:Y    left out of every library, 6 % between grid points\n"
                             "dovet:sweep_time    not measured\n")
    assert listed_arcs(path) == {(INVERTER, "A to Y", "ss_n40C_1v60"): "slew 5.2 % past the bound"}


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(ListedError, match="cannot read"):
        listed_arcs(tmp_path / "absent")


def test_a_garbled_row_with_a_point_fails(tmp_path):
    with pytest.raises(ListedError):
        listed_arcs(pending(tmp_path, f"arc:{INVERTER}:A::ss_n40C_1v60    slew 5.2 % past the bound\n"))


def run_of(tmp_path):
    """Libraries of the inverter at two points, and the report of that run."""
    models = {point.name: [inverter_model(point)] for point in (WARM, COLD)}
    bench = SimpleNamespace(kit=KIT.name, library=None, points=[WARM, COLD], output=tmp_path / "lib")
    paths = {name: write_library(KIT, point, models[name], bench.output)
             for name, point in ((WARM.name, WARM), (COLD.name, COLD))}
    data = {"cells": [{"cell": INVERTER, "arcs": [{"arc": "A to Y"}], "missed_at_points": []}]}
    return SimpleNamespace(bench=bench, models=models), data, paths


def arcs_in(path) -> set:
    return {arc for _, arc, *_ in read_library(path)[1]}


def test_a_listed_arc_leaves_its_point_alone(tmp_path):
    outcome, data, paths = run_of(tmp_path)
    removed = leave_out_listed(outcome, {(INVERTER, "A to Y", COLD.name): "slew 5.2 % past the bound"}, data)
    assert removed == [(INVERTER, "A to Y", COLD.name)]
    assert outcome.models[COLD.name][0].arcs == []
    assert [table.arc.name for table in outcome.models[WARM.name][0].arcs] == ["A to Y"]
    assert data["cells"][0]["missed_at_points"] == [
        {"point": COLD.name, "arc": "A to Y", "error": "listed in signoff/pending: slew 5.2 % past the bound"}]

    # the cold library is written again without the arc, the warm one keeps it
    assert arcs_in(paths[WARM.name]) == {"A to Y"}
    text = paths[COLD.name].read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and "timing ()" not in text


def test_a_row_of_a_point_the_run_does_not_write_changes_nothing(tmp_path):
    outcome, data, paths = run_of(tmp_path)
    assert leave_out_listed(outcome, {(INVERTER, "A to Y", "tt_n55C_1v80"): "1.2 ps"}, data) == []
    assert data["cells"][0]["missed_at_points"] == []
    assert arcs_in(paths[COLD.name]) == {"A to Y"}


def test_an_arc_already_left_out_at_the_point_is_not_listed_twice(tmp_path):
    outcome, data, _ = run_of(tmp_path)
    judged = {"point": COLD.name, "arc": "A to Y", "error": "cell_fall 1.40 times the bound"}
    data["cells"][0]["missed_at_points"].append(judged)
    assert leave_out_listed(outcome, {(INVERTER, "A to Y", COLD.name): "1.2 ps"}, data) == []
    assert data["cells"][0]["missed_at_points"] == [judged]


def test_a_row_of_an_arc_the_cell_lacks_fails(tmp_path):
    outcome, data, _ = run_of(tmp_path)
    with pytest.raises(ListedError, match="an arc that the cell does not have"):
        leave_out_listed(outcome, {(INVERTER, "B to Y", COLD.name): "1.2 ps"}, data)
