# ----------------------------------------------------------------------------
# index_file.py
# Committed index of a bench and its digest
# ----------------------------------------------------------------------------

import dataclasses
import functools
import hashlib
import json
import math
import os
import subprocess
import sys
from importlib import resources
from pathlib import Path

from dovet.characterise.cache import code_digest, included_files, reading_key
from dovet.config import EMBEDDED
from dovet.errors import DovetError, KitError
from dovet.characterise.points import Point

COMMAND       = "dovet index"
EMBEDDED_STEM = "sky130"

HEADER_SKIPPED = ("source", "unit_text")
PART_NAMES = ("models", "header", "ngspice", "code", "settings", "points")
TOP_KEYS = ("generated", "command", "config", "digest", "parts", "ngspice", "points", "cells")

VERSION_CODE = "from dovet.characterise.session import Session\nprint(Session().version)\n"


class IndexFileError(DovetError):
    """A committed index is missing, garbled or out of date."""


# ----------------------------------------------------------------------------
# Digests
# ----------------------------------------------------------------------------

def sha256_text(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def content_digest(path, through_library: bool = False) -> str:
    """Hash of a SPICE file's bytes and of every file it reads, without paths."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"SPICE file {path} is missing")
    return _content_digest(path, set(), through_library)


def _content_digest(path: Path, seen: set, through_library: bool) -> str:
    # reading keys only guard repeats; they never enter the hash
    seen.add(reading_key(path, through_library))
    data = path.read_bytes()
    hasher = hashlib.sha256(data)
    for number, included, library in included_files(path, data.decode(errors="replace"), through_library):
        if not included.is_file():
            raise KitError(f"{path}:{number}: included file {included} is missing")
        if reading_key(included, library) in seen:
            continue
        hasher.update(_content_digest(included, seen, library).encode())
    return hasher.hexdigest()


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    """Version of the libngspice that workers load, read in a child process."""
    package_parent = str(Path(str(resources.files("dovet"))).parent)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        part for part in (package_parent, environment.get("PYTHONPATH")) if part)
    try:
        result = subprocess.run([sys.executable, "-c", VERSION_CODE], capture_output=True, text=True,
                                env=environment, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise IndexFileError(f"cannot read the ngspice version: {error}") from None
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not lines or not lines[-1].startswith("ngspice-"):
        detail = result.stderr.strip() or f"exit status {result.returncode}, output {result.stdout.strip()!r}"
        raise IndexFileError(f"cannot read the ngspice version: {detail}")
    return lines[-1]


def digest_parts(kit, bench, points, version: str, package: Path | None = None, judged=()) -> dict[str, str]:
    """One digest for each input of the index, in PART_NAMES order; package is the dovet folder hashed.

    `judged` are the points besides the index points where the index refines.
    """
    # models: library and netlist
    models = hashlib.sha256()
    for path in kit.input_files():
        models.update(content_digest(path, kit.read_as_library(path)).encode())

    # header values
    header = {field.name: getattr(kit.header, field.name)
              for field in dataclasses.fields(kit.header) if field.name not in HEADER_SKIPPED}

    # bench settings
    settings = {"index": dataclasses.asdict(bench.index), "kit": bench.kit,
                "typical": bench.typical, "options": list(bench.options), "judged": point_names(judged)}

    return {"models":   models.hexdigest(),
            "header":   sha256_text(json.dumps(header, sort_keys=True)),
            "ngspice":  sha256_text(version),
            "code":     code_digest(kit, package),
            "settings": sha256_text(json.dumps(settings, sort_keys=True)),
            "points":   sha256_text(json.dumps(point_names(points)))}


def index_digest(parts: dict) -> str:
    return sha256_text(json.dumps(parts, sort_keys=True))


def point_names(points) -> list[str]:
    return sorted(point.name for point in points)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def locate(source: str) -> Path:
    """Committed index of a bench whose configuration is source."""
    if source == EMBEDDED:
        return Path(str(resources.files("dovet") / "configs" / "index" / f"{EMBEDDED_STEM}.json"))
    configuration = Path(source)
    return configuration.parent / "index" / (configuration.stem + ".json")


def build_path(source: str) -> Path:
    stem = EMBEDDED_STEM if source == EMBEDDED else Path(source).stem
    return Path("build/index") / (stem + ".json")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def write(path, data: dict) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # readers never see half a file
    partial = path.with_name(path.name + ".part")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    os.replace(partial, path)


def point_entry(point) -> dict:
    if isinstance(point, Point):
        return {"section": point.section, "temperature": point.temperature, "vdd": point.vdd}
    return point


def render(config: str, command: str, parts: dict, version: str, points, cells: dict) -> dict:
    """Content of an index file; index points may be given as Point objects."""
    cells = {name: {**cell, "index_points": [point_entry(point) for point in cell["index_points"]]}
             for name, cell in cells.items()}
    return {"generated": f"Generated by `{command}`; edit nothing by hand, run the command again",
            "command":   command,
            "config":    config,
            "digest":    index_digest(parts),
            "parts":     dict(parts),
            "ngspice":   version,
            "points":    point_names(points),
            "cells":     cells}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def command_text(config_label: str) -> str:
    return f"{COMMAND} {config_label}" if config_label else COMMAND


class Refusal:
    """Builds the IndexFileError that names the file and the command to make it again."""

    def __init__(self, path: Path, config_label: str):
        self.path = path
        self.command = command_text(config_label)

    def __call__(self, reason: str) -> IndexFileError:
        return IndexFileError(f"index {self.path}: {reason}; run `{self.command}` to make it again")


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read(path, parts: dict, config_label: str) -> dict:
    """Cells of a committed index whose digest matches parts, with Point objects."""
    path = Path(path)
    refuse = Refusal(path, config_label)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise refuse("the file is missing") from None
    except OSError as error:
        raise refuse(f"cannot read the file: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise refuse(f"not valid JSON: {error}") from None

    check_top(data, refuse)
    stored = data["parts"]
    if data["digest"] != index_digest(stored):
        raise refuse("the stored digest does not match its parts (the file was edited by hand)")
    if data["digest"] != index_digest(parts):
        names = [name for name in dict.fromkeys([*parts, *stored]) if stored.get(name) != parts.get(name)]
        raise refuse(f"out of date, {', '.join(names)} differ")

    cells = data["cells"]
    for cell_name, cell in cells.items():
        check_cell(cell_name, cell, refuse, data["points"])
        cell["index_points"] = stored_points(cell)
    return cells


def check_states(path, config_label: str, cell_name: str, arcs, cell: dict) -> None:
    """Refuse an index whose arcs or side-state labels differ from those of the cell's arcs."""
    refuse = Refusal(Path(path), config_label)
    stored = cell["arcs"]
    names = [arc.name for arc in arcs]
    if set(stored) != set(names):
        raise refuse(f"cell {cell_name} has arcs {sorted(names)}, the index holds {sorted(stored)}")
    for arc in arcs:
        labels = [state.state.label() for state in arc.states]
        held = stored[arc.name]["states"]
        if labels == held:
            continue
        gained = [label for label in labels if label not in held]
        lost = [label for label in held if label not in labels]
        if gained or lost:
            change = ", ".join(text for text in (f"gained {gained}" if gained else "",
                                                  f"lost {lost}" if lost else "") if text)
        else:
            change = "the same labels in another order or count"
        raise refuse(f"cell {cell_name} arc {arc.name} has states {labels}, the index holds {held} ({change})")


def stored_points(cell: dict) -> list[Point]:
    """Index points of a cell's entry, as its file writes them."""
    return [Point(entry["section"], float(entry["temperature"]), float(entry["vdd"]))
            for entry in cell["index_points"]]


# ----------------------------------------------------------------------------
# Shape checks
# ----------------------------------------------------------------------------

def check_top(data, refuse) -> None:
    if not isinstance(data, dict):
        raise refuse("garbled, the file does not hold an object")
    for key in TOP_KEYS:
        if key not in data:
            raise refuse(f"garbled, no '{key}'")
    for key in ("generated", "command", "config", "digest", "ngspice"):
        if not isinstance(data[key], str):
            raise refuse(f"garbled, '{key}' is not a string")
    parts = data["parts"]
    if not isinstance(parts, dict) or not all(isinstance(value, str) for value in parts.values()):
        raise refuse("garbled, 'parts' is not an object of strings")
    if not isinstance(data["points"], list) or not all(isinstance(name, str) for name in data["points"]):
        raise refuse("garbled, 'points' is not a list of names")
    if not isinstance(data["cells"], dict):
        raise refuse("garbled, 'cells' is not an object")


def check_point_names(what: str, names, points: list, refuse) -> None:
    """The point names of a cover or largest-slew object are those of the file's 'points'."""
    def listed(values):
        values = sorted(values)
        return ", ".join(values[:3]) + (f" and {len(values) - 3} more" if len(values) > 3 else "")

    missing = set(points) - set(names)
    if missing:
        raise refuse(f"garbled, {what} misses the points {listed(missing)} of 'points'")
    unlisted = set(names) - set(points)
    if unlisted:
        raise refuse(f"garbled, {what} names the points {listed(unlisted)}, which 'points' does not list")


def check_cell(cell_name: str, cell, refuse, points: list) -> None:
    where = f"cell {cell_name}"
    if not isinstance(cell, dict):
        raise refuse(f"garbled, {where} is not an object")
    for key, kind in (("index_points", list), ("max_capacitance", dict), ("largest_slew", dict), ("arcs", dict)):
        if key not in cell:
            raise refuse(f"garbled, {where} has no '{key}'")
        if not isinstance(cell[key], kind):
            raise refuse(f"garbled, {where} '{key}' is not a{'n object' if kind is dict else ' list'}")

    # index points
    if not 1 <= len(cell["index_points"]) <= 2:
        raise refuse(f"garbled, {where} 'index_points' holds {len(cell['index_points'])} points, not one or two")
    for entry in cell["index_points"]:
        if (not isinstance(entry, dict) or not isinstance(entry.get("section"), str)
                or not is_number(entry.get("temperature")) or not is_number(entry.get("vdd"))):
            raise refuse(f"garbled, {where} 'index_points' holds {entry!r}, not a section, temperature and vdd")

    # maximum loads
    for pin, farad in cell["max_capacitance"].items():
        if not is_number(farad) or not farad > 0:
            raise refuse(f"garbled, {where} 'max_capacitance' of {pin} is {farad!r}, not a positive number")

    # largest output slews
    for name, seconds in cell["largest_slew"].items():
        if not is_number(seconds) or not math.isfinite(seconds) or not seconds > 0:
            raise refuse(f"garbled, {where} 'largest_slew' at {name} is {seconds!r}, not a positive number")
    check_point_names(f"{where} 'largest_slew'", cell["largest_slew"], points, refuse)

    for arc_name, arc in cell["arcs"].items():
        check_arc(f"{where} arc {arc_name}", arc, refuse, points)
    if "constraints" in cell:
        check_constraints(where, cell["constraints"], refuse, points)


def check_arc(where: str, arc, refuse, points: list) -> None:
    if not isinstance(arc, dict):
        raise refuse(f"garbled, {where} is not an object")
    for key in ("slews", "loads", "states", "carried", "covers", "verdict", "refinement"):
        if key not in arc:
            raise refuse(f"garbled, {where} has no '{key}'")

    # axes
    for key in ("slews", "loads"):
        axis = arc[key]
        if not isinstance(axis, list) or len(axis) < 2 or not all(is_number(value) for value in axis):
            raise refuse(f"garbled, {where} '{key}' is not a list of at least two numbers")
        if not all(math.isfinite(value) and value > 0 for value in axis):
            raise refuse(f"garbled, {where} '{key}' holds a value that is not positive")
        if not all(low < high for low, high in zip(axis, axis[1:])):
            raise refuse(f"garbled, {where} '{key}' is not strictly increasing")

    # side states, in arc order
    states = arc["states"]
    if not isinstance(states, list) or not states or not all(isinstance(label, str) for label in states):
        raise refuse(f"garbled, {where} 'states' is not a list of state labels")

    # carried states
    carried = arc["carried"]
    if not isinstance(carried, dict):
        raise refuse(f"garbled, {where} 'carried' is not an object")
    for sense in ("rise", "fall"):
        labels = carried.get(sense)
        if not isinstance(labels, list) or not all(isinstance(label, str) for label in labels):
            raise refuse(f"garbled, {where} 'carried' {sense} is not a list of state labels")

    # covers by point
    covers = arc["covers"]
    if not isinstance(covers, dict):
        raise refuse(f"garbled, {where} 'covers' is not an object")
    for name, cover in covers.items():
        if not isinstance(cover, dict):
            raise refuse(f"garbled, {where} 'covers' at {name} is not an object")
        if set(cover) != {"rise", "fall"}:
            raise refuse(f"garbled, {where} 'covers' at {name} holds {sorted(cover)}, not rise and fall")
        for sense in ("rise", "fall"):
            labels = cover[sense]
            if not isinstance(labels, list) or not all(isinstance(label, str) for label in labels):
                raise refuse(f"garbled, {where} 'covers' at {name} {sense} is not a list of state labels")
            if not labels:
                raise refuse(f"garbled, {where} 'covers' at {name} {sense} is empty")
    check_point_names(f"{where} 'covers'", covers, points, refuse)

    # verdict
    verdict = arc["verdict"]
    if not isinstance(verdict, dict):
        raise refuse(f"garbled, {where} 'verdict' is not an object")
    if not isinstance(verdict.get("left_out"), bool):
        raise refuse(f"garbled, {where} verdict 'left_out' is not true or false")
    worst = verdict.get("worst")
    if not is_number(worst) or not worst >= 0:
        raise refuse(f"garbled, {where} verdict 'worst' is {worst!r}, not a number of at least 0")
    if not isinstance(verdict.get("text"), str):
        raise refuse(f"garbled, {where} verdict 'text' is not a string")
    if verdict["left_out"] and not verdict["text"]:
        raise refuse(f"garbled, {where} is left out without a text")

    if not isinstance(arc["refinement"], dict):
        raise refuse(f"garbled, {where} 'refinement' is not an object")
    judged = arc["refinement"].get("judged")
    if not isinstance(judged, dict) or not judged:
        raise refuse(f"garbled, {where} refinement 'judged' is not an object of worst errors by point")
    for name, value in judged.items():
        if not is_number(value) or not value >= 0:
            raise refuse(f"garbled, {where} refinement 'judged' at {name} is {value!r}, not a number of at least 0")
    unknown = sorted(set(judged) - set(points))
    if unknown:
        raise refuse(f"garbled, {where} refinement 'judged' names points {unknown}, which the index does not hold")


CONSTRAINT_TABLES = ("setup_rising rise", "setup_rising fall", "hold_rising rise", "hold_rising fall")


def check_constraints(where: str, constraints, refuse, points: list) -> None:
    """Setup and hold tables by point: a lead, two axes and a failing and a passing value at every entry."""
    if not isinstance(constraints, dict):
        raise refuse(f"garbled, {where} 'constraints' is not an object")
    unlisted = sorted(set(constraints) - set(points))
    if unlisted:
        raise refuse(f"garbled, {where} 'constraints' names the points {unlisted}, which 'points' does not list")
    for name, tables in constraints.items():
        at = f"{where} 'constraints' at {name}"
        if not isinstance(tables, dict) or sorted(tables) != sorted(CONSTRAINT_TABLES):
            raise refuse(f"garbled, {at} does not hold the tables {', '.join(CONSTRAINT_TABLES)}")
        for table_name, table in tables.items():
            check_constraint_table(f"{at} {table_name}", table, refuse)


def check_constraint_table(where: str, table, refuse) -> None:
    if not isinstance(table, dict) or sorted(table) != ["brackets", "clock_slews", "data_slews", "lead"]:
        raise refuse(f"garbled, {where} is not an object of lead, clock_slews, data_slews and brackets")
    lead = table["lead"]
    if not is_number(lead) or not math.isfinite(lead) or not lead > 0:
        raise refuse(f"garbled, {where} 'lead' is {lead!r}, not a positive number")
    for key in ("clock_slews", "data_slews"):
        axis = table[key]
        if not isinstance(axis, list) or not axis or not all(is_number(value) for value in axis):
            raise refuse(f"garbled, {where} '{key}' is not a list of numbers")
        if not all(math.isfinite(value) and value > 0 for value in axis):
            raise refuse(f"garbled, {where} '{key}' holds a value that is not positive")
        if not all(low < high for low, high in zip(axis, axis[1:])):
            raise refuse(f"garbled, {where} '{key}' is not strictly increasing")
    brackets = table["brackets"]
    rows, columns = len(table["clock_slews"]), len(table["data_slews"])
    if (not isinstance(brackets, list) or len(brackets) != rows
            or not all(isinstance(line, list) and len(line) == columns for line in brackets)):
        raise refuse(f"garbled, {where} 'brackets' is not {rows} rows of {columns} entries")
    for line in brackets:
        for entry in line:
            if (not isinstance(entry, list) or len(entry) != 2 or not all(is_number(value) for value in entry)
                    or not all(math.isfinite(value) for value in entry) or not entry[0] < entry[1]):
                raise refuse(f"garbled, {where} 'brackets' holds {entry!r}, not a failing value below a passing one")
