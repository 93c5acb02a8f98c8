# ----------------------------------------------------------------------------
# test_three_state_peer.py
# ebufn_2 three-state figures against independent ngspice runs
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from dovet.characterise import three_state
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flow import IndexSettings
from dovet.characterise.decks import Harness
from dovet.errors import SimulationError
from dovet.kits import get_kit
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.runs import StateRuns
from dovet.characterise.tables import TableFill
from dovet.characterise.worker import transient

CASES = Path(__file__).parent / "cases"
EBUFN = "sky130_fd_sc_hd__ebufn_2"

# conditions written into the hand decks
VDD     = 1.8
SLEW    = 100e-12
LOAD    = 10e-15
NOMINAL = Point("tt", 25.0, VDD)
HOT     = Point("tt", 125.0, VDD)

DELAY_TOLERANCE       = 0.01
CAPACITANCE_TOLERANCE = 0.01

# The same deck with and without the hold element, both through the ngspice
# program. .meas prints six digits (1e-3 ps at 171 ps), so this asks for
# equal printed values.
HOLD_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_hand_deck(name: str, measures: tuple, folder: Path, **values) -> dict:
    """Named results of a deck in tests/cases, its ${...} values filled in, run by the ngspice program."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    text = Template((CASES / name).read_text()).substitute(pdk_root=os.environ["PDK_ROOT"], **values)
    return run_deck_text(text, name, measures, folder)


def run_deck_text(text: str, name: str, measures: tuple, folder: Path) -> dict:
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)

    # ngspice reads .spiceinit from its working folder, and without one OpenMP runs two threads
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    finished = subprocess.run([program, "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert finished.returncode == 0, finished.stdout + finished.stderr

    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE))
    missing = [measure for measure in measures if measure not in found]
    assert not missing, f"ngspice gave no value for {missing}:\n{finished.stdout}"
    return {measure: float(found[measure]) for measure in measures}


class Bench:
    """The product's workers on ebufn_2, and its requests at the hand decks' conditions."""

    def __init__(self, folder: Path):
        self.kit = get_kit("sky130_fd_sc_hd")
        self.cell = self.kit.cell(EBUFN)
        self.arcs = {arc.name: arc for arc in cell_arcs(self.cell)}
        self.runner = Runner(folder, jobs=1)
        self.runs = StateRuns(self.kit, self.cell, IndexSettings(), self.runner)
        self.harness = Harness(self.kit, self.cell, "tt")

    def request(self, arc_name: str, a_level, point: Point = NOMINAL, **changes):
        arc = self.arcs[arc_name]
        state = next(number for number, item in enumerate(arc.states)
                     if item.state.as_dict().get("A", a_level) == a_level)
        edge = arc.input_edges(state)[0] if arc.timing_type in three_state.TIMING_TYPES else "rise"
        request = self.runs.switch_request(point, arc, state, SLEW, LOAD, input_edges=(edge,))
        return dataclasses.replace(request, **changes), edge

    def run(self, request):
        return self.runner.run(self.harness, [request])[0]

    def close(self):
        self.runner.close()


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    product = Bench(tmp_path_factory.mktemp("ebufn_product"))
    yield product
    product.close()


def agrees(value: float, reference: float, tolerance: float) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


# ----------------------------------------------------------------------------
# Disable delay against a deck with a real resistor
# ----------------------------------------------------------------------------

DISABLE = "TE_B to Z three_state_disable"
ENABLE  = "TE_B to Z three_state_enable"


@pytest.fixture(scope="module")
def hand_disable(tmp_path_factory):
    # A = 0: Z leaves 0 V upwards past 0.18 V; A = 1: Z leaves 1.8 V downwards past 1.62 V
    measures = ("output_start", "input_rise", "output_leaves")
    folder = tmp_path_factory.mktemp("hand_disable")
    return {0: run_hand_deck("peer_ebufn_2_disable.sp", measures, folder / "low", a_level="0", level="0.18",
                             sense="RISE"),
            1: run_hand_deck("peer_ebufn_2_disable.sp", measures, folder / "high", a_level="1.8", level="1.62",
                             sense="FALL")}


@pytest.fixture(scope="module")
def product_disable(bench):
    return {level: bench.run(bench.request(DISABLE, level)[0])["rise"] for level in (0, 1)}


@pytest.mark.slow
@pytest.mark.parametrize("a_level", [0, 1])
def test_disable_delay_against_hand_deck(product_disable, hand_disable, a_level):
    hand = hand_disable[a_level]
    delay = hand["output_leaves"] - hand["input_rise"]
    product = product_disable[a_level]
    assert product["edge"] == ("fall" if a_level else "rise")
    assert agrees(product["delay"], delay, DELAY_TOLERANCE), \
        f"A = {a_level}: product {product['delay']:.5g} s, hand {delay:.5g} s"


@pytest.mark.slow
def test_disable_check_has_teeth(product_disable, hand_disable):
    # the 0 to Z and 1 to Z delays differ by more than the tolerance, so swapped edges fail
    low = hand_disable[0]["output_leaves"] - hand_disable[0]["input_rise"]
    high = hand_disable[1]["output_leaves"] - hand_disable[1]["input_rise"]
    assert not agrees(low, high, DELAY_TOLERANCE) and not agrees(high, low, DELAY_TOLERANCE)
    assert not agrees(2.0 * product_disable[0]["delay"], low, DELAY_TOLERANCE)
    assert not agrees(0.5 * product_disable[1]["delay"], high, DELAY_TOLERANCE)


@pytest.mark.slow
def test_disable_without_the_pull_fails(bench):
    # Z keeps its rail once the driver is off, so the run does not reach its declared mid-rail outcome
    request, _ = bench.request(DISABLE, 1, hold_conductance=0.0)
    with pytest.raises(SimulationError, match=r"A=1 .* did not settle within 0.1% of mid-rail"):
        bench.run(request)


# ----------------------------------------------------------------------------
# Enable delay against a deck whose Z starts by .ic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand_enable(tmp_path_factory):
    measures = ("output_before", "input_fall", "output_cross")
    folder = tmp_path_factory.mktemp("hand_enable")
    return {0: run_hand_deck("peer_ebufn_2_enable.sp", measures, folder / "low", a_level="0", start="1.8",
                             sense="FALL"),
            1: run_hand_deck("peer_ebufn_2_enable.sp", measures, folder / "high", a_level="1.8", start="0",
                             sense="RISE")}


@pytest.mark.slow
@pytest.mark.parametrize("a_level", [0, 1])
def test_enable_delay_against_hand_deck(bench, hand_enable, a_level):
    hand = hand_enable[a_level]
    assert abs(hand["output_before"] - (0.0 if a_level else VDD)) < 0.01 * VDD
    delay = hand["output_cross"] - hand["input_fall"]
    product = bench.run(bench.request(ENABLE, a_level)[0])["fall"]
    assert product["edge"] == ("rise" if a_level else "fall")
    assert agrees(product["delay"], delay, DELAY_TOLERANCE), \
        f"A = {a_level}: product {product['delay']:.5g} s, hand {delay:.5g} s"


# Design review finding 28: disabled Z floats at 0.35 to 1.75 V, so the hold is what sets the start
@pytest.mark.slow
@pytest.mark.parametrize("point", [NOMINAL, HOT], ids=["25C", "125C"])
@pytest.mark.parametrize("a_level", [0, 1])
def test_enable_start_level(bench, point, a_level):
    request, edge = bench.request(ENABLE, a_level, point)
    result = bench.run(request)[edge]
    assert result["edge"] == ("rise" if a_level else "fall") and result["delay"] > 0.0
    floating, _ = bench.request(ENABLE, a_level, point, hold_conductance=0.0)
    with pytest.raises(SimulationError, match=r"output starts at .* not at the (fall|rise) rail"):
        bench.run(floating)


# ----------------------------------------------------------------------------
# Z capacitance with the driver off
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand_capacitance(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand_capacitance")
    charges = [run_hand_deck("peer_ebufn_2_capacitance.sp", ("charge_rise", "charge_fall"), folder / level,
                             a_level=level) for level in ("0", "1.8")]

    # source current is positive into its + terminal, so the rise draws negative charge; the mean of both A states
    rise = sum(-charge["charge_rise"] / VDD for charge in charges) / 2
    fall = sum(charge["charge_fall"] / VDD for charge in charges) / 2
    return rise, fall


@pytest.fixture(scope="module")
def product_capacitance(bench):
    capacitance, _ = TableFill(bench.runs, list(bench.arcs.values()), [NOMINAL]).pins()
    return capacitance[(NOMINAL, "Z")]


@pytest.mark.slow
def test_z_capacitance_against_hand_deck(product_capacitance, hand_capacitance):
    for edge, product, hand in zip(("rise", "fall"), product_capacitance, hand_capacitance):
        assert agrees(product, hand, CAPACITANCE_TOLERANCE), f"{edge}: product {product:.5g} F, hand {hand:.5g} F"
        assert not agrees(2.0 * product, hand, CAPACITANCE_TOLERANCE)
        assert not agrees(0.5 * product, hand, CAPACITANCE_TOLERANCE)


# ----------------------------------------------------------------------------
# The hold element off disturbs nothing
# ----------------------------------------------------------------------------

HOLD_LINE = re.compile(r"^(Vhold_|Vgate_|Bhold_|Fq_vhold_|Cq_vhold_|Rq_vhold_)", re.IGNORECASE)


@pytest.mark.slow
def test_data_arc_is_the_same_without_the_hold_element(bench, tmp_path):
    # The product's own deck of one A to Z rise, run by the ngspice program as
    # rendered and with every line of the hold element and its integrator
    # taken out; the product's figure comes from the same deck in libngspice.
    request, edge = bench.request("A to Z", 1)
    product = bench.run(request)[edge]
    stop = request.stop(edge, product["window"])
    stimulus = request.stimulus(edge, stop, bench.cell.inputs, tuple(bench.harness.hold_pins()))
    step, stop, largest = transient(stop, request.transition)
    analysis = "\n".join([f".tran {step:.12g} {stop:.12g} 0 {largest:.12g}",
                          ".meas tran input_rise WHEN v(a)=0.9 RISE=1",
                          ".meas tran output_rise WHEN v(z)=0.9 RISE=1"])
    deck = bench.harness.render(stimulus, analysis)
    bare = "\n".join(line for line in deck.splitlines() if not HOLD_LINE.match(line))
    assert len(deck.splitlines()) - len(bare.splitlines()) == 6

    measures = ("input_rise", "output_rise")
    held = run_deck_text(deck, "held.sp", measures, tmp_path / "held")
    without = run_deck_text(bare, "bare.sp", measures, tmp_path / "bare")
    delay_held = held["output_rise"] - held["input_rise"]
    delay_bare = without["output_rise"] - without["input_rise"]
    assert agrees(delay_held, delay_bare, HOLD_TOLERANCE), f"with hold {delay_held:.9g} s, without {delay_bare:.9g} s"
    assert agrees(product["delay"], delay_bare, DELAY_TOLERANCE), \
        f"product {product['delay']:.6g} s, deck without hold {delay_bare:.6g} s"
