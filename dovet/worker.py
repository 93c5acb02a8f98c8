# ----------------------------------------------------------------------------
# worker.py
# Requests run inside one ngspice worker process
# ----------------------------------------------------------------------------

import os
import traceback
from dataclasses import dataclass, field

import numpy as np

from dovet.errors import DovetError, MeasurementError, SimulationError
from dovet.decks import CHARGE_SCALE
from dovet.measure import crossing, sample, transition

SETTLE_TOLERANCE = 0.10      # outcome: within 10 % of the rail
WINDOW_TOLERANCE = 1e-3      # window: settled to 0.1 % so the supply charge is complete
WINDOW_ATTEMPTS  = 5
POINTS_PER_RUN   = 1000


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
    """One input rises then falls; delay, slew and energy of both edges.

    Used by the delay template (measure the output) and the capacitance
    template (measure the charge drawn from the input source).
    """
    context:     str
    kind:        str                       # "delay" or "capacitance"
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
    supplies:    tuple = ()                # (vector, "vdd" or "gnd")
    first_edge:  float = 2e-11

    def parameters(self, second_edge: float, inputs: list[str]) -> dict[str, float]:
        values = {"vdd": self.vdd, "ramp_rise": self.ramp_rise, "ramp_fall": self.ramp_fall,
                  "first_edge": self.first_edge, "second_edge": second_edge}
        for pin in inputs:
            if pin == self.pin:
                low, high = 0.0, self.vdd
            elif pin in self.levels:
                low = high = self.vdd * self.levels[pin]
            else:
                raise SimulationError(f"{self.context}: input {pin} has no level")
            values[f"low_{pin.lower()}"] = low
            values[f"high_{pin.lower()}"] = high
        for pin, load in self.loads.items():
            values[f"load_{pin.lower()}"] = load
        return values


@dataclass(frozen=True)
class LeakageRequest:
    context:     str
    temperature: float
    vdd:         float
    levels:      dict
    supplies:    tuple


# ----------------------------------------------------------------------------
# Switching runs
# ----------------------------------------------------------------------------

def _rail(edge: str, vdd: float) -> float:
    return vdd if edge == "rise" else 0.0


def _static_power(session, supplies, vdd, moment, time) -> float:
    power = 0.0
    for vector, level in supplies:
        if level == "vdd":
            power -= vdd * sample(time, session.vector(vector), moment)
    return power


def run_switch(session, request: SwitchRequest, inputs: list[str], outputs: list[str]) -> dict:
    window = request.window
    for attempt in range(WINDOW_ATTEMPTS):
        second = request.first_edge + request.ramp_rise + window
        stop = second + request.ramp_fall + window
        session.prepare(request.parameters(second, inputs), request.temperature)
        session.tran(stop / POINTS_PER_RUN, stop, stop / POINTS_PER_RUN)
        time = session.vector("time")
        output = session.vector(request.output.lower())
        first_level = sample(time, output, second)
        last_level = output[-1]
        targets = [_rail(edge, request.vdd) for edge in request.senses]
        if (abs(first_level - targets[0]) <= WINDOW_TOLERANCE * request.vdd
                and abs(last_level - targets[1]) <= WINDOW_TOLERANCE * request.vdd):
            break
        window *= 2.0
    else:
        raise MeasurementError(
            f"{request.context}: output {request.output} did not settle within "
            f"{WINDOW_TOLERANCE:.1%} of the rail in {WINDOW_ATTEMPTS} windows up to {window / 2:.3g} s "
            f"(levels {first_level:.4g} V and {last_level:.4g} V)")

    # declared outcome: start at the other rail, cross, settle within 10 %
    start_level = output[0]
    if abs(start_level - _rail(request.senses[1], request.vdd)) > SETTLE_TOLERANCE * request.vdd:
        raise MeasurementError(f"{request.context}: output starts at {start_level:.4g} V, "
                               f"not at the {request.senses[1]} rail")

    # ngspice may end a hair before the requested stop
    segments = [(request.first_edge, second, "rise", request.senses[0]),
                (second, min(stop, float(time[-1])), "fall", request.senses[1])]
    pin_wave = session.vector(request.pin.lower())
    result = {"window": window}

    if request.kind == "capacitance":
        counter = session.vector(f"q_vin_{request.pin.lower()}")
        for begin, end, input_edge, _ in segments:
            charge = -(sample(time, counter, end) - sample(time, counter, begin)) * CHARGE_SCALE
            if input_edge == "fall":
                charge = -charge
            if not charge > 0.0:
                raise MeasurementError(f"{request.context}: input charge of the {input_edge} edge "
                                       f"is {charge:.4g} C, not positive")
            result[input_edge] = {"capacitance": charge / request.vdd}
        return result

    levels = {name: session.vector(name.lower()) for name in outputs}
    counters = {vector: session.vector("q_" + vector.split("#")[0]) for vector, level in request.supplies
                if level == "vdd"}
    edges = request.edges
    for begin, end, input_edge, output_edge in segments:
        rising_in = input_edge == "rise"
        rising_out = output_edge == "rise"
        input_level = (edges.input_rise if rising_in else edges.input_fall) * request.vdd
        output_level = (edges.output_rise if rising_out else edges.output_fall) * request.vdd
        lower = edges.lower_rise if rising_out else edges.lower_fall
        upper = edges.upper_rise if rising_out else edges.upper_fall

        input_time = crossing(time, pin_wave, input_level, rising_in, begin)
        output_time = crossing(time, output, output_level, rising_out, begin)
        if output_time > end:
            raise MeasurementError(f"{request.context}: output {output_edge} edge fell outside its window")
        slew = transition(time, output, request.vdd, lower, upper, rising_out, begin) / edges.derate

        # supply energy, less leakage and the charge of loads that rose
        supplied = 0.0
        for vector, counter in counters.items():
            supplied -= request.vdd * (sample(time, counter, end) - sample(time, counter, begin)) * CHARGE_SCALE
        settled = end - 1e-15 if end < time[-1] else time[-1]
        leakage = _static_power(session, request.supplies, request.vdd, settled, time)
        energy = supplied - leakage * (end - begin)
        for name, wave in levels.items():
            rose = (sample(time, wave, begin) < 0.5 * request.vdd) and (sample(time, wave, end) > 0.5 * request.vdd)
            if rose:
                energy -= request.loads.get(name, 0.0) * request.vdd ** 2

        result[input_edge] = {"edge": output_edge, "delay": output_time - input_time,
                              "transition": slew, "energy": energy}
    return result


def run_leakage(session, request: LeakageRequest, inputs: list[str]) -> dict:
    values = {"vdd": request.vdd}
    for pin in inputs:
        if pin not in request.levels:
            raise SimulationError(f"{request.context}: input {pin} has no level")
        values[f"level_{pin.lower()}"] = request.vdd * request.levels[pin]
    session.prepare(values, request.temperature)
    session.op()
    power = 0.0
    for vector, level in request.supplies:
        if level == "vdd":
            power -= request.vdd * float(session.vector(vector)[0])
    if not np.isfinite(power) or power < -1e-15:
        raise MeasurementError(f"{request.context}: leakage power {power:.4g} W is not a physical value")
    return {"power": max(power, 0.0)}


# ----------------------------------------------------------------------------
# Worker process
# ----------------------------------------------------------------------------

def execute(session, request, inputs, outputs):
    try:
        if isinstance(request, SwitchRequest):
            return run_switch(session, request, inputs, outputs)
        if isinstance(request, LeakageRequest):
            return run_leakage(session, request, inputs)
    except SimulationError as error:
        message = str(error)
        if not message.startswith(request.context):
            message = f"{request.context}: {message}"
        raise type(error)(message) from None
    raise SimulationError(f"unknown request {type(request).__name__}")


def serve(connection, deck: str, init_lines: list[str], folder: str, inputs: list[str], outputs: list[str]):
    """Load one harness, then run request batches until told to stop."""
    from dovet.session import Session

    try:
        os.makedirs(folder, exist_ok=True)
        os.chdir(folder)
        with open("harness.sp", "w") as handle:
            handle.write(deck)
        session = Session(init_lines, log_path="ngspice.log")
        session.load(deck)
        connection.send(("ready", session.version))
    except DovetError as error:
        connection.send(("error", str(error)))
        return
    except Exception:
        connection.send(("error", traceback.format_exc()))
        return

    while True:
        batch = connection.recv()
        if batch is None:
            break
        try:
            results = [execute(session, request, inputs, outputs) for request in batch]
            connection.send(("done", results))
        except DovetError as error:
            connection.send(("error", str(error)))
        except Exception:
            connection.send(("error", traceback.format_exc()))
    session.close()
