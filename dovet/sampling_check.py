# ----------------------------------------------------------------------------
# sampling_check.py
# Edge sampling against a reference of uniform steps
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dovet import config
from dovet.characterise import decks
from dovet.characterise.arcs import Arc, cell_arcs, timing_arc_name
from dovet.characterise.bench import run_folder
from dovet.characterise.flipflop import ClockRuns, clock_arc, read_flop
from dovet.errors import CharacterisationError, DovetError, KitError
from dovet.characterise.index import IndexSetup
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, library_units
from dovet.liberty_reader import LibertyError, read_liberty, table_values
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.runs import StateRuns, canonical
from dovet.characterise.worker import STEP_TRANSITION, STEP_WINDOW

DELAY_RELATIVE    = 0.005
DELAY_ABSOLUTE    = 0.5e-12      # seconds
SLEW_RELATIVE     = 0.005
SLEW_ABSOLUTE     = 0.5e-12      # seconds
ENERGY_RELATIVE   = 0.01
ENERGY_ABSOLUTE   = 0.1e-15      # joules
REFERENCE_SAMPLES = 4000         # uniform steps: stop / 4000, or window / 4000 for a clocked run

FIGURES = ("delay", "transition", "energy")
BOUNDS  = {"delay":      (DELAY_RELATIVE, DELAY_ABSOLUTE),
           "transition": (SLEW_RELATIVE, SLEW_ABSOLUTE),
           "energy":     (ENERGY_RELATIVE, ENERGY_ABSOLUTE)}
NAMES   = {"delay": "delay", "transition": "slew", "energy": "internal energy"}
UNITS   = {"delay": (1e12, "ps"), "transition": (1e12, "ps"), "energy": (1e15, "fJ")}
EDGES   = ("rise", "fall")
KINDS   = ("slope", "product", "reference")
COMMAND = "python -m dovet.sampling_check"


class SamplingError(DovetError):
    """The edge sampling check cannot be run or judged."""


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcIndex:
    """Index of one arc in a written library, in seconds and farads."""
    slews:       tuple
    loads:       tuple
    transitions: dict              # output edge: output slew table, rows by input slew


def library_file(folder: Path, corner: str) -> Path:
    """The one library that `dovet run` wrote for a corner."""
    found = sorted((Path(folder) / corner).glob("*.lib"))
    if not found:
        raise SamplingError(f"no library of corner {corner} in {Path(folder) / corner}; "
                            f"run `dovet run` on the same configuration first")
    if len(found) > 1:
        raise SamplingError(f"{Path(folder) / corner} holds {len(found)} libraries, expected one")
    return found[0]


def _units(library, source: str) -> tuple[float, float]:
    """Time and capacitance units of a library, in seconds and farads."""
    try:
        return library_units(library, source)
    except KitError as error:
        raise SamplingError(f"the library units cannot be read: {error}") from None


def _axis(values, name: str, where: str) -> tuple:
    if len(values) < 1 or not all(value > 0.0 for value in values) or np.any(np.diff(values) <= 0.0):
        raise SamplingError(f"{where}: {name} is not a rising list of positive values")
    return tuple(float(value) for value in values)


def read_library(path: Path, arcs: dict) -> tuple[dict, dict]:
    """Index and transition tables of every arc, and the max_capacitance of each output.

    `arcs` maps each cell name to its arcs. The results are keyed by
    (cell, arc name) and (cell, output).
    """
    source = str(path)
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise SamplingError(str(error)) from None
    time_unit, capacitance_unit = _units(library, source)

    indexes = {}
    capacitances = {}
    # cells, outputs and arcs
    for cell_name, owned in arcs.items():
        cells = library.find("cell", cell_name)
        if not cells:
            raise SamplingError(f"{source}: cell {cell_name} is missing from the library")
        if len(cells) != 1:
            raise SamplingError(f"{source}: cell {cell_name} is given {len(cells)} times, expected once")
        cell = cells[0]
        for output in sorted({arc.output for arc in owned}):
            pins = cell.find("pin", output)
            if not pins:
                raise SamplingError(f"{source}: {cell_name} output {output} is missing from the library")
            if len(pins) != 1:
                raise SamplingError(f"{source}: {cell_name} output {output} is given {len(pins)} times, "
                                    f"expected once")
            pin = pins[0]
            try:
                capacitance = float(pin.attributes["max_capacitance"]) * capacitance_unit
            except (KeyError, ValueError):
                raise SamplingError(f"{source}: {cell_name} output {output} has no max_capacitance") from None
            if not (math.isfinite(capacitance) and capacitance > 0.0):
                raise SamplingError(f"{source}: {cell_name} output {output} has a max_capacitance of "
                                    f"{capacitance:g} F")
            capacitances[(cell_name, output)] = capacitance

            for arc in [arc for arc in owned if arc.output == output]:
                label = f"{cell_name} arc {arc.name}"
                timing = timing_group(pin, arc, f"{source}: {label}")
                indexes[(cell_name, arc.name)] = _arc_index(library, timing, source, label,
                                                            (time_unit, capacitance_unit))
    return indexes, capacitances


def timing_type(timing) -> str:
    """The timing_type of a timing group; one without it is combinational."""
    return timing.attributes.get("timing_type", "combinational").strip('"')


def timing_group(pin, arc: Arc, where: str):
    """The one timing group of an output pin that the arc's tables are written in.

    A pin holds several groups of one related pin: a three-state output's
    enable and disable arcs beside its combinational ones, and the two
    halves of a binate arc. Each is picked by its timing type, and the
    halves by their when and timing_sense, as the library writer names them.
    """
    found = []
    for timing in pin.find("timing"):
        related = timing.attributes.get("related_pin", "").strip('"')
        kind = timing_type(timing)
        if related != arc.input or kind != arc.timing_type:
            continue
        sense = timing.attributes.get("timing_sense", "").strip('"')
        when = timing.attributes.get("when", "").strip('"')
        try:
            name = timing_arc_name(related, pin.name.strip('"'), sense, when, kind)
        except CharacterisationError as error:
            raise SamplingError(f"{timing.source}:{timing.line}: {error}") from None
        if name == arc.name:
            found.append(timing)
    if not found:
        raise SamplingError(f"{where} is missing from the library (no timing group of related pin {arc.input} "
                            f"and timing type {arc.timing_type})")
    if len(found) != 1:
        lines = ", ".join(str(timing.line) for timing in found)
        raise SamplingError(f"{where} has {len(found)} timing groups of timing type {arc.timing_type} "
                            f"(lines {lines}), expected one")
    return found[0]


def _arc_index(library, timing, source: str, label: str, units: tuple) -> ArcIndex:
    where = f"{source}: {label}"
    time_unit, capacitance_unit = units
    axes = None
    transitions = {}
    for edge in EDGES:
        tables = timing.find(f"{edge}_transition")
        if len(tables) != 1:
            raise SamplingError(f"{where} has {len(tables)} {edge}_transition tables, expected one")
        table = tables[0]
        templates = library.find("lu_table_template", table.name)
        try:
            slews, loads, values = table_values(table, templates[0] if len(templates) == 1 else None)
        except LibertyError as error:
            # the reader's message names the file and line already
            raise SamplingError(f"{label}: {error}") from None
        if loads is None:
            raise SamplingError(f"{where}: the {edge}_transition table has no load index")
        if axes is not None and (len(slews) != len(axes[0]) or len(loads) != len(axes[1])
                                 or np.any(slews != axes[0]) or np.any(loads != axes[1])):
            raise SamplingError(f"{where}: the rise and fall transition tables have different indexes")
        axes = (slews, loads)
        if not np.all(values > 0.0):
            raise SamplingError(f"{where}: the {edge}_transition table holds a slew that is not positive")
        transitions[edge] = values * time_unit
    return ArcIndex(_axis(axes[0] * time_unit, "index_1", where),
                    _axis(axes[1] * capacitance_unit, "index_2", where), transitions)


# ----------------------------------------------------------------------------
# Worst entries
# ----------------------------------------------------------------------------

def worst_entries(transitions) -> list[tuple[int, int]]:
    """(row, column) of the four corners of a table and of its largest output slew, each once.

    A largest slew that a corner shares is that corner, so the table then
    gives four entries.
    """
    values = np.asarray(transitions, dtype=float)
    if values.ndim != 2 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SamplingError(f"a transition table of shape {values.shape} with every value finite is needed")
    last_row, last_column = values.shape[0] - 1, values.shape[1] - 1
    corners = [(0, 0), (0, last_column), (last_row, 0), (last_row, last_column)]

    largest = values.max()
    tied = [corner for corner in corners if values[corner] == largest]
    if tied:
        pick = tied[0]
    else:
        row, column = np.unravel_index(int(np.argmax(values)), values.shape)
        pick = (int(row), int(column))

    entries = []
    for entry in corners + [pick]:
        if entry not in entries:
            entries.append(entry)
    return entries


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _finite(value) -> bool:
    return isinstance(value, (int, float, np.floating)) and not isinstance(value, bool) and math.isfinite(value)


def ratio(figure: str, product, reference) -> float:
    """Difference of the product from the reference as a multiple of the figure's bound."""
    relative, absolute = BOUNDS[figure]
    for kind, value in (("product", product), ("reference", reference)):
        if not _finite(value):
            raise SamplingError(f"the {kind} {NAMES[figure]} is {value!r}, not a finite number")
    bound = max(relative * abs(reference), absolute)
    if not bound > 0.0:
        raise SamplingError(f"the reference {NAMES[figure]} is 0, which leaves no bound to judge against")
    return abs(float(product) - float(reference)) / bound


def compare(product: dict, reference: dict, output_edge: str, expected: tuple = FIGURES) -> dict:
    """Ratios of delay, slew and energy of one product run against its reference.

    A figure that both runs give is judged. `expected` names the figures of
    the arc, and both runs must give each of them. An enable or disable arc
    gives no energy, so that figure goes unjudged there. A figure that one
    run gives and the other does not is an error.
    """
    for kind, figures in (("product", product), ("reference", reference)):
        if figures.get("edge") != output_edge:
            raise SamplingError(f"the {kind} run measured the output {figures.get('edge')!r}, "
                                f"not the {output_edge}")
    ratios = {}
    for figure in FIGURES:
        given = [kind for kind, figures in (("product", product), ("reference", reference)) if figure in figures]
        if len(given) == 1:
            other = "reference" if given == ["product"] else "product"
            raise SamplingError(f"the {given[0]} run gives the {NAMES[figure]} and the {other} run does not")
        if given:
            ratios[figure] = ratio(figure, product[figure], reference[figure])
        elif figure in expected:
            raise SamplingError(f"neither run gives the {NAMES[figure]}, which the arc's runs give")
    if not ratios:
        raise SamplingError("the runs give no figure to judge")
    return ratios


def passed(ratios: dict) -> bool:
    return all(value <= 1.0 for value in ratios.values())


def worst_item(items: list, figure: str) -> dict | None:
    """The item with the largest ratio of one figure, the first on an exact tie; None when none judges it."""
    if not items:
        raise SamplingError("no item to judge")
    best = None
    for item in items:
        if figure not in item["ratios"]:
            continue
        if best is None or item["ratios"][figure] > best["ratios"][figure]:
            best = item
    return best


def groups(items: list) -> list[dict]:
    """Runs compared, worst item of each figure and outcome of every cell and output edge."""
    keyed: dict = {}
    for item in items:
        keyed.setdefault((item["cell"], item["output_edge"]), []).append(item)
    return [{"cell": cell, "output_edge": edge, "runs": len(members),
             "worst": {figure: worst_item(members, figure) for figure in FIGURES},
             "passed": all(member["passed"] for member in members)}
            for (cell, edge), members in keyed.items()]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def deck_options() -> list[str]:
    """The fixed .options lines of the deck templates, which set ngspice's step control and integration.

    Every template must give the same lines, so that the report names what
    every run used.
    """
    found = {}
    for name in decks.TEMPLATES:
        found[name] = [line.strip() for line in decks.template_text(name).splitlines()
                       if line.strip().lower().startswith(".options")]
    first = found[decks.TEMPLATES[0]]
    if not first or any(lines != first for lines in found.values()):
        raise SamplingError(f"the deck templates do not give the same fixed .options lines: {found}")
    return first


def step_control() -> dict:
    """The product's step control as the report states it."""
    return {"window": STEP_WINDOW, "transition": STEP_TRANSITION, "options": deck_options()}


def _bound_text(figure: str) -> str:
    relative, absolute = BOUNDS[figure]
    scale, unit = UNITS[figure]
    return f"{relative * 100:g} % or {absolute * scale:g} {unit}, whichever is larger"


def _arc_width(items: list) -> int:
    return max([len("Arc")] + [len(item["arc"]) for item in items])


def report_text(data: dict) -> str:
    """The Markdown datasheet of one check."""
    state = ("The work tree was dirty: `git status --porcelain` listed changes, so the figures belong to the "
             "files as they stood and not to that commit alone." if data["dirty"]
             else "The work tree was clean.")
    step = data["step"]
    options = " and ".join(f"`{line}`" for line in step["options"])
    lines = [
        "# Edge sampling check",
        "",
        f"Generated by `{COMMAND}` from the libraries in `{data['libraries']}` that `dovet run` wrote for "
        f"`{data['config']}`, one for each of the corners {', '.join(data['corners'])}.",
        "",
        "## 1. Run",
        "",
        f"The command was `{data['command']}` at commit {data['commit']}. {state} "
        f"The check ran {data['ngspice']} on {data['jobs']} lanes, one ngspice worker each, and its process "
        f"could use {data['usable_cores']} of the machine's {data['cores']} cores.",
        "",
        "## 2. Bounds",
        "",
        "Each cell, arc and output edge runs at the four corners of its table and at its entry of largest output "
        "slew, at every corner of the bench and in every sensitising side state that moves the output that way. "
        "The clock-to-Q arc of a "
        "flip-flop runs as the bench runs it, one clocked transient for each output edge with the data settled "
        "before the measured clock edge.",
        "",
        "The product run takes the transient of the bench, which is step control. ngspice's truncation-error "
        f"control runs with {options} from the deck templates, under a largest step of the smaller of "
        f"stop / {step['window']:g} and the expected output transition / {step['transition']:g}. A disable run "
        "takes the pull's expected delay as its expected transition. The reference run takes a uniform step on "
        f"the same deck and window, of stop / {data['samples']} for a switching run and window / {data['samples']} "
        "for a clocked run. The bounds that every comparison must hold are given in the table below.",
        "",
        "| Figure          | Bound                                    |",
        "|-----------------|------------------------------------------|",
    ]
    for figure in FIGURES:
        lines.append(f"| {NAMES[figure]:15} | {_bound_text(figure):40} |")
    lines += [
        "",
        "The enable and disable arcs of a three-state output carry no internal energy, so their runs are judged "
        "on delay and slew alone. Setup and hold times are not compared, because each is a bisection over many "
        "clocked runs and not the result of one run.",
    ]

    # errors by cell and output edge
    width = _arc_width(data["items"])
    lines += ["", "## 3. Errors", ""]
    for number, group in enumerate(groups(data["items"]), start=1):
        outcome = "all within their bounds" if group["passed"] else "not all within their bounds"
        judged = [figure for figure in FIGURES if group["worst"][figure] is not None]
        unjudged = [NAMES[figure] for figure in FIGURES if figure not in judged]
        note = f" No run of this output edge gives the {' or the '.join(unjudged)}." if unjudged else ""
        lines += [
            f"### 3.{number} {group['cell']}, output {group['output_edge']}",
            "",
            f"The {group['runs']} comparisons of this output edge are {outcome}, and the worst of each figure "
            f"is given in the table below.{note}",
            "",
            f"| Figure          | Error / bound | {'Arc':{width}} | Slew (ps) | Load (fF) | Corner         "
            "| State        | Result |",
            f"|-----------------|--------------:|{'-' * (width + 2)}|----------:|----------:|----------------"
            "|--------------|--------|",
        ]
        for figure in judged:
            item = group["worst"][figure]
            value = item["ratios"][figure]
            lines.append(f"| {NAMES[figure]:15} | {value:13.3f} | {item['arc']:{width}} | "
                         f"{item['slew'] * 1e12:9.4g} | {item['load'] * 1e15:9.4g} | {item['corner']:14} | "
                         f"{item['state']:12} | {'pass' if value <= 1.0 else 'miss':6} |")
        lines.append("")
    misses = [item for item in data["items"] if not item["passed"]]
    if misses:
        lines.append(f"{len(misses)} of {len(data['items'])} comparisons miss a bound, and the JSON of the check "
                     "lists each of them.")
    else:
        lines.append(f"Every one of the {len(data['items'])} comparisons lies within its bounds.")

    # cost
    cost = data["cost"]
    lines += [
        "",
        "## 4. Cost",
        "",
        "The process time of the ngspice workers for each kind of run, from the runner's batch usage, is given in "
        "the table below. The slope runs find each corner's output slope at the end of the slew axis, as the "
        "bench does, so that the product runs start from the bench's windows and expected transitions.",
        "",
        "| Kind                       |  Runs | Core seconds a run | Transients a run |",
        "|----------------------------|------:|-------------------:|-----------------:|",
    ]
    labels = {"slope": "slope, bench transient", "product": "product, bench transient",
              "reference": f"reference, {data['samples']} samples"}
    for kind in KINDS:
        figures = cost[kind]
        runs = figures["runs"]
        lines.append(f"| {labels[kind]:26} | {runs:5d} | {figures['seconds'] / runs:18.4f} | "
                     f"{figures['transients'] / runs:16.3f} |")
    product, reference = cost["product"], cost["reference"]
    factor = (reference["seconds"] / reference["runs"]) / (product["seconds"] / product["runs"])
    lines += ["", f"A reference run costs {factor:.1f} times the core time of a product run.", ""]
    return "\n".join(lines)


def miss_lines(items: list) -> list[str]:
    lines = []
    for item in items:
        if item["passed"]:
            continue
        figures = ", ".join(f"{NAMES[figure]} {value:.3f}" for figure, value in item["ratios"].items()
                            if value > 1.0)
        lines.append(f"{item['cell']} arc {item['arc']} output {item['output_edge']} at {item['corner']} "
                     f"state {item['state']} slew {item['slew'] * 1e12:.4g} ps load {item['load'] * 1e15:.4g} fF: "
                     f"{figures} of the bound")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Flow:
    """One cell's arcs and the runs that build its requests."""
    cell:            CellInfo
    arcs:            list
    points:          list
    max_capacitance: dict           # output pin: farad
    runs:            StateRuns


@dataclass(frozen=True)
class Planned:
    cell:        str
    arc:         Arc
    output_edge: str
    point:       Point
    state:       int
    slew:        float
    load:        float
    largest:     bool              # the table's entry of largest output slew
    input_edge:  str
    request:     object            # SwitchRequest, or ClockedRequest of a flip-flop's clock arc


def cell_parts(kit, cell: CellInfo) -> tuple[list, type]:
    """Arcs and run class of a cell, as its flow takes them: the clock arc alone for a flip-flop."""
    flop = read_flop(kit, cell)
    if flop is None:
        return cell_arcs(cell), StateRuns
    return [clock_arc(flop)], ClockRuns


def reference_request(request):
    """The reference of a product request: the same deck and window in uniform steps."""
    if request.samples or not request.transition > 0.0:
        raise SamplingError(f"{request.context}: the product run takes {request.samples} uniform steps and an "
                            f"expected transition of {request.transition!r} s, not the bench's step control")
    return dataclasses.replace(request, samples=REFERENCE_SAMPLES)


def usage_delta(runner, before: dict, runs: int) -> dict:
    return {"runs": runs, "seconds": runner.usage["total"] - before["total"],
            "transients": runner.usage["transients"] - before["transients"]}


def find_slopes(flows: list, runner) -> dict:
    """Each corner's output slope, found the way the bench's index set-up finds it.

    A product run's window scales with that slope, so without it the runs
    would start from the guessed slope and settle in other windows than the
    bench's.
    """
    before = dict(runner.usage)
    runs_before = sum(flow.runs.runs for flow in flows)

    def one(flow):
        setup = IndexSetup(flow.runs, flow.arcs, flow.points, flow.points[0])
        setup.max_capacitance = dict(flow.max_capacitance)
        setup.find_slew_axis()

    with ThreadPoolExecutor(max_workers=len(flows)) as pool:
        list(pool.map(one, flows))
    return usage_delta(runner, before, sum(flow.runs.runs for flow in flows) - runs_before)


def run_kind(planned: list, runner, harness) -> tuple[list, dict]:
    """Results of every planned request, every harness at once, and the usage of the batch."""
    keyed: dict = {}
    for position, item in enumerate(planned):
        keyed.setdefault((item.cell, item.point.section), []).append(position)
    before = dict(runner.usage)

    def one(key):
        positions = keyed[key]
        return key, runner.run(harness(*key), [planned[position].request for position in positions])

    with ThreadPoolExecutor(max_workers=len(keyed)) as pool:
        answers = dict(pool.map(one, list(keyed)))
    results = [None] * len(planned)
    for key, positions in keyed.items():
        for position, result in zip(positions, answers[key]):
            results[position] = result
    return results, usage_delta(runner, before, len(planned))


def plan(flows: list, libraries: dict) -> list[Planned]:
    """Product requests at the worst entries of every table, in every side state that serves the output edge.

    An enable or disable arc's states serve one output edge each; every
    other arc's states serve both.
    """
    planned = []
    for flow in flows:
        runs, cell = flow.runs, flow.cell
        for arc in flow.arcs:
            for output_edge in EDGES:
                for point in flow.points:
                    index = libraries[point.name][(cell.name, arc.name)]
                    values = index.transitions[output_edge]
                    largest = float(np.max(values))
                    for row, column in worst_entries(values):
                        slew, load = canonical(index.slews[row]), canonical(index.loads[column])
                        for state in runs.serving_states(arc, output_edge):
                            input_edge = runs.input_edge(arc, state, output_edge)
                            request = runs.switch_request(point, arc, state, slew, load,
                                                          input_edges=(input_edge,))
                            planned.append(Planned(cell.name, arc, output_edge, point, state, slew, load,
                                                   bool(values[row, column] == largest), input_edge, request))
    return planned


def one_max_capacitance(cell: str, output: str, libraries: list) -> float:
    """The max_capacitance of an output, which the bench writes alike at every corner."""
    values = {canonical(library[(cell, output)]) for library in libraries}
    if len(values) != 1:
        raise SamplingError(f"{cell} output {output}: the libraries give max_capacitance {sorted(values)}, "
                            "not one value")
    return values.pop()


def check(bench, folder: Path, jobs: int, runs_root: Path = Path("build/runs")) -> tuple[list, dict, str]:
    """Every compared item, the usage of each kind of run and the ngspice version."""
    kit = get_kit(bench.kit, model_library=bench.library)
    kit.check_files()
    cells = [kit.cell(name) for name in bench.cells]
    parts = {cell.name: cell_parts(kit, cell) for cell in cells}
    arcs = {name: owned for name, (owned, _) in parts.items()}

    # every library is read before any run
    libraries = {}
    capacitances = {}
    for point in bench.points:
        libraries[point.name], capacitances[point.name] = read_library(library_file(folder, point.name), arcs)

    maxima = {cell.name: {output: one_max_capacitance(cell.name, output,
                                                      [capacitances[point.name] for point in bench.points])
                          for output in sorted({arc.output for arc in arcs[cell.name]})}
              for cell in cells}

    runner = Runner(run_folder(runs_root), jobs, cache=None)
    try:
        flows = [Flow(cell, arcs[cell.name], list(bench.points), maxima[cell.name],
                      parts[cell.name][1](kit, cell, bench.index, runner, bench.options)) for cell in cells]
        usage = {"slope": find_slopes(flows, runner)}

        # product runs, then references, so that each kind's usage stands apart
        planned = plan(flows, libraries)
        if not planned:
            raise SamplingError(f"{bench.source}: the libraries give no entry to compare")
        by_cell = {flow.cell.name: flow.runs for flow in flows}

        def harness(cell_name, section):
            return by_cell[cell_name].harness(section)

        print(f"sampling check: {len(planned)} product runs", file=sys.stderr)
        products, usage["product"] = run_kind(planned, runner, harness)
        references = [dataclasses.replace(item, request=reference_request(item.request)) for item in planned]
        print(f"sampling check: {len(references)} reference runs", file=sys.stderr)
        results, usage["reference"] = run_kind(references, runner, harness)
        version = runner.version or ""
    finally:
        runner.close()

    # comparisons
    items = []
    for item, product, reference in zip(planned, products, results):
        input_edge = item.input_edge
        context = item.request.context
        try:
            ratios = compare(product[input_edge], reference[input_edge], item.output_edge, item.arc.figures)
        except SamplingError as error:
            raise SamplingError(f"{context}: {error}") from None
        items.append({
            "cell":               item.cell,
            "arc":                item.arc.name,
            "output_edge":        item.output_edge,
            "input_edge":         input_edge,
            "corner":             item.point.name,
            "state":              item.arc.states[item.state].state.label(),
            "slew":               item.slew,
            "load":               item.load,
            "largest_slew_entry": item.largest,
            "product":            {key: value for key, value in product[input_edge].items() if key != "edge"},
            "reference":          {key: value for key, value in reference[input_edge].items() if key != "edge"},
            "ratios":             ratios,
            "passed":             passed(ratios),
        })
    return items, usage, version


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def git_state() -> tuple[str, bool]:
    """Short commit and whether the work tree holds changes, of the repository of this package."""
    folder = Path(__file__).resolve().parent
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(folder), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SamplingError(f"cannot read the commit of {folder}: {error}") from None
    if not commit:
        raise SamplingError(f"git gave no commit for {folder}")
    return commit, bool(status.strip())


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="compare the step-controlled transient of the bench's switching and clocked runs "
                                  f"with a reference of {REFERENCE_SAMPLES} uniform steps at the worst entries of "
                                  "every table")
    parser.add_argument("config", nargs="?", help="bench configuration (default: the embedded sky130 bench)")
    parser.add_argument("--libraries", default="build/lib", help="folder of the libraries that `dovet run` wrote")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="lanes, each running one ngspice worker at a time")
    parser.add_argument("--output", default="reports/edge_sampling.md", help="Markdown report")
    parser.add_argument("--json", default="build/edge_sampling.json", help="every compared item")
    arguments = parser.parse_args(argv)

    try:
        bench = config.load(arguments.config)
        commit, dirty = git_state()
        step = step_control()
        items, usage, version = check(bench, Path(arguments.libraries), arguments.jobs)
        data = {
            "command":      " ".join([COMMAND] + [shlex.quote(argument) for argument in argv]),
            "commit":       commit,
            "dirty":        dirty,
            "config":       bench.source,
            "libraries":    arguments.libraries,
            "corners":      [point.name for point in bench.points],
            "ngspice":      version,
            "jobs":         arguments.jobs,
            "usable_cores": len(os.sched_getaffinity(0)),
            "cores":        os.cpu_count(),
            "samples":      REFERENCE_SAMPLES,
            "step":         step,
            "bounds":       {figure: {"relative": BOUNDS[figure][0], "absolute": BOUNDS[figure][1]}
                             for figure in FIGURES},
            "cost":         usage,
            "passed":       all(item["passed"] for item in items),
            "items":        items,
        }
        text = report_text(data)
    except DovetError as error:
        print(f"sampling check: {error}", file=sys.stderr)
        return 1

    for path, content in ((Path(arguments.json), json.dumps(data, indent=2) + "\n"),
                          (Path(arguments.output), text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
    print(text)
    for line in miss_lines(items):
        print(f"sampling check: miss: {line}", file=sys.stderr)
    return 0 if data["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
