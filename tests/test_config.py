# ----------------------------------------------------------------------------
# test_config.py
# Bench configuration files, good and garbled
# ----------------------------------------------------------------------------

import pytest

from dovet import config
from dovet.errors import ConfigError, KitError
from dovet.kits import get_kit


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
])
def test_garbled_configuration_fails(text, message):
    with pytest.raises(ConfigError, match=message):
        config.parse(text, "garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        config.load(str(tmp_path / "absent.toml"))


def test_unknown_kit_fails():
    bench = config.parse(GOOD.replace("sky130_fd_sc_hd", "nokit", 1), "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit(bench.kit)
