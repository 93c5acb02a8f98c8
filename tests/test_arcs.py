# ----------------------------------------------------------------------------
# test_arcs.py
# Arcs of a cell, their output edges and thresholds
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from dovet.arcs import cell_arcs, header_edges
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


def test_binate_arc_fails():
    cell = CellInfo("xor_cell", 1.0, (PinInfo("A", "input"), PinInfo("B", "input"),
                                      PinInfo("Y", "output", "(A&!B)|(!A&B)")), ("VGND", "VPWR"))
    with pytest.raises(CharacterisationError, match="binate"):
        cell_arcs(cell)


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
    from dovet.arcs import Arc
    first, second, same = Arc("A", "Y", (1, 2)), Arc("A", "Y", (2, 1)), Arc("A", "Y", (1, 2))
    assert hash(first) == hash(second)
    assert first != second
    assert {first: 1, second: 2, same: 3} == {first: 3, second: 2}
