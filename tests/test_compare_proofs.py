# ----------------------------------------------------------------------------
# test_compare_proofs.py
# The four comparison proofs on inv_1 and a222oi_1 at tt_025C_1v80
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from dovet.cli import main

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "dovet" / "configs" / "sky130.toml"
CASES = ROOT / "tests" / "cases" / "compare"
CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a222oi_1"]
POINT = "tt_025C_1v80"
ARCS = 7                                     # inv_1 A to Y and the six inputs of a222oi_1
PROOFS = ROOT / "build" / "compare_proofs"   # each proof's report, which the release report reads

# model copy: the tt threshold shift of the hvt pFET, which every pFET of these cells is, taken
# 50 mV towards the slow side (the ss section has -20 mV)
LIBRARY_FILE = "libs.tech/combined/sky130.lib.spice"
MODEL_FILE = "libs.tech/combined/continuous/parameters_fet_tt.spice"
VTH0 = (".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {0.0+corner_factor*0.0}",
        ".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {-0.05+corner_factor*0.0}")

pytestmark = pytest.mark.slow


def compare(candidate: Path, folder: Path, *options: str) -> tuple[int, dict, str]:
    # an earlier proof's report must not stand in for this one
    shutil.rmtree(folder, ignore_errors=True)
    status = main(["compare", str(REFERENCE), str(candidate), "--cells", *CELLS, "--points", POINT, "--quiet",
                   "--output", str(folder), *options])
    assert status in (0, 1), f"dovet compare failed with status {status}"
    return status, json.loads((folder / "compare.json").read_text()), (folder / "compare.txt").read_text()


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the reference reads the cache that `dovet run` fills under build/
    monkeypatch.chdir(ROOT)


def arc_record(data: dict, cell: str, arc: str) -> dict:
    found = [item for item in data["arcs"] if item["cell"] == cell and item["arc"] == arc]
    assert len(found) == 1, f"{cell} {arc} is not one arc of the report"
    return found[0]


# ----------------------------------------------------------------------------
# Identical candidate, simulated again
# ----------------------------------------------------------------------------

def test_identical_candidate_simulated_again_flags_nothing():
    status, data, text = compare(REFERENCE, PROOFS / "identical", "--no-cache")
    assert data["simulations"]["candidate"] > 0, "the candidate was not simulated again"
    assert len(data["arcs"]) == ARCS
    assert status == 0 and data["flagged"] == []
    assert "no arc flagged" in text


# ----------------------------------------------------------------------------
# tt to ss
# ----------------------------------------------------------------------------

def test_ss_section_flags_arcs():
    status, data, text = compare(CASES / "ss.toml", PROOFS / "ss")
    assert data["points"] == [[POINT, "ss_025C_1v80"]]
    assert status == 1
    assert len(data["flagged"]) == ARCS, f"only {data['flagged']} flagged"
    # the slow section is slower: a swapped shift would make it negative
    rise = arc_record(data, CELLS[0], "A to Y")["tables"]["cell_rise"]
    assert rise["shift_percent"] > 5.0 and rise["difference_ps"] > 2.0
    assert f"{ARCS} arcs flagged" in text


# ----------------------------------------------------------------------------
# reltol
# ----------------------------------------------------------------------------

def test_reltol_candidate_reports_the_arcs_it_moves():
    status, data, text = compare(CASES / "reltol.toml", PROOFS / "reltol")
    assert data["simulations"]["candidate"] > 0
    moved = [f"{item['cell']} {item['arc']}" for item in data["arcs"] if item["moved"]]
    assert moved, "reltol 1e-4 moved no arc"
    for name in moved:
        cell, arc = name.split(" ", 1)
        assert re.search(rf"{re.escape(cell)}\s+{re.escape(arc)}\s.*(moved|FLAGGED)", text), name
    assert status == (1 if data["flagged"] else 0)


# ----------------------------------------------------------------------------
# Copied model file with one parameter changed
# ----------------------------------------------------------------------------

def mirror(source: Path, destination: Path, keep: Path) -> None:
    """Links to every entry of source under destination, but a real folder on the way to keep, and not keep."""
    destination.mkdir(parents=True, exist_ok=True)
    for entry in source.iterdir():
        if entry == keep:
            continue
        if entry.is_dir() and keep.is_relative_to(entry):
            mirror(entry, destination / entry.name, keep)
        else:
            (destination / entry.name).symlink_to(entry)


def model_copy(folder: Path) -> Path:
    """The kit's combined model library, copied with one parameter of the file it includes changed.

    The other files are links into the kit. ngspice reads the includes of a
    linked file from the link's target folder, so the library file itself is
    a copy, and its include of the changed file finds the copy beside it.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    changed = kit / MODEL_FILE
    mirror(kit, folder / "sky130A", changed)
    library = folder / "sky130A" / LIBRARY_FILE
    library.unlink()
    library.write_bytes((kit / LIBRARY_FILE).read_bytes())

    text = changed.read_text()
    assert text.count(VTH0[0]) == 1, f"{changed} has not one line {VTH0[0]}"
    edited = text.replace(*VTH0)
    (folder / "sky130A" / MODEL_FILE).write_text(edited)
    assert sum(a != b for a, b in zip(text.splitlines(), edited.splitlines())) == 1
    return library


def test_changed_model_parameter_reports_the_arcs_it_moves(tmp_path):
    library = model_copy(tmp_path / "kit")
    candidate = tmp_path / "model.toml"
    text = (CASES / "reltol.toml").read_text()
    text = text.replace('options = ["reltol=1e-4"]', "options = []")
    text = text.replace('typical = "tt"', f'typical = "tt"\nlibrary = "{library}"')
    candidate.write_text(text)

    status, data, report = compare(candidate, PROOFS / "model_parameter")
    assert data["simulations"]["candidate"] > 0
    inverter = arc_record(data, CELLS[0], "A to Y")
    assert inverter["moved"]

    # a pFET of higher threshold pulls Y up later and fights the nFET less
    assert inverter["tables"]["cell_rise"]["difference_ps"] > 0.0
    assert inverter["tables"]["cell_fall"]["difference_ps"] < 0.0
    moved = [f"{item['cell']} {item['arc']}" for item in data["arcs"] if item["moved"]]
    assert status == (1 if data["flagged"] else 0)
    assert f"{len(moved)} of {ARCS} arcs moved" in report
