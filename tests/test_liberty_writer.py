# ----------------------------------------------------------------------------
# test_liberty_writer.py
# Written libraries against hand values and the reader
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dovet.characterise.flow import Arc, ArcTables, CellModel
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.liberty import Writer, library_name, write_library
from dovet.liberty_reader import parse_liberty, table_values
from dovet.characterise.logic import parse_function, sensitising_states
from dovet.characterise.points import Point

SLEWS = [5e-12, 5e-11, 5e-10]
LOADS = [0.5e-15, 5e-15, 50e-15]


def inverter_model(point: Point, delay_scale: float = 1.0) -> CellModel:
    cell = CellInfo("sky130_fd_sc_hd__inv_1", 3.7536,
                    (PinInfo("A", "input"), PinInfo("Y", "output", "(!A)")),
                    ("VGND", "VNB", "VPB", "VPWR"))
    states = tuple(sensitising_states(parse_function("(!A)"), ["A"], "A"))
    arc = Arc("A", "Y", states)

    # corners all differ; values in seconds, joules and farads
    grid = np.add.outer(np.array([1.0, 2.0, 4.0]), np.array([0.0, 10.0, 100.0])) * 1e-11 * delay_scale
    tables = {"cell_rise": grid, "cell_fall": 0.5 * grid, "rise_transition": 2.0 * grid,
              "fall_transition": 1.5 * grid, "rise_power": np.full((3, 3), 3e-15),
              "fall_power": np.full((3, 3), -1e-15)}
    return CellModel(cell=cell, point=point, arcs=[ArcTables(arc, SLEWS, LOADS, tables, {})],
                     capacitance={"A": (2.0e-15, 2.2e-15)}, leakage={"!A": 1e-12, "A": 3e-12},
                     max_capacitance={"Y": 50e-15}, missed=[])


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


def test_name_and_units(kit, tmp_path):
    point = Point("tt", 25.0, 1.8)
    path = write_library(kit, point, [inverter_model(point)], tmp_path)
    assert path.name == "dovet_sky130_tt_025C_1v80.lib"
    assert library_name(kit, Point("ss", -40.0, 1.6)) == "dovet_sky130_ss_n40C_1v60"

    library = parse_liberty(path.read_text(), str(path))
    assert library.name == "dovet_sky130_tt_025C_1v80"
    assert library.attributes["time_unit"] == "1ns"
    assert float(library.attributes["nom_voltage"]) == 1.8
    assert float(library.attributes["nom_temperature"]) == 25.0
    assert float(library.attributes["slew_lower_threshold_pct_rise"]) == 20.0
    assert float(library.attributes["default_max_transition"]) == pytest.approx(1.5, rel=1e-6, abs=0)

    # 1e-11 s is 0.01 ns; 2e-15 F is 0.002 pF; 3e-15 J is 0.003 pJ; 1e-12 W is 0.001 nW
    cell = library.get("cell", "sky130_fd_sc_hd__inv_1")
    pin = cell.get("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.002, rel=1e-6, abs=0)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.0022, rel=1e-6, abs=0)
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0021, rel=1e-6, abs=0)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.002, rel=1e-6, abs=0)
    output = cell.get("pin", "Y")
    assert float(output.attributes["max_capacitance"]) == pytest.approx(0.05, rel=1e-6, abs=0)
    timing = output.find("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"
    template = library.get("lu_table_template", "delay_sky130_fd_sc_hd__inv_1_A_Y")
    index_1, index_2, values = table_values(timing.get("cell_rise", "delay_sky130_fd_sc_hd__inv_1_A_Y"), template)
    assert list(index_1) == pytest.approx([0.005, 0.05, 0.5], rel=1e-6, abs=0)
    assert list(index_2) == pytest.approx([0.0005, 0.005, 0.05], rel=1e-6, abs=0)
    assert values[0][0] == pytest.approx(0.01, rel=1e-6, abs=0)
    assert values[2][2] == pytest.approx(1.04, rel=1e-6, abs=0)
    assert values[0][2] == pytest.approx(1.01, rel=1e-6, abs=0)
    assert values[2][0] == pytest.approx(0.04, rel=1e-6, abs=0)
    power = output.find("internal_power")[0]
    _, _, rise = table_values(power.get("rise_power", "energy_sky130_fd_sc_hd__inv_1_A_Y"),
                              library.get("power_lut_template", "energy_sky130_fd_sc_hd__inv_1_A_Y"))
    assert rise[1][1] == pytest.approx(0.003, rel=1e-6, abs=0)


def test_extrapolated_point_says_so(kit, tmp_path):
    point = Point("tt", 150.0, 1.8)
    path = write_library(kit, point, [inverter_model(point)], tmp_path)
    assert "extrapolated: 150 C" in path.read_text()
    inside = write_library(kit, Point("tt", 125.0, 1.8), [inverter_model(Point("tt", 125.0, 1.8))], tmp_path)
    assert "extrapolated" not in inside.read_text()


def test_table_with_wrong_shape_fails(kit):
    point = Point("tt", 25.0, 1.8)
    model = inverter_model(point)
    model.arcs[0].tables["cell_fall"] = np.zeros((2, 3))
    with pytest.raises(CharacterisationError, match="does not match its index"):
        Writer(kit, point, kit.header, "test").write([model])


def test_value_that_is_not_finite_fails(kit):
    point = Point("tt", 25.0, 1.8)
    model = inverter_model(point)
    model.arcs[0].tables["rise_transition"][1][2] = np.nan
    with pytest.raises(CharacterisationError, match="cannot be written"):
        Writer(kit, point, kit.header, "test").write([model])
