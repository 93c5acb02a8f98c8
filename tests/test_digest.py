# ----------------------------------------------------------------------------
# test_digest.py
# Package code in the index digest and the cache key
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

import dovet
import dovet.characterise.three_state  # noqa: F401  (the missing-module case needs it imported)
from dovet import config
from dovet.characterise.cache import code_files, environment_digest
from dovet.characterise.index_file import digest_parts
from dovet.characterise.points import Point
from dovet.characterise.session import library_path
from dovet.errors import DigestError, KitError
from dovet.kits import get_kit

PACKAGE = Path(dovet.__file__).parent
VERSION = "ngspice-45.2"
POINTS  = [Point("tt", 25.0, 1.8)]

# one line of each worker-side module, a kit module and a template, and its edit
CHANGES = [
    ("characterise/three_state.py", "DISABLE_MOVE     = 0.10", "DISABLE_MOVE     = 0.20"),
    ("characterise/arcs.py",        'CLOCK_EDGE = "rising_edge"', 'CLOCK_EDGE = "falling_edge"'),
    ("characterise/logic.py",       'NON_UNATE = "non_unate"', 'NON_UNATE = "binate"'),
    ("characterise/worker.py",      "SETTLE_TOLERANCE = 0.10", "SETTLE_TOLERANCE = 0.20"),
    ("characterise/measure.py",     "len(time) < 2:", "len(time) < 3:"),
    ("characterise/runs.py",        "COVER_RELATIVE    = 0.01", "COVER_RELATIVE    = 0.02"),
    ("characterise/sequential.py",  "LEAKAGE_HOLD     = 20e-6", "LEAKAGE_HOLD     = 30e-6"),
    ("characterise/flipflop.py",    "lead=window if lead is None", "lead=2 * window if lead is None"),
    ("characterise/constraints.py", "SETTLE_SHARE  = 0.25", "SETTLE_SHARE  = 0.50"),
    ("kits/sky130.py",              '".option scale=1e-6"', '".option scale=1e-7"'),
    ("characterise/decks/cell.sp",  "\n", "\n* edited\n"),
]


def kit_of(header, init=(), osdi=()):
    return types.SimpleNamespace(name="fake_kit", header=header, input_files=lambda: [],
                                 read_as_library=lambda path: False, init_files=lambda: list(init),
                                 osdi_modules=lambda: list(osdi))


@pytest.fixture(scope="module")
def kit():
    return kit_of(get_kit("sky130_fd_sc_hd").header)


@pytest.fixture(scope="module")
def bench():
    return config.load()


def copied(folder: Path) -> Path:
    target = folder / "dovet"
    shutil.copytree(PACKAGE, target, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def edited(package: Path, relative: str, old: str, new: str) -> Path:
    path = package / relative
    text = path.read_text()
    assert text.count(old) >= 1, f"{relative} no longer holds {old!r}"
    path.write_text(text.replace(old, new, 1))
    return package


def digests(kit, bench, package=None) -> tuple[str, str]:
    """The index code part and the cache environment of a package folder."""
    return (digest_parts(kit, bench, POINTS, VERSION, package)["code"],
            environment_digest(kit, library_path(), package))


# ----------------------------------------------------------------------------
# Edited copies of the package
# ----------------------------------------------------------------------------

def test_unchanged_copy_keeps_both(tmp_path, kit, bench):
    assert digests(kit, bench, copied(tmp_path)) == digests(kit, bench)
    assert digest_parts(kit, bench, POINTS, VERSION, copied(tmp_path / "other")) == digest_parts(
        kit, bench, POINTS, VERSION)


@pytest.mark.parametrize("relative, old, new", CHANGES, ids=[change[0] for change in CHANGES])
def test_changed_line_moves_both(tmp_path, kit, bench, relative, old, new):
    code, environment = digests(kit, bench, edited(copied(tmp_path), relative, old, new))
    original_code, original_environment = digests(kit, bench)
    assert code != original_code
    assert environment != original_environment


def test_new_module_moves_both(tmp_path, kit, bench):
    package = copied(tmp_path)
    (package / "kits" / "extra.py").write_text("LIMIT = 1\n")
    code, environment = digests(kit, bench, package)
    assert code != digests(kit, bench)[0] and environment != digests(kit, bench)[1]


def test_listing_is_sorted_and_complete(kit):
    files = code_files(kit)
    assert list(files) == ["modules", "kits", "templates", "init", "osdi"]
    assert [path.name for path in files["modules"]] == sorted(path.name for path in
                                                             (PACKAGE / "characterise").glob("*.py"))
    assert {"three_state.py", "arcs.py", "logic.py", "cache.py"} <= {path.name for path in files["modules"]}
    assert [path.name for path in files["kits"]] == ["__init__.py", "base.py", "sky130.py"]
    assert [path.name for path in files["templates"]] == ["cell.sp", "sequential.sp"]
    assert files["init"] == [] and files["osdi"] == []


CODE = """
import json, types, dovet
from dovet.characterise.cache import environment_digest
from dovet.characterise.index_file import digest_parts
from dovet.characterise.points import Point
from dovet.characterise.session import library_path
from dovet.kits import get_kit
from dovet import config
kit = types.SimpleNamespace(header=get_kit("sky130_fd_sc_hd").header, input_files=lambda: [],
                            read_as_library=lambda path: False, init_files=lambda: [], osdi_modules=lambda: [])
parts = digest_parts(kit, config.load(), [Point("tt", 25.0, 1.8)], "ngspice-45.2")
print(json.dumps([dovet.__file__, parts["code"], environment_digest(kit, library_path())]))
"""


def digests_in_child(folder: Path) -> tuple[str, str]:
    """Both digests computed by a process that imports the package under folder."""
    environment = dict(os.environ, PYTHONPATH=str(folder))
    finished = subprocess.run([sys.executable, "-c", CODE], capture_output=True, text=True, env=environment,
                              cwd=folder, timeout=300)
    assert finished.returncode == 0, finished.stderr
    imported, code, cache = json.loads(finished.stdout.splitlines()[-1])
    assert Path(imported).parent == folder / "dovet"
    return code, cache


def test_imported_copy_is_the_one_hashed(tmp_path, kit, bench):
    # no package argument: the child hashes the dovet it imported
    same = tmp_path / "same"
    changed = tmp_path / "changed"
    copied(same)
    edited(copied(changed), "characterise/three_state.py", "DISABLE_MOVE     = 0.10", "DISABLE_MOVE     = 0.20")
    original = digests(kit, bench)
    assert digests_in_child(same) == original
    moved = digests_in_child(changed)
    assert moved[0] != original[0] and moved[1] != original[1]


# ----------------------------------------------------------------------------
# Kit init files and modules
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", ["init", "osdi"])
def test_kit_file_moves_both(tmp_path, kit, bench, group):
    path = tmp_path / ("spiceinit" if group == "init" else "model.osdi")
    path.write_bytes(b"one")
    with_file = kit_of(kit.header, **{group: [path]})
    before = digests(with_file, bench)
    assert before != digests(kit, bench)
    path.write_bytes(b"two")
    after = digests(with_file, bench)
    assert after[0] != before[0] and after[1] != before[1]


@pytest.mark.parametrize("group", ["init", "osdi"])
def test_missing_kit_file_fails(tmp_path, kit, bench, group):
    absent = kit_of(kit.header, **{group: [tmp_path / "absent"]})
    with pytest.raises(KitError, match=rf"{group} file .*absent cannot be read"):
        digest_parts(absent, bench, POINTS, VERSION)
    with pytest.raises(KitError, match=rf"{group} file .*absent cannot be read"):
        environment_digest(absent, library_path())


# ----------------------------------------------------------------------------
# Missing files fail
# ----------------------------------------------------------------------------

def removed(package: Path, relative: str) -> Path:
    path = package / relative
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    return package


@pytest.mark.parametrize("relative, message", [
    ("characterise/decks/sequential.sp", r"decks has no sequential.sp"),
    ("characterise/three_state.py",      r"characterise has no three_state.py"),
    ("kits/sky130.py",                   r"kits has no sky130.py"),
    ("kits",                             r"folder .*kits is missing"),
    ("characterise/decks",               r"folder .*decks is missing"),
])
def test_missing_file_fails(tmp_path, kit, bench, relative, message):
    package = removed(copied(tmp_path), relative)
    with pytest.raises(DigestError, match=message):
        digest_parts(kit, bench, POINTS, VERSION, package)
    with pytest.raises(DigestError, match=message):
        environment_digest(kit, library_path(), package)


def test_broken_link_fails(tmp_path, kit, bench):
    package = copied(tmp_path)
    (package / "characterise" / "measure.py").unlink()
    (package / "characterise" / "measure.py").symlink_to(tmp_path / "absent.py")
    with pytest.raises(DigestError, match=r"modules file .*measure.py cannot be read"):
        digest_parts(kit, bench, POINTS, VERSION, package)
    with pytest.raises(DigestError, match=r"modules file .*measure.py cannot be read"):
        environment_digest(kit, library_path(), package)
