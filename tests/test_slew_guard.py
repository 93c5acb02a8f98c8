# ----------------------------------------------------------------------------
# test_slew_guard.py
# OpenSTA max slew check on a written library
# ----------------------------------------------------------------------------

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from dovet.characterise.interpolate import bilinear
from dovet.liberty_reader import Group, parse_liberty, table_values
from written import written

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
SCRIPT  = CASES / "slew_guard.tcl"
POINT   = "tt_n40C_1v20"
LIBRARY = ROOT / "build" / "lib" / POINT / f"dovet_sky130_{POINT}.lib"

# net loads and input slew
INPUT_SLEW   = 0.1      # ns, every input port
OVER_FACTOR  = 1.5      # times max_capacitance of u_over/Y
INSIDE_LOAD  = 0.005    # pF on y_inside
CROSS_MARGIN = 0.02     # relative load step either side of the crossing

# instances of slew_guard.v
OVER   = ("u_over",   "sky130_fd_sc_hd__nand2_1", "A", "Y")
SINK   = ("u_sink",   "sky130_fd_sc_hd__inv_1",   "A", "Y")
INSIDE = ("u_inside", "sky130_fd_sc_hd__buf_1",   "A", "X")
UNDER  = ("u_under",  "sky130_fd_sc_hd__inv_1",   "A", "Y")
PAST   = ("u_past",   "sky130_fd_sc_hd__inv_1",   "A", "Y")

TIMEOUT = 120


class GuardError(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Library tables
# ----------------------------------------------------------------------------

def output_pins(library: Group):
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes.get("direction") == "output":
                yield cell, pin


def arc_tables(library: Group, cell_name: str, related: str, output: str):
    """Rise and fall transition tables of one arc as (slew, load, values)."""
    pin  = library.get("cell", cell_name).get("pin", output)
    arcs = [timing for timing in pin.find("timing")
            if timing.attributes.get("related_pin") == related]
    assert len(arcs) == 1, f"{cell_name} {related}->{output}: {len(arcs)} timing groups"

    tables = []
    for kind in ("rise_transition", "fall_transition"):
        (group,) = arcs[0].find(kind)
        template = library.get("lu_table_template", group.name)
        assert template.attributes["variable_1"] == "input_net_transition"
        assert template.attributes["variable_2"] == "total_output_net_capacitance"
        tables.append(table_values(group, template))
    return tables


def slew_at(tables, slew: float, load: float) -> float:
    # the larger of rise and fall, as OpenSTA's slew check takes
    for slews, loads, _ in tables:
        assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]
    return max(bilinear(slews, loads, values, slew, load) for slews, loads, values in tables)


def crossing_load(tables, slew: float, limit: float) -> float:
    """Smallest load at which the interpolated output slew reaches limit."""
    crossings = []
    for slews, loads, values in tables:
        row = [bilinear(slews, loads, values, slew, load) for load in loads]
        for j in range(1, len(loads)):
            if row[j - 1] < limit <= row[j]:
                share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                crossings.append(loads[j - 1] + share * (loads[j] - loads[j - 1]))
                break
    assert crossings, f"output slew never reaches {limit} ns inside the load axis"
    return min(crossings)


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

SECTION_SLEW = "== max slew"
SECTION_PATH = "== path through n_over"
SECTION_END  = "== end"

_SLEW_ROW  = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((VIOLATED|MET)\)$")
_SLEW_HEAD = re.compile(r"^Pin\s+Limit\s+Slew\s+Slack$")
_PATH_ROW  = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)"
                        r" [\^v] (\S+) \(")


@dataclass
class Violation:
    limit: float
    slew:  float
    slack: float


def check_run(returncode: int, stdout: str, stderr: str) -> dict[str, list[str]]:
    """Sections of a finished sta run; any sign of a failed run raises."""
    text = stdout + stderr
    if returncode != 0:
        raise GuardError(f"sta exited with {returncode}:\n{text}")
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise GuardError("sta printed errors:\n" + "\n".join(errors))

    sections: dict[str, list[str]] = {}
    current = None
    for line in stdout.splitlines():
        if line.startswith("== "):
            current = line
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    for marker in (SECTION_SLEW, SECTION_PATH, SECTION_END):
        if marker not in sections:
            raise GuardError(f"sta output has no '{marker}' section:\n{stdout}")
    return sections


def read_violations(lines: list[str]) -> dict[str, Violation]:
    """Rows of report_check_types -max_slew -violators by pin."""
    rows: dict[str, Violation] = {}
    seen_title = False
    for line in lines:
        stripped = line.strip()
        if not stripped or _SLEW_HEAD.match(stripped) or set(stripped) == {"-"}:
            continue
        if stripped == "max slew":
            seen_title = True
            continue
        found = _SLEW_ROW.match(stripped)
        if found is None:
            raise GuardError(f"max slew report line not understood: {line!r}")
        pin, limit, slew, slack, _ = found.groups()
        rows[pin] = Violation(float(limit), float(slew), float(slack))

    # No violator at all leaves the section empty, which must not read as a pass.
    if not seen_title or not rows:
        raise GuardError("max slew report holds no violator:\n" + "\n".join(lines))
    return rows


def path_slews(lines: list[str]) -> dict[str, float]:
    """Slew column of report_checks -fields {slew cap} by pin."""
    slews = {}
    for line in lines:
        found = _PATH_ROW.match(line)
        if found is not None:
            slews[found.group(5)] = float(found.group(2))
    return slews


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

# Cached functions stand in for module fixtures so that a missing library
# fails each calling test instead of erroring at setup. A raised failure is
# not cached, and every later call tries again.

@functools.cache
def sta_path() -> str:
    path = shutil.which("sta")
    assert path is not None, "sta (OpenSTA) is not on PATH; the slew guard tests need it"
    return path


@functools.cache
def written_library() -> Group:
    return parse_liberty(written(LIBRARY).read_text(), str(LIBRARY))


@functools.cache
def max_transition() -> float:
    library = written_library()
    assert "default_max_transition" in library.attributes, f"{LIBRARY}: no default_max_transition"
    return float(library.attributes["default_max_transition"])


@functools.cache
def net_loads() -> dict[str, float]:
    library, limit = written_library(), max_transition()
    over_pin = library.get("cell", OVER[1]).get("pin", OVER[3])

    # crossing from inv_1 transition tables
    crossing = crossing_load(arc_tables(library, *PAST[1:]), INPUT_SLEW, limit)
    return {
        "OVER":   OVER_FACTOR * float(over_pin.attributes["max_capacitance"]),
        "INSIDE": INSIDE_LOAD,
        "UNDER":  crossing * (1.0 - CROSS_MARGIN),
        "PAST":   crossing * (1.0 + CROSS_MARGIN),
    }


def run_sta(sta: str, library_path: Path, loads: dict[str, float]) -> subprocess.CompletedProcess:
    environment = dict(os.environ, SLEW_GUARD_LIBRARY=str(library_path),
                       SLEW_GUARD_INPUT_SLEW=f"{INPUT_SLEW:.9g}")
    for name, load in loads.items():
        environment[f"SLEW_GUARD_LOAD_{name}"] = f"{load:.9g}"
    try:
        return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"sta did not finish {SCRIPT.name} within {TIMEOUT} s")


@functools.cache
def guard_report() -> tuple[subprocess.CompletedProcess, dict[str, list[str]]]:
    result = run_sta(sta_path(), LIBRARY, net_loads())
    return result, check_run(result.returncode, result.stdout, result.stderr)


@functools.cache
def guard_violations() -> dict[str, Violation]:
    return read_violations(guard_report()[1][SECTION_SLEW])


# ----------------------------------------------------------------------------
# Library limits
# ----------------------------------------------------------------------------

def test_library_holds_default_max_transition():
    limit = max_transition()
    assert limit > 0.0


def test_every_output_pin_has_max_capacitance():
    library = written_library()
    pins = list(output_pins(library))
    assert pins, f"{LIBRARY}: no output pin"
    for cell, pin in pins:
        assert "max_capacitance" in pin.attributes, f"{cell.name}/{pin.name}: no max_capacitance"
        assert float(pin.attributes["max_capacitance"]) > 0.0, f"{cell.name}/{pin.name}"


def test_slew_axes_end_past_the_limit():
    library, limit = written_library(), max_transition()
    templates = [template for template in library.find("lu_table_template")
                 if template.attributes.get("variable_1") == "input_net_transition"]
    assert templates, f"{LIBRARY}: no delay template"
    for template in templates:
        (slews,) = template.complex_values("index_1")
        last = float(slews[0].split(",")[-1])
        assert last == pytest.approx(1.1 * limit, rel=1e-6, abs=0), template.name


# ----------------------------------------------------------------------------
# Violation report
# ----------------------------------------------------------------------------

def test_overloaded_net_is_a_violation():
    library, limit    = written_library(), max_transition()
    loads, violations = net_loads(), guard_violations()
    over_pin = library.get("cell", OVER[1]).get("pin", OVER[3])
    assert loads["OVER"] > float(over_pin.attributes["max_capacitance"])

    name = f"{OVER[0]}/{OVER[3]}"
    assert name in violations, f"{name} missing from the max slew report: {sorted(violations)}"
    assert violations[name].limit == pytest.approx(limit, rel=1e-6, abs=0)
    assert violations[name].slew > limit
    assert violations[name].slack < 0.0


def test_net_inside_the_limit_is_not_reported():
    library, limit    = written_library(), max_transition()
    loads, violations = net_loads(), guard_violations()
    tables = arc_tables(library, *INSIDE[1:])
    assert slew_at(tables, INPUT_SLEW, loads["INSIDE"]) < 0.5 * limit
    assert f"{INSIDE[0]}/{INSIDE[3]}" not in violations


# The crossing load is interpolated from the library's own inv_1
# rise_transition and fall_transition tables at the input slew.
def test_load_just_under_the_crossing_is_not_reported():
    library, limit    = written_library(), max_transition()
    loads, violations = net_loads(), guard_violations()
    tables = arc_tables(library, *UNDER[1:])
    slew   = slew_at(tables, INPUT_SLEW, loads["UNDER"])
    assert 0.9 * limit < slew < limit
    assert f"{UNDER[0]}/{UNDER[3]}" not in violations


def test_load_just_past_the_crossing_is_reported():
    library, limit    = written_library(), max_transition()
    loads, violations = net_loads(), guard_violations()
    tables = arc_tables(library, *PAST[1:])
    slew   = slew_at(tables, INPUT_SLEW, loads["PAST"])
    assert limit < slew < 1.1 * limit

    name = f"{PAST[0]}/{PAST[3]}"
    assert name in violations, f"{name} missing from the max slew report: {sorted(violations)}"
    assert violations[name].slew == pytest.approx(slew, rel=1e-3, abs=0)
    assert violations[name].slack == pytest.approx(limit - slew, abs=2e-4)


# ----------------------------------------------------------------------------
# Path report
# ----------------------------------------------------------------------------

def test_path_report_extrapolates_without_warning():
    # The slew into u_sink lies past its table, yet report_checks gives a
    # delay and no message, so only the violation report flags the path.
    library, report = written_library(), guard_report()
    result, sections = report
    slews  = path_slews(sections[SECTION_PATH])
    driver = f"{OVER[0]}/{OVER[3]}"
    assert driver in slews, f"{driver} missing from the path report"

    axis_end = max(table[0][-1] for table in arc_tables(library, *SINK[1:]))
    assert slews[driver] > axis_end
    assert f"{SINK[0]}/{SINK[3]}" in slews
    assert "Warning" not in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_missing_library_fails_the_run(tmp_path):
    sta, loads = sta_path(), net_loads()
    result = run_sta(sta, tmp_path / "absent.lib", loads)
    with pytest.raises(GuardError, match="exited with"):
        check_run(result.returncode, result.stdout, result.stderr)


def test_missing_load_fails_the_run():
    sta, loads = sta_path(), net_loads()
    partial = {name: load for name, load in loads.items() if name != "PAST"}
    result  = run_sta(sta, LIBRARY, partial)
    with pytest.raises(GuardError, match="SLEW_GUARD_LOAD_PAST"):
        check_run(result.returncode, result.stdout, result.stderr)


def test_library_without_limit_gives_no_violation(tmp_path):
    sta, loads = sta_path(), net_loads()
    # OpenSTA takes the output pin limit from default_max_transition, so
    # without it the same loads leave the report empty.
    stripped = tmp_path / LIBRARY.name
    stripped.write_text("".join(line for line in LIBRARY.read_text().splitlines(keepends=True)
                                if "default_max_transition" not in line))
    result   = run_sta(sta, stripped, loads)
    sections = check_run(result.returncode, result.stdout, result.stderr)
    with pytest.raises(GuardError, match="holds no violator"):
        read_violations(sections[SECTION_SLEW])


def test_error_line_fails_the_run():
    with pytest.raises(GuardError, match="printed errors"):
        check_run(0, f"Error: cannot read file x.lib.\n{SECTION_SLEW}\n{SECTION_PATH}\n{SECTION_END}\n", "")


def test_missing_section_fails_the_run():
    with pytest.raises(GuardError, match="no '== max slew' section"):
        check_run(0, f"{SECTION_PATH}\n{SECTION_END}\n", "")


def test_empty_slew_report_fails():
    with pytest.raises(GuardError, match="holds no violator"):
        read_violations(["", ""])


def test_garbled_slew_row_fails():
    with pytest.raises(GuardError, match="not understood"):
        read_violations(["max slew", "", "u_over/Y   1.5000   nan   -1.0 (VIOLATED)"])
