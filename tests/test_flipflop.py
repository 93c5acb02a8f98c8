# ----------------------------------------------------------------------------
# test_flipflop.py
# Flip-flop arcs, bisection and Liberty groups without ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dovet.characterise.flow import ArcTables, CellFlow
from dovet.errors import CharacterisationError
from dovet.characterise.constraints import GROWTH, Probe, passes
from dovet.characterise.flipflop import (ConstraintGrid, Flop, FlopFlow, FlopModel, clock_arc, flow_type,
                                         leakage_states, read_flop)
from dovet.kits import get_kit
from dovet.characterise.liberty import Writer, write_library
from dovet.liberty_reader import parse_liberty, table_values
from dovet.characterise.points import Point
from dovet.characterise.sequential import CAPTURE, NO_CAPTURE

CASES     = Path(__file__).parent / "cases"
FLOP      = "sky130_fd_sc_hd__dfxtp_1"
POINT     = Point("tt", 25.0, 1.8)
REFERENCE = 200e-12
WINDOW    = 1e-9


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


# ----------------------------------------------------------------------------
# Cell and arc
# ----------------------------------------------------------------------------

def test_ff_group_of_the_kit(kit):
    assert read_flop(kit, kit.cell(FLOP)) == Flop("IQ", "IQ_N", "CLK", "D", "Q")


def test_combinational_cell_has_no_ff_group(kit):
    cell = kit.cell("sky130_fd_sc_hd__inv_1")
    assert read_flop(kit, cell) is None
    assert flow_type(kit, cell) is CellFlow
    assert flow_type(kit, kit.cell(FLOP)) is FlopFlow


def test_clock_arc_serves_each_output_edge_with_its_own_run():
    arc = clock_arc(Flop("IQ", "IQ_N", "CLK", "D", "Q"))
    assert (arc.input, arc.output, len(arc.states)) == ("CLK", "Q", 1)
    assert arc.output_edge(0, "rise") == "rise"
    assert arc.output_edge(0, "fall") == "fall"


def test_leakage_states_are_every_clock_data_and_stored_level():
    states = leakage_states(Flop("IQ", "IQ_N", "CLK", "D", "Q"))
    assert [when for when, _ in states] == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                                            "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]
    assert states[5][1] == {"CLK": 1, "D": 0, "Q": 1}


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("check, edge, levels, output_edge", [
    ("setup_rising", "rise", (0, 0, 1), "rise"),
    ("setup_rising", "fall", (1, 1, 0), "fall"),
    ("hold_rising", "rise", (1, 0, 1), "fall"),
    ("hold_rising", "fall", (0, 1, 0), "rise")])
def test_probe_levels_and_capture_edge(check, edge, levels, output_edge):
    probe = Probe(POINT, check, edge, 1e-11, 1e-11)
    assert probe.levels == levels
    assert probe.output_edge == output_edge


def test_setup_separation_is_data_before_clock_and_hold_the_reverse():
    assert Probe(POINT, "setup_rising", "rise", 1e-11, 1e-11).separation(5e-11) == 5e-11
    assert Probe(POINT, "hold_rising", "rise", 1e-11, 1e-11).separation(5e-11) == -5e-11


def test_growth_just_inside_passes_and_just_past_fails():
    assert passes({"outcome": CAPTURE, "delay": (1 + GROWTH) * REFERENCE * (1 - 1e-9)}, REFERENCE)
    assert not passes({"outcome": CAPTURE, "delay": (1 + GROWTH) * REFERENCE * (1 + 1e-9)}, REFERENCE)


def test_no_capture_fails_as_a_result():
    assert not passes({"outcome": NO_CAPTURE, "window": WINDOW}, REFERENCE)


@pytest.mark.parametrize("result", [{"outcome": "glitch", "delay": REFERENCE}, {"outcome": ""}])
def test_garbled_outcome_raises(result):
    with pytest.raises(CharacterisationError, match="neither capture nor no capture"):
        passes(result, REFERENCE)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

SLEWS       = [5e-12, 5e-11, 5e-10]
LOADS       = [0.5e-15, 5e-15, 50e-15]
CONSTRAINTS = [5e-12, 9e-11, 1.65e-9]
CLOCK_AXIS  = [5e-12, 2e-11, 9e-11, 1.65e-9]


def flop_model(kit, point=POINT) -> FlopModel:
    cell = kit.cell(FLOP)
    flop = read_flop(kit, cell)
    grid = np.add.outer(np.array([1.0, 2.0, 4.0]), np.array([0.0, 10.0, 100.0])) * 1e-11 + 2e-10
    tables = {"cell_rise": grid, "cell_fall": 0.9 * grid, "rise_transition": 0.2 * grid,
              "fall_transition": 0.1 * grid, "rise_power": np.full((3, 3), 18e-15),
              "fall_power": np.full((3, 3), 20e-15)}
    base = np.array([[40.0, 60.0, 150.0], [20.0, 45.0, 120.0], [50.0, 70.0, 120.0]]) * 1e-12
    grown = np.array([[40.0, 60.0, 150.0], [30.0, 50.0, 130.0], [20.0, 45.0, 120.0], [50.0, 70.0, 120.0]]) * 1e-12
    axes = (tuple(CONSTRAINTS), tuple(CONSTRAINTS))
    constraints = {("setup_rising", "rise"): ConstraintGrid(*axes, base),
                   ("setup_rising", "fall"): ConstraintGrid(tuple(CLOCK_AXIS), tuple(CONSTRAINTS), 2.0 * grown),
                   ("hold_rising", "rise"): ConstraintGrid(*axes, -0.5 * base),
                   ("hold_rising", "fall"): ConstraintGrid(*axes, -0.8 * base)}
    leakage = {when: 1e-11 * (number + 1) for number, (when, _) in enumerate(leakage_states(flop))}
    return FlopModel(cell=cell, point=point, arcs=[ArcTables(clock_arc(flop), SLEWS, LOADS, tables, {})],
                     capacitance={"CLK": (1.3e-15, 1.4e-15), "D": (1.1e-15, 1.0e-15)}, leakage=leakage,
                     max_capacitance={"Q": 140e-15}, missed=[], flop=flop, constraints=constraints)


@pytest.fixture
def library(kit, tmp_path):
    return write_library(kit, POINT, [flop_model(kit)], tmp_path)


def test_flip_flop_groups(library):
    parsed = parse_liberty(library.read_text(), str(library))
    cell = parsed.get("cell", FLOP)
    ff = cell.find("ff")
    assert len(ff) == 1 and ff[0].arguments == ["IQ", "IQ_N"]
    assert ff[0].attributes["clocked_on"].strip('"') == "CLK"
    assert ff[0].attributes["next_state"].strip('"') == "D"
    assert cell.get("pin", "CLK").attributes["clock"] == "true"
    assert "clock" not in cell.get("pin", "D").attributes
    output = cell.get("pin", "Q")
    assert output.attributes["function"].strip('"') == "IQ"
    timing = output.find("timing")
    assert [group.attributes["timing_type"] for group in timing] == ["rising_edge"]
    assert timing[0].attributes["related_pin"].strip('"') == "CLK"
    power = output.find("internal_power")
    assert [group.attributes["related_pin"].strip('"') for group in power] == ["CLK"]
    assert len(cell.find("leakage_power")) == 8


def test_setup_and_hold_tables(library):
    parsed = parse_liberty(library.read_text(), str(library))
    groups = {group.attributes["timing_type"]: group for group in parsed.get("cell", FLOP).get("pin", "D").find("timing")}
    assert sorted(groups) == ["hold_rising", "setup_rising"]

    def table(check, edge):
        name = f"constraint_{FLOP}_D_CLK_{check}_{edge}"
        template = parsed.get("lu_table_template", name)
        assert template.attributes["variable_1"] == "related_pin_transition"
        assert template.attributes["variable_2"] == "constrained_pin_transition"
        return table_values(groups[check].get(f"{edge}_constraint", name), template)

    index_1, index_2, setup_rise = table("setup_rising", "rise")
    assert list(index_1) == pytest.approx([0.005, 0.09, 1.65], rel=1e-6, abs=0)
    assert list(index_2) == pytest.approx([0.005, 0.09, 1.65], rel=1e-6, abs=0)

    # rows are the clock slew, columns the data slew; 1e-12 s is 0.001 ns
    assert setup_rise[0][2] == pytest.approx(0.15, rel=1e-6, abs=0)
    assert setup_rise[2][0] == pytest.approx(0.05, rel=1e-6, abs=0)

    # a table with axes of its own
    index_1, index_2, setup_fall = table("setup_rising", "fall")
    assert list(index_1) == pytest.approx([0.005, 0.02, 0.09, 1.65], rel=1e-6, abs=0)
    assert list(index_2) == pytest.approx([0.005, 0.09, 1.65], rel=1e-6, abs=0)
    assert setup_fall[1][1] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert setup_fall[2][1] == pytest.approx(0.09, rel=1e-6, abs=0)
    _, _, hold_rise = table("hold_rising", "rise")
    assert hold_rise[1][1] == pytest.approx(-0.0225, rel=1e-6, abs=0)
    _, _, hold_fall = table("hold_rising", "fall")
    assert hold_fall[0][2] == pytest.approx(-0.12, rel=1e-6, abs=0)


def test_table_left_out_is_not_written(kit, tmp_path):
    model = flop_model(kit)
    del model.constraints[("hold_rising", "fall")]
    for key in [("setup_rising", "rise"), ("setup_rising", "fall")]:
        del model.constraints[key]
    path = write_library(kit, POINT, [model], tmp_path)
    parsed = parse_liberty(path.read_text(), str(path))
    groups = parsed.get("cell", FLOP).get("pin", "D").find("timing")
    assert [group.attributes["timing_type"] for group in groups] == ["hold_rising"]
    assert groups[0].find("rise_constraint") and not groups[0].find("fall_constraint")
    templates = [group.name for group in parsed.find("lu_table_template") if group.name.startswith("constraint_")]
    assert templates == [f"constraint_{FLOP}_D_CLK_hold_rising_rise"]


def test_constraint_table_of_the_wrong_shape_fails(kit):
    model = flop_model(kit)
    model.constraints[("hold_rising", "rise")] = ConstraintGrid(tuple(CONSTRAINTS), tuple(CONSTRAINTS), np.zeros((3, 2)))
    with pytest.raises(CharacterisationError, match="does not match its index"):
        Writer(kit, POINT, kit.header, "test").write([model])


def test_constraint_value_that_is_not_finite_fails(kit):
    model = flop_model(kit)
    model.constraints[("setup_rising", "fall")].values[2, 2] = np.nan
    with pytest.raises(CharacterisationError, match="cannot be written"):
        Writer(kit, POINT, kit.header, "test").write([model])


# ----------------------------------------------------------------------------
# OpenSTA and Yosys read the library
# ----------------------------------------------------------------------------

def tool(name: str) -> str:
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH; the flip-flop library tests need it"
    return path


def sta_report(library: Path) -> str:
    finished = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(CASES / "flop_check.tcl")],
                              env=dict(os.environ, FLOP_CHECK_LIBRARY=str(library)), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=120)
    text = finished.stdout + finished.stderr
    assert finished.returncode == 0, text
    assert "== end" in text, text
    return text


def test_opensta_reads_the_library_with_no_warning(library):
    text = sta_report(library)
    assert not re.search(r"warning|error", text, re.IGNORECASE), text


def test_opensta_checks_setup_and_hold_from_the_tables(library):
    text = sta_report(library)
    setup = text.split("== setup")[1].split("== hold")[0]
    hold = text.split("== hold")[1].split("== clock to q")[0]
    clock_to_q = text.split("== clock to q")[1]

    assert re.search(r"library setup time", setup), setup
    assert re.search(r"library hold time", hold), hold
    assert "u_flop/Q (sky130_fd_sc_hd__dfxtp_1)" in clock_to_q, clock_to_q


def test_yosys_maps_a_register_onto_the_flip_flop_with_no_warning(library, tmp_path):
    script = (f"read_liberty -lib {library}; read_verilog {CASES / 'flop_map.v'}; synth -top flop_map; "
              f"dfflibmap -liberty {library}; opt_clean; stat")
    finished = subprocess.run([tool("yosys"), "-p", script], cwd=tmp_path, capture_output=True, text=True,
                              timeout=120)
    text = finished.stdout + finished.stderr
    assert finished.returncode == 0, text
    assert not re.search(r"warning", text, re.IGNORECASE), text
    assert re.search(rf"\b1\s+{FLOP}\b", text), text
