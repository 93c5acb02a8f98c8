# ----------------------------------------------------------------------------
# test_pending.py
# Pending rows and the accuracy gates barred from them
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dovet.pending import PendingError, accuracy_gates, main, read_rows

ROOT = Path(__file__).resolve().parent.parent

INV_ARC = "arc:sky130_fd_sc_hd__inv_1:A:Y"


def test_committed_list_reads_and_holds_no_gate():
    from dovet.sweep.run import exclusions_from
    rows = read_rows((ROOT / "signoff" / "pending").read_text())
    assert "dovet:sg13g2" in rows
    assert "dovet:compare" not in rows
    assert "dovet:sweep" not in rows
    assert all(line in ("t_nominal", "v_reference", "t_low") for _, _, line in exclusions_from(rows))
    assert accuracy_gates(rows) == []


# ----------------------------------------------------------------------------
# Accuracy gates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "sky130:reference",
    "sky130:reference:tt_025C_1v80",
    "sky130:reference_median",
    "sky130:REFERENCE_MEDIAN",
    "sky130:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/Y",
    "dovet:arcs_left",
    "dovet:ARCS",
    "dovet:heldout",
    "dovet:Heldout",
    "dovet:HELDOUT",
    "dovet:paths",
    "sky130:paths_worst",
    "sky130:Paths_Worst",
    "DOVET:Paths",
])
def test_gate_on_the_list_is_found(key):
    rows = read_rows(f"dovet:sweep  not built yet\n{key}  missed by 6 %\n")
    assert accuracy_gates(rows) == [key]


@pytest.mark.parametrize("key", [
    "dovet:path_timing",
    "dovet:Path_Proof",
    "dovet:path_proof",
    "dovet:path",
    "dovet:sweep:heldout",
    "dovet:cells:sky130_fd_sc_hd__mux4_2",
    "sky130:liberty",
    "heldout:sweep",
])
def test_rows_that_are_no_gate(key):
    assert accuracy_gates(read_rows(f"{key}  reason\n")) == []


# ----------------------------------------------------------------------------
# Left-out arcs, cells and corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row", [
    f"{INV_ARC}  missed 6.2 % between grid points",
    f"{INV_ARC}  missed 2.5ps at tt_n40C_1v20",
    f"{INV_ARC}  12 % from ngspice",
    "cell:sky130_fd_sc_hd__mux4_2  worst delay error 14 ps",
    "corner:ss_n40C_1v60  median 7.5%",
    "Corner:ss_n40C_1v60  median 7.5%",
    "fit:sky130_fd_sc_hd__inv_1:A:Y:t_low  held-out error +19.3 % (+635 ps)",
])
def test_left_out_row_with_its_error_is_no_gate(row):
    rows = read_rows(row + "\n")
    assert accuracy_gates(rows) == []


@pytest.mark.parametrize("row", [
    f"{INV_ARC}  not built yet",
    f"{INV_ARC}  missed by 6",
    f"{INV_ARC}  missed at 1v80 and 5 psi",
    "cell:sky130_fd_sc_hd__mux4_2  slow",
    "CORNER:ss_n40C_1v60  left out",
    "arc:  missed 6 %",
    "arc:sky130_fd_sc_hd__inv_1::Y  missed 6 %",
    "fit:sky130_fd_sc_hd__inv_1:A:Y:t_low  misses on the low-V line",
], ids=["no_error", "no_unit", "unit_in_a_word", "cell", "corner", "no_name", "empty_pin", "fit"])
def test_left_out_row_without_its_error_fails(row):
    with pytest.raises(PendingError):
        read_rows(row + "\n")


# ----------------------------------------------------------------------------
# Garbled list and the command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["dovet:sweep\n", "nocolon  reason\n", "dovet:a  one\ndovet:a  two\n"])
def test_garbled_list_fails(text):
    with pytest.raises(PendingError):
        read_rows(text)


def test_command_exit_codes(tmp_path):
    clean = tmp_path / "clean"
    clean.write_text(f"# comment\ndovet:sweep  not built yet\n{INV_ARC}  missed 6.2 %\n")
    gate = tmp_path / "gate"
    gate.write_text("sky130:reference  median 31 %\n")
    upper = tmp_path / "upper"
    upper.write_text("dovet:Heldout_points  7 of 40 missed\n")
    garbled = tmp_path / "garbled"
    garbled.write_text("dovet:sweep\n")
    unmeasured = tmp_path / "unmeasured"
    unmeasured.write_text(f"{INV_ARC}  left out\n")
    assert main([str(clean)]) == 0
    assert main([str(gate)]) == 1
    assert main([str(upper)]) == 1
    assert main([str(garbled)]) == 2
    assert main([str(unmeasured)]) == 2
    assert main([str(tmp_path / "absent")]) == 2
    assert main([]) == 2
