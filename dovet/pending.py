# ----------------------------------------------------------------------------
# pending.py
# Pending-list rows and the accuracy gates barred from it
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# checks that judge accuracy: kit median, arcs against ngspice, held-out points, timed paths
ACCURACY_CHECKS = ("reference", "arcs", "heldout", "paths")

# left-out arcs, cells, corners and line fits, each listed by name with its measured error
LEFT_OUT       = ("arc", "cell", "corner", "fit")
MEASURED_ERROR = re.compile(r"(?<![\w.])\d+(?:\.\d+)?\s*(?:%|ps\b)")


class PendingError(ValueError):
    """The pending list cannot be read."""


def read_rows(text: str, source: str = "signoff/pending") -> dict[str, str]:
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" not in key or not reason.strip():
            raise PendingError(f"{source}:{number}: a row needs a KEY with a colon and a reason: {line!r}")
        if key in rows:
            raise PendingError(f"{source}:{number}: {key} is listed twice")

        # left-out rows
        kind, *names = key.split(":")
        if kind.lower() in LEFT_OUT:
            if not all(names):
                raise PendingError(f"{source}:{number}: a left-out {kind.lower()} row needs its "
                                   f"name in the key: {line!r}")
            if not MEASURED_ERROR.search(reason):
                raise PendingError(f"{source}:{number}: {key} is left out without its measured "
                                   f"error, a number in % or ps: {line!r}")
        rows[key] = reason.strip()
    return rows


def is_gate(key: str) -> bool:
    """Whether the check part of a key names an accuracy gate, in any case and by prefix."""
    kind, _, rest = key.lower().partition(":")
    check = rest.partition(":")[0]
    return kind not in LEFT_OUT and check.startswith(ACCURACY_CHECKS)


def accuracy_gates(rows: dict[str, str]) -> list[str]:
    """Keys whose check part names an accuracy gate."""
    return [key for key in rows if is_gate(key)]


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m dovet.pending signoff/pending", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        rows = read_rows(path.read_text(), str(path))
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    gates = accuracy_gates(rows)
    if gates:
        print(f"pending: an accuracy gate stands on {path}: {', '.join(gates)}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows, no accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
