# ----------------------------------------------------------------------------
# pending.py
# Pending-list rows and the accuracy gates barred from it
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# checks that judge accuracy: kit median, arcs against ngspice, held-out points, timed paths
ACCURACY_CHECKS = ("reference", "arcs", "heldout", "paths")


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
        rows[key] = reason.strip()
    return rows


def accuracy_gates(rows: dict[str, str]) -> list[str]:
    """Keys whose check part names an accuracy gate."""
    return [key for key in rows if any(part in ACCURACY_CHECKS for part in key.split(":")[1:2])]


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
