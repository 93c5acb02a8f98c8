# ----------------------------------------------------------------------------
# report.py
# Comparison report: text, JSON and histogram figure
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from dovet.compare.shifts import SHIFT_ABSOLUTE, SHIFT_RELATIVE, bin_labels, histogram, histogram_text


def entry_record(entry) -> dict:
    return {"table": entry.table, "point": entry.point, "slew_ps": round(entry.slew * 1e12, 4),
            "load_ff": round(entry.load * 1e15, 4), "reference_ps": round(entry.reference * 1e12, 4),
            "candidate_ps": round(entry.candidate * 1e12, 4), "shift_percent": round(entry.shift * 100.0, 4),
            "difference_ps": round(entry.difference * 1e12, 4), "margin": round(entry.margin, 4)}


def summary(pairing) -> dict:
    arcs = []
    for arc in pairing.arcs:
        worst = arc.worst
        flagged = arc.flagged
        tables = {}
        for item in arc.entries:
            if item.table not in tables or item.margin > tables[item.table].margin:
                tables[item.table] = item
        arcs.append({"kit": arc.kit, "cell": arc.cell, "arc": arc.arc, "entries": len(arc.entries),
                     "worst": entry_record(worst), "moved": any(item.difference != 0.0 for item in arc.entries),
                     "tables": {name: entry_record(item) for name, item in tables.items()},
                     "flagged_entries": len(flagged),
                     "worst_flagged": entry_record(max(flagged, key=lambda entry: entry.margin))
                     if flagged else None})
    return {"reference": pairing.reference.source, "candidate": pairing.candidate.source, "kit": pairing.kit,
            "points": [[own.name, other.name] for own, other in pairing.points], "index": pairing.index,
            "rule": {"relative": SHIFT_RELATIVE, "absolute_ps": SHIFT_ABSOLUTE * 1e12},
            "simulations": pairing.simulations, "seconds": round(pairing.seconds, 1),
            "histogram": {"bins": bin_labels(), "counts": histogram(pairing.arcs)},
            "arcs": arcs, "flagged": [f"{item['cell']} {item['arc']}" for item in arcs if item["flagged_entries"]]}


def text(pairing, data: dict) -> str:
    lines = [f"DOVET comparison of {data['candidate']} against {data['reference']}",
             f"points {', '.join(f'{own} with {other}' for own, other in data['points'])}; "
             f"index of the reference ({data['index']})",
             f"ngspice runs: reference {data['simulations'].get('reference', 0)}, candidate "
             f"{data['simulations'].get('candidate', 0)}; {data['seconds']:.1f} s",
             f"an arc is flagged when an entry shifts by more than {SHIFT_RELATIVE:.0%} of the reference and more "
             f"than {SHIFT_ABSOLUTE * 1e12:g} ps", "",
             histogram_text(pairing.kit, pairing.arcs), ""]
    moved = [item for item in data["arcs"] if item["moved"]]
    lines.append(f"{len(moved)} of {len(data['arcs'])} arcs moved; worst entry of each, by its difference over "
                 f"the flag limit:")
    for item in data["arcs"]:
        worst = item["worst"]
        mark = "FLAGGED" if item["flagged_entries"] else ("moved" if item["moved"] else "same")
        lines.append(f"  {item['cell']:28} {item['arc']:32} {worst['shift_percent']:+9.3f} % "
                     f"{worst['difference_ps']:+10.3f} ps {worst['margin']:8.3f}  {worst['table']:16} {worst['point']:14} "
                     f"{worst['slew_ps']:g} ps {worst['load_ff']:g} fF  {mark}")
    lines.append("")
    if data["flagged"]:
        lines.append(f"{len(data['flagged'])} arcs flagged: {', '.join(data['flagged'])}")
    else:
        lines.append("no arc flagged")
    return "\n".join(lines)


def write(pairing, folder: Path) -> dict:
    """compare.json, compare.txt and compare.png under folder; returns the summary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = summary(pairing)
    (folder / "compare.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "compare.txt").write_text(text(pairing, data) + "\n")
    figure(pairing, data, folder / "compare.png")
    return data


def figure(pairing, data: dict, path: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    counts = data["histogram"]["counts"]
    labels = data["histogram"]["bins"]
    axes = pyplot.figure(figsize=(9, 4)).add_subplot()
    axes.bar(range(len(counts)), counts, color="tab:blue")
    axes.set_xticks(range(len(counts)), labels, rotation=45, ha="right", fontsize=8)
    axes.set_ylabel("arcs")
    axes.set_title(f"{pairing.kit}: worst entry shift of each arc, {data['candidate']} against "
                   f"{data['reference']}", fontsize=9)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=100)
    pyplot.close(axes.figure)
