# ----------------------------------------------------------------------------
# test_enable_history.py
# ebufn_2 enable transition after a drive and a disable, against the written tables
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from dovet.characterise.interpolate import bilinear
from dovet.liberty_reader import parse_liberty, table_values
from written import written

pytestmark = pytest.mark.slow

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases"
DECK   = "peer_ebufn_2_enable_after_drive.sp"
EBUFN  = "sky130_fd_sc_hd__ebufn_2"

# the entry: the largest TE_B slew of the first index and the smallest load
SLEW   = 1.65e-9
LOAD   = 0.5e-15
MEASURED_EDGE = 6e-9       # start of the measured TE_B ramp in the hand deck
AFTER_RAMP    = 2e-9       # run time past the end of that ramp

# the specification's bound: 5 % of the ngspice value or 2 ps, whichever is larger
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 2e-12
START_TOLERANCE = 0.01     # Z within 1 % of the swing of 0 V just before the ramp

# the four locked corners: model section, temperature, supply
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80),
           "tt_100C_1v80": ("tt", 100.0, 1.80),
           "ss_n40C_1v60": ("ss", -40.0, 1.60),
           "tt_n40C_1v20": ("tt", -40.0, 1.20)}


# ----------------------------------------------------------------------------
# The hand deck through the ngspice program
# ----------------------------------------------------------------------------

def after_drive(folder: Path, section: str, temperature: float, vdd: float, a_start: float) -> dict:
    """Z before the measured TE_B fall and its 20 to 80 % rise time, from the hand deck."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    ramp = SLEW / (0.8 - 0.2)
    values = {"pdk_root": os.environ["PDK_ROOT"], "section": section, "temperature": f"{temperature:g}",
              "vdd": f"{vdd:g}", "a_start": f"{a_start:g}", "slew": f"{SLEW:g}", "load": f"{LOAD:g}",
              "ramp": f"{ramp:.9g}", "ramp_end": f"{MEASURED_EDGE + ramp:.9g}",
              "stop": f"{MEASURED_EDGE + ramp + AFTER_RAMP:.9g}",
              "lower": f"{0.2 * vdd:.9g}", "upper": f"{0.8 * vdd:.9g}"}
    text = Template((CASES / DECK).read_text()).substitute(values)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(text)

    # ngspice reads .spiceinit from its working folder, and without one OpenMP runs two threads
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    finished = subprocess.run([program, "-b", DECK], cwd=folder, capture_output=True, text=True, timeout=600)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE))
    measures = ("output_before", "lower_cross", "upper_cross")
    missing = [measure for measure in measures if measure not in found]
    assert not missing, f"ngspice gave no value for {missing}:\n{finished.stdout}"
    before = float(found["output_before"])
    assert abs(before) <= START_TOLERANCE * vdd, f"Z is at {before:.4g} V before the ramp, not at 0 V"
    return {"before": before, "transition": float(found["upper_cross"]) - float(found["lower_cross"])}


def written_rise_transition(corner: str) -> float | None:
    """The written enable rise_transition of ebufn_2 at the issue's entry, in seconds; None when the arc is left out."""
    path = written(ROOT / "build" / "lib" / corner / f"dovet_sky130_{corner}.lib")
    library = parse_liberty(path.read_text(), str(path))
    pin = library.get("cell", EBUFN).get("pin", "Z")
    groups = [group for group in pin.find("timing")
              if group.attributes.get("related_pin") == "TE_B"
              and group.attributes.get("timing_type") == "three_state_enable"]
    if not groups:
        return None
    assert len(groups) == 1, f"{path}: {len(groups)} enable groups of TE_B to Z"
    table = groups[0].find("rise_transition")[0]
    template = library.get("lu_table_template", table.name)
    slews, loads, values = table_values(table, template)
    return float(bilinear(slews, loads, values, SLEW * 1e9, LOAD * 1e12)) * 1e-9


# ----------------------------------------------------------------------------
# The row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
def test_enable_rise_transition_after_a_drive(corner, tmp_path):
    section, temperature, vdd = CORNERS[corner]
    table = written_rise_transition(corner)
    runs = {level: after_drive(tmp_path / f"a{level}", section, temperature, vdd, level * vdd) for level in (1, 0)}
    slower = max(run["transition"] for run in runs.values())
    figures = ", ".join(f"A was {level}: {run['transition'] * 1e12:.2f} ps" for level, run in runs.items())
    assert table is not None, f"{corner}: the enable arc is left out of the library ({figures})"
    bound = max(BOUND_RELATIVE * slower, BOUND_ABSOLUTE)
    assert abs(table - slower) <= bound, (f"{corner}: table {table * 1e12:.2f} ps against {figures}, "
                                          f"{abs(table - slower) / bound:.2f} times the bound")
