# ----------------------------------------------------------------------------
# session_probe.py
# Simulating runs for the tests, one session a process
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

from dovet.characterise.decks import Harness
from dovet.errors import DovetError
from dovet.kits import get_kit
from dovet.characterise.measure import crossing, integral
from dovet.characterise.worker import Edges, SwitchRequest, run_edge, run_switch, supply_vector, transient

ROOT = Path(__file__).parent.parent
KIT = "sky130_fd_sc_hd"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
A222OI = "sky130_fd_sc_hd__a222oi_1"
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
        window=WINDOW, edges=edges_of(header), loads={"Y": load}, supplies=tuple(harness.supplies()),
        transition=WINDOW / 6.0)


def failure(action) -> dict:
    """Class name and message of the error an action raises, or None for both."""
    try:
        action()
    except DovetError as error:
        return {"error": type(error).__name__, "message": str(error)}
    return {"error": None, "message": None}


def trace(session, supplies, edge: str, first_edge: float, stop: float) -> dict:
    """Crossings and supply charge of one edge's run, read straight from the vectors."""
    time = session.vector("time")
    rising = edge == "rise"
    charge = 0.0
    for pin, level in supplies:
        if level == "vdd":
            charge -= integral(time, session.vector(supply_vector(pin)), first_edge, min(stop, float(time[-1])))
    return {"input":  crossing(time, session.vector("a"), 0.5 * VDD, rising, first_edge),
            "output": crossing(time, session.vector("y"), 0.5 * VDD, not rising, first_edge),
            "charge": charge}


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def delay_mode(arguments) -> dict:
    from dovet.characterise.session import Session

    kit = get_kit(KIT)
    harness = Harness(kit, kit.cell(INVERTER), "tt")
    session = Session()
    session.load(harness.render(harness.default_stimulus()))

    # points in sequence
    runs = []
    for label in SEQUENCE:
        request = inverter_request(harness, label)
        result = run_switch(session, request, harness.cell.inputs, ["Y"])
        runs.append({"label": label, "result": result})

    # each edge of the last point again, traced and rendered for a fresh session
    traces, replays = {}, {}
    for edge in ("rise", "fall"):
        sense = "fall" if edge == "rise" else "rise"
        run_edge(session, request, edge, sense, harness.cell.inputs, ["Y"])
        stop = request.stop(edge, runs[-1]["result"][edge]["window"])
        traces[edge] = trace(session, harness.supplies(), edge, request.first_edge, stop)
        replays[edge] = {"stop": stop, "first_edge": request.first_edge, "transition": request.transition,
                         "deck": harness.render(request.stimulus(edge, stop, harness.cell.inputs))}
    return {"version": session.version, "runs": runs, "replay": replays, "trace": traces}


def fresh_mode(arguments) -> dict:
    from dovet.characterise.session import Session

    replay = json.loads(Path(arguments.input).read_text())
    kit = get_kit(KIT)
    harness = Harness(kit, kit.cell(INVERTER), "tt")
    session = Session()
    session.load(replay["deck"])
    stop = replay["stop"]
    session.tran(*transient(stop, replay["transition"]))
    return {"trace": trace(session, harness.supplies(), replay["edge"], replay["first_edge"], stop)}


def faults_mode(arguments) -> dict:
    """Garbled decks first, then a good nand2 deck in the same session."""
    from dovet.characterise.session import Session

    session = Session()
    unknown_model = "probe deck with an unknown model\nV1 a 0 1\nR1 a 0 1k\nM1 a a 0 0 nosuchmodel w=1u l=1u\n.end"
    unknown_subcircuit = "probe deck with an undefined subcircuit\nV1 a 0 1\nR1 a 0 1k\nX1 a 0 nosuchcell\n.end"
    outcome = {"unknown_model": failure(lambda: session.load(unknown_model)),
               "unknown_subcircuit": failure(lambda: session.load(unknown_subcircuit))}

    kit = get_kit(KIT)
    cell = kit.cell(NAND)
    harness = Harness(kit, cell, "tt")
    outcome["good_deck"] = failure(lambda: session.load(harness.render(harness.default_stimulus())))
    outcome["second_session"] = failure(Session)

    # side pin B low holds Y high, so the A to Y arc never switches
    header = kit.header
    request = SwitchRequest(
        context=f"{NAND} arc A to Y with B low", kind="delay", temperature=25.0, vdd=VDD,
        pin="A", output="Y", senses=("fall", "rise"),
        ramp_rise=header.ramp_time(100e-12, "rise"), ramp_fall=header.ramp_time(100e-12, "fall"),
        window=WINDOW, edges=edges_of(header), levels={"B": 0}, loads={"Y": 10e-15},
        supplies=tuple(harness.supplies()), transition=WINDOW / 6.0)
    outcome["unsensitised"] = failure(lambda: run_switch(session, request, cell.inputs, ["Y"]))
    outcome["context"] = request.context
    return outcome


def missing_mode(arguments) -> dict:
    """A deck whose model library path does not exist."""
    from dovet.characterise.session import Session

    missing = Path(arguments.output).parent / "missing.lib.spice"
    kit = get_kit(KIT, model_library=str(missing))
    harness = Harness(kit, kit.cell(INVERTER), "tt")
    session = Session()
    deck = harness.render(harness.default_stimulus())
    return {"path": str(missing), "exists": missing.exists(),
            "load": failure(lambda: session.load(deck))}


def capacitance_mode(arguments) -> dict:
    from dovet.characterise.session import Session
    from test_peer import capacitor_harness

    harness = capacitor_harness()
    header = harness.kit.header
    session = Session()
    session.load(harness.render(harness.default_stimulus()))
    request = SwitchRequest(
        context="capacitor_cell pin A", kind="capacitance", temperature=25.0, vdd=VDD,
        pin="A", output="Y", senses=("rise", "fall"),
        ramp_rise=header.ramp_time(100e-12, "rise"), ramp_fall=header.ramp_time(100e-12, "fall"),
        window=WINDOW, edges=edges_of(header), loads={"Y": 1e-15}, supplies=tuple(harness.supplies()),
        transition=WINDOW / 6.0)
    return run_switch(session, request, harness.cell.inputs, ["Y"])


class ResetSession:
    """A session whose every run first resets the circuit to the loaded deck."""

    def __init__(self, session):
        self.session = session

    def apply(self, stimulus):
        self.session.apply(stimulus, reset=True)

    def __getattr__(self, name):
        return getattr(self.session, name)


def states_mode(arguments) -> dict:
    """a222oi_1 A1 to Y in all nine side states, altered only, then reset first in reverse order."""
    from dovet.characterise.arcs import cell_arcs
    from dovet.characterise.flow import IndexSettings
    from dovet.characterise.points import Point
    from dovet.characterise.runs import StateRuns
    from dovet.characterise.session import Session

    kit = get_kit(KIT)
    cell = kit.cell(A222OI)
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1 to Y")
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    harness = runs.harness("tt")
    session = Session()
    session.load(harness.render(harness.default_stimulus()))

    # temperature and supply change between neighbouring states
    requests = []
    for state in range(len(arc.states)):
        point = Point("tt", 25.0, 1.8) if state % 2 == 0 else Point("tt", 100.0, 1.6)
        requests.append(runs.switch_request(point, arc, state, 100e-12, 5e-15))
    altered = [run_switch(session, request, cell.inputs, ["Y"]) for request in requests]
    reset = [run_switch(ResetSession(session), request, cell.inputs, ["Y"]) for request in reversed(requests)]
    return {"states": [arc.states[state].state.label() for state in range(len(arc.states))],
            "altered": altered, "reset": list(reversed(reset))}


def items_mode(arguments) -> dict:
    """Every side state at the slew and load of each first-landing item of one model section."""
    from dovet.characterise.arcs import cell_arcs
    from dovet.characterise.flow import IndexSettings
    from dovet.characterise.points import Point
    from dovet.characterise.runs import StateRuns
    from dovet.characterise.session import Session

    items = json.loads(Path(arguments.input).read_text())
    kit = get_kit(KIT)
    cell = kit.cell(A222OI)
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    harness = runs.harness(items[0]["section"])
    session = Session()
    session.load(harness.render(harness.default_stimulus()))
    delays = {}
    for item in items:
        arc = next(arc for arc in cell_arcs(cell) if arc.input == item["pin"])
        point = Point(item["section"], item["temperature"], item["vdd"])
        runs.slope[point] = item["slope"]
        delays[item["name"]] = []
        for state in range(len(arc.states)):
            request = runs.switch_request(point, arc, state, item["slew"], item["load"])
            result = run_switch(session, request, cell.inputs, ["Y"])
            delays[item["name"]].append(result["fall"]["delay"])
    return {"delays": delays}


MODES = {"delay": delay_mode, "states": states_mode, "items": items_mode, "fresh": fresh_mode, "faults": faults_mode,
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
