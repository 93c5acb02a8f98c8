# ----------------------------------------------------------------------------
# test_history.py
# Side-state delays of the first landing's four items, from settled starts
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

import session_probe

CASES = Path(__file__).parent / "cases"
ITEM_PATTERN = re.compile(r"at slew ([\d.]+) ps .*, load ([\d.]+) fF")
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.8), "tt_100C_1v80": ("tt", 100.0, 1.8),
           "ss_n40C_1v60": ("ss", -40.0, 1.6), "tt_n40C_1v20": ("tt", -40.0, 1.2)}
AGREEMENT = 0.01


def items() -> list[dict]:
    data = json.loads((CASES / "side_state_items.json").read_text())
    found = []
    for item in data["checks"]["arcs"]["items"]:
        cell, corner, _, arc, _ = item["name"].split("/")[:5]
        slew, load = (float(value) for value in ITEM_PATTERN.search(item["text"]).groups())
        section, temperature, vdd = CORNERS[corner]
        found.append({"name": item["name"], "pin": arc.split("-")[0], "section": section,
                      "temperature": temperature, "vdd": vdd, "slew": slew * 1e-12, "load": load * 1e-15,
                      "slope": 3e4 if vdd > 1.5 else 2e5,
                      "signoff": (min(item["ngspice_ps"]) * 1e-12, max(item["ngspice_ps"]) * 1e-12)})
    return found


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    measured = {}
    for section in ("tt", "ss"):
        group = [item for item in items() if item["section"] == section]
        data = session_probe.run("items", tmp_path_factory.mktemp(section), group)
        measured.update(data["delays"])
    return measured


@pytest.mark.slow
@pytest.mark.parametrize("item", items(), ids=lambda item: item["name"])
@pytest.mark.parametrize("end", ["fastest", "slowest"])
def test_states_agree_with_signoffs_runs(delays, item, end):
    # signoff ran the same nine states at this slew and load; a run with the
    # falling edge shortly after the rising one gave 4 % to 8 % less
    ours = delays[item["name"]]
    value = min(ours) if end == "fastest" else max(ours)
    theirs = item["signoff"][0] if end == "fastest" else item["signoff"][1]
    assert value == pytest.approx(theirs, rel=AGREEMENT, abs=0), \
        f"{end} state {value * 1e12:.4g} ps against signoff's {theirs * 1e12:.4g} ps"
