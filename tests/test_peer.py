# ----------------------------------------------------------------------------
# test_peer.py
# Product figures against independent ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

import session_probe
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flow import IndexSettings
from dovet.characterise.decks import Harness
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, Kit, PinInfo
from dovet.characterise.points import Point
from dovet.characterise.runner import Runner
from dovet.characterise.runs import StateRuns
from dovet.characterise.tables import TableFill

CASES = Path(__file__).parent / "cases"

# conditions written into the hand decks
VDD = 1.8
LOAD = 10e-15
WINDOW = 2.166667e-9 - 1e-9
NOMINAL = Point("tt", 25.0, VDD)

ENERGY_TOLERANCE      = 0.05
DELAY_TOLERANCE       = 0.01
LEAKAGE_TOLERANCE     = 0.01
CAPACITANCE           = 2e-15
CAPACITANCE_TOLERANCE = 0.005

# element values of clamp_cell.spice
CLAMP_INPUT = 2e-15
CLAMP_HELD  = 1e-15

MEASURES         = ("charge_vpwr", "charge_vpb", "current_vpwr", "current_vpb", "input_fall", "output_rise")
FALL_MEASURES    = ("charge_vpwr", "charge_vpb", "current_vpwr", "current_vpb", "input_rise", "output_fall")
LEAKAGE_MEASURES = ("current_vpwr_low", "current_vpb_low", "current_vpwr_high", "current_vpb_high")


# ----------------------------------------------------------------------------
# Stub kit for the capacitance check
# ----------------------------------------------------------------------------

class CapacitorKit(Kit):
    """A cell of ideal elements: no models, no options, the sky130 header."""

    name = "capacitor_stub"

    @property
    def netlist(self) -> Path:
        return CASES / "capacitor_cell.spice"

    @property
    def header_liberty(self) -> Path:
        return get_kit("sky130_fd_sc_hd").header_liberty

    def model_lines(self, section: str) -> list[str]:
        return []

    def option_lines(self) -> list[str]:
        return []

    def supply_level(self, pin: str) -> str:
        return {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}[pin]


CAPACITOR_CELL = CellInfo(name="capacitor_cell", area=1.0,
                          pins=(PinInfo("A", "input"), PinInfo("Y", "output", function="A")),
                          supplies=("VGND", "VNB", "VPB", "VPWR"))


def capacitor_harness() -> Harness:
    return Harness(CapacitorKit(), CAPACITOR_CELL, "tt")


class ClampKit(CapacitorKit):
    name = "clamp_stub"

    @property
    def netlist(self) -> Path:
        return CASES / "clamp_cell.spice"


CLAMP_CELL = CellInfo(name="clamp_cell", area=1.0,
                      pins=(PinInfo("A", "input"), PinInfo("Y", "output", function="A")),
                      supplies=("VGND", "VNB", "VPB", "VPWR"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    data = session_probe.run("delay", tmp_path_factory.mktemp("product"))
    first = data["runs"][0]
    assert first["label"] == "nominal"
    return first["result"]


def run_hand_deck(name: str, measures: tuple, folder: Path) -> dict:
    """Named results of a deck in tests/cases, run by the ngspice program."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    text = (CASES / name).read_text()
    (folder / name).write_text(Template(text).substitute(pdk_root=os.environ["PDK_ROOT"]))

    # ngspice reads .spiceinit from its working folder, and without one OpenMP runs two threads
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    finished = subprocess.run([program, "-b", name], cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr

    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE))
    missing = [measure for measure in measures if measure not in found]
    assert not missing, f"ngspice gave no value for {missing}:\n{finished.stdout}"
    return {measure: float(found[measure]) for measure in measures}


def supply_energy(hand: dict) -> float:
    """Supply energy over the window, less leakage, before any load term."""
    # Source currents are positive into the + terminal, so drawn charge is negative.
    charge = -(hand["charge_vpwr"] + hand["charge_vpb"])
    leakage = -VDD * (hand["current_vpwr"] + hand["current_vpb"])
    return VDD * charge - leakage * WINDOW


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return run_hand_deck("peer_inv_1_energy.sp", MEASURES, tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def hand_fall(tmp_path_factory):
    return run_hand_deck("peer_inv_1_fall_energy.sp", FALL_MEASURES, tmp_path_factory.mktemp("hand_fall"))


@pytest.fixture(scope="module")
def hand_leakage(tmp_path_factory):
    """Leakage power by Liberty when string, from the .op deck."""
    currents = run_hand_deck("peer_inv_1_leakage.sp", LEAKAGE_MEASURES, tmp_path_factory.mktemp("hand_leakage"))
    return {when: -VDD * (currents[f"current_vpwr_{state}"] + currents[f"current_vpb_{state}"])
            for when, state in (("!A", "low"), ("A", "high"))}


@pytest.fixture(scope="module")
def hand_energy(hand):
    return supply_energy(hand) - LOAD * VDD ** 2


@pytest.fixture(scope="module")
def hand_fall_energy(hand_fall):
    return supply_energy(hand_fall)


def product_pins(kit: Kit, cell: CellInfo, folder: Path) -> tuple[dict, dict]:
    """Capacitance and leakage of one cell at the nominal point, from the product's own workers."""
    runner = Runner(folder, jobs=1)
    try:
        runs = StateRuns(kit, cell, IndexSettings(), runner)
        capacitance, leakage = TableFill(runs, cell_arcs(cell), [NOMINAL]).pins()
    finally:
        runner.close()
    return ({pin: value for (point, pin), value in capacitance.items() if point == NOMINAL},
            {when: value for (point, when), value in leakage.items() if point == NOMINAL})


def agrees(value: float, reference: float, tolerance: float) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


# ----------------------------------------------------------------------------
# Rising output of inv_1
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_hand_values_are_physical(hand, hand_energy):
    assert -VDD * (hand["current_vpwr"] + hand["current_vpb"]) < 1e-9
    assert -(hand["charge_vpwr"] + hand["charge_vpb"]) > LOAD * VDD
    assert 0.0 < hand_energy < LOAD * VDD ** 2


@pytest.mark.slow
def test_falling_input_gives_rising_output(product):
    assert product["fall"]["edge"] == "rise"
    assert product["rise"]["edge"] == "fall"


@pytest.mark.slow
def test_rising_output_energy(product, hand_energy):
    assert agrees(product["fall"]["energy"], hand_energy, ENERGY_TOLERANCE), \
        f"product {product['fall']['energy']:.4g} J, hand {hand_energy:.4g} J"


@pytest.mark.slow
def test_energy_check_has_teeth(product, hand_energy):
    # the falling-output energy lies far from the hand value, so a swapped edge fails
    assert abs(product["fall"]["energy"] - product["rise"]["energy"]) > 10 * ENERGY_TOLERANCE * abs(hand_energy)
    assert not agrees(product["rise"]["energy"], hand_energy, ENERGY_TOLERANCE)
    assert not agrees(2.0 * product["fall"]["energy"], hand_energy, ENERGY_TOLERANCE)
    assert not agrees(0.5 * product["fall"]["energy"], hand_energy, ENERGY_TOLERANCE)


@pytest.mark.slow
def test_rising_output_delay(product, hand):
    delay = hand["output_rise"] - hand["input_fall"]
    assert agrees(product["fall"]["delay"], delay, DELAY_TOLERANCE), \
        f"product {product['fall']['delay']:.4g} s, hand {delay:.4g} s"
    assert not agrees(product["rise"]["delay"], delay, DELAY_TOLERANCE)


# ----------------------------------------------------------------------------
# Falling output of inv_1
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_falling_output_energy(product, hand_fall_energy):
    assert agrees(product["rise"]["energy"], hand_fall_energy, ENERGY_TOLERANCE), \
        f"product {product['rise']['energy']:.4g} J, hand {hand_fall_energy:.4g} J"


@pytest.mark.slow
def test_falling_energy_check_has_teeth(product, hand_fall_energy):
    # The falling energy is about -1.7 fJ, charge the input edge pushes back
    # into VPWR, so 5 % of it is about 0.08 fJ. C V^2 of the 10 fF load is
    # 32.4 fJ, some 400 times that, so a load term on this edge fails the check.
    assert LOAD * VDD ** 2 > 100 * ENERGY_TOLERANCE * abs(hand_fall_energy)
    assert not agrees(hand_fall_energy - LOAD * VDD ** 2, hand_fall_energy, ENERGY_TOLERANCE)
    assert not agrees(product["fall"]["energy"], hand_fall_energy, ENERGY_TOLERANCE)


@pytest.mark.slow
def test_falling_output_delay(product, hand_fall):
    delay = hand_fall["output_fall"] - hand_fall["input_rise"]
    assert agrees(product["rise"]["delay"], delay, DELAY_TOLERANCE), \
        f"product {product['rise']['delay']:.4g} s, hand {delay:.4g} s"
    assert not agrees(product["fall"]["delay"], delay, DELAY_TOLERANCE)


# ----------------------------------------------------------------------------
# Leakage of inv_1 in both input states
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter_pins(tmp_path_factory):
    kit = get_kit("sky130_fd_sc_hd")
    return product_pins(kit, kit.cell("sky130_fd_sc_hd__inv_1"), tmp_path_factory.mktemp("inverter_pins"))


@pytest.mark.slow
def test_hand_leakage_is_physical(hand_leakage):
    assert all(0.0 < power < 1e-9 for power in hand_leakage.values())


@pytest.mark.slow
@pytest.mark.parametrize("when", ["!A", "A"])
def test_leakage(inverter_pins, hand_leakage, when):
    _, leakage = inverter_pins
    assert sorted(leakage) == sorted(hand_leakage)
    assert agrees(leakage[when], hand_leakage[when], LEAKAGE_TOLERANCE), \
        f"{when}: product {leakage[when]:.6g} W, hand {hand_leakage[when]:.6g} W"


@pytest.mark.slow
def test_leakage_check_has_teeth(hand_leakage):
    # A high leaks about 1.7 times as much as A low, so swapped states fail
    low, high = hand_leakage["!A"], hand_leakage["A"]
    assert abs(high - low) > 10 * LEAKAGE_TOLERANCE * max(low, high)
    assert not agrees(low, high, LEAKAGE_TOLERANCE)
    assert not agrees(high, low, LEAKAGE_TOLERANCE)


# ----------------------------------------------------------------------------
# Input capacitance of an ideal 2 fF pin
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def capacitance(tmp_path_factory):
    return session_probe.run("capacitance", tmp_path_factory.mktemp("capacitance"))


def test_capacitor_deck_renders():
    harness = capacitor_harness()
    deck = harness.render(harness.default_stimulus())
    assert "capacitor_cell.spice" in deck
    assert ".lib" not in deck
    assert "X1 a y vgnd vnb vpb vpwr capacitor_cell" in deck


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_capacitance(capacitance, edge):
    # Q = C V: 2 fF charged to 1.8 V draws 3.6 fC, and 3.6 fC / 1.8 V = 2 fF
    assert agrees(capacitance[edge]["capacitance"], CAPACITANCE, CAPACITANCE_TOLERANCE), \
        f"{edge}: {capacitance[edge]['capacitance']:.6g} F"


# ----------------------------------------------------------------------------
# Input capacitance that differs between the edges
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clamp_pins(tmp_path_factory):
    return product_pins(ClampKit(), CLAMP_CELL, tmp_path_factory.mktemp("clamp_pins"))


@pytest.mark.slow
def test_clamped_input_capacitance(clamp_pins):
    # The clamp charges the held 1 fF to V on the rise and cuts it off on the
    # fall, so Q = (C1 + C2) V rising and C1 V falling, divided by V. The
    # 0.5 mV left on the clamp node is 0.03 % of the held charge.
    rise, fall = CLAMP_INPUT + CLAMP_HELD, CLAMP_INPUT
    capacitance, _ = clamp_pins
    product_rise, product_fall = capacitance["A"]
    assert agrees(product_rise, rise, CAPACITANCE_TOLERANCE), f"rise: {product_rise:.6g} F, hand {rise:.6g} F"
    assert agrees(product_fall, fall, CAPACITANCE_TOLERANCE), f"fall: {product_fall:.6g} F, hand {fall:.6g} F"


def test_clamped_capacitance_check_has_teeth():
    # the edges differ by half the fall value, a hundred tolerances
    assert not agrees(CLAMP_INPUT, CLAMP_INPUT + CLAMP_HELD, CAPACITANCE_TOLERANCE)
    assert not agrees(CLAMP_INPUT + CLAMP_HELD, CLAMP_INPUT, CAPACITANCE_TOLERANCE)
