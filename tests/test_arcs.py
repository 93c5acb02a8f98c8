# ----------------------------------------------------------------------------
# test_arcs.py
# Arcs of a cell, their output edges and thresholds
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from dovet.characterise.arcs import cell_arcs, header_edges
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo

KIT = get_kit("sky130_fd_sc_hd")


@pytest.mark.parametrize("cell, sense, edges", [
    ("sky130_fd_sc_hd__buf_1",  "positive_unate", {"rise": "rise", "fall": "fall"}),
    ("sky130_fd_sc_hd__inv_1",  "negative_unate", {"rise": "fall", "fall": "rise"}),
    ("sky130_fd_sc_hd__nand2_1", "negative_unate", {"rise": "fall", "fall": "rise"}),
])
def test_output_edge_follows_the_sense(cell, sense, edges):
    arcs = cell_arcs(KIT.cell(cell))
    for arc in arcs:
        assert arc.sense == sense
        for state in range(len(arc.states)):
            for input_edge, output_edge in edges.items():
                assert arc.output_edge(state, input_edge) == output_edge


def test_arcs_of_a_two_input_cell():
    arcs = cell_arcs(KIT.cell("sky130_fd_sc_hd__nand2_1"))
    assert [arc.name for arc in arcs] == ["A to Y", "B to Y"]
    assert [arc.states[0].state.as_dict() for arc in arcs] == [{"B": 1}, {"A": 1}]


def test_binate_arc_is_two_unate_halves_each_with_its_when():
    cell = CellInfo("xor_cell", 1.0, (PinInfo("A", "input"), PinInfo("B", "input"),
                                      PinInfo("Y", "output", "(A&!B)|(!A&B)")), ("VGND", "VPWR"))
    arcs = cell_arcs(cell)
    assert [(arc.name, arc.sense, arc.when) for arc in arcs] == [
        ("A to Y positive", "positive_unate", "!B"), ("A to Y negative", "negative_unate", "B"),
        ("B to Y positive", "positive_unate", "!A"), ("B to Y negative", "negative_unate", "A")]
    assert [arc.states[0].state.as_dict() for arc in arcs] == [{"B": 0}, {"B": 1}, {"A": 0}, {"A": 1}]
    assert arcs[0] != arcs[1] and hash(arcs[0]) != hash(arcs[1])
    assert arcs[0].output_edge(0, "rise") == "rise" and arcs[1].output_edge(0, "rise") == "fall"


def test_full_adder_has_three_unate_and_six_half_arcs():
    arcs = {arc.name: arc for arc in cell_arcs(KIT.cell("sky130_fd_sc_hd__fa_1"))}
    assert sorted(arcs) == sorted([f"{pin} to COUT" for pin in ("A", "B", "CIN")] +
                                  [f"{pin} to SUM {half}" for pin in ("A", "B", "CIN")
                                   for half in ("positive", "negative")])
    assert arcs["A to COUT"].when == ""
    assert arcs["A to SUM positive"].when == "(!B&!CIN) | (B&CIN)"
    assert arcs["A to SUM negative"].when == "(!B&CIN) | (B&!CIN)"


def test_mux_select_halves_take_the_fewest_products():
    arcs = {arc.name: arc for arc in cell_arcs(KIT.cell("sky130_fd_sc_hd__mux4_2"))}
    assert len(arcs["S0 to X positive"].states) == 8
    assert arcs["S0 to X positive"].when == "(!A0&A1&!S1) | (!A2&A3&S1)"
    assert arcs["S1 to X negative"].when == "(A0&!A2&!S0) | (A1&!A3&S0)"
    assert len(arcs["A0 to X"].states) == 8 and arcs["A0 to X"].when == ""


@pytest.mark.parametrize("name, parts", [
    ("A to Y", ("A", "Y", "")), ("CIN to SUM positive", ("CIN", "SUM", "positive")),
    ("S0 to X negative", ("S0", "X", "negative")),
])
def test_arc_names_read_back(name, parts):
    from dovet.characterise.arcs import arc_name, name_parts
    assert name_parts(name) == parts
    assert arc_name(*parts) == name


@pytest.mark.parametrize("name", ["A Y", "A to ", " to Y", "A to Y binate", "A to Y positive extra"])
def test_garbled_arc_name_fails(name):
    from dovet.characterise.arcs import name_parts
    with pytest.raises(CharacterisationError, match="is not an arc name"):
        name_parts(name)


@pytest.mark.parametrize("sense, when, name", [
    ("positive_unate", "", "A to SUM"), ("positive_unate", "!B", "A to SUM positive"),
    ("negative_unate", "B", "A to SUM negative"),
])
def test_timing_group_names_its_half_by_sense(sense, when, name):
    from dovet.characterise.arcs import timing_arc_name
    assert timing_arc_name("A", "SUM", sense, when) == name


def test_timing_group_with_a_when_and_no_unate_sense_fails():
    from dovet.characterise.arcs import timing_arc_name
    with pytest.raises(CharacterisationError, match="has a when but timing_sense 'non_unate'"):
        timing_arc_name("A", "SUM", "non_unate", "B")


def test_output_without_function_fails():
    cell = CellInfo("bare_cell", 1.0, (PinInfo("A", "input"), PinInfo("Y", "output")), ("VGND", "VPWR"))
    with pytest.raises(CharacterisationError, match="has no function"):
        cell_arcs(cell)


def test_header_thresholds_keep_their_edges():
    # every threshold of the header unequal, so a swap shows
    header = dataclasses.replace(KIT.header, input_threshold_rise=0.41, input_threshold_fall=0.42,
                                 output_threshold_rise=0.43, output_threshold_fall=0.44,
                                 slew_lower_rise=0.11, slew_upper_rise=0.91, slew_lower_fall=0.12,
                                 slew_upper_fall=0.92, slew_derate=0.5)
    edges = header_edges(header)
    assert (edges.input_rise, edges.input_fall, edges.output_rise, edges.output_fall) == (0.41, 0.42, 0.43, 0.44)
    assert (edges.lower_rise, edges.upper_rise, edges.lower_fall, edges.upper_fall) == (0.11, 0.91, 0.12, 0.92)
    assert edges.derate == 0.5


def test_arcs_with_other_states_stay_apart_as_keys():
    from dovet.characterise.arcs import Arc
    first, second, same = Arc("A", "Y", (1, 2)), Arc("A", "Y", (2, 1)), Arc("A", "Y", (1, 2))
    assert hash(first) == hash(second)
    assert first != second
    assert {first: 1, second: 2, same: 3} == {first: 3, second: 2}
