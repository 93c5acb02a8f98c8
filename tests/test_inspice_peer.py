# ----------------------------------------------------------------------------
# test_inspice_peer.py
# Product figures against InSpice runs of the same deck
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flow import IndexSettings
from dovet.characterise.decks import Harness
from dovet.characterise.constraints import ConstraintSearch, Probe
from dovet.characterise.flipflop import ClockRuns
from dovet.kits import get_kit
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.runs import StateRuns
from dovet.characterise.session import library_path
from dovet.characterise.worker import WINDOW_ATTEMPTS, largest_step, transient

from inspice_peer import Peer, run_deck

pytestmark = pytest.mark.slow

KIT     = "sky130_fd_sc_hd"
EBUFN   = "sky130_fd_sc_hd__ebufn_2"
FLOP    = "sky130_fd_sc_hd__dfxtp_1"
VDD     = 1.8
NOMINAL = Point("tt", 25.0, VDD)
DISABLE = "TE_B to Z three_state_disable"

# the one point of each figure
DISABLE_SLEW    = 100e-12
DISABLE_LOAD    = 10e-15
CONSTRAINT_SLEW = 90.83e-12        # the middle slew of the constraint tables

# definitions of README Sections 8 and 9
DISABLE_MOVE    = 0.10             # Z has left its rail by this share of the swing
GROWTH          = 0.10             # clock-to-Q growth that fails a probe
RAIL_TOLERANCE  = 1e-3             # a probe ends within this share of the swing of a rail
START_TOLERANCE = 0.10             # Q at its stored rail when the measured clock edge begins

# Both sides run the same deck text and tran command on the same libngspice;
# the product loads its harness once and alters the values in. Under the
# uniform step of f0dae48 they differed by 1.1 and 0.6 ppm on the disable
# delays and 2.6 ppm on the settled clock-to-Q; 1e-4 is a hundredth of the 1.05 % between the 0 to Z and 1 to Z
# disable delays, so a swapped edge fails.
DELAY_TOLERANCE = 1e-4

# Probes this far either side of a found setup or hold value: ten times the
# 0.2 ps bisection resolution (2 W / 4096 at W = 411 ps), and a tenth of the
# 20 ps between the nearest wrong figure (the other data edge) and the found one.
MARGIN = 2e-12


# ----------------------------------------------------------------------------
# InSpice
# ----------------------------------------------------------------------------

def test_inspice_loads_the_project_libngspice():
    with Peer() as peer:
        assert peer.version == 45, f"InSpice reports ngspice {peer.version}"
        assert peer.library == os.path.realpath(library_path()), (peer.library, library_path())


def tran_command(step: float, stop: float, largest: float) -> str:
    """The analysis line of dovet.characterise.session.Session.tran."""
    return f"tran {step:.12g} {stop:.12g} 0 {largest:.12g}"


def crossing(time, wave, level: float, rising: bool, start: float) -> float:
    """First crossing of a level after start, on the Lagrange cubic through the four nearest samples.

    ngspice's step control leaves samples hundreds of picoseconds apart on a
    slow edge, where a straight line between two of them misplaces a disable
    crossing by 2 ps. The root is found here by bisection on the cubic, not
    by the product's polynomial roots.
    """
    beyond = wave >= level if rising else wave <= level
    hits = np.nonzero(beyond[1:] & ~beyond[:-1] & (time[1:] > start))[0]
    assert len(hits), f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {start:.4g} s"
    index = hits[0]
    low, high = float(time[index]), float(time[index + 1])
    if index < 1 or index + 2 >= len(time):
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        return low + fraction * (high - low)
    nodes = time[index - 1:index + 3]
    values = wave[index - 1:index + 3] - level

    def cubic(moment):
        total = 0.0
        for position, value in enumerate(values):
            others = [node for number, node in enumerate(nodes) if number != position]
            total += value * np.prod([(moment - node) / (nodes[position] - node) for node in others])
        return total

    sign = np.sign(cubic(low))
    for _ in range(80):
        middle = 0.5 * (low + high)
        if np.sign(cubic(middle)) == sign:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def agrees(value: float, reference: float, tolerance: float = DELAY_TOLERANCE) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


# ----------------------------------------------------------------------------
# ebufn_2 three_state_disable delay
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def disable(tmp_path_factory):
    """(product, InSpice) disable delay and the product's Z edge, by the level of A."""
    kit = get_kit(KIT)
    cell = kit.cell(EBUFN)
    arc = {item.name: item for item in cell_arcs(cell)}[DISABLE]
    harness = Harness(kit, cell, "tt")
    runner = Runner(tmp_path_factory.mktemp("ebufn_product"), jobs=1)
    runs = StateRuns(kit, cell, IndexSettings(), runner)
    header = kit.header

    found = {}
    try:
        for level in (0, 1):
            state = next(number for number, item in enumerate(arc.states)
                         if item.state.as_dict().get("A", level) == level)
            edge = arc.input_edges(state)[0]
            request = runs.switch_request(NOMINAL, arc, state, DISABLE_SLEW, DISABLE_LOAD, input_edges=(edge,))
            product = runner.run(harness, [request])[0][edge]

            # the product's deck of its last window, every value written in
            stop = request.stop(edge, product["window"])
            stimulus = request.stimulus(edge, stop, cell.inputs, tuple(harness.hold_pins()))
            vectors = run_deck(harness.render(stimulus), tran_command(*transient(stop, request.transition, request.samples)),
                               ["time", "te_b", "z"])

            # TE_B threshold crossing to Z leaving its rail by a tenth of the swing
            time = vectors["time"]
            input_time = crossing(time, vectors["te_b"], header.input_threshold_rise * VDD, True, request.first_edge)
            rising = level == 0
            move = DISABLE_MOVE * VDD if rising else (1.0 - DISABLE_MOVE) * VDD
            output_time = crossing(time, vectors["z"], move, rising, request.first_edge)
            found[level] = (product["delay"], output_time - input_time, product["edge"])
    finally:
        runner.close()
    return found


@pytest.mark.parametrize("a_level", [0, 1])
def test_disable_delay_against_inspice(disable, a_level):
    product, inspice, edge = disable[a_level]
    assert edge == ("fall" if a_level else "rise")
    assert agrees(product, inspice), f"A = {a_level}: product {product:.6g} s, InSpice {inspice:.6g} s"


def test_disable_comparison_fails_doubled_or_swapped(disable):
    for level in (0, 1):
        product, inspice, _ = disable[level]
        other = disable[1 - level][1]
        assert not agrees(2.0 * product, inspice), (level, product, inspice)
        assert not agrees(product, other), (level, product, other)


# ----------------------------------------------------------------------------
# dfxtp_1 setup and hold
# ----------------------------------------------------------------------------

class FlopPeer:
    """The product's flip-flop requests, rendered and run by InSpice and measured here."""

    def __init__(self, search: ConstraintSearch):
        self.search = search
        self.runs = search.runs
        self.harness = self.runs.harness("tt")
        self.header = self.runs.kit.header
        self.results: dict = {}

    def run(self, request) -> dict:
        """One clocked run, its window doubled until Q ends at a rail, as the worker does."""
        start = VDD * request.data_levels[0]
        window = request.window
        for _ in range(WINDOW_ATTEMPTS):
            times = request.timeline(window)
            deck = self.harness.render(request.stimulus(times, self.harness.cell.inputs))
            step = largest_step(window, request.transition)
            vectors = run_deck(deck, tran_command(step, times.stop, step), ["time", "clk", "q"])
            time, clock, output = vectors["time"], vectors["clk"], vectors["q"]
            if min(abs(output[-1] - rail) for rail in (0.0, VDD)) <= RAIL_TOLERANCE * VDD:
                break
            window *= 2.0
        else:
            raise AssertionError(f"{request.context}: Q ends at {output[-1]:.4g} V, at neither rail")

        # Q at its stored rail when the measured edge begins, then a capture or none
        held = float(np.interp(times.clock, time, output))
        assert abs(held - start) <= START_TOLERANCE * VDD, f"{request.context}: Q at {held:.4g} V"
        if abs(output[-1] - start) <= RAIL_TOLERANCE * VDD:
            return {"capture": False}

        # CLK threshold crossing to Q threshold crossing
        rising = start == 0.0
        threshold = self.header.output_threshold_rise if rising else self.header.output_threshold_fall
        clock_time = crossing(time, clock, self.header.input_threshold_rise * VDD, True, times.clock)
        output_time = crossing(time, output, threshold * VDD, rising, times.clock)
        return {"capture": True, "delay": output_time - clock_time}

    def settled(self, probe: Probe) -> float:
        """Clock-to-Q with the data settled, from the product's own settled request."""
        key = ("settled", probe.output_edge)
        if key not in self.results:
            request = self.search.reference_request(probe, self.search.lead(probe))
            self.results[key] = self.run(request)["delay"]
        return self.results[key]

    def passes(self, probe: Probe, value: float) -> bool:
        """A capture whose clock-to-Q stays within GROWTH of the settled one."""
        key = (probe, value)
        if key not in self.results:
            self.results[key] = self.run(self.search.request(probe, value))
        result = self.results[key]
        return result["capture"] and result["delay"] <= (1.0 + GROWTH) * self.settled(probe)

    def agrees(self, probe: Probe, value: float) -> bool:
        """InSpice fails the probe MARGIN below the value and passes it MARGIN above."""
        return not self.passes(probe, value - MARGIN) and self.passes(probe, value + MARGIN)


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    kit = get_kit(KIT)
    runner = Runner(tmp_path_factory.mktemp("flop_product"), jobs=1)
    try:
        # one entry a table: the middle slew of both axes at the nominal point
        search = ConstraintSearch(ClockRuns(kit, kit.cell(FLOP), IndexSettings(), runner), [NOMINAL],
                                  [CONSTRAINT_SLEW])
        search.run()
    finally:
        runner.close()
    return FlopPeer(search)


CONSTRAINTS = [("setup_rising", "rise"), ("hold_rising", "fall")]


def constraint_probe(check: str, edge: str) -> Probe:
    return Probe(NOMINAL, check, edge, CONSTRAINT_SLEW, CONSTRAINT_SLEW)


def test_settled_clock_to_q_against_inspice(flop):
    probe = constraint_probe(*CONSTRAINTS[0])
    product = flop.search.reference(probe)["delay"]
    inspice = flop.settled(probe)
    assert agrees(product, inspice), f"product {product:.6g} s, InSpice {inspice:.6g} s"


@pytest.mark.parametrize("check, edge", CONSTRAINTS)
def test_constraint_against_inspice(flop, check, edge):
    probe = constraint_probe(check, edge)
    value = flop.search.values[probe]
    assert flop.agrees(probe, value), \
        f"{check} {edge} {value * 1e12:.4g} ps: InSpice probes {flop.results}"


@pytest.mark.parametrize("check, edge", CONSTRAINTS)
def test_constraint_comparison_fails_doubled_or_swapped(flop, check, edge):
    probe = constraint_probe(check, edge)
    value = flop.search.values[probe]
    swapped = flop.search.values[constraint_probe(check, "fall" if edge == "rise" else "rise")]
    for wrong in (2.0 * value, swapped):
        assert not flop.agrees(probe, wrong), f"{check} {edge}: {wrong * 1e12:.4g} ps in place of {value * 1e12:.4g} ps"
