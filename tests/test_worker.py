# ----------------------------------------------------------------------------
# test_worker.py
# Outcome limits of a switching run on synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dovet.errors import MeasurementError
from dovet.worker import Edges, SwitchRequest, run_switch

VDD = 1.8
EDGES = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


class SyntheticSession:
    """An inverter whose output follows each input edge after a fixed lag.

    The output reaches its rail but for `residual` volts, and starts `offset`
    volts away from its rail.
    """

    def __init__(self, residual=0.0, offset=0.0, lag=20e-12, moves=True):
        self.residual = residual
        self.offset = offset
        self.lag = lag
        self.moves = moves
        self.runs = 0

    def prepare(self, parameters, temperature):
        self.parameters = parameters

    def tran(self, step, stop, max_step):
        self.runs += 1
        values = self.parameters
        self.time = np.linspace(0.0, stop, 4001)
        first, second = values["first_edge"], values["second_edge"]
        ramp = values["ramp_rise"]
        rising = np.clip((self.time - first) / ramp, 0.0, 1.0)
        falling = np.clip((self.time - second) / ramp, 0.0, 1.0)
        self.input = VDD * (rising - falling)

        # output: high, falls after the rise, rises after the fall
        output = np.full_like(self.time, VDD - self.offset)
        if self.moves:
            down = np.clip((self.time - first - self.lag) / ramp, 0.0, 1.0)
            up = np.clip((self.time - second - self.lag) / ramp, 0.0, 1.0)
            output = (VDD - self.offset) * (1.0 - down) + self.residual * down
            output = output * (1.0 - up) + (VDD - self.residual) * up
        self.output = output

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "a":
            return self.input
        if name == "y":
            return self.output
        return np.zeros_like(self.time)


def request() -> SwitchRequest:
    return SwitchRequest(context="synthetic inverter", kind="delay", temperature=25.0, vdd=VDD, pin="A",
                         output="Y", senses=("fall", "rise"), ramp_rise=1e-10, ramp_fall=1e-10, window=1e-9,
                         edges=EDGES, loads={"Y": 1e-15}, supplies=())


def test_delay_against_hand_value():
    result = run_switch(SyntheticSession(), request(), ["A"], ["Y"])

    # input and output cross 50 % half a ramp after their starts, 20 ps apart
    assert result["rise"]["edge"] == "fall"
    assert result["rise"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["fall"]["delay"] == pytest.approx(20e-12, abs=1e-16)
    assert result["rise"]["transition"] == pytest.approx(0.6e-10, rel=1e-9)


def test_settled_just_inside_the_window_limit():
    session = SyntheticSession(residual=0.0009 * VDD)
    run_switch(session, request(), ["A"], ["Y"])
    assert session.runs == 1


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
