# ----------------------------------------------------------------------------
# shifts.py
# Entry shifts between two configurations and the flag rule
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from dovet.errors import DovetError

SHIFT_RELATIVE = 0.05         # an entry flags past 5 % of the reference ...
SHIFT_ABSOLUTE = 2e-12        # ... and past 2 ps, whichever is larger

# tables in seconds that a comparison pairs
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# histogram bins of the per-arc worst shift, percent, symmetric about zero
BIN_EDGES = (0.1, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)


class CompareError(DovetError):
    pass


@dataclass(frozen=True)
class Entry:
    """One table entry of both configurations."""

    cell:      str
    arc:       str
    table:     str
    slew:      float
    load:      float
    point:     str             # reference point name; the candidate's has the same T and V
    reference: float
    candidate: float

    @property
    def difference(self) -> float:
        return self.candidate - self.reference

    @property
    def shift(self) -> float:
        # A delay can be negative (a slow ramp into a small load), so the
        # shift is taken over the reference's size and keeps the sign of the
        # difference.
        if self.reference == 0.0:
            return 0.0 if self.difference == 0.0 else math.copysign(math.inf, self.difference)
        return self.difference / abs(self.reference)

    @property
    def limit(self) -> float:
        return max(SHIFT_RELATIVE * abs(self.reference), SHIFT_ABSOLUTE)

    @property
    def margin(self) -> float:
        """Size of the difference as a multiple of the flag limit; past 1 flags."""
        return abs(self.difference) / self.limit

    @property
    def flagged(self) -> bool:
        return abs(self.difference) > self.limit


@dataclass
class ArcShift:
    """The entries of one arc of one cell, over every table and point."""

    kit:     str
    cell:    str
    arc:     str
    entries: list = field(default_factory=list)

    @property
    def worst(self) -> Entry:
        """The entry furthest past, or nearest to, its flag limit; the first of equal ones.

        A delay near zero at a slow ramp into a small load shifts by
        thousands of percent for a few picoseconds, so the entries are
        ranked by their margin and not by the shift alone.
        """
        if not self.entries:
            raise CompareError(f"{self.cell} arc {self.arc}: no entry was paired")
        return max(self.entries, key=lambda entry: entry.margin)

    @property
    def flagged(self) -> list:
        return [entry for entry in self.entries if entry.flagged]


def check_value(value: float, where: str) -> float:
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}: {value!r} is not a finite number")
    return float(value)


def pair_tables(kit: str, cell: str, arc: str, point: str, reference: dict, candidate: dict) -> list[Entry]:
    """Entries of the time tables of one arc at one point.

    Each side is {"slews": [...], "loads": [...], "tables": {name: rows}}, and
    both must hold the same axes and the same time tables.
    """
    where = f"{cell} arc {arc} at {point}"
    for axis in ("slews", "loads"):
        if list(reference[axis]) != list(candidate[axis]):
            raise CompareError(f"{where}: the candidate's {axis} differ from the reference's index")
    names = [name for name in TIME_TABLES if name in reference["tables"]]
    if not names:
        raise CompareError(f"{where}: the reference has none of the tables {', '.join(TIME_TABLES)}")
    missing = [name for name in names if name not in candidate["tables"]]
    extra = [name for name in TIME_TABLES if name in candidate["tables"] and name not in names]
    if missing or extra:
        raise CompareError(f"{where}: tables differ (candidate lacks {missing}, has more {extra})")
    entries = []
    for name in names:
        rows_reference, rows_candidate = reference["tables"][name], candidate["tables"][name]
        if len(rows_reference) != len(reference["slews"]) or len(rows_candidate) != len(reference["slews"]):
            raise CompareError(f"{where}: table {name} has not one row a slew")
        for row, slew in enumerate(reference["slews"]):
            if len(rows_reference[row]) != len(reference["loads"]) or len(rows_candidate[row]) != len(
                    reference["loads"]):
                raise CompareError(f"{where}: table {name} row {row} has not one value a load")
            for column, load in enumerate(reference["loads"]):
                label = f"{where}, {name} at slew {slew:.4g} s and load {load:.4g} F"
                entries.append(Entry(cell, arc, name, slew, load, point,
                                     check_value(rows_reference[row][column], label + " (reference)"),
                                     check_value(rows_candidate[row][column], label + " (candidate)")))
    return entries


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

def bin_labels() -> list[str]:
    edges = BIN_EDGES
    labels = [f"below -{edges[-1]:g} %"]
    labels += [f"-{high:g} to -{low:g} %" for high, low in zip(edges[::-1], edges[-2::-1])]
    labels += [f"-{edges[0]:g} to {edges[0]:g} %"]
    labels += [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])]
    labels += [f"above {edges[-1]:g} %"]
    return labels


def bin_of(shift: float) -> int:
    """Bin of a shift (a fraction): inner bins hold their lower edge in size, the centre both of its own."""
    percent = shift * 100.0
    size = abs(percent)
    centre = len(BIN_EDGES)
    if size <= BIN_EDGES[0]:
        return centre
    steps = sum(1 for edge in BIN_EDGES if size > edge)
    return centre + steps if percent > 0 else centre - steps


def histogram(arcs: list[ArcShift]) -> list[int]:
    counts = [0] * (2 * len(BIN_EDGES) + 1)
    for arc in arcs:
        counts[bin_of(arc.worst.shift)] += 1
    return counts


def histogram_text(kit: str, arcs: list[ArcShift], width: int = 40) -> str:
    counts = histogram(arcs)
    largest = max(counts) if any(counts) else 1
    labels = bin_labels()
    column = max(len(label) for label in labels)
    lines = [f"{kit}: worst entry shift of each of {len(arcs)} arcs, (candidate - reference) / reference"]
    for label, count in zip(labels, counts):
        bar = "#" * math.ceil(width * count / largest) if count else ""
        lines.append(f"  {label:>{column}}  {count:4d}  {bar}")
    return "\n".join(lines)
