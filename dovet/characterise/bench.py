# ----------------------------------------------------------------------------
# bench.py
# Characterise a bench configuration and write its libraries
# ----------------------------------------------------------------------------

import json
import logging
import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dovet.characterise import index_file
from dovet.config import EMBEDDED, Bench
from dovet.errors import CharacterisationError
from dovet.characterise.flipflop import flow_type
from dovet.kits import get_kit
from dovet.characterise.liberty import write_library

log = logging.getLogger("dovet")


@dataclass
class Outcome:
    bench:      Bench
    libraries:  dict = field(default_factory=dict)     # point name: path
    flows:      list = field(default_factory=list)
    models:     dict = field(default_factory=dict)     # point name: [CellModel]
    simulations: int = 0
    parses:     int = 0
    seconds:    float = 0.0
    version:    str = ""
    jobs:       int = 1
    timing:     dict = field(default_factory=dict)     # process seconds by step, and the core share
    cache_hits: int = 0
    cache_misses: int = 0
    index:      Path | None = None                     # committed index read, or the one written under build


def run_folder(root: Path) -> Path:
    stamp = time.strftime("%Y%m%d-%H%M%S")
    folder = Path(root) / f"run-{stamp}-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=False)
    return folder


# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

def run_flows(kit, jobs: int, runs_root: Path, progress, cache_path: Path | None, make_flows, work):
    """work(flow) of every flow of make_flows(runner) at once, on one pool of workers.

    Returns the flows, the results of work in their order, the runner and the
    cache, both closed.
    """
    from dovet.characterise.cache import Cache, environment_digest
    from dovet.characterise.runner import Runner
    from dovet.characterise.session import library_path

    cache = Cache(cache_path, environment_digest(kit, library_path())) if cache_path else None
    runner = Runner(run_folder(runs_root), jobs, progress=progress, cache=cache)
    try:
        flows = make_flows(runner)

        def one(flow):
            try:
                return work(flow)
            finally:
                runner.release(flow.cell.name)

        with ThreadPoolExecutor(max_workers=len(flows)) as pool:
            results = list(pool.map(one, flows))
    finally:
        runner.close()
        if cache:
            cache.close()
    return flows, results, runner, cache


# ----------------------------------------------------------------------------
# Index of a bench
# ----------------------------------------------------------------------------

def search_points(bench: Bench, kit) -> tuple:
    """Points over which the index points are found: the default sweep and the bench's corners."""
    from dovet.sweep import grid

    points = set(bench.points)
    if bench.sweep is not None:
        points |= set(grid.build(bench.sweep, kit.header.nom_voltage).points)
    return tuple(sorted(points))


def judged_points(bench: Bench, kit) -> tuple:
    """Points where the index refines and judges besides the index points: the bench's corners and the
    points of the committed samples."""
    from dovet.sweep import grid

    points = set(bench.points)
    if bench.sweep is not None:
        points |= set(grid.sample_points(bench.sweep, kit.header.nom_voltage))
    return tuple(sorted(points))


def config_label(bench: Bench) -> str:
    return "" if bench.source == EMBEDDED else bench.source


def committed_index(bench: Bench, kit) -> tuple[dict | None, dict]:
    """Cells of the bench's committed index, None where it has none, and the digest parts of this bench."""
    parts = index_file.digest_parts(kit, bench, search_points(bench, kit), index_file.ngspice_version(),
                                    judged=judged_points(bench, kit))
    path = index_file.locate(bench.source)
    if not path.is_file():
        log.info("no committed index at %s: refining at run time", path)
        return None, parts
    cells = index_file.read(path, parts, config_label(bench))
    missing = [name for name in bench.all_cells if name not in cells]
    if missing:
        raise index_file.IndexFileError(f"{path} holds no index of {', '.join(missing)}; run "
                                        f"`{index_file.command_text(config_label(bench))}`")

    # side states of every arc, before any run
    for name in bench.all_cells:
        cell = kit.cell(name)
        index_file.check_states(path, config_label(bench), name, flow_type(kit, cell).arcs_of(kit, cell), cells[name])
    log.info("committed index %s", path)
    return cells, parts


def write_index(bench: Bench, search, flows, parts: dict, path: Path) -> Path:
    label = config_label(bench)
    data = index_file.render(label, index_file.command_text(label), parts, index_file.ngspice_version(), search,
                             {flow.cell.name: flow.index_entry() for flow in flows})
    index_file.write(path, data)
    return path


def build_index(bench: Bench, jobs: int, runs_root: Path = Path("build/runs"), progress=None,
                cache_path: Path | None = Path("build/cache/results.sqlite"), target: Path | None = None) -> Path:
    """Index points, refinement, verdicts and covers of every cell, written as the bench's committed index."""
    kit = get_kit(bench.kit, model_library=bench.library)
    kit.check_files()
    search = search_points(bench, kit)
    judged = judged_points(bench, kit)
    parts = index_file.digest_parts(kit, bench, search, index_file.ngspice_version(), judged=judged)
    flows, _, _, _ = run_flows(
        kit, jobs, runs_root, progress, cache_path,
        lambda runner: [flow_type(kit, cell)(kit, cell, list(bench.points), bench.index, runner, bench.typical,
                                             bench.options, search_points=search, judged_points=judged)
                        for cell in map(kit.cell, bench.all_cells)],
        lambda flow: flow.build_index())
    return write_index(bench, search, flows, parts, target or index_file.locate(bench.source))


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterise(bench: Bench, jobs: int, runs_root: Path = Path("build/runs"), progress=None,
                 cache_path: Path | None = Path("build/cache/results.sqlite"), after=None,
                 index_bench: Bench | None = None) -> Outcome:
    """Every cell at every point of the bench, and one library per point.

    The committed index of `index_bench` (the bench itself by default) gives
    the axes, carried states and verdicts, and the covers and largest slew of
    every point it holds, where nothing is screened; without one, each cell
    refines and screens at run time and the index is written under
    build/index. `after(flow)` runs once a cell's tables are done, on the
    same workers.
    """
    start = time.monotonic()
    own_start = resource.getrusage(resource.RUSAGE_SELF)
    children_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit = get_kit(bench.kit, model_library=bench.library)
    kit.check_files()
    cells = [kit.cell(name) for name in bench.cells]
    outcome = Outcome(bench)
    index_bench = index_bench or bench
    stored, parts = committed_index(index_bench, kit)
    search = search_points(index_bench, kit)
    judged = judged_points(index_bench, kit)

    def work(flow):
        models = flow.run()
        if after is not None:
            after(flow)
        return models

    flows, results, runner, cache = run_flows(
        kit, jobs, runs_root, progress, cache_path,
        lambda runner: [flow_type(kit, cell)(kit, cell, list(bench.points), bench.index, runner, bench.typical,
                                             bench.options, search_points=search, judged_points=judged,
                                             stored=stored[cell.name] if stored else None)
                        for cell in cells],
        work)

    outcome.flows = flows
    outcome.index = index_file.locate(index_bench.source) if stored else write_index(
        index_bench, search, flows, parts, index_file.build_path(index_bench.source))
    for models in results:
        for model in models:
            outcome.models.setdefault(model.point.name, []).append(model)
    for point in bench.points:
        outcome.libraries[point.name] = write_library(kit, point, outcome.models[point.name], bench.output)
    outcome.simulations = runner.simulations
    outcome.parses = runner.parses
    outcome.version = runner.version or ""
    outcome.seconds = time.monotonic() - start
    outcome.jobs = runner.jobs
    if cache:
        outcome.cache_hits, outcome.cache_misses = cache.hits, cache.misses

    # workers are joined by now, so their time is in the children's usage
    own = _processor_seconds(resource.getrusage(resource.RUSAGE_SELF)) - _processor_seconds(own_start)
    children = (_processor_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
                - _processor_seconds(children_start))
    outcome.timing = {name: round(value, 2) for name, value in runner.usage.items()}
    outcome.timing["main_process"] = round(own, 2)
    outcome.timing["worker_processes"] = round(children, 2)
    outcome.timing["core_share"] = round((own + children) / (runner.jobs * outcome.seconds), 4)
    return outcome


def _processor_seconds(usage) -> float:
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def summary(outcome: Outcome) -> dict:
    cells = []
    for flow in outcome.flows:
        arcs = []
        for arc in flow.arcs:
            if arc not in flow.refinement:
                raise CharacterisationError(f"{flow.cell.name} arc {arc.name}: no refinement record to report")
            refinement = flow.refinement[arc]
            worst = refinement["worst"]
            arcs.append({
                "arc":          arc.name,
                "sense":        arc.sense,
                "states":       len(arc.states),
                "slew_points":  len(flow.slews[arc]),
                "load_points":  len(flow.loads[arc]),
                "covering_states": flow.covering_states(arc),
                "cells_checked": refinement["cells_checked"],
                "final_cells":   refinement["final_cells"],
                "midpoint_worst_of_half_bound": round(worst.ratio, 3),
                "midpoint_worst_table": worst.table,
                "midpoint_worst_point": worst.point,
                "slowest_output_slew_ns": round(flow.reach[arc][0] * 1e9, 4),
                "slew_axis_end_ns": round(flow.reach[arc][1] * 1e9, 4),
            })
        cells.append({
            "cell":            flow.cell.name,
            "runs":            flow.runs,
            "edge_runs":       flow.edge_runs,
            "fastest":         flow.fastest.name,
            "slowest":         flow.slowest.name,
            "slew_axis_end_ns": round(max(axis[-1] for axis in flow.slews.values()) * 1e9, 4),
            "max_capacitance_pf": {pin: round(value * 1e12, 6) for pin, value in flow.max_capacitance.items()},
            "arcs":            arcs,
            "missed":          [{"arc": name, "error": text} for name, text in flow.missed],
            "missed_at_points": [{"point": point, "arc": name, "error": text}
                                 for point, name, text in flow.point_missed],
            "centres_worst":   {point.name: {arc: ratio for (name, arc), ratio in flow.judgement.worst.items()
                                             if name == point.name} for point in flow.points},
        })
        search = getattr(flow, "search", None)
        if search is not None:
            cells[-1]["constraints"] = search.summary()
            cells[-1]["constraints_missed"] = [{"point": point, "check": check, "edge": edge, "error": text}
                                               for point, check, edge, text in search.missed()]
    return {
        "config":      outcome.bench.source,
        "index":       str(outcome.index) if outcome.index else None,
        "ngspice":     outcome.version,
        "points":      [point.name for point in outcome.bench.points],
        "libraries":   {name: str(path) for name, path in outcome.libraries.items()},
        "simulations": outcome.simulations,
        "model_parses": outcome.parses,
        "seconds":     round(outcome.seconds, 1),
        "jobs":        outcome.jobs,
        "timing":      outcome.timing,
        "cache":       {"hits": outcome.cache_hits, "misses": outcome.cache_misses},
        "cells":       cells,
    }


def missed_arcs(data: dict) -> list[tuple[str, dict]]:
    """(cell, miss) for every arc that a run left out of its libraries."""
    return [(cell["cell"], item) for cell in data["cells"] for item in cell["missed"]]


def missed_at_points(data: dict) -> list[tuple[str, dict]]:
    """(cell, miss) for every arc that a run left out of one point's library."""
    return [(cell["cell"], item) for cell in data["cells"] for item in cell["missed_at_points"]]


def missed_constraints(data: dict) -> list[tuple[str, dict]]:
    """(cell, miss) for every setup or hold table that a run left out of its libraries."""
    return [(cell["cell"], item) for cell in data["cells"] for item in cell.get("constraints_missed", [])]


def report_text(data: dict) -> str:
    lines = [f"DOVET run of {data['config']} with {data['ngspice']}",
             f"{data['simulations']} simulations, {data['model_parses']} model parses, {data['seconds']} s "
             f"on {data['jobs']} lanes, {data['timing']['core_share']:.0%} of their cores busy",
             f"Index: {data['index']}" if data.get("index") else "Index: none", ""]
    lines.append(f"{'cell':34} {'runs':>6}  {'fastest':14} {'slowest':14} {'slew end ns':>11}")
    for cell in data["cells"]:
        lines.append(f"{cell['cell']:34} {cell['runs']:6d}  {cell['fastest']:14} {cell['slowest']:14} "
                     f"{cell['slew_axis_end_ns']:11.4g}")
    lines.append("")
    lines.append(f"{'cell':34} {'arc':10} {'sense':15} {'states':>6} {'slews':>5} {'loads':>5} {'cover':>6} "
                 f"{'midpoint':>8}")
    for cell in data["cells"]:
        for arc in cell["arcs"]:
            fewest = min(record["fewest"] for record in arc["covering_states"].values())
            most = max(record["most"] for record in arc["covering_states"].values())
            lines.append(f"{cell['cell']:34} {arc['arc']:10} {arc['sense']:15} {arc['states']:6d} "
                         f"{arc['slew_points']:5d} {arc['load_points']:5d} {f'{fewest}-{most}':>6} "
                         f"{arc['midpoint_worst_of_half_bound']:8.3f}")
    missed = missed_arcs(data)
    lines.append("")
    if missed:
        lines.append("Arcs left out of the libraries:")
        for cell, item in missed:
            lines.append(f"  {cell} {item['arc']}: {item['error']}")
    else:
        lines.append("No arc was left out.")
    at_points = missed_at_points(data)
    if at_points:
        lines.append("Arcs left out of one point's library:")
        for cell, item in at_points:
            lines.append(f"  {cell} {item['arc']} at {item['point']}: {item['error']}")
    constraints = missed_constraints(data)
    if constraints:
        lines.append("Setup and hold tables left out of the libraries:")
        for cell, item in constraints:
            lines.append(f"  {cell} {item['check']} {item['edge']}_constraint at {item['point']}: {item['error']}")
    lines.append("")
    lines.append("Libraries:")
    for name, path in data["libraries"].items():
        lines.append(f"  {name:16} {path}")
    return "\n".join(lines) + "\n"


def write_report(data: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")
