# ----------------------------------------------------------------------------
# test_worker.py
# Outcome limits of a switching run on synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dovet.errors import MeasurementError, SimulationError
from dovet.worker import LEVEL_TOLERANCE, Edges, SwitchRequest, run_switch

VDD = 1.8
EDGES = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


class SyntheticSession:
    """An inverter whose output follows each input edge after a fixed lag.

    The output reaches its rail but for `residual` volts, and starts `offset`
    volts away from its rail.
    """

    def __init__(self, residual=0.0, offset=0.0, lag=20e-12, moves=True, stale=0.0, supply=0.0):
        self.residual = residual
        self.offset = offset
        self.lag = lag
        self.moves = moves
        self.stale = stale
        self.supply = supply
        self.runs = 0

    def apply(self, stimulus):
        self.stimulus = stimulus

    def tran(self, step, stop, max_step):
        self.runs += 1
        _, _, pwl = self.stimulus.inputs[0]
        corners = sorted(set(pwl[0::2]) | set(np.linspace(0.0, stop, 4001)))
        self.time = np.array([moment for moment in corners if moment <= stop])
        self.input = np.interp(self.time, pwl[0::2], pwl[1::2]) + self.stale

        # output: the input inverted and late by the lag; it starts `offset`
        # away from its rail and ends `residual` short of the other
        start, final = VDD - pwl[1], VDD - pwl[5]
        if not self.moves:
            final = start
        share = np.clip((self.time - pwl[2] - self.lag) / (pwl[4] - pwl[2]), 0.0, 1.0)
        begin = start - self.offset if start > 0 else start + self.offset
        end = final - self.residual if final > 0 else final + self.residual
        self.output = begin + (end - begin) * share

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "a":
            return self.input
        if name == "y":
            return self.output
        if name == "vpwr":
            return np.full_like(self.time, VDD + self.supply)
        return np.zeros_like(self.time)


def request() -> SwitchRequest:
    return SwitchRequest(context="synthetic inverter", kind="delay", temperature=25.0, vdd=VDD, pin="A",
                         output="Y", senses=("fall", "rise"), ramp_rise=1e-10, ramp_fall=1e-10, window=1e-9,
                         edges=EDGES, loads={"Y": 1e-15}, supplies=(("VPWR", "vdd"),))


def test_delay_against_hand_value():
    result = run_switch(SyntheticSession(), request(), ["A"], ["Y"])

    # input and output cross 50 % half a ramp after their starts, 20 ps apart
    assert result["rise"]["edge"] == "fall"
    assert result["rise"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["fall"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["rise"]["transition"] == pytest.approx(0.6e-10, rel=1e-9)


def test_settled_just_inside_the_window_limit():
    # one transient for each input edge, no window doubled
    session = SyntheticSession(residual=0.0009 * VDD)
    run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 2


def test_unsettled_just_past_the_window_limit_fails():
    session = SyntheticSession(residual=0.0011 * VDD)
    with pytest.raises(MeasurementError, match="synthetic inverter: output Y did not settle"):
        run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 5


def test_start_just_inside_the_rail_limit():
    run_switch(SyntheticSession(offset=0.09 * VDD), request(), ["A"], ["Y"])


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
