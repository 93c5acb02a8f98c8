# ----------------------------------------------------------------------------
# test_report.py
# The run's report against its libraries and the pending list
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from dovet import config
from dovet.characterise.arcs import timing_arc_name
from dovet.characterise.constraints import pending_key
from dovet.characterise.flipflop import CHECKS, read_flop
from dovet.kits import get_kit
from dovet.liberty_reader import parse_liberty
from dovet.pending import read_rows
from dovet.sweep.run import POINT_NAME, arc_key, point_arc_key
from written import written

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "report.json"
PENDING = ROOT / "signoff" / "pending"


def read_report() -> dict:
    return json.loads(written(REPORT).read_text())


def pending_rows() -> dict:
    return read_rows(PENDING.read_text())


def test_every_left_out_arc_is_pending():
    report = read_report()
    rows = pending_rows()
    missing = [arc_key(cell["cell"], item["arc"]) for cell in report["cells"] for item in cell["missed"]
               if arc_key(cell["cell"], item["arc"]) not in rows]
    assert not missing, f"arcs left out of the libraries but not on signoff/pending: {missing}"


def constraint_keys(report: dict) -> list[str]:
    return [pending_key(cell["cell"], item["point"], item["check"], item["edge"]) for cell in report["cells"]
            for item in cell.get("constraints_missed", [])]


def point_keys(report: dict) -> list[str]:
    return [point_arc_key(cell["cell"], item["arc"], item["point"]) for cell in report["cells"]
            for item in cell["missed_at_points"]]


def test_every_arc_left_out_at_one_point_is_pending():
    rows = pending_rows()
    missing = [key for key in point_keys(read_report()) if key not in rows]
    assert not missing, f"arcs left out of one point's library but not on signoff/pending: {missing}"


def test_every_left_out_constraint_table_is_pending():
    rows = pending_rows()
    missing = [key for key in constraint_keys(read_report()) if key not in rows]
    assert not missing, f"setup and hold tables left out of the libraries but not on signoff/pending: {missing}"


def test_no_pending_arc_row_without_a_miss():
    report = read_report()
    missed = {arc_key(cell["cell"], item["arc"]) for cell in report["cells"] for item in cell["missed"]}
    missed |= set(constraint_keys(report)) | set(point_keys(report))
    # a row of a point that this run does not write (a committed sample) is judged by test_cell_centres.py
    written_points = set(report["points"])
    stale = [key for key in pending_rows() if key.startswith("arc:") and key not in missed
             and not (POINT_NAME.match(key.split(":")[-1]) and key.split(":")[-1] not in written_points)]
    assert not stale, f"signoff/pending lists arcs that this run wrote: {stale}"


def test_every_written_arc_is_in_the_report():
    report = read_report()
    assert report["cells"], "the report names no cell"
    for cell in report["cells"]:
        assert cell["arcs"], f"{cell['cell']} has no arc"
        assert len(report["libraries"]) == len(report["points"])


def library_arcs(path: Path) -> tuple[dict, dict]:
    """Cell name: {arc name: timing_sense} of one written library, and cell name: sorted (timing type, pin,
    related pin) of its setup and hold groups, which carry no timing_sense and are no arcs of the report."""
    library = parse_liberty(path.read_text(), str(path))
    arcs, constraints = {}, {}
    for cell in library.find("cell"):
        found = arcs.setdefault(cell.name, {})
        checks = constraints.setdefault(cell.name, [])
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                attributes = {key: value.strip('"') for key, value in timing.attributes.items()}
                if attributes.get("timing_type") in CHECKS:
                    checks.append((attributes["timing_type"], pin.name, attributes["related_pin"]))
                    continue
                name = timing_arc_name(attributes["related_pin"], pin.name, attributes.get("timing_sense", ""),
                                       attributes.get("when", ""), attributes.get("timing_type", "combinational"))
                assert name not in found, f"{path}: {cell.name} has two timing groups for {name}"
                found[name] = attributes["timing_sense"]
        checks.sort()
    return arcs, constraints


def test_every_library_holds_the_report_arcs_less_those_left_out():
    report = read_report()
    expected = {}
    here = {}
    for cell in report["cells"]:
        left_out = {item["arc"] for item in cell["missed"]}
        expected[cell["cell"]] = {arc["arc"]: arc["sense"] for arc in cell["arcs"] if arc["arc"] not in left_out}
        for item in cell["missed_at_points"]:
            here.setdefault(item["point"], set()).add((cell["cell"], item["arc"]))
    assert sorted(report["libraries"]) == sorted(report["points"])
    kit = get_kit(config.load().kit)
    cells = {cell["cell"]: cell for cell in report["cells"]}
    for point, path in report["libraries"].items():
        # a setup or hold group is written while either of its tables is
        checks = {}
        for name in expected:
            flop = read_flop(kit, kit.cell(name))
            left_out = [(item["check"], item["edge"]) for item in cells[name].get("constraints_missed", [])
                        if item["point"] == point]
            checks[name] = sorted((check, flop.data, flop.clock) for check in CHECKS
                                  if any((check, edge) not in left_out for edge in ("rise", "fall"))) if flop else []
        path = written(ROOT / path)
        arcs, constraints = library_arcs(path)
        kept = {cell: {arc: sense for arc, sense in found.items() if (cell, arc) not in here.get(point, set())}
                for cell, found in expected.items()}
        assert arcs == kept, f"{point}: {path} differs from the report"
        assert constraints == checks, f"{point}: {path} has other setup and hold groups than its flip-flops'"
