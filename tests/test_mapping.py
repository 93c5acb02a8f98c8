# ----------------------------------------------------------------------------
# test_mapping.py
# Yosys mapping onto hand-written and written libraries
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from dovet import mapping
from dovet.errors import DovetError, MappingError
from dovet.mapping import Mapping, check_netlist, library_cells, map_design, netlist_cells

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
LIBRARY = CASES / "liberty"
NETLIST = CASES / "netlist"
DESIGN  = CASES / "adder_compare.v"
TOP     = "adder_compare"

COMPLETE   = LIBRARY / "map_complete.lib"
INCOMPLETE = LIBRARY / "map_incomplete.lib"
GARBLED    = LIBRARY / "map_garbled.lib"


@pytest.fixture
def yosys():
    # A failure test would pass for the wrong reason without yosys, so
    # every test that runs it asks for the tool first.
    path = shutil.which("yosys")
    assert path is not None, "yosys is not on PATH; the mapping tests need it"
    return path


# ----------------------------------------------------------------------------
# Hand-written libraries
# ----------------------------------------------------------------------------

def test_error_is_a_dovet_error():
    assert issubclass(MappingError, DovetError)


def test_library_cells_of_complete_library():
    assert library_cells(COMPLETE) == {"map_inv", "map_buf", "map_nand2"}


def test_complete_library_maps(yosys, tmp_path):
    result = map_design(DESIGN, TOP, COMPLETE, tmp_path)

    assert isinstance(result, Mapping)
    assert result.netlist.is_file()
    assert result.log == tmp_path / "yosys.log"
    assert result.log.is_file()
    assert result.cells
    assert set(result.cells) <= library_cells(COMPLETE)
    assert all(count > 0 for count in result.cells.values())
    assert "map_nand2" in result.cells


def test_library_without_nand_fails(yosys, tmp_path):
    with pytest.raises(MappingError, match=r"map_incomplete\.lib"):
        map_design(DESIGN, TOP, INCOMPLETE, tmp_path)


def test_garbled_library_fails(yosys, tmp_path):
    with pytest.raises(MappingError, match=r"map_garbled\.lib: yosys exited"):
        map_design(DESIGN, TOP, GARBLED, tmp_path)


def test_garbled_library_is_refused_by_the_reader():
    with pytest.raises(MappingError, match=r"map_garbled\.lib"):
        library_cells(GARBLED)


def test_unknown_top_fails(yosys, tmp_path):
    with pytest.raises(MappingError, match="yosys exited"):
        map_design(DESIGN, "no_such_top", COMPLETE, tmp_path)


# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

def test_netlist_cells_are_counted():
    assert netlist_cells(NETLIST / "map_good.v") == {"map_inv": 1, "map_nand2": 1}


def test_netlist_of_library_cells_passes():
    assert check_netlist(NETLIST / "map_good.v", COMPLETE) == {"map_inv": 1, "map_nand2": 1}


def test_netlist_with_foreign_cell_fails():
    with pytest.raises(MappingError, match=r"map_complete\.lib.*missing from the library: map_nor2"):
        check_netlist(NETLIST / "map_foreign.v", COMPLETE)


def test_netlist_with_internal_cell_fails():
    with pytest.raises(MappingError, match=r"internal cells \$_AND_"):
        check_netlist(NETLIST / "map_internal.v", COMPLETE)


def test_netlist_without_cells_fails():
    with pytest.raises(MappingError, match="no cell"):
        check_netlist(NETLIST / "map_empty.v", COMPLETE)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="no netlist"):
        check_netlist(tmp_path / "absent.v", COMPLETE)


# ----------------------------------------------------------------------------
# Missing yosys
# ----------------------------------------------------------------------------

def test_yosys_absent_from_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(DESIGN, TOP, COMPLETE, tmp_path / "run")


def test_yosys_not_found_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mapping.shutil, "which", lambda name, *args, **kwargs: None)
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(DESIGN, TOP, COMPLETE, tmp_path)


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

def test_written_libraries_map_adder_compare(yosys, tmp_path):
    libraries = sorted(ROOT.glob("build/lib/*/*.lib"))
    if not libraries:
        pytest.fail(f"no library matches {ROOT}/build/lib/*/*.lib; the libraries are written by "
                    "`dovet run`, which the README's test command runs before pytest", pytrace=False)

    failures = []
    for library in libraries:
        folder = tmp_path / library.parent.name
        try:
            result = map_design(DESIGN, TOP, library, folder)
        except MappingError as error:
            failures.append(str(error))
            continue

        foreign = sorted(set(result.cells) - library_cells(library))
        if foreign:
            failures.append(f"library {library}: cells missing from the library: "
                            f"{', '.join(foreign)}")

    assert not failures, "\n".join(failures)
