# ----------------------------------------------------------------------------
# test_sequential.py
# Outcomes of clocked runs on synthetic flip-flop waveforms
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from dovet.errors import MeasurementError, SimulationError
from dovet.characterise.sequential import CAPTURE, NO_CAPTURE, STEP_NUDGE, ClockedRequest, check_start, ending
from dovet.characterise.worker import LEVEL_TOLERANCE, SETTLE_TOLERANCE, WINDOW_ATTEMPTS, WINDOW_TOLERANCE, Edges, execute

VDD    = 1.8
EDGES  = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
INPUTS = ["CLK", "D"]
RAMP   = 1e-10
LAG    = 50e-12
SETUP  = 40e-12       # the synthetic flop captures data that crosses this long before the clock


class SyntheticFlop:
    """A flip-flop whose output follows the data seen SETUP before each measured clock crossing.

    The output starts at `start` volts (None: at the level the priming edge
    stored), and ends `residual` volts short of its rail, or at `stuck`
    volts when given.
    """

    def __init__(self, start=None, residual=0.0, stuck=None, supply=0.0, stalls=0, error="Timestep too small",
                 short=0):
        self.start = start
        self.short = short                  # first runs whose priming edge has not settled: Q at mid-rail
        self.residual = residual
        self.stuck = stuck
        self.supply = supply
        self.stalls = stalls                # transients that ngspice stops with `error`
        self.error = error
        self.steps = []
        self.runs = 0

    def apply(self, stimulus):
        self.stimulus = stimulus

    def tran(self, step, stop, max_step):
        self.steps.append(step)
        if len(self.steps) <= self.stalls:
            raise SimulationError(f"ngspice command 'tran' failed: doAnalyses: TRAN:  {self.error}; time = 1e-09")
        self.runs += 1
        inputs = {pin: pwl for pin, _, pwl in self.stimulus.inputs}
        clock, data = inputs["CLK"], inputs["D"]
        corners = set(clock[0::2]) | set(data[0::2]) | set(np.linspace(0.0, stop, 8001))
        self.time = np.array(sorted(moment for moment in corners if moment <= stop))
        self.clock = np.interp(self.time, clock[0::2], clock[1::2])
        self.data = np.interp(self.time, data[0::2], data[1::2])

        # the measured clock crossing, and the data level SETUP before it
        measured = clock[10] + 0.5 * (clock[12] - clock[10])
        stored = data[1]
        seen = VDD if np.interp(measured - SETUP, data[0::2], data[1::2]) > 0.5 * VDD else 0.0
        start = stored if self.start is None else self.start
        if self.runs <= self.short:
            start = 0.5 * VDD
        final = seen - self.residual if seen > 0.5 * VDD else seen + self.residual
        if self.stuck is not None:
            final = self.stuck
        share = np.clip((self.time - measured - LAG) / RAMP, 0.0, 1.0)
        self.output = np.where(self.time < measured, start, start + (final - start) * share)

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "clk":
            return self.clock
        if name == "d":
            return self.data
        if name == "q":
            return self.output
        if name in ("vpwr", "vpb"):
            return np.full_like(self.time, VDD + self.supply)
        return np.zeros_like(self.time)


def request(kind="probe", levels=(0, 0, 1), separation=200e-12, **changes) -> ClockedRequest:
    values = dict(context="synthetic flop", kind=kind, temperature=25.0, vdd=VDD, clock="CLK", data="D", output="Q",
                  data_levels=levels, ramps=(RAMP,) * 4, window=1e-9, lead=1e-9, edges=EDGES, separation=separation,
                  loads={"Q": 1e-15}, supplies=(("VPWR", "vdd"), ("VGND", "gnd")), transition=1.5e-10)
    values.update(changes)
    return ClockedRequest(**values)


def run(session, clocked: ClockedRequest) -> dict:
    return execute(session, clocked, INPUTS, ["Q"])


# ----------------------------------------------------------------------------
# Endings and the start level
# ----------------------------------------------------------------------------

def test_ending_at_the_other_rail_is_a_capture():
    assert ending(VDD * (1 - WINDOW_TOLERANCE) + 1e-9, 0.0, VDD) == CAPTURE
    assert ending(VDD * WINDOW_TOLERANCE - 1e-9, VDD, VDD) == CAPTURE


def test_ending_at_the_start_rail_is_no_capture():
    assert ending(VDD * WINDOW_TOLERANCE - 1e-9, 0.0, VDD) == NO_CAPTURE
    assert ending(VDD * (1 - WINDOW_TOLERANCE) + 1e-9, VDD, VDD) == NO_CAPTURE


@pytest.mark.parametrize("level", [VDD * WINDOW_TOLERANCE + 1e-6, 0.5 * VDD, VDD * (1 - WINDOW_TOLERANCE) - 1e-6])
def test_ending_off_both_rails_is_neither(level):
    assert ending(level, 0.0, VDD) == ""
    assert ending(level, VDD, VDD) == ""


def test_start_just_inside_the_rail_limit():
    check_start("flop", "Q", SETTLE_TOLERANCE * VDD - 1e-9, 0.0, VDD)
    check_start("flop", "Q", VDD * (1 - SETTLE_TOLERANCE) + 1e-9, VDD, VDD)


@pytest.mark.parametrize("start", [0.0, VDD])
def test_start_just_past_the_rail_limit_fails(start):
    level = SETTLE_TOLERANCE * VDD + 1e-6 if start == 0.0 else VDD * (1 - SETTLE_TOLERANCE) - 1e-6
    with pytest.raises(MeasurementError, match="not at the (low|high) rail where the priming edge set it"):
        check_start("flop", "Q", level, start, VDD)


# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("separation", [300e-12, 40e-12, 0.0, -40e-12, -300e-12])
@pytest.mark.parametrize("levels", [(0, 0, 1), (1, 1, 0), (1, 0, 1), (0, 1, 0)])
def test_late_data_crossing_lies_the_separation_before_the_clock_crossing(separation, levels):
    clocked = request(levels=levels, separation=separation, ramps=(1e-10, 2e-10, 3e-10, 4e-10))
    times = clocked.timeline(clocked.window)
    stimulus = dict((pin, pwl) for pin, _, pwl in clocked.stimulus(times, INPUTS).inputs)
    clock, data = stimulus["CLK"], stimulus["D"]
    assert list(clock[1::2]) == [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]
    assert list(data[1::2]) == [VDD * level for level in (levels[0], levels[0], levels[1], levels[1], levels[2],
                                                          levels[2])]
    assert all(later > earlier for earlier, later in zip(clock[0::2], clock[2::2]))
    assert all(later > earlier for earlier, later in zip(data[0::2], data[2::2]))
    clock_crossing = clock[10] + 0.5 * (clock[12] - clock[10])
    data_crossing = data[6] + 0.5 * (data[8] - data[6])
    assert clock_crossing - data_crossing == pytest.approx(separation, abs=1e-18)


def test_settled_data_ends_the_lead_before_the_measured_clock_edge():
    clocked = request(levels=(0, 1, 1), separation=None, ramps=(1e-10, 1e-10, 3e-10, 3e-10))
    times = clocked.timeline(clocked.window)
    assert times.clock - (times.data + 3e-10) >= clocked.lead
    assert times.clock_fall - times.prime == pytest.approx(1e-10 + clocked.window, rel=1e-12)
    assert times.stop == pytest.approx(times.clock + 1e-10 + clocked.window, rel=1e-12)


def test_separation_past_the_lead_fails():
    clocked = request(separation=2e-9)
    with pytest.raises(SimulationError, match="before the settled one ends"):
        clocked.timeline(clocked.window)


# ----------------------------------------------------------------------------
# Probe outcomes
# ----------------------------------------------------------------------------

def test_probe_past_the_setup_window_captures():
    result = run(SyntheticFlop(), request(separation=200e-12))
    assert result["outcome"] == CAPTURE
    assert result["edge"] == "rise"
    assert result["delay"] == pytest.approx(LAG + 0.5 * RAMP, abs=1e-14)


def test_probe_inside_the_setup_window_is_a_result_without_capture():
    session = SyntheticFlop()
    result = run(session, request(separation=20e-12))
    assert result == {"outcome": NO_CAPTURE, "window": 1e-9}
    assert session.runs == 1


def test_hold_probe_captures_the_old_data():
    # stored 1, old data 0 up to the clock, new data 1 a long time after it
    result = run(SyntheticFlop(), request(levels=(1, 0, 1), separation=-500e-12))
    assert result["outcome"] == CAPTURE
    assert result["edge"] == "fall"


def test_output_at_mid_rail_at_the_end_fails():
    session = SyntheticFlop(stuck=0.5 * VDD)
    with pytest.raises(MeasurementError, match="at neither rail"):
        run(session, request(separation=200e-12))
    assert session.runs == WINDOW_ATTEMPTS


def test_output_just_short_of_the_rail_fails():
    with pytest.raises(MeasurementError, match="at neither rail"):
        run(SyntheticFlop(residual=WINDOW_TOLERANCE * VDD + 1e-6), request(separation=200e-12))


def test_output_just_inside_the_rail_captures():
    result = run(SyntheticFlop(residual=WINDOW_TOLERANCE * VDD - 1e-6), request(separation=200e-12))
    assert result["outcome"] == CAPTURE


@pytest.mark.parametrize("levels, start", [((0, 0, 1), 0.5 * VDD), ((1, 1, 0), 0.0), ((0, 1, 1), VDD)])
def test_output_that_does_not_start_where_the_priming_edge_set_it_fails(levels, start):
    kind = "delay" if levels[1] == levels[2] else "probe"
    separation = None if kind == "delay" else 200e-12
    session = SyntheticFlop(start=start)
    with pytest.raises(MeasurementError, match="when the measured clock edge begins.* in 5 windows"):
        run(session, request(kind=kind, levels=levels, separation=separation))
    assert session.runs == WINDOW_ATTEMPTS


@pytest.mark.parametrize("short", [1, WINDOW_ATTEMPTS - 1])
def test_priming_edge_short_of_its_window_doubles_it(short):
    session = SyntheticFlop(short=short)
    result = run(session, request(separation=200e-12))
    assert result["outcome"] == CAPTURE
    assert session.runs == short + 1
    assert result["window"] == pytest.approx(1e-9 * 2 ** short, rel=1e-12)


def test_supply_off_its_level_fails():
    with pytest.raises(SimulationError, match="supply VPWR"):
        run(SyntheticFlop(supply=LEVEL_TOLERANCE * VDD * 2), request())


def test_delay_run_without_capture_fails():
    # settled data equal to the stored level: the measured edge moves nothing
    session = SyntheticFlop()
    with pytest.raises(MeasurementError, match="start rail, with no capture"):
        run(session, request(kind="delay", levels=(0, 0, 0), separation=None))
    assert session.runs == WINDOW_ATTEMPTS


@pytest.mark.parametrize("changes", [{"kind": "setup"}, {"data_levels": (0, 1)}, {"data_levels": (0, 2, 1)},
                                     {"clock_levels": (1, 0, 0.5)}])
def test_garbled_request_fails(changes):
    with pytest.raises(SimulationError):
        run(SyntheticFlop(), dataclasses.replace(request(), **changes))


# ----------------------------------------------------------------------------
# Stalled transients
# ----------------------------------------------------------------------------

def test_stalled_transient_runs_once_more_with_a_shorter_step():
    session = SyntheticFlop(stalls=1)
    result = run(session, request(separation=200e-12))
    assert result["outcome"] == CAPTURE
    assert len(session.steps) == 2
    assert session.steps[1] == pytest.approx(session.steps[0] * (1 - STEP_NUDGE), rel=1e-12)


def test_second_stall_fails():
    with pytest.raises(SimulationError, match="Timestep too small"):
        run(SyntheticFlop(stalls=2), request(separation=200e-12))


def test_other_ngspice_error_is_not_run_again():
    session = SyntheticFlop(stalls=1, error="singular matrix")
    with pytest.raises(SimulationError, match="singular matrix"):
        run(session, request(separation=200e-12))
    assert len(session.steps) == 1


def test_clocked_run_takes_its_largest_step_from_one_window():
    # window / 100 = 10 ps lies under transition / 3 = 50 ps, and the stop of
    # about 4.5 windows would give 45 ps
    session = SyntheticFlop()
    clocked = request(separation=200e-12)
    run(session, clocked)
    assert session.steps and all(step == pytest.approx(1e-11, rel=1e-12) for step in session.steps)
    assert clocked.timeline(clocked.window).stop / 100.0 > 4e-11
