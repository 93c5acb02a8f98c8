# ----------------------------------------------------------------------------
# mapping.py
# Yosys mapping of a design onto a written library
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from dovet.errors import MappingError
from dovet.liberty_reader import LibertyError, parse_liberty

SCRIPT  = Path(__file__).parent / "tcl" / "map.tcl"
TIMEOUT = 300
LOG     = "yosys.log"
NETLIST = "netlist.v"

_KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "reg", "tri",
    "supply0", "supply1", "wand", "wor", "integer", "real", "time", "event",
    "genvar", "parameter", "localparam", "defparam", "assign", "always",
    "initial", "generate", "endgenerate", "function", "task", "specify",
}

_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"

_INSTANCE = re.compile(rf"""
    \A \s*
    (?P<type> {_IDENTIFIER} ) \s*
    (?: \# \s* \( (?: [^()] | \( [^()]* \) )* \) \s* )?
    (?P<name> {_IDENTIFIER} ) \s*
    (?: \[ [^\]]* \] \s* )?
    \(
""", re.VERBOSE | re.DOTALL)

_COMMENT   = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
_ATTRIBUTE = re.compile(r"\(\*(?!\)).*?\*\)", re.DOTALL)
_END       = re.compile(r"(?<![\w$\\])endmodule\b")


@dataclass
class Mapping:
    cells:   dict[str, int]
    netlist: Path
    log:     Path


# ----------------------------------------------------------------------------
# Library and netlist contents
# ----------------------------------------------------------------------------

def library_cells(liberty: Path) -> set[str]:
    """Names of the cells a Liberty file defines."""
    try:
        text = liberty.read_text()
    except OSError as error:
        raise MappingError(f"library {liberty}: cannot be read: {error}") from None

    try:
        library = parse_liberty(text, str(liberty))
    except LibertyError as error:
        raise MappingError(f"library {liberty}: {error}") from None
    return {cell.name for cell in library.find("cell")}


def netlist_cells(netlist: Path) -> dict[str, int]:
    """Instance count per cell type in a structural Verilog netlist."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MappingError(f"netlist {netlist}: cannot be read: {error}") from None

    text = _COMMENT.sub(" ", text)
    text = _ATTRIBUTE.sub(" ", text)
    text = _END.sub(";", text)

    counts: Counter[str] = Counter()
    for statement in text.split(";"):
        found = _INSTANCE.match(statement)
        if found is None or found.group("type") in _KEYWORDS:
            continue
        counts[found.group("type").removeprefix("\\")] += 1
    return dict(sorted(counts.items()))


def check_netlist(netlist: Path, liberty: Path) -> dict[str, int]:
    """Cell counts of a mapped netlist whose every cell the library defines."""
    if not netlist.is_file():
        raise MappingError(f"library {liberty}: yosys wrote no netlist {netlist}")

    cells = netlist_cells(netlist)
    known = library_cells(liberty)
    where = f"library {liberty}, netlist {netlist}"

    internal = sorted(name for name in cells if name.startswith("$"))
    if internal:
        raise MappingError(f"{where}: unmapped internal cells {', '.join(internal)}")

    foreign = sorted(name for name in cells if name not in known)
    if foreign:
        raise MappingError(f"{where}: cells missing from the library: {', '.join(foreign)}")

    if not cells:
        raise MappingError(f"{where}: the netlist holds no cell")
    return cells


# ----------------------------------------------------------------------------
# Yosys run
# ----------------------------------------------------------------------------

def _tail(text: str, lines: int = 12) -> str:
    return "\n".join(text.strip().splitlines()[-lines:])


def map_design(verilog: Path, top: str, liberty: Path, folder: Path) -> Mapping:
    """Synthesise a design flat onto a Liberty library and check the netlist."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"library {liberty}: yosys is not on PATH, so the "
                           f"library cannot be mapped")

    folder.mkdir(parents=True, exist_ok=True)
    log     = folder / LOG
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)

    # child environment
    environment = dict(os.environ)
    environment.update({
        "DOVET_VERILOG": str(Path(verilog).resolve()),
        "DOVET_TOP":     top,
        "DOVET_LIBERTY": str(Path(liberty).resolve()),
        "DOVET_NETLIST": str(netlist.resolve()),
    })
    # Pin TMPDIR and TERM for the child: abc can hang when TERM is unset or
    # dumb, or when TMPDIR is a long path.
    environment["TMPDIR"] = "/tmp"
    environment["TERM"]   = "xterm"

    # run
    command = [yosys, "-q", "-l", str(log.resolve()), "-c", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"library {liberty}: yosys took longer than "
                           f"{TIMEOUT} s mapping {verilog}; log in {log}") from None
    except OSError as error:
        raise MappingError(f"library {liberty}: yosys cannot be started: {error}") from None

    if result.returncode != 0:
        output = _tail(result.stdout + result.stderr) or "(no output)"
        raise MappingError(f"library {liberty}: yosys exited with status "
                           f"{result.returncode} mapping {verilog}; log in {log}\n{output}")

    cells = check_netlist(netlist, Path(liberty))
    return Mapping(cells=cells, netlist=netlist, log=log)
