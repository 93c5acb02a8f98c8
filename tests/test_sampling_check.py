# ----------------------------------------------------------------------------
# test_sampling_check.py
# Entry pick, bounds, library reading and report of the sampling check
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dovet.characterise import decks
from dovet.characterise.arcs import Arc
from dovet.characterise.flow import IndexSettings
from dovet.characterise.logic import NEGATIVE, SideState
from dovet.characterise.points import Point
from dovet.characterise.runs import StateRuns
from dovet.characterise.sequential import ClockedRequest
from dovet.characterise.three_state import DISABLE, ENABLE, ThreeStateSensitisation, expected_disable_delay
from dovet.kits import get_kit
from dovet.sampling_check import (Flow, SamplingError, cell_parts, compare, groups, library_file, passed, plan,
                                  ratio, read_library, reference_request, report_text, step_control,
                                  worst_entries, worst_item)

CASES = Path(__file__).parent / "cases" / "liberty"
CASE  = CASES / "sampling_case.lib"
TYPES = CASES / "sampling_timing_types.lib"
ARCS  = {"case_inv": [Arc("A", "Y", ())]}

# one related pin, three timing types
TRI = {"case_tri": [Arc("TE_B", "Z", ()), Arc("TE_B", "Z", (), timing_type=ENABLE),
                    Arc("TE_B", "Z", (), timing_type=DISABLE)]}
XOR = {"case_xor": [Arc("A", "Y", (), "positive"), Arc("A", "Y", (), "negative")]}


# ----------------------------------------------------------------------------
# Worst entries
# ----------------------------------------------------------------------------

CORNERS = [(0, 0), (0, 3), (3, 0), (3, 3)]


def table(**entries):
    values = np.array([[1.0, 2.0, 3.0, 4.0],
                       [5.0, 6.0, 7.0, 8.0],
                       [9.0, 10.0, 11.0, 12.0],
                       [13.0, 14.0, 15.0, 16.0]])
    for name, value in entries.items():
        row, column = int(name[1]), int(name[2])
        values[row, column] = value
    return values


def test_corners_and_largest_slew_entry():
    assert worst_entries(table(e12=30.0)) == CORNERS + [(1, 2)]


@pytest.mark.parametrize("first, second, pick", [(30.0, 20.0, (1, 1)), (20.0, 30.0, (2, 2))])
def test_larger_of_two_candidates_is_picked(first, second, pick):
    assert worst_entries(table(e11=first, e22=second)) == CORNERS + [pick]


def test_largest_slew_at_a_corner_counts_once():
    assert worst_entries(table()) == CORNERS


def test_tie_with_a_corner_counts_once():
    entries = worst_entries(table(e21=16.0))
    assert entries == CORNERS


@pytest.mark.parametrize("values", [np.array([[1.0, math.nan], [2.0, 3.0]]), np.array([1.0, 2.0]),
                                    np.zeros((0, 3))])
def test_garbled_transition_table_fails(values):
    with pytest.raises(SamplingError):
        worst_entries(values)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_relative_term_of_delay_and_slew(figure, sign):
    reference = 1e-9                          # 0.5 % is 5 ps, above the 0.5 ps floor
    assert ratio(figure, reference * (1.0 + sign * 0.00499), reference) < 1.0
    assert ratio(figure, reference * (1.0 + sign * 0.00501), reference) > 1.0


@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_absolute_term_of_delay_and_slew(figure, sign):
    reference = 20e-12                        # 0.5 % is 0.1 ps, below the 0.5 ps floor
    assert ratio(figure, reference + sign * 0.499e-12, reference) < 1.0
    assert ratio(figure, reference + sign * 0.501e-12, reference) > 1.0


def test_negative_delay_takes_its_size():
    reference = -1e-9
    assert ratio("delay", reference * 1.00499, reference) < 1.0
    assert ratio("delay", reference * 1.00501, reference) > 1.0


@pytest.mark.parametrize("reference", [50e-15, -15e-15])    # 1 % is 0.5 and 0.15 fJ, above the 0.1 fJ floor
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_relative_term_of_energy(reference, sign):
    assert ratio("energy", reference * (1.0 + sign * 0.0099), reference) < 1.0
    assert ratio("energy", reference * (1.0 + sign * 0.0101), reference) > 1.0


@pytest.mark.parametrize("reference", [2e-15, -2e-15])      # 1 % is 0.02 fJ, below the 0.1 fJ floor
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_absolute_term_of_energy(reference, sign):
    assert ratio("energy", reference + sign * 0.099e-15, reference) < 1.0
    assert ratio("energy", reference + sign * 0.101e-15, reference) > 1.0


def test_energy_near_zero_takes_the_absolute_term():
    assert ratio("energy", 0.05e-15, 0.0) == pytest.approx(0.5)
    assert ratio("energy", -0.067e-15, -0.073e-15) == pytest.approx(0.06)


@pytest.mark.parametrize("product, reference", [(math.nan, 1e-9), (1e-9, math.inf), (None, 1e-9)])
def test_figure_that_is_not_a_number_fails(product, reference):
    with pytest.raises(SamplingError):
        ratio("delay", product, reference)


def test_compare_refuses_the_wrong_output_edge():
    figures = {"edge": "fall", "delay": 1e-10, "transition": 1e-10, "energy": 1e-15}
    with pytest.raises(SamplingError, match="measured the output 'fall'"):
        compare(figures, figures, "rise")


def test_compare_judges_every_figure():
    reference = {"edge": "rise", "delay": 1e-10, "transition": 2e-10, "energy": 40e-15}
    product = dict(reference, energy=41e-15)
    ratios = compare(product, reference, "rise")
    assert ratios["delay"] == 0.0 and ratios["transition"] == 0.0
    assert ratios["energy"] == pytest.approx(2.5)
    assert not passed(ratios)


def test_figure_absent_on_both_sides_is_not_judged():
    figures = {"edge": "fall", "delay": 1e-10, "transition": 2e-10, "window": 3e-9}
    ratios = compare(figures, dict(figures, delay=1.001e-10), "fall", ("delay", "transition"))
    assert sorted(ratios) == ["delay", "transition"]
    assert passed(ratios)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figure_absent_on_one_side_fails(order):
    full = {"edge": "rise", "delay": 1e-10, "transition": 2e-10, "energy": 4e-15}
    short = {key: value for key, value in full.items() if key != "energy"}
    product, reference = [(full, short)[position] for position in order]
    with pytest.raises(SamplingError, match="run gives the internal energy and the (product|reference) run does not"):
        compare(product, reference, "rise", ("delay", "transition"))


def test_figure_of_the_arc_absent_on_both_sides_fails():
    figures = {"edge": "rise", "delay": 1e-10, "transition": 2e-10}
    with pytest.raises(SamplingError, match="neither run gives the internal energy"):
        compare(figures, figures, "rise")


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

def test_library_is_read():
    indexes, capacitances = read_library(CASE, ARCS)
    index = indexes[("case_inv", "A to Y")]
    assert index.slews == pytest.approx((1e-11, 1e-10, 1.5e-9))
    assert index.loads == pytest.approx((0.5e-15, 2e-15, 10e-15, 50e-15))
    assert index.transitions["rise"][2, 3] == pytest.approx(0.73e-9)
    assert index.transitions["fall"].shape == (3, 4)
    assert capacitances[("case_inv", "Y")] == pytest.approx(50e-15)


def test_missing_library_fails(tmp_path):
    (tmp_path / "tt_025C_1v80").mkdir()
    with pytest.raises(SamplingError, match="no library of corner tt_025C_1v80"):
        library_file(tmp_path, "tt_025C_1v80")
    with pytest.raises(SamplingError, match="cannot read"):
        read_library(tmp_path / "tt_025C_1v80" / "absent.lib", ARCS)


def test_library_of_a_corner_is_found(tmp_path):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "dovet_case.lib").write_text(CASE.read_text())
    assert library_file(tmp_path, "tt_025C_1v80") == folder / "dovet_case.lib"


def test_missing_cell_fails():
    with pytest.raises(SamplingError, match="cell case_nand2 is missing from the library"):
        read_library(CASE, {"case_nand2": [Arc("A", "Y", ())]})


def test_missing_arc_fails():
    with pytest.raises(SamplingError, match="arc B to Y is missing from the library"):
        read_library(CASE, {"case_inv": [Arc("A", "Y", ()), Arc("B", "Y", ())]})


@pytest.mark.parametrize("old, new", [('"0.160, 0.170, 0.240, 0.73"', '"0.160, nan, 0.240, 0.73"'),
                                      ('"0.160, 0.170, 0.240, 0.73"', '"0.160, 0.170, 0.240"'),
                                      ('"0.006, 0.015, 0.060, 0.29"', '"0.006, 0.015, 0.060, -0.29"'),
                                      ("max_capacitance : 0.05;", ""),
                                      ('index_1 ("0.01, 0.1, 1.5");', 'index_1 ("0.01, 1.5, 0.1");')])
def test_garbled_library_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(SamplingError):
        read_library(path, ARCS)


# ----------------------------------------------------------------------------
# Timing groups by timing type
# ----------------------------------------------------------------------------

def test_timing_group_is_picked_by_timing_type():
    indexes, capacitances = read_library(TYPES, TRI)
    loads = {name: index.loads[1] for (_, name), index in indexes.items()}
    assert loads == pytest.approx({"TE_B to Z": 2e-15, "TE_B to Z three_state_enable": 3e-15,
                                   "TE_B to Z three_state_disable": 4e-15})
    assert indexes[("case_tri", "TE_B to Z three_state_disable")].transitions["fall"][1, 2] == pytest.approx(8.3e-9)
    assert capacitances[("case_tri", "Z")] == pytest.approx(50e-15)


def test_halves_of_a_binate_arc_are_told_apart():
    indexes, _ = read_library(TYPES, XOR)
    assert indexes[("case_xor", "A to Y positive")].loads[1] == pytest.approx(5e-15)
    assert indexes[("case_xor", "A to Y negative")].loads[1] == pytest.approx(6e-15)


def test_arc_of_another_timing_type_is_missing():
    with pytest.raises(SamplingError, match="arc A to Y three_state_enable is missing from the library"):
        read_library(TYPES, {"case_xor": [Arc("A", "Y", (), timing_type=ENABLE)]})


NEXT = "\n" + " " * 16          # from one attribute of a timing group to the next


@pytest.mark.parametrize("old, new, arcs, match", [
    ("timing_type : three_state_disable;", "timing_type : three_state_enable;", TRI,
     "arc TE_B to Z three_state_enable has 2 timing groups of timing type three_state_enable"),
    ("timing_type : three_state_enable;", "", TRI,
     "arc TE_B to Z has 2 timing groups of timing type combinational"),
    (f"negative_unate;{NEXT}timing_type : combinational;", f"positive_unate;{NEXT}timing_type : combinational;", XOR,
     "arc A to Y positive has 2 timing groups of timing type combinational"),
    (f"positive_unate;{NEXT}timing_type : combinational;", f"non_unate;{NEXT}timing_type : combinational;", XOR,
     "has a when but timing_sense 'non_unate'")])
def test_garbled_timing_groups_fail(tmp_path, old, new, arcs, match):
    text = TYPES.read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(SamplingError, match=match):
        read_library(path, arcs)


# ----------------------------------------------------------------------------
# Planned runs
# ----------------------------------------------------------------------------

class PlanRuns:
    """The state picks of the bench's runs, with a request that names what was asked."""
    serving_states = StateRuns.serving_states
    input_edge = StateRuns.input_edge

    def switch_request(self, point, arc, state, slew, load, input_edges):
        return (arc.name, state, input_edges)


def test_enable_arc_plans_each_state_on_its_own_output_edge():
    states = tuple(ThreeStateSensitisation(SideState((("A", level),)), NEGATIVE, "fall", edge)
                   for level, edge in ((0, "fall"), (1, "rise")))
    arc = Arc("TE_B", "Z", states, timing_type=ENABLE)
    point = Point("tt", 25.0, 1.8)
    indexes, _ = read_library(TYPES, {"case_tri": [arc]})
    flow = Flow(SimpleNamespace(name="case_tri"), [arc], [point], {}, PlanRuns())
    planned = plan([flow], {point.name: indexes})
    picks = {(item.output_edge, item.state, item.input_edge) for item in planned}
    assert picks == {("rise", 1, "fall"), ("fall", 0, "fall")}
    assert len(planned) == 2 * 4                # four corners an edge, one state each
    assert all(item.request == (arc.name, item.state, ("fall",)) for item in planned)


# ----------------------------------------------------------------------------
# Product and reference requests
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


def test_flip_flop_runs_its_clock_arc_in_clocked_requests(kit):
    cell = kit.cell("sky130_fd_sc_hd__dfxtp_1")
    arcs, runs_type = cell_parts(kit, cell)
    assert [(arc.name, arc.timing_type) for arc in arcs] == [("CLK to Q", "rising_edge")]
    assert "energy" in arcs[0].figures
    runs = runs_type(kit, cell, IndexSettings(), None)
    product = runs.switch_request(Point("tt", 25.0, 1.8), arcs[0], 0, 1e-10, 10e-15, input_edges=("rise",))
    assert isinstance(product, ClockedRequest) and product.samples == 0 and product.transition > 0.0
    reference = reference_request(product)
    assert reference.samples == 4000
    assert dataclasses.replace(reference, samples=0) == product


def test_three_state_cell_gives_its_arcs_as_the_product_names_them(kit):
    cell = kit.cell("sky130_fd_sc_hd__ebufn_2")
    arcs, runs_type = cell_parts(kit, cell)
    assert runs_type is StateRuns
    assert [arc.name for arc in arcs] == ["A to Z", "TE_B to Z three_state_enable", "TE_B to Z three_state_disable"]
    assert [arc.figures for arc in arcs] == [("delay", "transition", "energy"), ("delay", "transition"),
                                             ("delay", "transition")]
    runs = runs_type(kit, cell, IndexSettings(), None)
    disable = arcs[2]
    state = runs.serving_states(disable, "rise")[0]
    product = runs.switch_request(Point("tt", 25.0, 1.8), disable, state, 1e-10, 10e-15,
                                  input_edges=(runs.input_edge(disable, state, "rise"),))
    assert product.transition == pytest.approx(expected_disable_delay(10e-15))
    assert reference_request(product).samples == 4000


@pytest.mark.parametrize("samples, transition", [(500, 1e-11), (0, 0.0)])
def test_product_request_without_step_control_fails(samples, transition):
    request = SimpleNamespace(context="case_inv arc A to Y", samples=samples, transition=transition)
    with pytest.raises(SamplingError, match="not the bench's step control"):
        reference_request(request)


# ----------------------------------------------------------------------------
# Summary and report
# ----------------------------------------------------------------------------

def item(edge="rise", ratios=(0.2, 0.3, 0.4), corner="tt_025C_1v80", slew=5e-12, load=0.5e-15, arc="A to Y",
         cell="case_inv"):
    ratios = dict(zip(("delay", "transition", "energy"), ratios))
    return {"cell": cell, "arc": arc, "output_edge": edge, "input_edge": "fall", "corner": corner,
            "state": "-", "slew": slew, "load": load, "largest_slew_entry": False, "ratios": ratios,
            "passed": passed(ratios)}


def enable_item(edge="rise", ratios=(0.2, 0.3)):
    return item(edge, ratios, arc="TE_B to Z three_state_enable", cell="case_tri")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_item_in_both_orders(order):
    candidates = [item(ratios=(0.2, 0.9, 0.1), slew=5e-12), item(ratios=(0.7, 0.3, 0.1), slew=1.5e-9)]
    items = [candidates[position] for position in order]
    assert worst_item(items, "delay")["slew"] == 1.5e-9
    assert worst_item(items, "transition")["slew"] == 5e-12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_item_skips_an_item_without_the_figure(order):
    candidates = [enable_item(ratios=(0.9, 0.3)), item(ratios=(0.2, 0.1, 0.4), arc="A to Z", cell="case_tri")]
    items = [candidates[position] for position in order]
    assert worst_item(items, "delay")["arc"] == "TE_B to Z three_state_enable"
    assert worst_item(items, "energy")["arc"] == "A to Z"
    assert worst_item([enable_item()], "energy") is None


def test_one_miss_fails_its_group():
    found = groups([item(), item(ratios=(0.2, 1.2, 0.4)), item(edge="fall")])
    assert [(group["output_edge"], group["runs"], group["passed"]) for group in found] == \
        [("rise", 2, False), ("fall", 1, True)]


def fake_data(dirty=True):
    cost = {kind: {"runs": 8, "seconds": seconds, "transients": 8.0}
            for kind, seconds in (("slope", 0.1), ("product", 0.1), ("reference", 1.2))}
    return {"command": "python -m dovet.sampling_check --libraries build/lib --jobs 3", "commit": "abc1234",
            "dirty": dirty, "config": "configs/sky130.toml", "libraries": "build/lib",
            "corners": ["tt_025C_1v80"], "ngspice": "ngspice-45", "jobs": 3, "usable_cores": 3, "cores": 8,
            "samples": 4000, "step": step_control(), "cost": cost,
            "items": [item(), item(edge="fall", ratios=(0.1, 0.2, 1.5), slew=1.5e-9)]}


def test_report_names_its_command_and_commit():
    text = report_text(fake_data())
    lines = text.splitlines()
    assert lines[0] == "# Edge sampling check"
    assert lines[2].startswith("Generated by `python -m dovet.sampling_check` from the libraries in `build/lib`")
    assert "`python -m dovet.sampling_check --libraries build/lib --jobs 3` at commit abc1234" in text
    assert "The work tree was dirty" in text
    assert "## 1. Run" in text and "## 2. Bounds" in text and "## 4. Cost" in text


def test_report_gives_misses_and_cost():
    text = report_text(fake_data(dirty=False))
    assert "The work tree was clean." in text
    assert "| internal energy |         1.500 |" in text and "| miss   |" in text
    assert "1 of 2 comparisons miss a bound" in text
    row = next(line for line in text.splitlines() if line.startswith("| reference, 4000 samples"))
    assert [cell.strip() for cell in row.strip("|").split("|")] == ["reference, 4000 samples", "8", "0.1500", "1.000"]
    assert "12.0 times" in text


def test_report_names_step_control():
    text = report_text(fake_data())
    assert "stop / 500" not in text
    assert "The product run takes the transient of the bench, which is step control." in text
    assert ("`.options chgtol=1e-18 trtol=0.5` and `.options method=gear` from the deck templates, under a largest "
            "step of the smaller of stop / 100 and the expected output transition / 3.") in " ".join(text.split())
    assert "of stop / 4000 for a switching run and window / 4000 for a clocked run" in " ".join(text.split())
    assert "| internal energy | 1 % or 0.1 fJ, whichever is larger" in text
    assert "| delay           | 0.5 % or 0.5 ps, whichever is larger" in text
    assert "Setup and hold times are not compared" in text


@pytest.mark.parametrize("sequential", [".options chgtol=1e-18 trtol=1\n.options method=gear", "* no options"])
def test_deck_templates_that_disagree_on_their_options_fail(monkeypatch, sequential):
    texts = {"cell": ".options chgtol=1e-18 trtol=0.5\n${options}\n.options method=gear", "sequential": sequential}
    monkeypatch.setattr(decks, "template_text", lambda name: texts[name])
    with pytest.raises(SamplingError, match="do not give the same fixed .options lines"):
        step_control()


def test_report_gives_three_state_arcs_without_energy():
    data = fake_data()
    data["items"] = [enable_item(), enable_item(edge="fall", ratios=(0.4, 1.1)),
                     item(arc="A to Z", cell="case_tri", ratios=(0.1, 0.1, 0.6))]
    text = report_text(data)
    assert "### 3.1 case_tri, output rise" in text and "### 3.2 case_tri, output fall" in text
    assert "| slew            |         0.300 | TE_B to Z three_state_enable | " in text
    assert "| internal energy |         0.600 | A to Z                       | " in text
    assert "No run of this output edge gives the internal energy." in text
    assert "1 of 3 comparisons miss a bound" in text


# ----------------------------------------------------------------------------
# One max_capacitance an output over the corners
# ----------------------------------------------------------------------------

def test_one_max_capacitance_over_the_corners():
    from dovet.sampling_check import one_max_capacitance

    libraries = [{("case_inv", "Y"): 5e-14}, {("case_inv", "Y"): 5e-14}]
    assert one_max_capacitance("case_inv", "Y", libraries) == pytest.approx(5e-14, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_that_disagree_on_max_capacitance_fail(order):
    from dovet.sampling_check import one_max_capacitance

    libraries = [{("case_inv", "Y"): 5e-14}, {("case_inv", "Y"): 5.1e-14}][::order]
    with pytest.raises(SamplingError, match="not one value"):
        one_max_capacitance("case_inv", "Y", libraries)
