# ----------------------------------------------------------------------------
# worker.py
# Requests run inside one ngspice worker process
# ----------------------------------------------------------------------------

import os
import time
import traceback
from dataclasses import dataclass, field, replace

import numpy as np

from dovet.characterise import three_state
from dovet.errors import DovetError, MeasurementError, SimulationError
from dovet.characterise.decks import CHARGE_SCALE, Stimulus, edge_pwl, hold_source, input_source, node, supply_source
from dovet.characterise.measure import crossing, sample, transition

EDGES            = ("rise", "fall")
SETTLE_TOLERANCE = 0.10      # outcome: within 10 % of the rail
WINDOW_TOLERANCE = 1e-3      # window: the output within 0.1 % of its rail
WINDOW_ATTEMPTS  = 5
STEP_WINDOW      = 100       # largest step at most stop / STEP_WINDOW
STEP_TRANSITION  = 3.0       # and at most the expected output transition / STEP_TRANSITION
LEVEL_TOLERANCE  = 1e-6      # inputs and supplies against the stimulus, fraction of vdd
CURRENT_NOISE    = 1e-12     # amperes, ngspice's default abstol on each supply current


@dataclass(frozen=True)
class Edges:
    """Thresholds of the kit header as fractions of the swing."""
    input_rise:  float
    input_fall:  float
    output_rise: float
    output_fall: float
    lower_rise:  float
    upper_rise:  float
    lower_fall:  float
    upper_fall:  float
    derate:      float


@dataclass(frozen=True)
class SwitchRequest:
    """Input edges of one pin, each a transient of its own; delay, slew and energy of each.

    A delay run of the bench runs the one input edge whose output edge it
    serves. `transition` is the output transition expected at the entry
    (a disable run's expected delay), which bounds the largest step. A
    request with `samples` runs that many uniform steps a window instead, as
    a reference.
    """
    context:     str
    kind:        str                       # "delay", "capacitance" or "output_capacitance"
    temperature: float
    vdd:         float
    pin:         str
    output:      str
    senses:      tuple[str, str]           # output edge after the input rise, then the fall
    ramp_rise:   float
    ramp_fall:   float
    window:      float
    edges:       Edges
    levels:      dict = field(default_factory=dict)     # side pins: 0 or 1
    loads:       dict = field(default_factory=dict)     # output pin: farad
    supplies:    tuple = ()                # (supply pin, "vdd" or "gnd")
    first_edge:  float = 2e-11
    input_edges: tuple = EDGES             # the input edges run, in EDGES order
    samples:     int = 0                   # uniform steps a window; 0 for step control
    transition:  float = 0.0               # expected output transition, seconds
    timing_type: str = "combinational"     # or three_state_enable, three_state_disable
    hold_conductance: float = 0.0          # siemens of the output's hold element, see three_state.py
    start:       str = "idle"              # or "driven": an enable run after a drive, see three_state.py

    def sense(self, input_edge: str) -> str:
        """Output edge after an input edge."""
        return self.senses[EDGES.index(input_edge)]

    def ramp(self, input_edge: str) -> float:
        return self.ramp_rise if input_edge == "rise" else self.ramp_fall

    def stop(self, input_edge: str, window: float) -> float:
        """End of the transient of one input edge."""
        return self.first_edge + self.ramp(input_edge) + window

    def stimulus(self, input_edge: str, stop: float, inputs: list[str], holds: tuple = ()) -> Stimulus:
        """Side pins held, the measured pin moving once at first_edge, every hold element set.

        After a drive, the measured pin first turns the driver off and then
        moves at first_edge.
        """
        three_state.check_driven(self)
        pins = []
        for pin in inputs:
            if pin == self.pin and self.start == three_state.DRIVEN:
                pwl = three_state.driven_pwl(self, input_edge)
                start = pwl[1]
            elif pin == self.pin:
                start, final = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
                pwl = edge_pwl(start, final, self.first_edge, self.ramp(input_edge), stop)
            elif pin in self.levels:
                start = self.vdd * self.levels[pin]
                pwl = edge_pwl(start, start, self.first_edge, self.ramp_rise, stop)
            else:
                raise SimulationError(f"{self.context}: input {pin} has no level")
            pins.append((pin, start, pwl))
        return Stimulus(self.temperature, supply_levels(self.supplies, self.vdd), tuple(pins),
                        tuple(sorted(self.loads.items())), three_state.hold_sources(self, input_edge, stop, holds))


@dataclass(frozen=True)
class LeakageRequest:
    context:     str
    temperature: float
    vdd:         float
    levels:      dict
    supplies:    tuple                     # (supply pin, "vdd" or "gnd")
    loads:       dict = field(default_factory=dict)

    def stimulus(self, inputs: list[str], holds: tuple = ()) -> Stimulus:
        pins = []
        for pin in inputs:
            if pin not in self.levels:
                raise SimulationError(f"{self.context}: input {pin} has no level")
            level = self.vdd * self.levels[pin]
            pins.append((pin, level, edge_pwl(level, level, 2e-11, 1e-11, 1e-9)))
        off = edge_pwl(0.0, 0.0, 2e-11, 1e-11, 1e-9)
        return Stimulus(self.temperature, supply_levels(self.supplies, self.vdd), tuple(pins),
                        tuple(sorted(self.loads.items())), tuple((pin, off, off) for pin in holds))


def largest_step(stop: float, transition: float) -> float:
    """Largest step of a transient under ngspice's truncation-error control.

    ngspice 45 holds one largest step for a whole analysis, so it is set
    from the output transition expected at the entry and capped by the
    window. The error control itself only works on femtofarad nodes with
    the chgtol and trtol of the deck templates: at the default chgtol of
    1e-14 C and trtol of 7 it put the 38.7 ps output slew of buf_1 (A to X
    rise, 1650 ps, 0.5 fF, tt 100 C 1.80 V) 74 % long.
    """
    if not (transition > 0.0 and stop > 0.0):
        raise SimulationError(f"a transient needs a positive stop and expected transition, not {stop!r} "
                              f"and {transition!r}")
    return min(stop / STEP_WINDOW, transition / STEP_TRANSITION)


def transient(stop: float, transition: float, samples: int = 0) -> tuple[float, float, float]:
    """Step, stop and largest step of the transient of one edge; uniform for a reference run."""
    if samples:
        return stop / samples, stop, stop / samples
    step = largest_step(stop, transition)
    return step, stop, step


def supply_levels(supplies: tuple, vdd: float) -> tuple:
    return tuple((pin, vdd if level == "vdd" else 0.0) for pin, level in supplies)


def supply_vector(pin: str) -> str:
    return f"{supply_source(pin).lower()}#branch"


def check_loads(context: str, stimulus: Stimulus, outputs: list[str]) -> None:
    """Every output load is set, so no run keeps the load of the run before."""
    named = sorted(pin for pin, _ in stimulus.loads)
    if named != sorted(outputs):
        raise SimulationError(f"{context}: loads are given for {named}, the outputs are {sorted(outputs)}")


def check_levels(context: str, stimulus: Stimulus, time, vector, vdd: float) -> None:
    """Every input and hold source at each PWL corner and every supply at t = 0, as the stimulus set them."""
    tolerance = LEVEL_TOLERANCE * vdd
    for pin, corners in {**stimulus.input_corners(), **stimulus.hold_corners()}.items():
        wave = vector(pin)
        for moment, wanted in corners:
            if moment > time[-1]:
                continue
            held = sample(time, wave, moment)
            if abs(held - wanted) > tolerance:
                raise SimulationError(f"{context}: input {pin} is at {held:.6g} V at {moment:.4g} s, "
                                      f"not at {wanted:.6g} V")
    for pin, wanted in stimulus.supplies:
        held = float(vector(node(pin))[0])
        if abs(held - wanted) > tolerance:
            raise SimulationError(f"{context}: supply {pin} is at {held:.6g} V, not at {wanted:.6g} V")


# ----------------------------------------------------------------------------
# Switching runs
# ----------------------------------------------------------------------------

def _rail(edge: str, vdd: float) -> float:
    return vdd if edge == "rise" else 0.0


def _static_power(session, supplies, vdd, moment, time) -> float:
    power = 0.0
    for pin, level in supplies:
        if level == "vdd":
            power -= vdd * sample(time, session.vector(supply_vector(pin)), moment)
    return power


def run_switch(session, request: SwitchRequest, inputs: list[str], outputs: list[str], holds: tuple = ()) -> dict:
    """The request's input edges, each in a transient of its own from a DC operating point.

    Internal nodes of a stack start settled, as after a long wait: one run
    with the fall a short window after the rise gave a222oi_1 output-rise
    delays 4 % to 8 % short of the settled ones. An enable delay run also
    runs each edge after a drive, where those nodes hold the drive's charge,
    and takes the larger delay and the larger transition of the two starts.
    """
    if not request.input_edges or any(edge not in EDGES for edge in request.input_edges):
        raise SimulationError(f"{request.context}: input edges {request.input_edges!r} are not of {EDGES}")
    both = (request.timing_type == three_state.ENABLE and request.kind == "delay"
            and request.start == three_state.IDLE)
    result = {"window": request.window}
    for input_edge in request.input_edges:
        output_edge = request.sense(input_edge)
        figures, window = run_edge(session, request, input_edge, output_edge, inputs, outputs, holds)
        if both:
            driven = replace(request, context=f"{request.context} after a drive", start=three_state.DRIVEN,
                             first_edge=three_state.DRIVEN_EDGE)
            after, after_window = run_edge(session, driven, input_edge, output_edge, inputs, outputs, holds)
            figures = larger_of_starts(request.context, figures, after)
            window = max(window, after_window)
        result[input_edge] = figures
        result["window"] = max(result["window"], window)
    return result


def larger_of_starts(context: str, idle: dict, driven: dict) -> dict:
    """Figures of one enable edge: the larger delay and transition of the two starts, and each start's own."""
    if idle["edge"] != driven["edge"]:
        raise MeasurementError(f"{context}: the idle start moves the output {idle['edge']}, the start after a "
                               f"drive {driven['edge']}")
    starts = {three_state.IDLE: idle, three_state.DRIVEN: driven}
    return {"edge": idle["edge"], "delay": max(idle["delay"], driven["delay"]),
            "transition": max(idle["transition"], driven["transition"]),
            "window": max(idle["window"], driven["window"]),
            "starts": {start: {"delay": figures["delay"], "transition": figures["transition"]}
                       for start, figures in starts.items()}}


def supplied_energy(session, request: SwitchRequest, time, begin: float, end: float) -> float:
    """Energy drawn from the vdd supplies between two moments."""
    supplied = 0.0
    for pin, level in request.supplies:
        if level == "vdd":
            counter = session.vector("q_" + supply_source(pin).lower())
            supplied -= request.vdd * (sample(time, counter, end) - sample(time, counter, begin)) * CHARGE_SCALE
    return supplied


def unsettled(session, request: SwitchRequest, final: float, outputs: list[str]) -> list[str]:
    """Outputs not yet within the window tolerance of their final level at the end of the run.

    The measured output must reach its final level: the rail of its edge, or
    mid-rail in a disable run. Another output of the cell must reach either
    rail, because a full adder's SUM follows COUT and the supply energy of the
    edge holds its switching too.
    """
    vdd = request.vdd
    moving = []
    for name in outputs:
        level = float(session.vector(name.lower())[-1])
        rails = (final,) if name == request.output else (0.0, vdd)
        if min(abs(level - rail) for rail in rails) > WINDOW_TOLERANCE * vdd:
            moving.append(name)
    return moving


def run_edge(session, request: SwitchRequest, input_edge: str, output_edge: str, inputs: list[str],
             outputs: list[str], holds: tuple = ()) -> tuple[dict, float]:
    vdd = request.vdd
    window = request.window

    # a disable run's declared outcome is the pull's mid-rail level
    disable = request.timing_type == three_state.DISABLE
    final, where = (three_state.MID_RAIL * vdd, "mid-rail") if disable else (_rail(output_edge, vdd), "the rail")
    for attempt in range(WINDOW_ATTEMPTS):
        stop = request.stop(input_edge, window)
        stimulus = request.stimulus(input_edge, stop, inputs, holds)
        check_loads(request.context, stimulus, outputs)
        session.apply(stimulus)
        session.tran(*transient(stop, request.transition, request.samples))
        time = session.vector("time")
        check_levels(request.context, stimulus, time, session.vector, vdd)
        output = session.vector(request.output.lower())
        moving = unsettled(session, request, final, outputs)
        if not moving:
            break
        window *= 2.0
    else:
        raise MeasurementError(
            f"{request.context}: outputs {', '.join(moving)} did not settle within {WINDOW_TOLERANCE:.1%} of "
            f"{where} after the input {input_edge} in {WINDOW_ATTEMPTS} windows up to {window / 2:.3g} s "
            f"(output {request.output} at {output[-1]:.4g} V)")

    # declared outcome: start at the other rail, cross, settle within 10 %;
    # after a drive the run starts where the driver drives the output
    other = "fall" if output_edge == "rise" else "rise"
    opening = output_edge if request.start == three_state.DRIVEN else other
    if abs(output[0] - _rail(opening, vdd)) > SETTLE_TOLERANCE * vdd:
        raise MeasurementError(f"{request.context}: output starts at {output[0]:.4g} V before the input "
                               f"{input_edge}, not at the {opening} rail")
    three_state.check_start(request, time, output, output_edge, SETTLE_TOLERANCE)

    # ngspice may end a hair before the requested stop
    begin, end = request.first_edge, min(stop, float(time[-1]))

    if request.kind in ("capacitance", three_state.OUTPUT_CAPACITANCE):
        # an output's charge comes through its hold source, less that of its load
        source = hold_source if request.kind == three_state.OUTPUT_CAPACITANCE else input_source
        counter = session.vector(f"q_{source(request.pin).lower()}")
        charge = -(sample(time, counter, end) - sample(time, counter, begin)) * CHARGE_SCALE
        if input_edge == "fall":
            charge = -charge
        if request.kind == three_state.OUTPUT_CAPACITANCE:
            charge -= request.loads[request.pin] * vdd
        if not charge > 0.0:
            raise MeasurementError(f"{request.context}: input charge of the {input_edge} edge "
                                   f"is {charge:.4g} C, not positive")
        return {"capacitance": charge / vdd, "window": window}, window

    if disable:
        delay = three_state.disable_delay(request, time, session.vector(request.pin.lower()), output, input_edge,
                                          output_edge, begin, end)
        slew = three_state.disable_transition(request, time, output, output_edge, begin)
        return {"edge": output_edge, "delay": delay, "transition": slew, "window": window}, window

    edges = request.edges
    rising_in = input_edge == "rise"
    rising_out = output_edge == "rise"
    input_level = (edges.input_rise if rising_in else edges.input_fall) * vdd
    output_level = (edges.output_rise if rising_out else edges.output_fall) * vdd
    lower = edges.lower_rise if rising_out else edges.lower_fall
    upper = edges.upper_rise if rising_out else edges.upper_fall

    input_time = crossing(time, session.vector(request.pin.lower()), input_level, rising_in, begin)
    output_time = crossing(time, output, output_level, rising_out, begin)
    if output_time > end:
        raise MeasurementError(f"{request.context}: output {output_edge} edge fell outside its window")
    slew = transition(time, output, vdd, lower, upper, rising_out, begin) / edges.derate
    if request.timing_type == three_state.ENABLE:
        # the hold's current flows to ground, so the supply energy is not the cell's alone; none is written
        return {"edge": output_edge, "delay": output_time - input_time, "transition": slew, "window": window}, window

    # Supply energy, less leakage and the charge of loads that rose. Leakage is
    # the static power of the operating point before the edge: at the end of
    # the window a node inside a stack can still be charging with the output
    # settled (a222oi_1 at -40 C and 1.20 V drew 47 nW there against 4.5 pW
    # settled), and that current taken as leakage put the energy 6 % low.
    supplied = supplied_energy(session, request, time, begin, end)
    leakage = _static_power(session, request.supplies, vdd, begin, time)
    energy = supplied - leakage * (end - begin)
    for name in outputs:
        wave = session.vector(name.lower())
        rose = (sample(time, wave, begin) < 0.5 * vdd) and (sample(time, wave, end) > 0.5 * vdd)
        if rose:
            energy -= request.loads.get(name, 0.0) * vdd ** 2

    return {"edge": output_edge, "delay": output_time - input_time, "transition": slew, "energy": energy,
            "window": window}, window


def run_leakage(session, request: LeakageRequest, inputs: list[str], outputs: list[str], holds: tuple = ()) -> dict:
    stimulus = request.stimulus(inputs, holds)
    check_loads(request.context, stimulus, outputs)
    session.apply(stimulus)
    session.op()
    check_levels(request.context, stimulus, np.zeros(1), session.vector, request.vdd)
    power = 0.0
    sources = 0
    for pin, level in request.supplies:
        if level == "vdd":
            power -= request.vdd * float(session.vector(supply_vector(pin))[0])
            sources += 1

    # a small negative sum is solver noise and is written as measured
    floor = CURRENT_NOISE * request.vdd * sources
    if not np.isfinite(power) or power < -floor:
        raise MeasurementError(f"{request.context}: leakage power {power:.4g} W lies below the noise floor "
                               f"of -{floor:.3g} W")
    return {"power": power}


# ----------------------------------------------------------------------------
# Worker process
# ----------------------------------------------------------------------------

def execute(session, request, inputs, outputs, holds=()):
    from dovet.characterise.sequential import ClockedRequest, run_clocked

    try:
        if isinstance(request, SwitchRequest):
            return run_switch(session, request, inputs, outputs, holds)
        if isinstance(request, LeakageRequest):
            return run_leakage(session, request, inputs, outputs, holds)
        if isinstance(request, ClockedRequest):
            return run_clocked(session, request, inputs, outputs)
    except SimulationError as error:
        message = str(error)
        if not message.startswith(request.context):
            message = f"{request.context}: {message}"
        raise type(error)(message) from None
    raise SimulationError(f"unknown request {type(request).__name__}")


def serve(connection, deck: str, init_lines: list[str], folder: str, inputs: list[str], outputs: list[str],
          holds: tuple = ()):
    """Load one harness, then run request batches until told to stop.

    Each reply carries the process time of the batch, split into ngspice
    commands and the rest, with its count of transient analyses; the first
    reply carries the time of the model parse.
    """
    from dovet.characterise.session import Session

    try:
        started = time.process_time()
        os.makedirs(folder, exist_ok=True)
        os.chdir(folder)
        with open("harness.sp", "w") as handle:
            handle.write(deck)
        session = Session(init_lines, log_path="ngspice.log")
        session.load(deck)
        connection.send(("ready", session.version, time.process_time() - started))
    except DovetError as error:
        connection.send(("error", str(error), 0.0))
        return
    except Exception:
        connection.send(("error", traceback.format_exc(), 0.0))
        return

    while True:
        batch = connection.recv()
        if batch is None:
            break
        started = time.process_time()
        before = dict(session.seconds)
        transients = session.transients
        try:
            results = [execute(session, request, inputs, outputs, holds) for request in batch]
            usage = {name: session.seconds[name] - before[name] for name in before}
            usage["total"] = time.process_time() - started
            usage["transients"] = session.transients - transients
            connection.send(("done", results, usage))
        except DovetError as error:
            connection.send(("error", str(error), None))
        except Exception:
            connection.send(("error", traceback.format_exc(), None))
    session.close()
