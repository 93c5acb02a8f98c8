# ----------------------------------------------------------------------------
# test_enable_history.py
# ebufn_2 enable transition after a drive and a disable, against the written tables
# ----------------------------------------------------------------------------

import os
from pathlib import Path
from string import Template

import pytest

from dovet.characterise import three_state
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.decks import Harness
from dovet.characterise.flow import IndexSettings
from dovet.characterise.interpolate import bilinear
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.runs import StateRuns
from dovet.kits import get_kit
from dovet.liberty_reader import parse_liberty, table_values
from test_three_state_peer import run_deck_text
from written import written

pytestmark = pytest.mark.slow

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases"
DECK   = "peer_ebufn_2_enable_after_drive.sp"
EBUFN  = "sky130_fd_sc_hd__ebufn_2"

# the entry: the largest TE_B slew of the first index and the smallest load
SLEW   = 1.65e-9
LOAD   = 0.5e-15
AFTER_RAMP = 2e-9          # run time past the end of the measured ramp

# the hand-over of the written tables: TE_B rises at 1 ns, the switch pulls Z
# from 1.1 ns, A moves at 2 ns, and the measured TE_B ramp starts at 6 ns
DISABLE, PULL, A_MOVE, EDGE = 1e-9, 1.1e-9, 2e-9, 6e-9
QUICK_EDGE = 1.35e-9       # a quicker hand-over: the measured ramp 0.35 ns after the disable, A at 1 throughout

# the specification's bound: 5 % of the ngspice value or 2 ps, whichever is larger
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 2e-12
START_TOLERANCE = 0.01     # Z within 1 % of the swing of 0 V just before the ramp
PEER_TOLERANCE  = 0.01     # the product's start after a drive against the hand deck with A at 1 throughout

# the four locked corners: model section, temperature, supply
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80),
           "tt_100C_1v80": ("tt", 100.0, 1.80),
           "ss_n40C_1v60": ("ss", -40.0, 1.60),
           "tt_n40C_1v20": ("tt", -40.0, 1.20)}


# ----------------------------------------------------------------------------
# The hand deck through the ngspice program
# ----------------------------------------------------------------------------

def after_drive(folder: Path, section: str, temperature: float, vdd: float, a_start: float,
                edge: float = EDGE) -> dict:
    """Z before the measured TE_B fall and its 20 to 80 % rise time, from the hand deck.

    A run with an earlier edge than A's move keeps A at vdd throughout.
    """
    assert edge > A_MOVE + 50e-12 or a_start == vdd, "A moves after the measured edge"
    ramp = SLEW / (0.8 - 0.2)
    times = {"disable": DISABLE, "disabled": DISABLE + 50e-12, "pull": PULL,
             "pulled": PULL + 10e-12, "a_move": A_MOVE, "a_moved": A_MOVE + 50e-12,
             "hold_end": edge - 20e-12, "released": edge - 10e-12, "edge": edge, "ramp": ramp,
             "ramp_end": edge + ramp, "stop": edge + ramp + AFTER_RAMP}
    values = {"pdk_root": os.environ["PDK_ROOT"], "section": section, "temperature": f"{temperature:g}",
              "vdd": f"{vdd:g}", "a_start": f"{a_start:g}", "slew": f"{SLEW:g}", "load": f"{LOAD:g}",
              "lower": f"{0.2 * vdd:.9g}", "upper": f"{0.8 * vdd:.9g}",
              **{name: f"{value:.9g}" for name, value in times.items()}}
    text = Template((CASES / DECK).read_text()).substitute(values)
    found = run_deck_text(text, DECK, ("output_before", "lower_cross", "upper_cross"), folder)
    before = found["output_before"]
    assert abs(before) <= START_TOLERANCE * vdd, f"Z is at {before:.4g} V before the ramp, not at 0 V"
    return {"before": before, "transition": found["upper_cross"] - found["lower_cross"]}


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


# A listed miss: the tables hold the hand-over of 5 ns, and a quicker one
# leaves the floating nodes of the output stack further from their idle levels
@pytest.mark.xfail(strict=True, reason="listed miss dovet:ebufn_2:quick_handover in signoff/pending")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_enable_rise_transition_after_a_quick_hand_over(corner, tmp_path):
    section, temperature, vdd = CORNERS[corner]
    table = written_rise_transition(corner)
    run = after_drive(tmp_path, section, temperature, vdd, vdd, edge=QUICK_EDGE)
    assert table is not None, f"{corner}: the enable arc is left out of the library"
    bound = max(BOUND_RELATIVE * run["transition"], BOUND_ABSOLUTE)
    assert abs(table - run["transition"]) <= bound, (
        f"{corner}: table {table * 1e12:.2f} ps against {run['transition'] * 1e12:.2f} ps, "
        f"{abs(table - run['transition']) / bound:.2f} times the bound")


# ----------------------------------------------------------------------------
# The product's start after a drive against the hand deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    kit = get_kit("sky130_fd_sc_hd")
    cell = kit.cell(EBUFN)
    arc = next(arc for arc in cell_arcs(cell) if arc.timing_type == three_state.ENABLE)
    runner = Runner(tmp_path_factory.mktemp("enable_history"), jobs=1)
    runs = StateRuns(kit, cell, IndexSettings(), runner)
    yield kit, cell, arc, runner, runs
    runner.close()


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v60"])
def test_product_start_after_a_drive_against_the_hand_deck(product, corner, tmp_path):
    # the product drives Z with A at 1 throughout, as the hand deck does with A at 1 from the start
    kit, cell, arc, runner, runs = product
    section, temperature, vdd = CORNERS[corner]
    state = next(number for number, item in enumerate(arc.states) if item.state.as_dict() == {"A": 1})
    request = runs.switch_request(Point(section, temperature, vdd), arc, state, SLEW, LOAD, input_edges=("fall",))
    result = runner.run(Harness(kit, cell, section), [request])[0]["fall"]
    hand = after_drive(tmp_path, section, temperature, vdd, vdd)["transition"]
    driven = result["starts"][three_state.DRIVEN]["transition"]
    idle = result["starts"][three_state.IDLE]["transition"]
    assert abs(driven - hand) <= PEER_TOLERANCE * hand, f"product {driven * 1e12:.2f} ps, hand {hand * 1e12:.2f} ps"
    assert result["transition"] == max(driven, idle) and driven > idle
