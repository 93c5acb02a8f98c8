# ----------------------------------------------------------------------------
# test_worker.py
# Outcome limits of a switching run on synthetic waveforms
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from dovet.characterise.decks import CHARGE_SCALE
from dovet.errors import MeasurementError, SimulationError
from dovet.characterise.worker import (CURRENT_NOISE, LEVEL_TOLERANCE, Edges, LeakageRequest, SwitchRequest,
                          largest_step, run_leakage, run_switch, transient)

VDD = 1.8
EDGES = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


class SyntheticSession:
    """An inverter whose output follows each input edge after a fixed lag.

    The output reaches its rail but for `residual` volts, and starts `offset`
    volts away from its rail.
    """

    def __init__(self, residual=0.0, offset=0.0, lag=20e-12, moves=True, stale=0.0, supply=0.0,
                 unsettled=None, tail=0.0, charge=None, current=0.0):
        self.residual = residual
        self.offset = offset
        self.lag = lag
        self.moves = moves
        self.stale = stale
        self.supply = supply
        self.unsettled = unsettled          # input edge whose first window ends short of the rail
        self.tail = tail                    # seconds the time vector runs past the stop
        self.charge = charge or {}          # input edge: charge drawn from VPWR over the run, coulombs
        self.current = current              # VPWR current before the input edge, amperes
        self.attempts = {"rise": 0, "fall": 0}
        self.runs = 0

    def apply(self, stimulus):
        self.stimulus = stimulus

    def tran(self, step, stop, max_step):
        self.runs += 1
        _, _, pwl = self.stimulus.inputs[0]
        edge = "rise" if pwl[5] > pwl[1] else "fall"
        self.attempts[edge] += 1
        last = stop + self.tail
        corners = sorted(set(pwl[0::2]) | set(np.linspace(0.0, last, 4001)))
        self.time = np.array([moment for moment in corners if moment <= last])
        self.input = np.interp(self.time, pwl[0::2], pwl[1::2]) + self.stale

        # output: the input inverted and late by the lag; it starts `offset`
        # away from its rail and ends `residual` short of the other
        start, final = VDD - pwl[1], VDD - pwl[5]
        if not self.moves:
            final = start
        share = np.clip((self.time - pwl[2] - self.lag) / (pwl[4] - pwl[2]), 0.0, 1.0)
        begin = start - self.offset if start > 0 else start + self.offset
        residual = self.residual
        if edge == self.unsettled and self.attempts[edge] == 1:
            residual = 0.01 * VDD
        end = final - residual if final > 0 else final + residual
        self.output = begin + (end - begin) * share

        # VPWR: its charge counter ramps over the input edge; source current is negative when drawn
        counter = -self.charge.get(edge, 0.0) / CHARGE_SCALE
        self.vpwr_counter = counter * np.clip((self.time - pwl[2]) / (pwl[4] - pwl[2]), 0.0, 1.0)
        # ten times the static current on the ramp and three times after it,
        # as with a node inside a stack still charging at the stop
        self.vpwr_current = np.where(self.time <= pwl[2], -self.current,
                                     np.where(self.time < pwl[4], -10.0 * self.current, -3.0 * self.current))
        self.input_counter = self.vpwr_counter if edge == "rise" else -self.vpwr_counter

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "a":
            return self.input
        if name == "y":
            return self.output
        if name == "vpwr":
            return np.full_like(self.time, VDD + self.supply)
        if name == "q_vvpwr":
            return self.vpwr_counter
        if name == "vvpwr#branch":
            return self.vpwr_current
        if name == "q_vin_a":
            return self.input_counter
        return np.zeros_like(self.time)


def request(kind="delay") -> SwitchRequest:
    return SwitchRequest(context="synthetic inverter", kind=kind, temperature=25.0, vdd=VDD, pin="A",
                         output="Y", senses=("fall", "rise"), ramp_rise=1e-10, ramp_fall=1e-10, window=1e-9,
                         edges=EDGES, loads={"Y": 1e-15}, supplies=(("VPWR", "vdd"),), transition=1.5e-10)


def test_delay_against_hand_value():
    result = run_switch(SyntheticSession(), request(), ["A"], ["Y"])

    # input and output cross 50 % half a ramp after their starts, 20 ps apart
    assert result["rise"]["edge"] == "fall"
    assert result["rise"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["fall"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["rise"]["transition"] == pytest.approx(0.6e-10, rel=1e-9, abs=0)


def test_settled_just_inside_the_window_limit():
    # one transient for each input edge, no window doubled
    session = SyntheticSession(residual=0.0009 * VDD)
    run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 2


def test_unsettled_just_past_the_window_limit_fails():
    session = SyntheticSession(residual=0.0011 * VDD)
    with pytest.raises(MeasurementError, match="synthetic inverter: outputs Y did not settle"):
        run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 5


class SecondOutput(SyntheticSession):
    """The inverter with a second output S that ends `level` volts up, or moves late in the first window."""

    def __init__(self, level, late=False, **keywords):
        super().__init__(**keywords)
        self.level = level
        self.late = late

    def vector(self, name):
        if name == "s":
            edge = "rise" if self.stimulus.inputs[0][2][5] > self.stimulus.inputs[0][2][1] else "fall"
            late = self.late and self.attempts[edge] == 1
            return np.full_like(self.time, 0.5 * VDD if late else self.level)
        return super().vector(name)


def second_output_request() -> SwitchRequest:
    return dataclasses.replace(request(), loads={"Y": 1e-15, "S": 1e-15})


@pytest.mark.parametrize("level", [0.0, 0.0009 * VDD, VDD, 0.9991 * VDD])
def test_other_output_settled_at_either_rail(level):
    session = SecondOutput(level)
    run_switch(session, second_output_request(), ["A"], ["Y", "S"])
    assert session.runs == 2


def test_other_output_still_moving_doubles_the_window():
    # a full adder's SUM follows COUT, and its switching belongs to the edge's energy
    session = SecondOutput(VDD, late=True)
    run_switch(session, second_output_request(), ["A"], ["Y", "S"])
    assert session.runs == 4


@pytest.mark.parametrize("level", [0.0011 * VDD, 0.5 * VDD, 0.9989 * VDD])
def test_other_output_off_both_rails_fails(level):
    with pytest.raises(MeasurementError, match="outputs S did not settle"):
        run_switch(SecondOutput(level), second_output_request(), ["A"], ["Y", "S"])


def test_start_just_inside_the_rail_limit():
    # the output moves 0.91 VDD instead of VDD, so it crosses 50 % a little later
    result = run_switch(SyntheticSession(offset=0.09 * VDD), request(), ["A"], ["Y"])
    share = (0.5 - 0.09) / 0.91
    assert result["rise"]["delay"] == pytest.approx(20e-12 + (share - 0.5) * 1e-10, abs=1e-16)
    assert result["fall"]["delay"] == pytest.approx(20e-12 + (share - 0.5) * 1e-10, abs=1e-16)


def test_start_just_past_the_rail_limit_fails():
    with pytest.raises(MeasurementError, match="starts at"):
        run_switch(SyntheticSession(offset=0.11 * VDD), request(), ["A"], ["Y"])


def test_output_that_never_moves_fails():
    with pytest.raises(MeasurementError):
        run_switch(SyntheticSession(moves=False), request(), ["A"], ["Y"])


# ----------------------------------------------------------------------------
# Inputs and supplies against the stimulus
# ----------------------------------------------------------------------------

def test_input_level_just_inside_the_limit():
    run_switch(SyntheticSession(stale=0.9 * LEVEL_TOLERANCE * VDD), request(), ["A"], ["Y"])


def test_input_level_just_past_the_limit_fails():
    # an input left where the run before set it
    with pytest.raises(SimulationError, match="synthetic inverter: input a is at"):
        run_switch(SyntheticSession(stale=1.1 * LEVEL_TOLERANCE * VDD), request(), ["A"], ["Y"])


def test_supply_level_just_past_the_limit_fails():
    run_switch(SyntheticSession(supply=0.9 * LEVEL_TOLERANCE * VDD), request(), ["A"], ["Y"])
    with pytest.raises(SimulationError, match="supply VPWR is at"):
        run_switch(SyntheticSession(supply=-1.1 * LEVEL_TOLERANCE * VDD), request(), ["A"], ["Y"])


def test_side_pin_without_level_fails():
    with pytest.raises(SimulationError, match="input B has no level"):
        run_switch(SyntheticSession(), request(), ["A", "B"], ["Y"])


def test_output_without_a_load_fails():
    # the load of the run before would stay in the circuit
    with pytest.raises(SimulationError, match="loads are given for"):
        run_switch(SyntheticSession(), request(), ["A"], ["Y", "Z"])


# ----------------------------------------------------------------------------
# Window, energy and charge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("unsettled", ["rise", "fall"])
def test_reported_window_is_the_longer_of_the_two_edges(unsettled):
    # one edge needs its window doubled, the other does not
    session = SyntheticSession(unsettled=unsettled)
    result = run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 3
    assert result["window"] == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert result[unsettled]["window"] == pytest.approx(2e-9, rel=1e-6, abs=0)
    other = "fall" if unsettled == "rise" else "rise"
    assert result[other]["window"] == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_energy_against_hand_value():
    # 20 fC drawn on the input fall (output rise), 5 fC on the rise, and the
    # static 10 nA of VPWR before the edge taken as leakage over the run from
    # first_edge to the stop (ten times that on the ramp, three times at the stop)
    current = 10e-9
    session = SyntheticSession(charge={"rise": 5e-15, "fall": 20e-15}, current=current)
    result = run_switch(session, request(), ["A"], ["Y"])
    span = 1e-10 + 1e-9
    load = 1e-15
    assert result["fall"]["energy"] == pytest.approx(VDD * 20e-15 - VDD * current * span - load * VDD ** 2,
                                                     rel=1e-9, abs=0)
    assert result["rise"]["energy"] == pytest.approx(VDD * 5e-15 - VDD * current * span, rel=1e-9, abs=0)


def test_output_edge_past_the_window_fails():
    # the time vector runs past the stop and the output crosses there
    session = SyntheticSession(lag=1.2e-9, tail=2e-9)
    with pytest.raises(MeasurementError, match="synthetic inverter: output fall edge fell outside its window"):
        run_switch(session, request(), ["A"], ["Y"])


@pytest.mark.parametrize("charge", [0.0, -1e-15])
def test_input_charge_at_or_below_zero_fails(charge):
    session = SyntheticSession(charge={"rise": charge, "fall": charge})
    with pytest.raises(MeasurementError, match="input charge of the rise edge .* not positive"):
        run_switch(session, request("capacitance"), ["A"], ["Y"])


def test_input_capacitance_against_hand_value():
    # the input draws 3.6 fC on its rise and returns 1.8 fC on its fall: 2 fF and 1 fF at 1.8 V
    session = SyntheticSession(charge={"rise": 3.6e-15, "fall": 1.8e-15})
    result = run_switch(session, request("capacitance"), ["A"], ["Y"])
    assert result["rise"]["capacitance"] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert result["fall"]["capacitance"] == pytest.approx(1e-15, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

class OperatingPointSession:
    """A DC solution with given currents in the supply sources (negative when drawn)."""

    def __init__(self, currents):
        self.currents = currents

    def apply(self, stimulus):
        self.stimulus = stimulus

    def op(self):
        pass

    def vector(self, name):
        levels = {pin.lower(): level for pin, level, _ in self.stimulus.inputs}
        levels.update({pin.lower(): level for pin, level in self.stimulus.supplies})
        if name in levels:
            return np.array([levels[name]])
        if name.endswith("#branch"):
            return np.array([self.currents.get(name, 0.0)])
        raise KeyError(name)


def leakage(currents):
    request = LeakageRequest(context="synthetic leakage", temperature=25.0, vdd=VDD, levels={"A": 0},
                             supplies=(("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "gnd")), loads={"Y": 1e-15})
    return run_leakage(OperatingPointSession(currents), request, ["A"], ["Y"])


def test_leakage_against_hand_value():
    # 3 pA from VPWR and 1 pA from VPB at 1.8 V
    result = leakage({"vvpwr#branch": -3e-12, "vvpb#branch": -1e-12, "vvgnd#branch": 4e-12})
    assert result["power"] == pytest.approx(VDD * 4e-12, rel=1e-12, abs=0)


def test_negative_leakage_inside_the_noise_floor_is_measured():
    # two vdd sources, each within the solver's current tolerance
    floor = 2 * CURRENT_NOISE
    result = leakage({"vvpwr#branch": 0.45 * floor, "vvpb#branch": 0.45 * floor})
    assert result["power"] == pytest.approx(-VDD * 0.9 * floor, rel=1e-12, abs=0)


def test_negative_leakage_past_the_noise_floor_fails():
    floor = 2 * CURRENT_NOISE
    with pytest.raises(MeasurementError, match="synthetic leakage: leakage power .* below the noise floor"):
        leakage({"vvpwr#branch": 0.55 * floor, "vvpb#branch": 0.55 * floor})


def test_leakage_that_is_not_finite_fails():
    with pytest.raises(MeasurementError, match="synthetic leakage"):
        leakage({"vvpwr#branch": float("nan")})


# ----------------------------------------------------------------------------
# Input edges of a request
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_request_runs_its_one_input_edge_only(input_edge):
    session = SyntheticSession()
    result = run_switch(session, dataclasses.replace(request(), input_edges=(input_edge,)), ["A"], ["Y"])
    assert set(result) == {input_edge, "window"}
    assert result[input_edge]["edge"] == ("fall" if input_edge == "rise" else "rise")
    assert session.attempts == {"rise": int(input_edge == "rise"), "fall": int(input_edge == "fall")}


@pytest.mark.parametrize("input_edges", [(), ("up",), ("rise", "sideways")])
def test_request_with_garbled_input_edges_fails(input_edges):
    with pytest.raises(SimulationError, match="input edges"):
        run_switch(SyntheticSession(), dataclasses.replace(request(), input_edges=input_edges), ["A"], ["Y"])


# ----------------------------------------------------------------------------
# Largest step of step control
# ----------------------------------------------------------------------------

def test_largest_step_is_a_hundredth_of_a_short_stop():
    # stop / 100 = 10 ps lies under transition / 3 = 50 ps
    assert largest_step(1e-9, 1.5e-10) == pytest.approx(1e-11, rel=1e-12)


def test_largest_step_is_a_third_of_a_short_transition():
    # transition / 3 = 50 ps lies under stop / 100 = 100 ps
    assert largest_step(1e-8, 1.5e-10) == pytest.approx(5e-11, rel=1e-12)


@pytest.mark.parametrize("stop, transition", [(1e-9, 0.0), (1e-9, -1e-10), (1e-9, float("nan")), (0.0, 1e-10)])
def test_largest_step_without_a_positive_stop_and_transition_fails(stop, transition):
    with pytest.raises(SimulationError, match="positive stop and expected transition"):
        largest_step(stop, transition)


def test_reference_transient_is_uniform_whatever_the_transition():
    assert transient(2e-9, 0.0, samples=4000) == (5e-13, 2e-9, 5e-13)
    step, stop, largest = transient(2e-9, 1.5e-10)
    assert (step, stop, largest) == (pytest.approx(2e-11), 2e-9, pytest.approx(2e-11))


class RecordingSession(SyntheticSession):
    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.largest = []

    def tran(self, step, stop, max_step):
        self.largest.append((stop, max_step))
        return super().tran(step, stop, max_step)


def test_switching_run_takes_the_largest_step_of_its_request():
    session = RecordingSession()
    wanted = request()
    run_switch(session, wanted, ["A"], ["Y"])
    assert session.largest
    for stop, max_step in session.largest:
        assert max_step == pytest.approx(min(stop / 100.0, wanted.transition / 3.0), rel=1e-12)
