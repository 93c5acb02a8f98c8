# ----------------------------------------------------------------------------
# test_config.py
# Bench configuration files, good and garbled
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from dovet import config
from dovet.errors import ConfigError, KitError
from dovet.kits import get_kit
from dovet.sweep import grid


def test_embedded_default():
    bench = config.load(None)
    assert bench.kit == "sky130_fd_sc_hd"
    assert [point.name for point in bench.points] == ["tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60",
                                                      "tt_n40C_1v20"]
    assert "sky130_fd_sc_hd__a222oi_1" in bench.cells
    assert bench.index.size == 7


GOOD = """
kit = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__inv_1"]
[[corner]]
name = "tt_025C_1v80"
section = "tt"
temperature = 25
vdd = 1.8
"""


def test_minimal_configuration():
    bench = config.parse(GOOD, "good")
    assert bench.points[0].temperature == 25.0
    assert bench.options == ()


@pytest.mark.parametrize("text, message", [
    (GOOD + "colour = 1\n", "unknown keys"),
    (GOOD.replace('name = "tt_025C_1v80"', 'name = "tt_025C_1v8"'), "is named"),
    (GOOD.replace("vdd = 1.8", "vdd = -1.8"), "supply"),
    (GOOD.replace("vdd = 1.8", 'vdd = "high"'), "must be float"),
    (GOOD.replace('cells = ["sky130_fd_sc_hd__inv_1"]', "cells = []"), "cells"),
    (GOOD + "[index]\nsize = 2\n", "at least 3"),
    (GOOD + "[index]\nwidth = 2\n", "unknown keys"),
    (GOOD + GOOD.split("cells")[1].split("\n", 1)[1], "twice"),
    ("kit = [", "not valid TOML"),
    (GOOD.replace("cells =", 'full_cells = ["sky130_fd_sc_hd__inv_1"]\ncells ='), "given twice"),
    (GOOD.replace("cells =", 'full_cells = "sky130_fd_sc_hd__mux4_2"\ncells ='), "full_cells"),
])
def test_garbled_configuration_fails(text, message):
    with pytest.raises(ConfigError, match=message):
        config.parse(text, "garbled")


SAMPLES = """
[sweep.samples]
points = ["tt_025C_1v45", "tt_n55C_1v80"]
cells = ["sky130_fd_sc_hd__inv_1"]
output = "liberty"
"""


def with_samples(text: str) -> str:
    """The default bench with another [sweep.samples] table."""
    default = config.default_text()
    start = default.index("[sweep.samples]")
    end = default.index("[[sweep.line]]")
    return default[:start] + text.strip() + "\n\n" + default[end:]


def test_samples_of_the_default_bench():
    bench = config.load()
    kit = get_kit(bench.kit)
    assert [point.name for point in grid.sample_points(bench.sweep, kit.header.nom_voltage)] == [
        "tt_025C_1v45", "tt_125C_1v20", "tt_n55C_1v80"]
    assert bench.sweep.samples.output == "liberty"
    bench = config.parse(with_samples(SAMPLES), "samples")
    assert bench.sweep.samples.points == ("tt_025C_1v45", "tt_n55C_1v80")


@pytest.mark.parametrize("text, message", [
    (SAMPLES.replace('output = "liberty"\n', ""), "missing keys \\['output'\\]"),
    (SAMPLES + "colour = 1\n", "unknown keys \\['colour'\\]"),
    (SAMPLES.replace('cells = ["sky130_fd_sc_hd__inv_1"]', 'cells = "sky130_fd_sc_hd__inv_1"'), "list of names"),
    (SAMPLES.replace('cells = ["sky130_fd_sc_hd__inv_1"]', "cells = []"), "list of names"),
    (SAMPLES.replace('"tt_n55C_1v80"]', '"tt_025C_1v45"]'), "names one twice"),
    (SAMPLES.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"), "which the bench does not hold"),
    (SAMPLES.replace('output = "liberty"', "output = 3"), "folder name"),
])
def test_garbled_samples_fail(text, message):
    with pytest.raises(ConfigError, match=message):
        config.parse(with_samples(text), "garbled")


def test_a_sample_point_off_the_sweep_fails():
    bench = config.parse(with_samples(SAMPLES.replace("tt_n55C_1v80", "tt_n50C_1v80")), "garbled")
    with pytest.raises(ConfigError, match="tt_n50C_1v80.*no points of the default sweep"):
        grid.sample_points(bench.sweep, get_kit(bench.kit).header.nom_voltage)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        config.load(str(tmp_path / "absent.toml"))


def test_unknown_kit_fails():
    bench = config.parse(GOOD.replace("sky130_fd_sc_hd", "nokit", 1), "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit(bench.kit)


def test_full_run_cells_follow_the_ci_cells():
    bench = config.parse(GOOD.replace("cells =", 'full_cells = ["sky130_fd_sc_hd__mux4_2"]\ncells ='), "good")
    assert bench.cells == ("sky130_fd_sc_hd__inv_1",)
    assert bench.all_cells == ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux4_2")


@pytest.mark.parametrize("name, cells, folder", [("sky130.toml", "cells", "build/lib"),
                                                 ("sky130-full.toml", "all_cells", "build/full/lib")])
def test_signoff_configurations_name_the_cells_and_libraries_of_their_run(name, cells, folder):
    bench = config.load(None)
    data = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / name).read_text())
    assert tuple(data["library"]["cells"]) == getattr(bench, cells)
    assert {corner["name"]: corner["lib"] for corner in data["corner"]} == {
        point.name: [f"{folder}/{point.name}/*.lib"] for point in bench.points}
    assert str(bench.output) == "build/lib"
