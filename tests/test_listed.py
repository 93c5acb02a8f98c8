# ----------------------------------------------------------------------------
# test_listed.py
# Arcs that the pending list leaves out of one point's library
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from dovet.characterise.liberty import write_library
from dovet.characterise.points import Point
from dovet.kits import get_kit
from dovet.listed import ListedError, leave_out_listed, listed_arcs, report_listed, run_listing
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


def test_a_run_from_a_folder_without_the_list_has_none(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert run_listing(None) == {}
    (tmp_path / "signoff").mkdir()
    pending(tmp_path / "signoff", f"arc:{INVERTER}:A:Y:ss_n40C_1v60    slew 5.2 % past the bound\n")
    assert run_listing(None) == {(INVERTER, "A to Y", "ss_n40C_1v60"): "slew 5.2 % past the bound"}
    with pytest.raises(ListedError, match="cannot read"):
        run_listing(str(tmp_path / "absent"))


def test_a_garbled_row_with_a_point_fails(tmp_path):
    with pytest.raises(ListedError):
        listed_arcs(pending(tmp_path, f"arc:{INVERTER}:A::ss_n40C_1v60    slew 5.2 % past the bound\n"))


def run_of(tmp_path, point_missed=()):
    """Libraries of the inverter at two points, the run's outcome and its report."""
    models = {point.name: [inverter_model(point)] for point in (WARM, COLD)}
    bench = SimpleNamespace(kit=KIT.name, library=None, points=[WARM, COLD], output=tmp_path / "lib")
    paths = {name: write_library(KIT, point, models[name], bench.output)
             for name, point in ((WARM.name, WARM), (COLD.name, COLD))}
    model = models[WARM.name][0]
    flow = SimpleNamespace(cell=model.cell, arcs=[table.arc for table in model.arcs], point_missed=list(point_missed))
    data = {"cells": [{"cell": INVERTER, "missed_at_points": [{"point": point, "arc": arc, "error": text}
                                                               for point, arc, text in point_missed]}]}
    return SimpleNamespace(bench=bench, models=models, flows=[flow]), data, paths


def arcs_in(path) -> set:
    return {arc for _, arc, *_ in read_library(path)[1]}


def test_a_listed_arc_leaves_its_point_alone(tmp_path):
    outcome, data, paths = run_of(tmp_path)
    removed = leave_out_listed(outcome, {(INVERTER, "A to Y", COLD.name): "slew 5.2 % past the bound"})
    text = "listed in signoff/pending: slew 5.2 % past the bound"
    assert removed == [(INVERTER, COLD.name, "A to Y", text)]
    assert outcome.models[COLD.name][0].arcs == []
    assert outcome.models[COLD.name][0].missed_here == [("A to Y", text)]
    assert [table.arc.name for table in outcome.models[WARM.name][0].arcs] == ["A to Y"]
    report_listed(data, removed)
    assert data["cells"][0]["missed_at_points"] == [{"point": COLD.name, "arc": "A to Y", "error": text}]

    # the cold library is written again without the arc, the warm one keeps it
    assert arcs_in(paths[WARM.name]) == {"A to Y"}
    text = paths[COLD.name].read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and "timing ()" not in text


def test_a_row_of_a_point_the_run_does_not_write_changes_nothing(tmp_path):
    outcome, data, paths = run_of(tmp_path)
    assert leave_out_listed(outcome, {(INVERTER, "A to Y", "tt_n55C_1v80"): "1.2 ps"}) == []
    assert arcs_in(paths[COLD.name]) == {"A to Y"}


def test_an_arc_already_left_out_at_the_point_is_not_taken_twice(tmp_path):
    outcome, data, _ = run_of(tmp_path, [(COLD.name, "A to Y", "cell_fall 1.40 times the bound")])
    assert leave_out_listed(outcome, {(INVERTER, "A to Y", COLD.name): "1.2 ps"}) == []


def test_a_row_of_an_arc_the_cell_lacks_fails(tmp_path):
    outcome, data, _ = run_of(tmp_path)
    with pytest.raises(ListedError, match="an arc that the cell does not have"):
        leave_out_listed(outcome, {(INVERTER, "B to Y", COLD.name): "1.2 ps"})
