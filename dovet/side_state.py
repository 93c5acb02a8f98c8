# ----------------------------------------------------------------------------
# side_state.py
# Delay tables against the slowest side state signoff ran
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

RELATIVE = 0.05
ABSOLUTE = 2.0               # picoseconds

# Delay item kinds
# A grid item ends at EDGE, one between points in /between and one at a sharp
# bend in /bend1, /bend2 and on. Refuse any other ending, so that a new kind
# from signoff stops the check rather than going unread.
PLACES = re.compile(r"between|bend[1-9][0-9]*")
FORMS  = "CELL/CORNER/delay/ARC/EDGE[/between|/bendN]"


class ReportError(ValueError):
    pass


def delay_items(path: Path) -> list[dict]:
    """Delay items of the arcs check in signoff's report.json: on the grid, between points and at bends."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    return report_delay_items(data, path)


def report_delay_items(data, path) -> list[dict]:
    """Delay items of the arcs check in a report already read; `path` names it in errors."""
    try:
        items = data["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no items of an arcs check") from None
    if not isinstance(items, list):
        raise ReportError(f"{path}: the arcs items are not a list")

    delays = []
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"{path}: an arcs item has no name: {item!r}")
        parts = name.split("/")
        if len(parts) < 3 or parts[2] != "delay":
            continue
        if len(parts) not in (5, 6) or (len(parts) == 6 and not PLACES.fullmatch(parts[5])):
            raise ReportError(f"{path}: delay item name '{name}' is not {FORMS}, N from 1")
        table = item.get("table_ps")
        ngspice = item.get("ngspice_ps")
        if not _number(table) or not isinstance(ngspice, list) or not ngspice \
                or not all(_number(value) for value in ngspice):
            raise ReportError(f"{path}: delay item '{name}' lacks a table_ps number or ngspice_ps values")
        delays.append({"name": name, "table_ps": float(table), "ngspice_ps": [float(value) for value in ngspice]})
    if not delays:
        raise ReportError(f"{path}: the arcs check holds no delay item")
    return delays


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def shortfall(item: dict) -> tuple[float, float, bool]:
    """(slowest ngspice delay, table short of it, past both bounds) of one item."""
    slowest = max(item["ngspice_ps"])
    short = slowest - item["table_ps"]
    return slowest, short, short > RELATIVE * abs(slowest) and short > ABSOLUTE


def check(path: Path) -> tuple[list[str], int]:
    """Lines naming every item whose table lies below its slowest state, and the items read."""
    items = delay_items(path)
    lines = []
    for item in items:
        slowest, short, missed = shortfall(item)
        if missed:
            lines.append(f"{item['name']}: table {item['table_ps']:.4g} ps, slowest side state "
                         f"{slowest:.4g} ps in ngspice, short by {short:.4g} ps")
    return lines, len(items)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="fail when a delay table lies below the slowest side state that signoff simulated "
                    f"by more than {RELATIVE:.0%} and more than {ABSOLUTE:g} ps")
    parser.add_argument("report", help="signoff's report.json")
    arguments = parser.parse_args(argv)
    try:
        lines, count = check(Path(arguments.report))
    except ReportError as error:
        print(f"side states: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"side states: {line}")
    print(f"side states: {len(lines)} of {count} delay items below the slowest side state")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
