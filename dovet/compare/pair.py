# ----------------------------------------------------------------------------
# pair.py
# Both configurations of a comparison on the reference's index
# ----------------------------------------------------------------------------

import dataclasses
import logging
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dovet.characterise import bench as bench_module
from dovet.characterise import index_file
from dovet.characterise.arcs import EDGES
from dovet.compare.shifts import ArcShift, CompareError, pair_tables
from dovet.config import Bench
from dovet.characterise.flipflop import flow_type
from dovet.kits import get_kit

log = logging.getLogger("dovet")


@dataclass
class Pairing:
    reference:   Bench
    candidate:   Bench
    kit:         str
    points:      list                       # (reference point, candidate point) of equal T and V
    arcs:        list = field(default_factory=list)    # ArcShift of every arc kept by the index
    simulations: dict = field(default_factory=dict)    # side: ngspice runs
    seconds:     float = 0.0
    index:       str = ""


def point_pairs(reference: Bench, candidate: Bench, names: list | None = None) -> list:
    """Reference and candidate points of equal temperature and supply, in the reference's order.

    Without names every point of each bench must pair; with names only those
    reference points are taken, each with its candidate point.
    """
    def where(point):
        return (round(point.temperature, 6), round(point.vdd, 6))

    theirs = {}
    for point in candidate.points:
        if where(point) in theirs:
            raise CompareError(f"{candidate.source} holds two points at {point.temperature:g} C and {point.vdd:g} V")
        theirs[where(point)] = point
    ours = list(reference.points)
    if names is not None:
        known = {point.name: point for point in reference.points}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CompareError(f"points {unknown} are not corners of {reference.source}")
        ours = [known[name] for name in dict.fromkeys(names)]
    pairs = []
    for point in ours:
        if where(point) not in theirs:
            raise CompareError(f"{candidate.source} has no point at {point.temperature:g} C and {point.vdd:g} V "
                               f"to pair with {point.name} of {reference.source}")
        pairs.append((point, theirs[where(point)]))
    if names is None:
        extra = sorted(point.name for key, point in theirs.items() if key not in {where(own) for own in ours})
        if extra:
            raise CompareError(f"{candidate.source} holds points {extra} that {reference.source} does not")
    return pairs


def check_benches(reference: Bench, candidate: Bench, cells: tuple) -> None:
    if reference.kit != candidate.kit:
        raise CompareError(f"{reference.source} is of kit {reference.kit} and {candidate.source} of {candidate.kit}; "
                           "a comparison pairs the cells of one kit")
    missing = [name for name in cells if name not in candidate.all_cells]
    if missing:
        raise CompareError(f"{candidate.source} does not hold the cells {missing} of {reference.source}")


# ----------------------------------------------------------------------------
# Covering states
# ----------------------------------------------------------------------------

def unite_covers(reference_flow, candidate_flow, pairs: list) -> None:
    """Both flows run, at every point pair and output edge, the union of their own covers."""
    ours, theirs = reference_flow.state_runs, candidate_flow.state_runs
    for arc in reference_flow.arcs:
        for own, other in pairs:
            for edge in EDGES:
                union = tuple(sorted(set(ours.covers[(own, arc, edge)]) | set(theirs.covers[(other, arc, edge)])))
                ours.covers[(own, arc, edge)] = union
                theirs.covers[(other, arc, edge)] = union


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def run_time_entry(flow) -> dict:
    """The index that a reference flow refined at run time, as a committed one reads."""
    entry = flow.index_entry()
    entry["index_points"] = index_file.stored_points(entry)
    return entry


def arc_sides(model) -> dict:
    return {table.arc.name: {"slews": table.slews, "loads": table.loads,
                             "tables": {name: values.tolist() for name, values in table.tables.items()}}
            for table in model.arcs}


def pair_models(kit: str, reference_models: list, candidate_models: list, pairs: list) -> list[ArcShift]:
    """Every entry of every arc, by cell, arc, table, index and point."""
    by_point = {}
    for models, side in ((reference_models, 0), (candidate_models, 1)):
        for model in models:
            by_point.setdefault((side, model.cell.name, model.point), model)
    shifts = {}
    for own, other in pairs:
        for (side, cell, point), model in by_point.items():
            if side != 0 or point != own:
                continue
            if (1, cell, other) not in by_point:
                raise CompareError(f"{cell}: the candidate has no model at {other.name}")
            ours, theirs = arc_sides(model), arc_sides(by_point[(1, cell, other)])
            if set(ours) != set(theirs):
                raise CompareError(f"{cell} at {own.name}: the candidate's arcs {sorted(theirs)} differ from the "
                                   f"reference's {sorted(ours)}")
            for arc, side_tables in ours.items():
                record = shifts.setdefault((cell, arc), ArcShift(kit, cell, arc))
                record.entries += pair_tables(kit, cell, arc, own.name, side_tables, theirs[arc])
    if not shifts:
        raise CompareError("no arc was paired: the index leaves out every arc of the cells compared")
    return [shifts[key] for key in sorted(shifts)]


def compare(reference: Bench, candidate: Bench, jobs: int, runs_root: Path = Path("build/runs"),
            cache_path: Path | None = Path("build/cache/results.sqlite"), candidate_cache: bool = True,
            progress=None, points: list | None = None) -> Pairing:
    """Characterise both benches on the reference's index and pair their entries.

    The reference reads the cache; the candidate reads it unless
    candidate_cache is false, and then simulates every deck again. With
    points, only those reference corners and their candidate points run;
    the index is still that of the whole reference bench.
    """
    from dovet.characterise.cache import Cache, environment_digest
    from dovet.characterise.runner import Runner
    from dovet.characterise.session import library_path

    start = time.monotonic()
    cells = reference.cells
    check_benches(reference, candidate, cells)
    pairs = point_pairs(reference, candidate, points)
    index_bench = reference
    reference = dataclasses.replace(reference, points=tuple(own for own, _ in pairs))
    candidate = dataclasses.replace(candidate, points=tuple(other for _, other in pairs))
    kits = {"reference": get_kit(reference.kit, model_library=reference.library),
            "candidate": get_kit(candidate.kit, model_library=candidate.library)}
    for kit in kits.values():
        kit.check_files()

    # reference's index, checked against the reference's digest alone
    stored, _ = bench_module.committed_index(index_bench, kits["reference"])
    search = bench_module.search_points(index_bench, kits["reference"])

    caches, runners = {}, {}
    try:
        for side, kit in kits.items():
            use_cache = cache_path is not None and (side == "reference" or candidate_cache)
            caches[side] = Cache(cache_path, environment_digest(kit, library_path())) if use_cache else None
            runners[side] = Runner(bench_module.run_folder(runs_root / side), jobs, progress=progress,
                                   cache=caches[side])

        # The stored covers and largest slews are the reference's runs, so the
        # candidate screens and runs its largest slews in its own configuration.
        def make(side, bench, cell, entry):
            kit = kits[side]
            return flow_type(kit, cell)(kit, cell, list(bench.points), bench.index, runners[side], bench.typical,
                                        bench.options, search_points=search, stored=entry,
                                        stored_screen=side == "reference")

        def each(function, flows):
            with ThreadPoolExecutor(max_workers=len(flows)) as pool:
                return list(pool.map(function, flows))

        # reference: index, and the stored covers or its own screen
        reference_flows = [make("reference", reference, kits["reference"].cell(name),
                                stored[name] if stored else None) for name in cells]

        def prepare(flow):
            flow.prepare()
            flow.screen()

        each(prepare, reference_flows)

        # candidate: the reference's index, its own covers added to those carried
        candidate_flows = [make("candidate", candidate, kits["candidate"].cell(name),
                                stored[name] if stored else run_time_entry(flow))
                           for name, flow in zip(cells, reference_flows)]

        def prepare_candidate(flow):
            flow.prepare()
            flow.state_runs.carried_fixed = False
            flow.screen()

        each(prepare_candidate, candidate_flows)
        for ours, theirs in zip(reference_flows, candidate_flows):
            unite_covers(ours, theirs, pairs)

        # tables of both
        log.info("tables of both configurations in the union of their covers")
        reference_models = each(lambda flow: flow.finish(), reference_flows)
        candidate_models = each(lambda flow: flow.finish(), candidate_flows)
    finally:
        for runner in runners.values():
            runner.close()
        for cache in caches.values():
            if cache:
                cache.close()

    pairing = Pairing(reference, candidate, reference.kit, pairs)
    pairing.arcs = pair_models(reference.kit, [model for models in reference_models for model in models],
                               [model for models in candidate_models for model in models], pairs)
    pairing.simulations = {side: runner.simulations for side, runner in runners.items()}
    pairing.seconds = time.monotonic() - start
    pairing.index = "committed" if stored else "refined at run time"
    return pairing
