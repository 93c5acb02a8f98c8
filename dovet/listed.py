# ----------------------------------------------------------------------------
# listed.py
# Arcs that signoff/pending leaves out of one point's library
# ----------------------------------------------------------------------------

import logging
from pathlib import Path

from dovet.errors import DovetError
from dovet.pending import PendingError, read_rows

log = logging.getLogger("dovet")


class ListedError(DovetError):
    """The list of arcs left out cannot be read or does not fit the run."""


DEFAULT = Path("signoff/pending")


def run_listing(path: str | None) -> dict:
    """The listed arcs of a run: from the given list, which must be read, or from signoff/pending where the
    run's folder holds one; a bench run from another folder has no list."""
    if path is not None:
        return listed_arcs(Path(path))
    if not DEFAULT.is_file():
        log.info("no %s in %s: no arc is left out by a row", DEFAULT, Path.cwd())
        return {}
    return listed_arcs(DEFAULT)


def listed_arcs(path: Path) -> dict:
    """(cell, arc, point): reason of every row arc:CELL:INPUT:OUTPUT[:HALF]:POINT of a pending list."""
    from dovet.sweep.run import GateError, point_arcs_from

    try:
        rows = read_rows(Path(path).read_text(), str(path))
    except OSError as error:
        raise ListedError(f"cannot read {path}: {error}") from None
    except PendingError as error:
        raise ListedError(str(error)) from None
    found = {}
    for key, reason in rows.items():
        try:
            keys = point_arcs_from({key: reason})
        except GateError as error:
            raise ListedError(f"{path}: {error}") from None
        for item in keys:
            found[item] = reason
    return found


def leave_out_listed(outcome, listed: dict) -> list:
    """Every listed arc left out of its point's library, which is written again.

    A model that signoff's own runs find past the bound at a point is left
    out there, though the bench's judgement of its cell centres kept it.
    Returns (cell, point, arc, text) of the arcs taken out; an arc that the
    judgement left out already is not taken again.
    """
    from dovet.characterise.liberty import write_library
    from dovet.kits import get_kit

    bench = outcome.bench
    points = {point.name: point for point in bench.points}
    flows = {flow.cell.name: flow for flow in outcome.flows}
    removed = []
    for (cell, arc, name), reason in sorted(listed.items()):
        if name not in points or cell not in flows:
            continue
        flow = flows[cell]
        if arc not in {item.name for item in flow.arcs}:
            raise ListedError(f"signoff/pending lists {cell} {arc} at {name}, an arc that the cell does not have")
        if (name, arc) in {(point, item) for point, item, _ in flow.point_missed}:
            continue
        model = next(model for model in outcome.models[name] if model.cell.name == cell)
        kept = [table for table in model.arcs if table.arc.name != arc]
        if len(kept) == len(model.arcs):
            continue
        model.arcs = kept
        text = f"listed in signoff/pending: {reason}"
        model.missed_here.append((arc, text))
        removed.append((cell, name, arc, text))

    # the libraries that lost an arc are written again
    kit = get_kit(bench.kit, model_library=bench.library)
    for name in sorted({name for _, name, _, _ in removed}):
        write_library(kit, points[name], outcome.models[name], bench.output)
    return removed


def report_listed(data: dict, removed: list) -> None:
    """The arcs taken out, added to a run's report beside those that the judgement left out."""
    cells = {cell["cell"]: cell for cell in data["cells"]}
    for cell, point, arc, text in removed:
        cells[cell]["missed_at_points"].append({"point": point, "arc": arc, "error": text})
