# ----------------------------------------------------------------------------
# sequential.py
# Clocked runs of a flip-flop inside one worker
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from dovet.characterise.decks import CHARGE_SCALE, Harness, Stimulus
from dovet.errors import MeasurementError, SimulationError
from dovet.characterise.measure import crossing, sample, transition
from dovet.characterise.worker import (SETTLE_TOLERANCE, WINDOW_ATTEMPTS, WINDOW_TOLERANCE, Edges,
                          check_levels, check_loads, largest_step, supplied_energy, supply_levels,
                          supply_vector)

KINDS            = ("delay", "probe", "capacitance", "leakage")
CAPTURE          = "capture"
NO_CAPTURE       = "no capture"
LEAKAGE_HOLD     = 20e-6     # seconds from the last edge to the leakage reading
LEAKAGE_SAMPLES  = 4000      # uniform steps of a leakage run
LEAKAGE_DRIFT    = 0.005     # supply power over the last tenth of the hold, fraction of its value
LEAKAGE_NOISE    = 1e-12     # amperes a supply, as CURRENT_NOISE of the worker
STEP_NUDGE       = 1e-6      # relative shortening of the step when a breakpoint stalls ngspice


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def data_levels(output_edge: str) -> tuple:
    """Data before the priming edge, settled and late for a clock-to-Q run of one output edge."""
    return (0, 1, 1) if output_edge == "rise" else (1, 0, 0)


@dataclass(frozen=True)
class Timeline:
    """Start of every edge of a clocked run, in seconds."""
    prime:      float        # priming clock rise
    clock_fall: float
    data:       float        # settled data edge
    clock:      float        # measured clock rise
    late:       float        # late data edge; equal to clock when there is none
    stop:       float
    end:        float        # last PWL corner, past every edge


@dataclass(frozen=True)
class ClockedRequest:
    """One transient of a flip-flop from a priming clock edge.

    The priming clock rise stores the first data level, the clock falls and
    the data moves to its settled level, and the measured clock rise follows
    `lead` after that data edge. A probe adds a late data edge whose
    threshold crossing lies `separation` before the clock's (after it when
    negative). The output starts at the first data level before the measured
    edge, and a capture moves it to the other rail. A leakage run holds the
    clock at its second level after the priming edge and reads the supplies
    LEAKAGE_HOLD after the data edge.
    """
    context:      str
    kind:         str                       # one of KINDS
    temperature:  float
    vdd:          float
    clock:        str
    data:         str
    output:       str
    data_levels:  tuple                     # data before the priming edge, settled, after the late edge: 0 or 1
    ramps:        tuple                     # full ramps: clock rise, clock fall, data rise, data fall
    window:       float                     # settling time after each clock edge
    lead:         float                     # settled data edge to the measured clock edge
    edges:        Edges
    clock_levels: tuple = (1, 0, 1)         # clock after the priming edge, after its fall, after the measured edge
    separation:   float | None = None       # late data crossing before the clock crossing
    loads:        dict = field(default_factory=dict)
    supplies:     tuple = ()
    first_edge:   float = 2e-11
    samples:      int = 0                   # uniform steps a window; 0 for step control
    transition:   float = 0.0               # expected output transition, seconds

    def data_ramp(self, start: int, final: int) -> float:
        return self.ramps[3] if final < start else self.ramps[2]

    def timeline(self, window: float) -> Timeline:
        clock_rise, clock_fall = self.ramps[0], self.ramps[1]
        data_ramp = max(self.ramps[2], self.ramps[3])
        prime = self.first_edge
        fall = prime + clock_rise + window
        data = fall + clock_fall + window
        clock = data + 2.0 * data_ramp + self.lead
        stop = clock + clock_rise + window
        late = clock
        if self.separation is not None:
            settled, final = self.data_levels[1], self.data_levels[2]
            rising = final > settled
            clock_crossing = clock + clock_rise * self.edges.input_rise
            threshold = self.edges.input_rise if rising else self.edges.input_fall
            late = clock_crossing - self.separation - self.data_ramp(settled, final) * threshold
            if late < data + data_ramp:
                raise SimulationError(f"{self.context}: a separation of {self.separation * 1e12:.4g} ps puts the "
                                      f"late data edge before the settled one ends")
        if self.kind == "leakage":
            stop = data + data_ramp + LEAKAGE_HOLD
        end = max(stop, late + data_ramp) + max(self.ramps)
        return Timeline(prime, fall, data, clock, late, stop, end)

    def stimulus(self, times: Timeline, inputs: list[str]) -> Stimulus:
        vdd = self.vdd
        clock_rise, clock_fall = self.ramps[0], self.ramps[1]
        first, second, third = (vdd * level for level in self.clock_levels)
        clock = (0.0, 0.0, times.prime, 0.0, times.prime + clock_rise, first, times.clock_fall, first,
                 times.clock_fall + clock_fall, second, times.clock, second, times.clock + clock_rise, third,
                 times.end, third)
        before, settled, final = self.data_levels
        data = (0.0, vdd * before, times.data, vdd * before, times.data + self.data_ramp(before, settled),
                vdd * settled, times.late, vdd * settled, times.late + self.data_ramp(settled, final), vdd * final,
                times.end, vdd * final)
        pins = []
        for pin in inputs:
            if pin == self.clock:
                pins.append((pin, 0.0, clock))
            elif pin == self.data:
                pins.append((pin, vdd * before, data))
            else:
                raise SimulationError(f"{self.context}: input {pin} is neither the clock nor the data")
        return Stimulus(self.temperature, supply_levels(self.supplies, vdd), tuple(pins),
                        tuple(sorted(self.loads.items())))


def default_stimulus(clock: str, data: str, inputs: list[str], supplies: tuple, loads: tuple,
                     vdd: float) -> Stimulus:
    """The vectors a harness is loaded with: eight clock corners and six data corners, all altered by every run."""
    request = ClockedRequest(context="harness", kind="delay", temperature=25.0, vdd=vdd, clock=clock, data=data,
                             output="", data_levels=(0, 1, 1), ramps=(1e-11,) * 4, window=1e-10, lead=1e-10,
                             edges=Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0), supplies=supplies)
    stimulus = request.stimulus(request.timeline(request.window), inputs)
    return Stimulus(stimulus.temperature, stimulus.supplies, stimulus.inputs, loads)


# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

def ending(level: float, start: float, vdd: float) -> str:
    """CAPTURE when the output ends at the other rail, NO_CAPTURE at its own, "" anywhere else."""
    other = vdd - start
    if abs(level - other) <= WINDOW_TOLERANCE * vdd:
        return CAPTURE
    if abs(level - start) <= WINDOW_TOLERANCE * vdd:
        return NO_CAPTURE
    return ""


def check_start(context: str, output: str, level: float, start: float, vdd: float) -> None:
    """The output at its start rail when the measured clock edge begins."""
    if abs(level - start) > SETTLE_TOLERANCE * vdd:
        rail = "high" if start > 0.0 else "low"
        raise MeasurementError(f"{context}: output {output} is at {level:.4g} V when the measured clock edge "
                               f"begins, not at the {rail} rail where the priming edge set it")


def static_power(session, supplies: tuple, vdd: float, time, moment: float) -> float:
    power = 0.0
    for pin, level in supplies:
        if level == "vdd":
            power -= vdd * sample(time, session.vector(supply_vector(pin)), moment)
    return power


def input_charge(session, pin: str, time, begin: float, end: float, rising: bool) -> float:
    counter = session.vector(f"q_vin_{pin.lower()}")
    charge = -(sample(time, counter, end) - sample(time, counter, begin)) * CHARGE_SCALE
    return charge if rising else -charge


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transient(session, step: float, stop: float) -> None:
    """A transient whose largest step is step, run again once with it STEP_NUDGE shorter if ngspice stalls.

    ngspice 45 stopped a hold probe of dfxtp_1 at tt, -40 C, 1.20 V with
    "Timestep too small" (a step of 2.4e-24 s) at the end of the clock ramp,
    and ran the same deck with the step 1e-9 or 1e-6 shorter or longer, and
    at 40 other separations, without a message. A second stall raises.
    """
    try:
        session.tran(step, stop, step)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        nudged = step * (1.0 - STEP_NUDGE)
        session.tran(nudged, stop, nudged)


def run_clocked(session, request: ClockedRequest, inputs: list[str], outputs: list[str]) -> dict:
    """One clocked transient, its window doubled until the output ends at a rail."""
    if request.kind not in KINDS:
        raise SimulationError(f"{request.context}: kind {request.kind!r} is not one of {KINDS}")
    for levels in (request.data_levels, request.clock_levels):
        if len(levels) != 3 or any(level not in (0, 1) for level in levels):
            raise SimulationError(f"{request.context}: levels {levels!r} are not three of 0 and 1")
    vdd = request.vdd
    start = vdd * request.data_levels[0]
    if request.kind == "leakage":
        return run_leakage(session, request, inputs, outputs)

    # A window too short for the priming edge leaves Q short of its start
    # rail (dfxtp_1 at tt -25 C 1.2 V with the first guess of the window), so
    # a start off its rail doubles the window as an unsettled end does.
    window = request.window
    for attempt in range(WINDOW_ATTEMPTS):
        times = request.timeline(window)
        stimulus = request.stimulus(times, inputs)
        check_loads(request.context, stimulus, outputs)
        session.apply(stimulus)
        # the largest step comes from one settling window, not from the whole
        # run of priming edge, data edge and measured edge
        step = window / request.samples if request.samples else largest_step(window, request.transition)
        transient(session, step, times.stop)
        time = session.vector("time")
        check_levels(request.context, stimulus, time, session.vector, vdd)
        output = session.vector(request.output.lower())
        try:
            check_start(request.context, request.output, sample(time, output, times.clock), start, vdd)
        except MeasurementError as error:
            late = error
            window *= 2.0
            continue
        late = None
        outcome = ending(float(output[-1]), start, vdd)
        if outcome == CAPTURE or (outcome == NO_CAPTURE and request.kind == "probe"):
            break
        window *= 2.0
    else:
        if late is not None:
            raise MeasurementError(f"{late} in {WINDOW_ATTEMPTS} windows up to {window / 2:.3g} s") from None
        where = "its start rail, with no capture" if outcome == NO_CAPTURE else "neither rail"
        raise MeasurementError(
            f"{request.context}: output {request.output} ends at {output[-1]:.4g} V, at {where}, after the "
            f"measured clock edge in {WINDOW_ATTEMPTS} windows up to {window / 2:.3g} s")

    if outcome == NO_CAPTURE:
        return {"outcome": NO_CAPTURE, "window": window}

    # ngspice may end a hair before the requested stop
    begin, end = times.clock, min(times.stop, float(time[-1]))
    edges = request.edges
    rising = start == 0.0
    edge = "rise" if rising else "fall"
    threshold = (edges.output_rise if rising else edges.output_fall) * vdd
    lower = edges.lower_rise if rising else edges.lower_fall
    upper = edges.upper_rise if rising else edges.upper_fall
    clock_time = crossing(time, session.vector(request.clock.lower()), edges.input_rise * vdd, True, begin)
    output_time = crossing(time, output, threshold, rising, begin)
    slew = transition(time, output, vdd, lower, upper, rising, begin) / edges.derate
    figures = {"edge": edge, "delay": output_time - clock_time, "transition": slew, "window": window}

    if request.kind == "probe":
        return {"outcome": CAPTURE, **figures}

    if request.kind == "capacitance":
        data_rising = request.data_levels[1] > request.data_levels[0]
        charges = {"clock_rise": input_charge(session, request.clock, time, times.clock, end, True),
                   "clock_fall": input_charge(session, request.clock, time, times.clock_fall, times.data, False),
                   "data": input_charge(session, request.data, time, times.data, times.clock, data_rising)}
        for name, charge in charges.items():
            if not charge > 0.0:
                raise MeasurementError(f"{request.context}: input charge {name} is {charge:.4g} C, not positive")
        return {"clock": {"rise": charges["clock_rise"] / vdd, "fall": charges["clock_fall"] / vdd},
                "data": {"rise" if data_rising else "fall": charges["data"] / vdd}, "window": window}

    # Supply energy from the measured clock edge, less the leakage before it
    # and the charge of a load that rose, as for a combinational arc.
    energy = supplied_energy(session, request, time, begin, end)
    energy -= static_power(session, request.supplies, vdd, time, begin) * (end - begin)
    for name in outputs:
        wave = session.vector(name.lower())
        if sample(time, wave, begin) < 0.5 * vdd < sample(time, wave, end):
            energy -= request.loads.get(name, 0.0) * vdd ** 2
    figures["energy"] = energy
    return {edge: figures, "window": window}


def run_leakage(session, request: ClockedRequest, inputs: list[str], outputs: list[str]) -> dict:
    """Supply power with the state the priming edge stored, LEAKAGE_HOLD after the last edge.

    A DC operating point leaves a latch in either state, so the state is set
    in a transient and the supplies are read once their power has stopped
    moving.
    """
    vdd = request.vdd
    times = request.timeline(request.window)
    stimulus = request.stimulus(times, inputs)
    check_loads(request.context, stimulus, outputs)
    session.apply(stimulus)
    transient(session, times.stop / LEAKAGE_SAMPLES, times.stop)
    time = session.vector("time")
    check_levels(request.context, stimulus, time, session.vector, vdd)

    stored = vdd * request.data_levels[0]
    output = session.vector(request.output.lower())
    if abs(float(output[-1]) - stored) > WINDOW_TOLERANCE * vdd:
        raise MeasurementError(f"{request.context}: output {request.output} is at {output[-1]:.4g} V at the "
                               f"leakage reading, not at the {stored:.4g} V the priming edge stored")

    end = min(times.stop, float(time[-1]))
    power = static_power(session, request.supplies, vdd, time, end)
    earlier = static_power(session, request.supplies, vdd, time, end - 0.1 * LEAKAGE_HOLD)
    sources = sum(1 for _, level in request.supplies if level == "vdd")
    floor = LEAKAGE_NOISE * vdd * sources
    if not np.isfinite(power) or power < -floor:
        raise MeasurementError(f"{request.context}: leakage power {power:.4g} W lies below the noise floor "
                               f"of -{floor:.3g} W")
    if abs(power - earlier) > max(LEAKAGE_DRIFT * abs(power), floor):
        raise MeasurementError(f"{request.context}: leakage power moves from {earlier:.4g} W to {power:.4g} W "
                               f"over the last tenth of the hold")
    return {"power": power}


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FlopHarness(Harness):
    """A flip-flop in its own deck template, its inputs carrying the clocked vectors."""

    template = "sequential"

    clock: str = ""
    data:  str = ""

    def default_stimulus(self) -> Stimulus:
        loaded = super().default_stimulus()
        return default_stimulus(self.clock, self.data, self.cell.inputs, tuple(self.supplies()), loaded.loads,
                                self.kit.header.nom_voltage)
