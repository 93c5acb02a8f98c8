# ----------------------------------------------------------------------------
# listed.py
# Arcs that signoff/pending leaves out of one point's library
# ----------------------------------------------------------------------------

from pathlib import Path

from dovet.errors import DovetError
from dovet.pending import PendingError, read_rows


class ListedError(DovetError):
    """The list of arcs left out cannot be read or does not fit the run."""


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


def leave_out_listed(outcome, listed: dict, data: dict) -> list:
    """Every listed arc left out of its point's library, which is written again, and added to the report.

    A model that signoff's own runs find past the bound at a point is left
    out there, though the bench's judgement of its cell centres kept it.
    Returns (cell, arc, point) of the arcs taken out.
    """
    from dovet.characterise.liberty import write_library
    from dovet.kits import get_kit

    bench = outcome.bench
    points = {point.name: point for point in bench.points}
    cells = {cell["cell"]: cell for cell in data["cells"]}
    removed = []
    for (cell, arc, name), reason in sorted(listed.items()):
        if name not in points or cell not in cells:
            continue
        if arc not in {item["arc"] for item in cells[cell]["arcs"]}:
            raise ListedError(f"signoff/pending lists {cell} {arc} at {name}, an arc that the cell does not have")
        if any(item["arc"] == arc and item["point"] == name for item in cells[cell]["missed_at_points"]):
            continue
        model = next(model for model in outcome.models[name] if model.cell.name == cell)
        kept = [table for table in model.arcs if table.arc.name != arc]
        if len(kept) == len(model.arcs):
            continue
        model.arcs = kept
        text = f"listed in signoff/pending: {reason}"
        model.missed_here.append((arc, text))
        cells[cell]["missed_at_points"].append({"point": name, "arc": arc, "error": text})
        removed.append((cell, arc, name))

    # the libraries that lost an arc are written again
    kit = get_kit(bench.kit, model_library=bench.library)
    for name in sorted({name for _, _, name in removed}):
        write_library(kit, points[name], outcome.models[name], bench.output)
    return removed
