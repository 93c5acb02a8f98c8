# ----------------------------------------------------------------------------
# session_probe.py
# Simulating runs for the tests, one session a process
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

from dovet.decks import Harness
from dovet.errors import DovetError
from dovet.kits import get_kit
from dovet.measure import crossing, integral
from dovet.worker import POINTS_PER_RUN, Edges, SwitchRequest, run_switch

ROOT = Path(__file__).parent.parent
KIT = "sky130_fd_sc_hd"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
VDD = 1.8
WINDOW = 1e-9

# label: (temperature, slew, load); nominal is the point of the peer check
POINTS = {
    "nominal": (25.0, 100e-12, 10e-15),
    "hot":     (100.0, 100e-12, 10e-15),
    "slow":    (25.0, 400e-12, 40e-15),
}
SEQUENCE = ["nominal", "hot", "slow", "nominal", "hot"]


def run(mode: str, folder: Path, replay: dict | None = None) -> dict:
    """Run one mode in a fresh interpreter and return its JSON result."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{mode}.json"
    command = [sys.executable, str(ROOT / "tests" / "session_probe.py"), mode, str(output)]
    if replay is not None:
        source = folder / f"{mode}-input.json"
        source.write_text(json.dumps(replay))
        command.append(str(source))
    finished = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, f"probe {mode} failed:\n{finished.stdout}\n{finished.stderr}"
    return json.loads(output.read_text())


def edges_of(header) -> Edges:
    return Edges(header.input_threshold_rise, header.input_threshold_fall,
                 header.output_threshold_rise, header.output_threshold_fall,
                 header.slew_lower_rise, header.slew_upper_rise,
                 header.slew_lower_fall, header.slew_upper_fall, header.slew_derate)


def inverter_request(harness: Harness, label: str) -> SwitchRequest:
    temperature, slew, load = POINTS[label]
    header = harness.kit.header
    return SwitchRequest(
        context=f"{INVERTER} {label} point", kind="delay", temperature=temperature, vdd=VDD,
        pin="A", output="Y", senses=("fall", "rise"),
        ramp_rise=header.ramp_time(slew, "rise"), ramp_fall=header.ramp_time(slew, "fall"),
        window=WINDOW, edges=edges_of(header), loads={"Y": load}, supplies=tuple(harness.supplies()))


def failure(action) -> dict:
    """Class name and message of the error an action raises, or None for both."""
    try:
        action()
    except DovetError as error:
        return {"error": type(error).__name__, "message": str(error)}
    return {"error": None, "message": None}


def trace(session, supplies, first_edge: float, second: float, stop: float) -> dict:
    """Crossings and supply charge of both edges, read straight from the vectors."""
    time = session.vector("time")
    wave_in = session.vector("a")
    wave_out = session.vector("y")
    summary = {}
    for begin, end, edge in ((first_edge, second, "rise"), (second, stop, "fall")):
        rising = edge == "rise"
        charge = 0.0
        for vector, level in supplies:
            if level == "vdd":
                charge -= integral(time, session.vector(vector), begin, min(end, float(time[-1])))
        summary[edge] = {"input":  crossing(time, wave_in, 0.5 * VDD, rising, begin),
                         "output": crossing(time, wave_out, 0.5 * VDD, not rising, begin),
                         "charge": charge}
    return summary


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def delay_mode(arguments) -> dict:
    from dovet.session import Session

    kit = get_kit(KIT)
    harness = Harness(kit, kit.cell(INVERTER), "tt", "delay")
    session = Session()
    session.load(harness.render(harness.parameter_defaults(1.0), 25.0))

    # points in sequence
    runs = []
    for label in SEQUENCE:
        request = inverter_request(harness, label)
        result = run_switch(session, request, harness.cell.inputs, ["Y"])
        runs.append({"label": label, "result": result})

    # replay of the last run
    window = runs[-1]["result"]["window"]
    second = request.first_edge + request.ramp_rise + window
    stop = second + request.ramp_fall + window
    replay = {"values": request.parameters(second, harness.cell.inputs),
              "temperature": request.temperature, "first_edge": request.first_edge,
              "second": second, "stop": stop}
    return {"version": session.version, "runs": runs, "replay": replay,
            "trace": trace(session, harness.supplies(), request.first_edge, second, stop)}


def fresh_mode(arguments) -> dict:
    from dovet.session import Session

    replay = json.loads(Path(arguments.input).read_text())
    kit = get_kit(KIT)
    harness = Harness(kit, kit.cell(INVERTER), "tt", "delay")
    session = Session()
    session.load(harness.render(replay["values"], replay["temperature"]))
    stop = replay["stop"]
    session.tran(stop / POINTS_PER_RUN, stop, stop / POINTS_PER_RUN)
    return {"trace": trace(session, harness.supplies(), replay["first_edge"], replay["second"], stop)}


def faults_mode(arguments) -> dict:
    """Garbled decks first, then a good nand2 deck in the same session."""
    from dovet.session import Session

    session = Session()
    unknown_model = "probe deck with an unknown model\nV1 a 0 1\nR1 a 0 1k\nM1 a a 0 0 nosuchmodel w=1u l=1u\n.end"
    unknown_subcircuit = "probe deck with an undefined subcircuit\nV1 a 0 1\nR1 a 0 1k\nX1 a 0 nosuchcell\n.end"
    outcome = {"unknown_model": failure(lambda: session.load(unknown_model)),
               "unknown_subcircuit": failure(lambda: session.load(unknown_subcircuit))}

    kit = get_kit(KIT)
    cell = kit.cell(NAND)
    harness = Harness(kit, cell, "tt", "delay")
    outcome["good_deck"] = failure(lambda: session.load(harness.render(harness.parameter_defaults(1.0), 25.0)))
    outcome["second_session"] = failure(Session)

    # side pin B low holds Y high, so the A to Y arc never switches
    header = kit.header
    request = SwitchRequest(
        context=f"{NAND} arc A to Y with B low", kind="delay", temperature=25.0, vdd=VDD,
        pin="A", output="Y", senses=("fall", "rise"),
        ramp_rise=header.ramp_time(100e-12, "rise"), ramp_fall=header.ramp_time(100e-12, "fall"),
        window=WINDOW, edges=edges_of(header), levels={"B": 0}, loads={"Y": 10e-15},
        supplies=tuple(harness.supplies()))
    outcome["unsensitised"] = failure(lambda: run_switch(session, request, cell.inputs, ["Y"]))
    outcome["context"] = request.context
    return outcome


def missing_mode(arguments) -> dict:
    """A deck whose model library path does not exist."""
    from dovet.session import Session

    missing = Path(arguments.output).parent / "missing.lib.spice"
    kit = get_kit(KIT, model_library=str(missing))
    harness = Harness(kit, kit.cell(INVERTER), "tt", "delay")
    session = Session()
    deck = harness.render(harness.parameter_defaults(1.0), 25.0)
    return {"path": str(missing), "exists": missing.exists(),
            "load": failure(lambda: session.load(deck))}


def capacitance_mode(arguments) -> dict:
    from dovet.session import Session
    from test_peer import capacitor_harness

    harness = capacitor_harness()
    header = harness.kit.header
    session = Session()
    session.load(harness.render(harness.parameter_defaults(1.0), 25.0))
    request = SwitchRequest(
        context="capacitor_cell pin A", kind="capacitance", temperature=25.0, vdd=VDD,
        pin="A", output="Y", senses=("rise", "fall"),
        ramp_rise=header.ramp_time(100e-12, "rise"), ramp_fall=header.ramp_time(100e-12, "fall"),
        window=WINDOW, edges=edges_of(header), loads={"Y": 1e-15}, supplies=tuple(harness.supplies()))
    return run_switch(session, request, harness.cell.inputs, ["Y"])


MODES = {"delay": delay_mode, "fresh": fresh_mode, "faults": faults_mode,
         "missing": missing_mode, "capacitance": capacitance_mode}


def main() -> None:
    parser = argparse.ArgumentParser(description="Simulating runs for the tests")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("output")
    parser.add_argument("input", nargs="?")
    arguments = parser.parse_args()
    result = MODES[arguments.mode](arguments)
    Path(arguments.output).write_text(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
