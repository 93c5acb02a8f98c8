# ----------------------------------------------------------------------------
# test_flipflop_peer.py
# Flip-flop runs on the kit models, against a hand deck
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from dovet.characterise.flow import IndexSettings
from dovet.characterise.constraints import GROWTH, ConstraintSearch, Probe
from dovet.characterise.flipflop import ClockRuns
from dovet.kits import get_kit
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.sequential import CAPTURE, NO_CAPTURE

pytestmark = pytest.mark.slow

CASES    = Path(__file__).parent / "cases"
FLOP     = "sky130_fd_sc_hd__dfxtp_1"
VDD      = 1.8
NOMINAL  = Point("tt", 25.0, VDD)
SLEW     = 90.83e-12          # the middle slew of the constraint tables; the hand deck's ramp is SLEW / 0.6
LOAD     = 0.5e-15            # the constraint load, IndexSettings().first_load
SETTLED  = 2e-9               # a separation of the hand deck that leaves the data settled
MARGIN   = 2e-12              # hand runs this far either side of the found value
DELAY_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit = get_kit("sky130_fd_sc_hd")
    runner = Runner(tmp_path_factory.mktemp("flop"), jobs=1)
    yield ClockRuns(kit, kit.cell(FLOP), IndexSettings(), runner)
    runner.close()


def run(runs, requests) -> list:
    return runs.runner.run(runs.harness("tt"), requests)


def probe_request(runs, levels, separation):
    context = f"{FLOP} probe at {separation * 1e12:g} ps"
    return runs.clocked_request(NOMINAL, "probe", levels, SLEW, SLEW, LOAD, context, separation=separation)


# ----------------------------------------------------------------------------
# Start level (design review, finding 28)
# ----------------------------------------------------------------------------

START_CODE = """
import json, sys
from dovet.kits import get_kit
from dovet.characterise.flow import IndexSettings
from dovet.characterise.flipflop import ClockRuns
from dovet.characterise.measure import sample
from dovet.characterise.points import Point
from dovet.characterise.session import Session
from dovet.characterise.worker import execute

kit = get_kit("sky130_fd_sc_hd")
runs = ClockRuns(kit, kit.cell("%s"), IndexSettings(), None)
harness = runs.harness("tt")
session = Session()
session.load(harness.render(harness.default_stimulus()))
found = {}
for temperature in (-40.0, 25.0):
    point = Point("tt", temperature, 1.8)
    request = runs.clocked_request(point, "delay", (0, 1, 1), 1e-10, 1e-10, 2e-15, f"start at {temperature}")
    result = execute(session, request, harness.cell.inputs, ["Q"])
    time, q = session.vector("time"), session.vector("q")
    clock = request.timeline(result["window"]).clock
    found[temperature] = {"dc": float(q[0]), "clock": sample(time, q, clock), "delay": result["rise"]["delay"],
                          "end": float(q[-1])}
json.dump(found, open(sys.argv[1], "w"))
""" % FLOP


@pytest.fixture(scope="module")
def start_levels(tmp_path_factory):
    folder = tmp_path_factory.mktemp("start")
    finished = subprocess.run([sys.executable, "-c", START_CODE, str(folder / "start.json")], cwd=folder,
                              capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert finished.returncode == 0, finished.stdout + finished.stderr
    return {float(key): value for key, value in json.loads((folder / "start.json").read_text()).items()}


@pytest.mark.parametrize("temperature", [-40.0, 25.0])
def test_output_rise_starts_at_zero_after_the_priming_edge(start_levels, temperature):
    # the DC point before the priming edge may hold Q high; the measured edge starts from 0 V
    levels = start_levels[temperature]
    assert abs(levels["clock"]) < 1e-3 * VDD, levels
    assert abs(levels["end"] - VDD) < 1e-3 * VDD, levels
    assert 50e-12 < levels["delay"] < 1e-9, levels


# ----------------------------------------------------------------------------
# Bisection probes
# ----------------------------------------------------------------------------

def test_probe_inside_the_setup_window_is_no_capture(runs):
    # data rising at the clock crossing: the master has closed, so Q stays low
    result, = run(runs, [probe_request(runs, (0, 0, 1), 0.0)])
    assert result["outcome"] == NO_CAPTURE


def test_probe_past_the_setup_window_captures(runs):
    result, = run(runs, [probe_request(runs, (0, 0, 1), 200e-12)])
    assert result["outcome"] == CAPTURE
    assert result["edge"] == "rise"


# ----------------------------------------------------------------------------
# Setup and hold against the hand deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def found(runs):
    # one entry a table: the middle slew of both axes at the nominal point
    search = ConstraintSearch(runs, [NOMINAL], [SLEW])
    search.run()
    return search


def run_hand_deck(levels: tuple, separations: list, folder: Path) -> list[dict]:
    """Captures and clock-to-Q of the hand deck, one run per separation, by the ngspice program."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    text = Template((CASES / "peer_dfxtp_1_constraint.sp").read_text()).substitute(
        pdk_root=os.environ["PDK_ROOT"], before=f"{VDD * levels[0]:g}", settled=f"{VDD * levels[1]:g}",
        final=f"{VDD * levels[2]:g}", separations=" ".join(f"{value:.6e}" for value in separations))
    (folder / "hand.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    finished = subprocess.run([program, "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    lines = re.findall(r"^separation (\S+) qstart (\S+) qend (\S+) delay (\S+)$", finished.stdout, re.MULTILINE)
    assert len(lines) == len(separations), finished.stdout
    results = []
    for separation, start, end, delay in lines:
        results.append({"separation": float(separation), "start": float(start), "end": float(end),
                        "delay": None if delay == "none" else float(delay)})
    return results


def hand_passes(result: dict, reference: float) -> bool:
    return result["delay"] is not None and result["delay"] <= (1.0 + GROWTH) * reference


@pytest.mark.parametrize("check, edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_constraint_against_the_hand_deck(found, tmp_path, check, edge):
    probe = Probe(NOMINAL, check, edge, SLEW, SLEW)
    value = found.values[probe]
    settled, above, below = (probe.separation(amount) for amount in (SETTLED, value + MARGIN, value - MARGIN))
    reference, passing, failing = run_hand_deck(probe.levels, [settled, above, below], tmp_path)

    # the stored level holds until the measured edge, and the settled runs agree
    for result in (reference, passing, failing):
        assert abs(result["start"] - VDD * probe.levels[0]) < 1e-3 * VDD, result
    product = found.reference(probe)["delay"]
    assert abs(product - reference["delay"]) <= DELAY_TOLERANCE * reference["delay"], \
        f"settled clock-to-Q: product {product:.4g} s, hand {reference['delay']:.4g} s"

    # the hand deck passes just above the found value and fails just below it
    assert hand_passes(passing, reference["delay"]), (value, passing, reference)
    assert not hand_passes(failing, reference["delay"]), (value, failing, reference)


@pytest.mark.parametrize("check", ["setup_rising", "hold_rising"])
def test_hand_comparison_has_teeth(found, check):
    # A factor of 2, a lost sign or the other data edge lies more than two
    # margins away, so the hand runs either side of it would disagree.
    rise = found.values[Probe(NOMINAL, check, "rise", SLEW, SLEW)]
    fall = found.values[Probe(NOMINAL, check, "fall", SLEW, SLEW)]
    for value, other in ((rise, fall), (fall, rise)):
        for wrong in (2.0 * value, 0.5 * value, -value, other):
            assert abs(wrong - value) > 2 * MARGIN, (check, value, wrong)
