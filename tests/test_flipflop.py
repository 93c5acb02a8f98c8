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

from dovet.characterise.flow import ArcTables, CellFlow, IndexSettings
from dovet.errors import CharacterisationError
from dovet.characterise.flipflop import (BISECTION_STEPS, CHECKS, GROWTH, ConstraintSearch, Flop, FlopFlow, FlopModel, Probe,
                            clock_arc, flow_type, leakage_states, passes, read_flop)
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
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
# Bisection against an analytic flop
# ----------------------------------------------------------------------------

class AnalyticRuns:
    """Clock-to-Q that grows as REFERENCE (1 + scale / (x - failing)) toward the failing separation x.

    Below `failing` nothing is captured, so the 10 % point lies at
    failing + scale / GROWTH, for setup and hold apart.
    """

    def __init__(self, setup=(30e-12, 1e-12), hold=(-60e-12, 0.5e-12)):
        self.limits = {"setup_rising": setup, "hold_rising": hold}
        self.cell = CellInfo(FLOP, 1.0, (), ())
        self.flop = Flop("IQ", "IQ_N", "CLK", "D", "Q")
        self.settings = IndexSettings()
        self.probed: dict = {}
        self.references = 0

    def clocked_request(self, point, kind, levels, clock_slew, data_slew, load, context, window=None,
                        separation=None, clock_levels=(1, 0, 1)):
        return {"kind": kind, "levels": levels, "separation": separation, "window": window or WINDOW,
                "point": point, "slews": (clock_slew, data_slew)}

    def run_sections(self, groups: dict) -> dict:
        results = {}
        for group in groups.values():
            for key, request in group:
                edge = "rise" if request["levels"][0] == 0 else "fall"
                if request["kind"] == "delay":
                    self.references += 1
                    results[key] = {edge: {"delay": REFERENCE}, "window": WINDOW}
                    continue
                check = "setup_rising" if request["levels"][0] == request["levels"][1] else "hold_rising"
                value = request["separation"] if check == "setup_rising" else -request["separation"]
                self.probed.setdefault(key[0], []).append(value)
                failing, scale = self.limits[check]
                if value <= failing:
                    results[key] = {"outcome": NO_CAPTURE, "window": WINDOW}
                else:
                    results[key] = {"outcome": CAPTURE, "edge": edge, "window": WINDOW,
                                    "delay": REFERENCE * (1.0 + scale / (value - failing))}
        return results


def search(runs, slews=(1e-11, 1e-10)) -> ConstraintSearch:
    found = ConstraintSearch(runs, [POINT], list(slews))
    found.run()
    return found


def test_bisection_finds_the_ten_percent_point_from_above():
    runs = AnalyticRuns()
    found = search(runs)
    resolution = 2.0 * WINDOW / 2 ** BISECTION_STEPS
    for probe, value in found.values.items():
        failing, scale = runs.limits[probe.check]
        expected = failing + scale / GROWTH
        assert expected <= value <= expected + resolution, probe


def test_bisection_takes_twelve_steps_after_the_two_bracket_ends():
    runs = AnalyticRuns()
    found = search(runs)
    assert len(found.values) == len(CHECKS) * 2 * 2 * 2
    assert set(found.steps.values()) == {BISECTION_STEPS}
    for probe, values in runs.probed.items():
        assert len(values) == BISECTION_STEPS + 2
        assert values[:2] == [-WINDOW, WINDOW]
        assert found.brackets[probe][1] - found.brackets[probe][0] == pytest.approx(
            2.0 * WINDOW / 2 ** BISECTION_STEPS, rel=1e-9)

    # one settled clock-to-Q for each output edge and slew pair
    assert runs.references == 2 * 2 * 2


def test_probes_inside_the_window_are_results_without_capture():
    runs = AnalyticRuns()
    search(runs)
    inside = [value for values in runs.probed.values() for value in values if value <= 30e-12]
    assert inside


@pytest.mark.parametrize("setup, hold", [((2e-9, 1e-12), (-60e-12, 0.5e-12)),     # upper end fails
                                         ((30e-12, 1e-12), (-2e-9, 1e-14))])      # lower end passes
def test_start_bracket_that_does_not_straddle_fails(setup, hold):
    with pytest.raises(CharacterisationError, match="start bracket"):
        search(AnalyticRuns(setup, hold))


def test_tables_hold_each_probe_in_its_place():
    runs = AnalyticRuns()
    found = search(runs, slews=(1e-11, 1e-10, 1e-9))
    tables = found.tables(POINT)
    assert sorted(tables) == sorted((check, edge) for check in CHECKS for edge in ("rise", "fall"))
    probe = Probe(POINT, "hold_rising", "fall", 1e-10, 1e-9)
    assert tables[("hold_rising", "fall")][1, 2] == found.values[probe]
    assert tables[("hold_rising", "fall")].shape == (3, 3)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

SLEWS       = [5e-12, 5e-11, 5e-10]
LOADS       = [0.5e-15, 5e-15, 50e-15]
CONSTRAINTS = [5e-12, 9e-11, 1.65e-9]


def flop_model(kit, point=POINT) -> FlopModel:
    cell = kit.cell(FLOP)
    flop = read_flop(kit, cell)
    grid = np.add.outer(np.array([1.0, 2.0, 4.0]), np.array([0.0, 10.0, 100.0])) * 1e-11 + 2e-10
    tables = {"cell_rise": grid, "cell_fall": 0.9 * grid, "rise_transition": 0.2 * grid,
              "fall_transition": 0.1 * grid, "rise_power": np.full((3, 3), 18e-15),
              "fall_power": np.full((3, 3), 20e-15)}
    base = np.array([[40.0, 60.0, 150.0], [20.0, 45.0, 120.0], [50.0, 70.0, 120.0]]) * 1e-12
    constraints = {("setup_rising", "rise"): base, ("setup_rising", "fall"): 2.0 * base,
                   ("hold_rising", "rise"): -0.5 * base, ("hold_rising", "fall"): -0.8 * base}
    leakage = {when: 1e-11 * (number + 1) for number, (when, _) in enumerate(leakage_states(flop))}
    return FlopModel(cell=cell, point=point, arcs=[ArcTables(clock_arc(flop), SLEWS, LOADS, tables, {})],
                     capacitance={"CLK": (1.3e-15, 1.4e-15), "D": (1.1e-15, 1.0e-15)}, leakage=leakage,
                     max_capacitance={"Q": 140e-15}, missed=[], flop=flop, constraint_slews=CONSTRAINTS,
                     constraints=constraints)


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
    name = f"constraint_{FLOP}_D_CLK"
    template = parsed.get("lu_table_template", name)
    assert template.attributes["variable_1"] == "related_pin_transition"
    assert template.attributes["variable_2"] == "constrained_pin_transition"
    groups = {group.attributes["timing_type"]: group for group in parsed.get("cell", FLOP).get("pin", "D").find("timing")}
    assert sorted(groups) == ["hold_rising", "setup_rising"]
    index_1, index_2, setup_rise = table_values(groups["setup_rising"].get("rise_constraint", name), template)
    assert list(index_1) == pytest.approx([0.005, 0.09, 1.65], rel=1e-6, abs=0)
    assert list(index_2) == pytest.approx([0.005, 0.09, 1.65], rel=1e-6, abs=0)

    # rows are the clock slew, columns the data slew; 1e-12 s is 0.001 ns
    assert setup_rise[0][2] == pytest.approx(0.15, rel=1e-6, abs=0)
    assert setup_rise[2][0] == pytest.approx(0.05, rel=1e-6, abs=0)
    _, _, setup_fall = table_values(groups["setup_rising"].get("fall_constraint", name), template)
    assert setup_fall[1][1] == pytest.approx(0.09, rel=1e-6, abs=0)
    _, _, hold_rise = table_values(groups["hold_rising"].get("rise_constraint", name), template)
    assert hold_rise[1][1] == pytest.approx(-0.0225, rel=1e-6, abs=0)
    _, _, hold_fall = table_values(groups["hold_rising"].get("fall_constraint", name), template)
    assert hold_fall[0][2] == pytest.approx(-0.12, rel=1e-6, abs=0)


def test_constraint_table_of_the_wrong_shape_fails(kit):
    model = flop_model(kit)
    model.constraints[("hold_rising", "rise")] = np.zeros((3, 2))
    with pytest.raises(CharacterisationError, match="does not match its index"):
        Writer(kit, POINT, kit.header, "test").write([model])


def test_constraint_value_that_is_not_finite_fails(kit):
    model = flop_model(kit)
    model.constraints[("setup_rising", "fall")][2, 2] = np.nan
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
