# ----------------------------------------------------------------------------
# test_pending.py
# Pending rows and the accuracy gates barred from them
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dovet.pending import PendingError, accuracy_gates, main, read_rows

ROOT = Path(__file__).resolve().parent.parent


def test_committed_list_reads_and_holds_no_gate():
    rows = read_rows((ROOT / "signoff" / "pending").read_text())
    assert "dovet:sweep" in rows
    assert accuracy_gates(rows) == []


@pytest.mark.parametrize("key", ["sky130:reference", "sky130:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/Y",
                                 "dovet:heldout", "dovet:paths", "sky130:reference:tt_025C_1v80"])
def test_gate_on_the_list_is_found(key):
    rows = read_rows(f"dovet:sweep  not built yet\n{key}  missed by 6 %\n")
    assert accuracy_gates(rows) == [key]


@pytest.mark.parametrize("key", ["dovet:path_timing", "dovet:path_proof", "dovet:arcs_left", "sky130:liberty",
                                 "arc:sky130_fd_sc_hd__inv_1:A:Y", "dovet:sweep:heldout"])
def test_rows_that_are_no_gate(key):
    assert accuracy_gates(read_rows(f"{key}  reason\n")) == []


@pytest.mark.parametrize("text", ["dovet:sweep\n", "nocolon  reason\n", "dovet:a  one\ndovet:a  two\n"])
def test_garbled_list_fails(text):
    with pytest.raises(PendingError):
        read_rows(text)


def test_command_exit_codes(tmp_path):
    clean = tmp_path / "clean"
    clean.write_text("# comment\ndovet:sweep  not built yet\n")
    gate = tmp_path / "gate"
    gate.write_text("sky130:reference  median 31 %\n")
    garbled = tmp_path / "garbled"
    garbled.write_text("dovet:sweep\n")
    assert main([str(clean)]) == 0
    assert main([str(gate)]) == 1
    assert main([str(garbled)]) == 2
    assert main([str(tmp_path / "absent")]) == 2
