# ----------------------------------------------------------------------------
# test_index_file.py
# Committed index files, their digest and refusals
# ----------------------------------------------------------------------------

import copy
import dataclasses
import json
import re
import shutil
import subprocess
import types
from pathlib import Path

import pytest

from dovet import config
from dovet.errors import KitError
from dovet.characterise.index_file import (COMMAND, IndexFileError, build_path, content_digest, digest_parts,
                              index_digest, locate, ngspice_version, read, render, write)
from dovet.characterise.cache import file_digest
from dovet.kits import get_kit
from dovet.characterise.points import Point

VERSION = "ngspice-45.2"
LABEL = "configs/sky130.toml"
POINTS = [Point("tt", 25.0, 1.8), Point("ss", -40.0, 1.6)]

# ----------------------------------------------------------------------------
# Fake kit and index
# ----------------------------------------------------------------------------

FILES = {
    "models.lib":        '* models\n.include "sub/params.spice"\n.lib "corner.lib" tt\n',
    "sub/params.spice":  ".param width=1.0\n",
    "corner.lib":        ".lib tt\n.param corner=1\n.endl tt\n",
    "cells.spice":       ".subckt inv A Y VPWR VGND\n.ends\n",
}


@pytest.fixture(scope="module")
def header():
    return get_kit("sky130_fd_sc_hd").header


@pytest.fixture(scope="module")
def bench():
    return config.load()


def make_kit_folder(folder: Path) -> Path:
    for name, text in FILES.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder


def fake_kit(folder: Path, header):
    return types.SimpleNamespace(name="fake_kit", header=header,
                                 input_files=lambda: [folder / "models.lib", folder / "cells.spice"],
                                 read_as_library=lambda path: path == folder / "models.lib",
                                 osdi_modules=lambda: [], init_files=lambda: [])


@pytest.fixture
def kit(tmp_path, header):
    return fake_kit(make_kit_folder(tmp_path / "kit"), header)


def arc(**verdict) -> dict:
    return {"slews": [5e-12, 2e-11, 1e-10], "loads": [5e-16, 4e-15], "states": ["B1=0 B2=1", "B1=1 B2=0"],
            "carried": {"rise": ["B1=0 B2=1"], "fall": []},
            "covers": {point.name: {"rise": ["B1=0 B2=1"], "fall": ["B1=1 B2=0"]} for point in POINTS},
            "verdict": {"left_out": False, "worst": 0.83, "text": "", **verdict},
            "refinement": {"passes": 2, "added": {"slews": [1e-11]},
                           "judged": {point.name: 0.83 for point in POINTS}}}


def cells() -> dict:
    return {"sky130_fd_sc_hd__inv_1": {
        "index_points": [{"section": "tt", "temperature": 25.0, "vdd": 1.95},
                         {"section": "ss", "temperature": -40.0, "vdd": 1.6}],
        "max_capacitance": {"Y": 1.2e-13},
        "largest_slew": {"tt_025C_1v80": 1.1e-9, "ss_n40C_1v60": 2.4e-9},
        "arcs": {"A to Y": arc()}}}


def written(path: Path, parts: dict, content: dict | None = None) -> Path:
    write(path, render(LABEL, f"{COMMAND} {LABEL}", parts, VERSION, POINTS, cells() if content is None else content))
    return path


def refused(path: Path, parts: dict, match: str) -> str:
    with pytest.raises(IndexFileError, match=match) as caught:
        read(path, parts, LABEL)
    assert f"`{COMMAND} {LABEL}`" in str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_round_trip(tmp_path, kit, bench):
    parts = digest_parts(kit, bench, POINTS, VERSION)
    assert list(parts) == ["models", "header", "ngspice", "code", "settings", "points"]
    path = written(tmp_path / "index" / "sky130.json", parts)
    text = path.read_text()
    assert text.endswith("}\n")
    data = json.loads(text)
    assert data["digest"] == index_digest(parts)
    assert data["points"] == ["ss_n40C_1v60", "tt_025C_1v80"]
    assert "dovet index" in data["generated"]
    back = read(path, parts, LABEL)
    cell = back["sky130_fd_sc_hd__inv_1"]
    assert cell["index_points"] == [Point("tt", 25.0, 1.95), Point("ss", -40.0, 1.6)]
    assert cell["arcs"]["A to Y"] == arc()
    assert cell["max_capacitance"] == {"Y": 1.2e-13}


def test_render_takes_points(tmp_path, kit, bench):
    parts = digest_parts(kit, bench, POINTS, VERSION)
    content = cells()
    content["sky130_fd_sc_hd__inv_1"]["index_points"] = [Point("tt", 25.0, 1.95)]
    back = read(written(tmp_path / "index.json", parts, content), parts, LABEL)
    assert back["sky130_fd_sc_hd__inv_1"]["index_points"] == [Point("tt", 25.0, 1.95)]


def test_left_out_arc_reads_back(tmp_path, kit, bench):
    parts = digest_parts(kit, bench, POINTS, VERSION)
    content = cells()
    verdict = {"left_out": True, "worst": 2.5, "text": "2.5 times the arc bound after 4 passes"}
    content["sky130_fd_sc_hd__inv_1"]["arcs"]["B to Y"] = arc(**verdict)
    back = read(written(tmp_path / "index.json", parts, content), parts, LABEL)
    assert back["sky130_fd_sc_hd__inv_1"]["arcs"]["B to Y"]["verdict"] == verdict


# ----------------------------------------------------------------------------
# Digest parts
# ----------------------------------------------------------------------------

def test_changed_include_refused(tmp_path, kit, header, bench):
    parts = digest_parts(kit, bench, POINTS, VERSION)
    path = written(tmp_path / "index.json", parts)
    shutil.copytree(tmp_path / "kit", tmp_path / "copy" / "kit")
    params = tmp_path / "copy" / "kit" / "sub" / "params.spice"
    params.write_bytes(params.read_bytes().replace(b"1.0", b"1.1"))
    changed = digest_parts(fake_kit(tmp_path / "copy" / "kit", header), bench, POINTS, VERSION)
    message = refused(path, changed, "models differ")
    assert "header" not in message
    assert read(path, parts, LABEL)


def test_changed_setting_refused(tmp_path, kit, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    changed = dataclasses.replace(bench, index=dataclasses.replace(bench.index, passes=3))
    refused(path, digest_parts(kit, changed, POINTS, VERSION), "settings differ")


def test_changed_header_refused(tmp_path, kit, header, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    changed = dataclasses.replace(header, default_max_transition=header.default_max_transition * 2)
    refused(path, digest_parts(fake_kit(tmp_path / "kit", changed), bench, POINTS, VERSION), "header differ")


def test_header_source_ignored(kit, header, bench):
    moved = dataclasses.replace(header, source="/elsewhere/cells.lib", unit_text={})
    assert (digest_parts(fake_kit(Path(kit.input_files()[0]).parent, moved), bench, POINTS, VERSION)
            == digest_parts(kit, bench, POINTS, VERSION))


def test_moved_kit_accepted(tmp_path, kit, header, bench):
    parts = digest_parts(kit, bench, POINTS, VERSION)
    path = written(tmp_path / "index.json", parts)
    shutil.move(tmp_path / "kit", tmp_path / "elsewhere")
    moved = digest_parts(fake_kit(tmp_path / "elsewhere", header), bench, POINTS, VERSION)
    assert moved == parts
    assert read(path, moved, LABEL)


def test_changed_points_refused(tmp_path, kit, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    refused(path, digest_parts(kit, bench, POINTS[:1], VERSION), "points differ")


def test_point_order_ignored(kit, bench):
    assert digest_parts(kit, bench, POINTS[::-1], VERSION) == digest_parts(kit, bench, POINTS, VERSION)


def test_changed_version_refused(tmp_path, kit, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    refused(path, digest_parts(kit, bench, POINTS, "ngspice-44"), "ngspice differ")


def test_changed_option_refused(tmp_path, kit, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    changed = dataclasses.replace(bench, options=bench.options + ("option reltol=1e-4",))
    refused(path, digest_parts(kit, changed, POINTS, VERSION), "settings differ")


def test_several_parts_named(tmp_path, kit, bench):
    path = written(tmp_path / "index.json", digest_parts(kit, bench, POINTS, VERSION))
    changed = dataclasses.replace(bench, options=("option gmin=1e-15",))
    refused(path, digest_parts(kit, changed, POINTS, "ngspice-44"), "ngspice, settings differ")


# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

@pytest.fixture
def parts(kit, bench):
    return digest_parts(kit, bench, POINTS, VERSION)


def edited(path: Path, change) -> Path:
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def test_missing_file_refused(tmp_path, parts):
    refused(tmp_path / "none.json", parts, "missing")


def test_embedded_label(tmp_path, parts):
    with pytest.raises(IndexFileError, match=r"run `dovet index` to make it again"):
        read(tmp_path / "none.json", parts, "")


def test_not_json_refused(tmp_path, parts):
    path = tmp_path / "index.json"
    path.write_text("{ not json")
    refused(path, parts, "not valid JSON")


def test_missing_cells_refused(tmp_path, parts):
    path = edited(written(tmp_path / "index.json", parts), lambda data: data.pop("cells"))
    refused(path, parts, "garbled, no 'cells'")


def test_decreasing_slews_refused(tmp_path, parts):
    def change(data):
        data["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"]["slews"] = [1e-10, 2e-11, 3e-10]
    path = edited(written(tmp_path / "index.json", parts), change)
    refused(path, parts, "cell sky130_fd_sc_hd__inv_1 arc A to Y 'slews' is not strictly increasing")


def test_negative_load_refused(tmp_path, parts):
    def change(data):
        data["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"]["loads"] = [-1e-15, 4e-15]
    refused(edited(written(tmp_path / "index.json", parts), change), parts, "'loads' holds a value that is not positive")


@pytest.mark.parametrize("states", ["B1=0 B2=1", [1, 2], ["B1=0 B2=1", None], [], {"rise": ["B1=0 B2=1"]}],
                         ids=["text", "numbers", "null label", "empty", "object"])
def test_garbled_states_refused(tmp_path, parts, states):
    def change(data):
        data["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"]["states"] = states
    refused(edited(written(tmp_path / "index.json", parts), change), parts,
            "cell sky130_fd_sc_hd__inv_1 arc A to Y 'states' is not a list of state labels")


def test_missing_states_refused(tmp_path, parts):
    def change(data):
        del data["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"]["states"]
    refused(edited(written(tmp_path / "index.json", parts), change), parts, "arc A to Y has no 'states'")


def test_left_out_without_text_refused(tmp_path, parts):
    content = cells()
    content["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"] = arc(left_out=True, worst=2.0, text="")
    refused(written(tmp_path / "index.json", parts, content), parts, "left out without a text")


def test_three_index_points_refused(tmp_path, parts):
    content = cells()
    content["sky130_fd_sc_hd__inv_1"]["index_points"] *= 2
    refused(written(tmp_path / "index.json", parts, content), parts, "not one or two")


def test_edited_digest_refused(tmp_path, parts):
    def change(data):
        data["digest"] = "0" * 64
    refused(edited(written(tmp_path / "index.json", parts), change), parts, "edited by hand")


def test_edited_part_refused(tmp_path, parts):
    def change(data):
        data["parts"]["models"] = "0" * 64
    refused(edited(written(tmp_path / "index.json", parts), change), parts, "edited by hand")


INVERTER = "sky130_fd_sc_hd__inv_1"
WHERE = f"cell {INVERTER} arc A to Y"


def change_cell(change):
    def edit(data):
        change(data["cells"][INVERTER])
    return edit


def change_covers(change):
    return change_cell(lambda cell: change(cell["arcs"]["A to Y"]["covers"]))


@pytest.mark.parametrize("change, message", [
    (change_cell(lambda cell: cell["arcs"]["A to Y"].pop("covers")), f"{WHERE} has no 'covers'"),
    (change_cell(lambda cell: cell["arcs"]["A to Y"].update(covers=[])), f"{WHERE} 'covers' is not an object"),
    (change_covers(lambda covers: covers.update(tt_025C_1v80=["B1=0 B2=1"])),
     f"{WHERE} 'covers' at tt_025C_1v80 is not an object"),
    (change_covers(lambda covers: covers["tt_025C_1v80"].pop("fall")),
     rf"{WHERE} 'covers' at tt_025C_1v80 holds \['rise'\], not rise and fall"),
    (change_covers(lambda covers: covers["tt_025C_1v80"].update(edge=["B1=0 B2=1"])),
     rf"{WHERE} 'covers' at tt_025C_1v80 holds \['edge', 'fall', 'rise'\], not rise and fall"),
    (change_covers(lambda covers: covers["tt_025C_1v80"].update(rise="B1=0 B2=1")),
     f"{WHERE} 'covers' at tt_025C_1v80 rise is not a list of state labels"),
    (change_covers(lambda covers: covers["tt_025C_1v80"].update(rise=[1])),
     f"{WHERE} 'covers' at tt_025C_1v80 rise is not a list of state labels"),
    (change_covers(lambda covers: covers["ss_n40C_1v60"].update(fall=[])),
     f"{WHERE} 'covers' at ss_n40C_1v60 fall is empty"),
    (change_covers(lambda covers: covers.pop("ss_n40C_1v60")),
     f"{WHERE} 'covers' misses the points ss_n40C_1v60 of 'points'"),
    (change_covers(lambda covers: covers.update(tt_100C_1v80=covers["tt_025C_1v80"])),
     f"{WHERE} 'covers' names the points tt_100C_1v80, which 'points' does not list"),
], ids=["missing", "list", "point list", "edge missing", "extra edge", "string", "number", "empty",
        "point missing", "point unlisted"])
def test_garbled_covers_refused(tmp_path, parts, change, message):
    refused(edited(written(tmp_path / "index.json", parts), change), parts, f"garbled, {message}")


def change_judged(change):
    return change_cell(lambda cell: change(cell["arcs"]["A to Y"]["refinement"]))


@pytest.mark.parametrize("change, message", [
    (change_judged(lambda record: record.pop("judged")), f"{WHERE} refinement 'judged' is not an object"),
    (change_judged(lambda record: record.update(judged=[0.5])), f"{WHERE} refinement 'judged' is not an object"),
    (change_judged(lambda record: record.update(judged={})), f"{WHERE} refinement 'judged' is not an object"),
    (change_judged(lambda record: record["judged"].update(tt_025C_1v80=-0.1)),
     f"{WHERE} refinement 'judged' at tt_025C_1v80 is -0.1, not a number of at least 0"),
    (change_judged(lambda record: record["judged"].update(tt_025C_1v80="0.5")),
     f"{WHERE} refinement 'judged' at tt_025C_1v80 is '0.5', not a number of at least 0"),
    (change_judged(lambda record: record["judged"].update(tt_025C_1v80=float("nan"))),
     f"{WHERE} refinement 'judged' at tt_025C_1v80 is nan, not a number of at least 0"),
    (change_judged(lambda record: record["judged"].update(tt_025C_1v80=True)),
     f"{WHERE} refinement 'judged' at tt_025C_1v80 is True, not a number of at least 0"),
    (change_judged(lambda record: record["judged"].update(tt_100C_1v80=0.5)),
     rf"{WHERE} refinement 'judged' names points \['tt_100C_1v80'\], which the index does not hold"),
], ids=["missing", "list", "empty", "negative", "string", "nan", "boolean", "point unlisted"])
def test_garbled_judged_worst_refused(tmp_path, parts, change, message):
    refused(edited(written(tmp_path / "index.json", parts), change), parts, f"garbled, {message}")


def test_judged_worst_just_at_zero_reads_back(tmp_path, parts):
    change = change_judged(lambda record: record["judged"].update(tt_025C_1v80=0.0))
    back = read(edited(written(tmp_path / "index.json", parts), change), parts, LABEL)
    assert back[INVERTER]["arcs"]["A to Y"]["refinement"]["judged"]["tt_025C_1v80"] == 0.0


@pytest.mark.parametrize("value", ["1.1e-9", -1.1e-9, 0.0, float("nan"), float("inf"), True, None],
                         ids=["string", "negative", "zero", "nan", "infinite", "boolean", "null"])
def test_garbled_largest_slew_refused(tmp_path, parts, value):
    change = change_cell(lambda cell: cell["largest_slew"].update(tt_025C_1v80=value))
    message = f"cell {INVERTER} 'largest_slew' at tt_025C_1v80 is .*, not a positive number"
    refused(edited(written(tmp_path / "index.json", parts), change), parts, f"garbled, {message}")


@pytest.mark.parametrize("change, message", [
    (change_cell(lambda cell: cell.pop("largest_slew")), "has no 'largest_slew'"),
    (change_cell(lambda cell: cell.update(largest_slew=[1e-9])), "'largest_slew' is not an object"),
    (change_cell(lambda cell: cell["largest_slew"].pop("ss_n40C_1v60")),
     "'largest_slew' misses the points ss_n40C_1v60 of 'points'"),
    (change_cell(lambda cell: cell["largest_slew"].update(tt_100C_1v80=1e-9)),
     "'largest_slew' names the points tt_100C_1v80, which 'points' does not list"),
], ids=["missing", "list", "point missing", "point unlisted"])
def test_largest_slew_of_other_points_refused(tmp_path, parts, change, message):
    refused(edited(written(tmp_path / "index.json", parts), change), parts, f"garbled, cell {INVERTER} {message}")


def test_covers_of_a_file_with_fewer_points_refused(tmp_path, kit, bench):
    # a file of one point whose cells hold the covers of two
    parts = digest_parts(kit, bench, POINTS[:1], VERSION)
    path = tmp_path / "index.json"
    write(path, render(LABEL, f"{COMMAND} {LABEL}", parts, VERSION, POINTS[:1], cells()))
    refused(path, parts, "names the points ss_n40C_1v60, which 'points' does not list")


@pytest.mark.parametrize("count, names", [
    (3, "tt_050C_1v80, tt_060C_1v80, tt_070C_1v80"),
    (4, "tt_050C_1v80, tt_060C_1v80, tt_070C_1v80 and 1 more")])
def test_missing_points_are_named_three_at_most(tmp_path, kit, bench, count, names):
    many = POINTS + [Point("tt", 50.0 + 10.0 * number, 1.8) for number in range(count)]
    parts = digest_parts(kit, bench, many, VERSION)
    path = tmp_path / "index.json"
    write(path, render(LABEL, f"{COMMAND} {LABEL}", parts, VERSION, many, cells()))
    refused(path, parts, f"'largest_slew' misses the points {names} of 'points'")


def test_read_leaves_input_alone(tmp_path, parts):
    content = cells()
    original = copy.deepcopy(content)
    read(written(tmp_path / "index.json", parts, content), parts, LABEL)
    assert content == original


# ----------------------------------------------------------------------------
# Content digest
# ----------------------------------------------------------------------------

def test_missing_include_names_file_and_line(tmp_path):
    (tmp_path / "top.spice").write_text('* top\n\n.inc "gone.spice"\n')
    with pytest.raises(KitError, match=r"top\.spice:3: included file .*gone\.spice is missing"):
        content_digest(tmp_path / "top.spice")


def test_include_cycle_ends(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    assert len(content_digest(tmp_path / "a.spice")) == 64


@pytest.mark.parametrize("digest", [content_digest, file_digest], ids=["index", "cache"])
def test_include_loop_through_a_parent_folder_ends(tmp_path, digest):
    # each pass writes a longer path, x/../x/a.spice and on, to the same file in the same folder
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "a.spice").write_text('.include "../x/a.spice"\n')
    assert len(digest(tmp_path / "x" / "a.spice")) == 64


def linked_twice(root: Path) -> Path:
    """A top file that includes one body through links in two folders, each beside its own params.spice."""
    (root / "shared").mkdir()
    (root / "shared" / "body.spice").write_text('.include "params.spice"\n')
    for name, value in (("one", 1), ("two", 2)):
        (root / name).mkdir()
        (root / name / "body.spice").symlink_to(root / "shared" / "body.spice")
        (root / name / "params.spice").write_text(f".param value{name}={value}\n")
    (root / "top.spice").write_text('.include "one/body.spice"\n.include "two/body.spice"\n')
    return root / "top.spice"


@pytest.mark.parametrize("digest", [content_digest, file_digest], ids=["index", "cache"])
def test_second_link_to_one_file_is_hashed_with_its_own_neighbour(tmp_path, digest):
    top = linked_twice(tmp_path)
    before = digest(top)
    (tmp_path / "two" / "params.spice").write_text(".param valuetwo=3\n")
    assert digest(top) != before


def searched_first(root: Path) -> Path:
    """A top file that reads two/body.spice, then three/body.spice, which includes x.spice; both folders hold one."""
    for name, value in (("two", 2), ("three", 3)):
        (root / name).mkdir()
        (root / name / "x.spice").write_text(f".param which={value}\n")
    (root / "two" / "body.spice").write_text("* reads nothing\n")
    (root / "three" / "body.spice").write_text('.include "x.spice"\n')
    (root / "top.spice").write_text('.include "two/body.spice"\n.include "three/body.spice"\n')
    return root / "top.spice"


def test_ngspice_looks_in_the_folders_it_has_read_first(tmp_path):
    # ngspice 45 adds the folder of every file it reads to sourcepath and
    # tries those folders before the including file's own
    top = searched_first(tmp_path)
    assert which_value(tmp_path, f'.include "{top}"\n.param value={{which}}') == "2.000000e+00"


@pytest.mark.xfail(strict=True, reason="both digests take a relative include from the including file's folder, "
                                       "but ngspice 45 tries the folders on sourcepath first, so two/x.spice, "
                                       "which it reads, is in neither digest")
@pytest.mark.parametrize("digest", [content_digest, file_digest], ids=["index", "cache"])
def test_file_found_through_sourcepath_enters_the_digest(tmp_path, digest):
    top = searched_first(tmp_path)
    before = digest(top)
    (tmp_path / "two" / "x.spice").write_text(".param which=4\n")
    assert digest(top) != before


def test_included_content_counts(tmp_path):
    folder = make_kit_folder(tmp_path / "kit")
    before = content_digest(folder / "models.lib")
    (folder / "corner.lib").write_text(".lib tt\n.param corner=2\n.endl tt\n")
    assert content_digest(folder / "models.lib") != before


def which_value(folder: Path, line: str) -> str:
    """The value of the parameter that a deck reads through one line, as ngspice 45 prints it."""
    (folder / "deck.sp").write_text(f"* which params\n{line}\nV1 a 0 {{value}}\nR1 a 0 1\n"
                                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"v\(a\) = (\S+)", finished.stdout)
    assert match, finished.stdout + finished.stderr
    return match.group(1)


@pytest.mark.parametrize("reading", ["library", "include"])
def test_linked_file_reads_its_includes_where_ngspice_does(tmp_path, reading):
    # kit/models.lib reads params.spice; a link to it sits beside another params.spice
    kit, other = tmp_path / "kit", tmp_path / "other"
    kit.mkdir()
    other.mkdir()
    body = '.include "params.spice"\n'
    (kit / "models.lib").write_text("* models\n" + (f".lib tt\n{body}.endl tt\n" if reading == "library" else body))
    (kit / "params.spice").write_text(".param value=1\n")
    (other / "params.spice").write_text(".param value=2\n")
    (other / "models.lib").symlink_to(kit / "models.lib")
    library = reading == "library"
    line = f'.lib "{other / "models.lib"}" tt' if library else f'.include "{other / "models.lib"}"'

    # .lib reads the target's neighbour, .include the link's
    assert which_value(tmp_path, line) == ("1.000000e+00" if library else "2.000000e+00")
    same = content_digest(other / "models.lib", library) == content_digest(kit / "models.lib", library)
    assert same is library
    same = file_digest(other / "models.lib", through_library=library) == file_digest(kit / "models.lib",
                                                                                     through_library=library)
    assert same is library


# ----------------------------------------------------------------------------
# Paths and version
# ----------------------------------------------------------------------------

def test_locate_and_build_path():
    assert locate("embedded sky130.toml").as_posix().endswith("dovet/configs/index/sky130.json")
    assert locate("configs/sky130.toml") == Path("configs/index/sky130.json")
    assert build_path("embedded sky130.toml") == Path("build/index/sky130.json")
    assert build_path("configs/sky130.toml") == Path("build/index/sky130.json")


@pytest.mark.slow
def test_ngspice_version():
    assert ngspice_version().startswith("ngspice-45")


# ----------------------------------------------------------------------------
# Stored setup and hold tables
# ----------------------------------------------------------------------------

FLOP_TABLES = ("setup_rising rise", "setup_rising fall", "hold_rising rise", "hold_rising fall")


def constraint_table() -> dict:
    return {"lead": 6.2e-10, "clock_slews": [5e-12, 9.082951e-11], "data_slews": [5e-12, 9.082951e-11, 1.65e-9],
            "brackets": [[[4.0e-11, 4.01e-11], [5.2e-11, 5.21e-11], [1.5e-10, 1.5008e-10]],
                         [[2.0e-11, 2.01e-11], [4.5e-11, 4.51e-11], [1.2e-10, 1.2008e-10]]]}


def with_constraints(data):
    data["cells"][INVERTER]["constraints"] = {"tt_025C_1v80": {name: constraint_table() for name in FLOP_TABLES}}


def change_table(change):
    def edit(data):
        with_constraints(data)
        change(data["cells"][INVERTER]["constraints"]["tt_025C_1v80"]["setup_rising rise"])
    return edit


def test_stored_constraints_read_back(tmp_path, parts):
    path = edited(written(tmp_path / "index.json", parts), with_constraints)
    tables = read(path, parts, LABEL)[INVERTER]["constraints"]["tt_025C_1v80"]
    assert tables["setup_rising rise"] == constraint_table()


TABLE = f"cell {INVERTER} 'constraints' at tt_025C_1v80 setup_rising rise"


@pytest.mark.parametrize("change, message", [
    (lambda table: table.update(lead=0.0), f"{TABLE} 'lead' is 0.0, not a positive number"),
    (lambda table: table.update(lead="6e-10"), f"{TABLE} 'lead' is '6e-10', not a positive number"),
    (lambda table: table.pop("lead"), f"{TABLE} is not an object of lead"),
    (lambda table: table.update(clock_slews=[9e-11, 5e-12]), f"{TABLE} 'clock_slews' is not strictly increasing"),
    (lambda table: table.update(data_slews=[]), f"{TABLE} 'data_slews' is not a list of numbers"),
    (lambda table: table.update(data_slews=[-5e-12, 9e-11, 1.65e-9]), f"{TABLE} 'data_slews' holds a value"),
    (lambda table: table["brackets"].pop(), f"{TABLE} 'brackets' is not 2 rows of 3 entries"),
    (lambda table: table["brackets"][1].pop(), f"{TABLE} 'brackets' is not 2 rows of 3 entries"),
    (lambda table: table["brackets"][0].__setitem__(1, [5.21e-11, 5.2e-11]), f"{TABLE} 'brackets' holds"),
    (lambda table: table["brackets"][0].__setitem__(1, [5.2e-11]), f"{TABLE} 'brackets' holds"),
    (lambda table: table["brackets"][0].__setitem__(1, [float("nan"), 5.2e-11]), f"{TABLE} 'brackets' holds"),
], ids=["zero lead", "string lead", "no lead", "decreasing axis", "empty axis", "negative slew", "short",
        "narrow", "passing below failing", "one value", "nan"])
def test_garbled_constraint_table_refused(tmp_path, parts, change, message):
    refused(edited(written(tmp_path / "index.json", parts), change_table(change)), parts, f"garbled, {message}")


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.update(constraints=[]), "'constraints' is not an object"),
    (lambda cell: cell["constraints"].update(tt_100C_1v80={}),
     r"'constraints' names the points \['tt_100C_1v80'\], which 'points' does not list"),
    (lambda cell: cell["constraints"]["tt_025C_1v80"].pop("hold_rising fall"),
     "'constraints' at tt_025C_1v80 does not hold the tables"),
], ids=["list", "unlisted point", "table missing"])
def test_garbled_constraints_refused(tmp_path, parts, change, message):
    def edit(data):
        with_constraints(data)
        change(data["cells"][INVERTER])
    refused(edited(written(tmp_path / "index.json", parts), edit), parts, f"garbled, cell {INVERTER} {message}")
