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
from dovet.decks import Harness
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, Kit, PinInfo

CASES = Path(__file__).parent / "cases"

# conditions written into peer_inv_1_energy.sp
VDD = 1.8
LOAD = 10e-15
WINDOW = 2.166667e-9 - 1e-9

ENERGY_TOLERANCE = 0.05
DELAY_TOLERANCE = 0.01
CAPACITANCE = 2e-15
CAPACITANCE_TOLERANCE = 0.005

MEASURES = ("charge_vpwr", "charge_vpb", "current_vpwr", "current_vpb", "input_fall", "output_rise")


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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    data = session_probe.run("delay", tmp_path_factory.mktemp("product"))
    first = data["runs"][0]
    assert first["label"] == "nominal"
    return first["result"]


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The .meas results of the hand deck, run by the ngspice program."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    folder = tmp_path_factory.mktemp("hand")
    text = (CASES / "peer_inv_1_energy.sp").read_text()
    deck = folder / "peer_inv_1_energy.sp"
    deck.write_text(Template(text).substitute(pdk_root=os.environ["PDK_ROOT"]))

    finished = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr

    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE))
    missing = [name for name in MEASURES if name not in found]
    assert not missing, f"ngspice gave no value for {missing}:\n{finished.stdout}"
    return {name: float(found[name]) for name in MEASURES}


@pytest.fixture(scope="module")
def hand_energy(hand):
    # Source currents are positive into the + terminal, so drawn charge is negative.
    charge = -(hand["charge_vpwr"] + hand["charge_vpb"])
    leakage = -VDD * (hand["current_vpwr"] + hand["current_vpb"])
    return VDD * charge - leakage * WINDOW - LOAD * VDD ** 2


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
