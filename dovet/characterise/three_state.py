# ----------------------------------------------------------------------------
# three_state.py
# Three-state outputs: arcs, hold and pull, disable delay
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

from dovet.errors import CharacterisationError, MeasurementError, SimulationError
from dovet.characterise.logic import POSITIVE, Expression, SideState, parse_function, sensitising_states
from dovet.characterise.measure import crossing, sample

EDGES   = ("rise", "fall")
ENABLE  = "three_state_enable"
DISABLE = "three_state_disable"
TIMING_TYPES = (ENABLE, DISABLE)

# request kind: the output driven through its hold element with the driver disabled
OUTPUT_CAPACITANCE = "output_capacitance"

# Figures and Liberty tables of each timing type; OpenSTA warns of a
# three_state_disable group without rise_transition and fall_transition
FIGURES = {"combinational": ("delay", "transition", "energy"),
           ENABLE:          ("delay", "transition"),
           DISABLE:         ("delay", "transition")}
TABLES  = {ENABLE:  ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
           DISABLE: ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}

HOLD_CONDUCTANCE = 1e-2       # siemens, against a disabled driver's picoamperes
# 300 kohm: the on driver holds Z within 2.4 % of its rail against it at every bench corner (weakest: pull-up, tt -40 C 1.20 V)
PULL_RESISTANCE  = 300e3
MID_RAIL         = 0.5        # the pull's level, fraction of vdd
DISABLE_MOVE     = 0.10       # a disable delay ends when Z has left its rail by this share of the swing
DISABLE_START    = 0.05       # a disable run starts within half that move of its rail
RELEASE          = (0.25, 0.5)   # the hold lets go between these shares of the time to the input edge
DISABLE_SETTLE   = 7.0        # disable window in time constants of the pull; 0.1 % of mid-rail takes 6.2
SELF_CAPACITANCE = 3e-15      # farads on Z besides the load, for the disable window only

# Starts of an enable run. IDLE starts from the operating point with the
# driver off and Z held at the other rail. DRIVEN starts with the driver on,
# driving Z to the rail of the measured edge's end; the enable pin turns it
# off, the hold pulls Z to the other rail and lets go just before the edge,
# which is a bus hand-over 5 ns after the disable.
IDLE, DRIVEN = "idle", "driven"
STARTS       = (IDLE, DRIVEN)
DRIVE_OFF    = 1e-9           # the enable pin starts to turn the driver off
DRIVE_RAMP   = 50e-12         # full ramp of that edge
PULL_ON      = 1.1e-9         # the hold starts to pull Z to the other rail
PULL_RAMP    = 10e-12         # the hold's gate turns on, and later off, in this time
DRIVEN_EDGE  = 6e-9           # the measured edge of a run after a drive



# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ThreeStateSensitisation:
    """A side state of an enable or disable arc and the one edge it runs.

    output_edge names Z's edge as Liberty tables it: an enable arc's Z rises
    to vdd or falls to 0 V; a disable arc's "rise" leaves 0 V (0 to Z) and
    its "fall" leaves vdd (1 to Z).
    """
    state:       SideState
    sense:       str
    input_edge:  str
    output_edge: str


def three_state_expression(output) -> Expression | None:
    return parse_function(output.three_state) if output.three_state else None


def driven(expression: Expression | None, levels: dict) -> bool:
    """Whether a side state leaves the driver on."""
    return expression is None or not expression.evaluate(levels)


def enable_arcs(function: Expression, expression: Expression, inputs: list[str]) -> list[tuple]:
    """(pin, timing type, states) of every enable and disable arc of one three-state output."""
    arcs = []
    for pin in inputs:
        if pin not in expression.variables:
            continue
        if pin in function.variables:
            raise CharacterisationError(f"pin {pin} is both in the function and the three_state "
                                        f"expression {expression}, which this bench does not write")
        sensitisations = sensitising_states(expression, inputs, pin)
        senses = {item.sense for item in sensitisations}
        if len(senses) != 1:
            raise CharacterisationError(f"pin {pin} enables the output on both edges ({expression}), "
                                        "which this bench does not write")

        # the pin disables the output at the level where the expression is true
        disabling = 1 if senses == {POSITIVE} else 0
        edges = {DISABLE: "rise" if disabling else "fall", ENABLE: "fall" if disabling else "rise"}
        for timing_type in TIMING_TYPES:
            input_edge = edges[timing_type]
            sense = "positive_unate" if input_edge == "rise" else "negative_unate"
            states = []
            for item in sensitisations:
                level = function.evaluate({**item.state.as_dict(), pin: 1 - disabling})
                if timing_type == ENABLE:
                    output_edge = "rise" if level else "fall"
                else:
                    output_edge = "fall" if level else "rise"
                states.append(ThreeStateSensitisation(item.state, sense, input_edge, output_edge))
            arcs.append((pin, timing_type, tuple(states)))
    return arcs


def disabled_states(expression: Expression, inputs: list[str]) -> list[dict]:
    """Every input state in which the output is disabled."""
    states = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        if expression.evaluate(levels):
            states.append(levels)
    if not states:
        raise CharacterisationError(f"no input state disables the output ({expression})")
    return states


# ----------------------------------------------------------------------------
# Hold element
# ----------------------------------------------------------------------------

def conductance(timing_type: str) -> float:
    """Siemens of the output's hold element in the runs of an arc."""
    if timing_type == ENABLE:
        return HOLD_CONDUCTANCE
    if timing_type == DISABLE:
        return 1.0 / PULL_RESISTANCE
    return 0.0


def disable_window(ramp: float, load: float) -> float:
    """Window of a disable run: the input ramp and the pull's settling."""
    return 2e-11 + ramp + DISABLE_SETTLE * PULL_RESISTANCE * (load + SELF_CAPACITANCE)


def expected_disable_delay(load: float) -> float:
    """The pull's time to move Z by DISABLE_MOVE of the swing once the driver is off.

    The disable delay is mostly this time, not the driver's own turn-off, so
    it grows with the load. A disable run takes its largest step from this
    delay and not from Z's slow move to mid-rail: a uniform step of 55 ps was
    2.3 % off a hand deck at 100 ps and 10 fF.
    """
    return PULL_RESISTANCE * (load + SELF_CAPACITANCE) * math.log(MID_RAIL / (MID_RAIL - DISABLE_MOVE))


def _flat(level: float, edge: float, ramp: float, stop: float) -> tuple:
    return (0.0, level, edge, level, edge + ramp, level, stop, level, stop + ramp, level)


def check_driven(request) -> None:
    """A run after a drive is an enable delay run whose edge follows the pull."""
    if request.start not in STARTS:
        raise SimulationError(f"{request.context}: start '{request.start}' is not one of {', '.join(STARTS)}")
    if request.start != DRIVEN:
        return
    if request.timing_type != ENABLE or request.kind != "delay":
        raise SimulationError(f"{request.context}: only an enable delay run starts after a drive, not a "
                              f"{request.timing_type} {request.kind} run")
    if not request.first_edge >= PULL_ON + 3.0 * PULL_RAMP:
        raise SimulationError(f"{request.context}: the input edge at {request.first_edge:.4g} s comes before "
                              f"the pull after the drive has held Z")


def driven_pwl(request, input_edge: str) -> tuple:
    """The enable pin of a run after a drive: on, off at DRIVE_OFF, on again at the measured edge."""
    vdd = request.vdd
    disabled, enabled = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    edge = request.first_edge
    return (0.0, enabled, DRIVE_OFF, enabled, DRIVE_OFF + DRIVE_RAMP, disabled, edge, disabled,
            edge + request.ramp(input_edge), enabled)


def hold_sources(request, input_edge: str, stop: float, pins) -> tuple:
    """(pin, level PWL, gate PWL) of the hold element of every three-state output for one run.

    The element draws v(gate) * (v(Z) - v(level)) from Z, so its gate is a
    conductance. Off it is exactly zero. An enable run holds Z at the other
    rail in the operating point and lets go before the input edge; a disable
    run keeps the pull to mid-rail throughout; an output capacitance run
    drives Z through the swing. An enable run after a drive holds nothing
    while the driver drives Z, pulls Z to the other rail once the driver is
    off, and lets go 10 ps before the input edge. Every PWL keeps five
    corners, as the inputs do.
    """
    vdd = request.vdd
    edge, ramp = request.first_edge, request.ramp_rise
    sources = []
    for pin in pins:
        level = gate = _flat(0.0, edge, ramp, stop)
        if pin == request.output and request.kind == OUTPUT_CAPACITANCE:
            start, final = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
            swing = request.ramp(input_edge)
            level = (0.0, start, edge, start, edge + swing, final, stop, final, stop + swing, final)
            gate = _flat(request.hold_conductance, edge, ramp, stop)
        elif pin == request.output and request.timing_type == ENABLE:
            rail = 0.0 if request.sense(input_edge) == "rise" else vdd
            level = _flat(rail, edge, ramp, stop)
            held = request.hold_conductance
            if request.start == DRIVEN:
                # off while the driver drives Z, on once it is off, gone 10 ps before the edge
                gate = (0.0, 0.0, PULL_ON, 0.0, PULL_ON + PULL_RAMP, held, edge - 2.0 * PULL_RAMP, held,
                        edge - PULL_RAMP, 0.0)
            else:
                gate = (0.0, held, RELEASE[0] * edge, held, RELEASE[1] * edge, 0.0, stop, 0.0, stop + ramp, 0.0)
        elif pin == request.output and request.timing_type == DISABLE:
            level = _flat(MID_RAIL * vdd, edge, ramp, stop)
            gate = _flat(request.hold_conductance, edge, ramp, stop)
        sources.append((pin, level, gate))
    return tuple(sources)


# ----------------------------------------------------------------------------
# Outcomes and figures
# ----------------------------------------------------------------------------

def check_start(request, time, output, output_edge: str, tolerance: float) -> None:
    """The output's start level of an enable or disable run, past the check of every run.

    An enable run's Z must still sit at its start rail when the input edge
    begins, after the hold has let go. A disable run's Z must start within
    half the measured move of its rail, where the on driver holds it
    against the pull.
    """
    vdd = request.vdd
    if request.timing_type == ENABLE:
        rail = 0.0 if output_edge == "rise" else vdd
        held = sample(time, output, request.first_edge)
        if abs(held - rail) > tolerance * vdd:
            raise MeasurementError(f"{request.context}: output {request.output} is at {held:.4g} V when the "
                                   f"input edge begins, not at the {rail:.4g} V its hold set")
    elif request.timing_type == DISABLE:
        rail = 0.0 if output_edge == "rise" else vdd
        if abs(output[0] - rail) > DISABLE_START * vdd:
            raise MeasurementError(f"{request.context}: output {request.output} starts at {output[0]:.4g} V, "
                                   f"more than {DISABLE_START:.0%} of the swing from its {rail:.4g} V rail")


def disable_delay(request, time, enable_wave, output, input_edge: str, output_edge: str,
                  begin: float, end: float) -> float:
    """Input threshold crossing to Z leaving its rail by DISABLE_MOVE of the swing."""
    vdd, edges = request.vdd, request.edges
    rising_in = input_edge == "rise"
    input_level = (edges.input_rise if rising_in else edges.input_fall) * vdd
    input_time = crossing(time, enable_wave, input_level, rising_in, begin)

    # "rise" leaves 0 V upwards, "fall" leaves vdd downwards
    rising_out = output_edge == "rise"
    level = DISABLE_MOVE * vdd if rising_out else (1.0 - DISABLE_MOVE) * vdd
    try:
        output_time = crossing(time, output, level, rising_out, begin)
    except MeasurementError:
        raise MeasurementError(f"{request.context}: output {request.output} did not leave its rail by "
                               f"{DISABLE_MOVE:.0%} of the swing after the input {input_edge}") from None
    if output_time > end:
        raise MeasurementError(f"{request.context}: output {request.output} left its rail outside its window")
    return output_time - input_time


def disable_transition(request, time, output, output_edge: str, begin: float) -> float:
    """Z's own move from its rail to the pull's level, timed between the header's slew thresholds.

    The thresholds are taken as shares of that move's span, not of the full
    swing, which Z never completes. For the pull's exponential this is the
    time constant times ln 4 at thresholds of 20 and 80 %.
    """
    vdd, edges = request.vdd, request.edges
    rising = output_edge == "rise"
    low, high = (0.0, MID_RAIL * vdd) if rising else (MID_RAIL * vdd, vdd)
    lower, upper = (edges.lower_rise, edges.upper_rise) if rising else (edges.lower_fall, edges.upper_fall)
    first = crossing(time, output, low + lower * (high - low), rising, begin)
    second = crossing(time, output, low + upper * (high - low), rising, begin)
    return abs(second - first) / edges.derate
