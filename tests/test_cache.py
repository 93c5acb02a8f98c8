# ----------------------------------------------------------------------------
# test_cache.py
# Cache keys follow the deck and the measurement
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from dovet.cache import Cache, file_digest
from dovet.decks import Harness
from dovet.errors import KitError
from dovet.kits import get_kit
from dovet.worker import Edges, SwitchRequest

EDGES = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


@pytest.fixture(scope="module")
def harness():
    kit = get_kit("sky130_fd_sc_hd")
    return Harness(kit, kit.cell("sky130_fd_sc_hd__inv_1"), "tt")


def request(**changes) -> SwitchRequest:
    base = SwitchRequest(context="inv_1", kind="delay", temperature=25.0, vdd=1.8, pin="A", output="Y",
                         senses=("fall", "rise"), ramp_rise=1e-10, ramp_fall=1e-10, window=1e-9, edges=EDGES,
                         loads={"Y": 1e-15}, supplies=(("VPWR", "vdd"), ("VGND", "gnd"), ("VPB", "vdd"), ("VNB", "gnd")))
    return dataclasses.replace(base, **changes)


def test_same_request_same_key(harness, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    assert cache.key(harness, request()) == cache.key(harness, request())


@pytest.mark.parametrize("changes", [
    {"temperature": 100.0}, {"vdd": 1.2}, {"ramp_rise": 2e-10}, {"loads": {"Y": 2e-15}},
    {"senses": ("rise", "fall")}, {"kind": "capacitance"},
    {"edges": dataclasses.replace(EDGES, upper_rise=0.9)},
])
def test_changed_deck_or_measurement_changes_key(harness, tmp_path, changes):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    assert cache.key(harness, request(**changes)) != cache.key(harness, request())


def test_environment_changes_key(harness, tmp_path):
    first = Cache(tmp_path / "first.sqlite", "environment one")
    second = Cache(tmp_path / "second.sqlite", "environment two")
    assert first.key(harness, request()) != second.key(harness, request())


@pytest.mark.parametrize("line, body", [('.include "model.spice"', "{}"),
                                        ('.lib "model.spice" tt', ".lib tt\n{}.endl tt\n")],
                         ids=["include", "library section"])
def test_included_file_changed_under_the_same_path(tmp_path, line, body):
    model = tmp_path / "model.spice"
    top = tmp_path / "top.spice"
    model.write_text(body.format(".param vth0=0.45\n"))
    top.write_text(line + "\n")
    before = file_digest(top)
    model.write_text(body.format(".param vth0=0.46\n"))
    assert file_digest(top) != before


def test_section_header_is_no_include(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".lib tt\n.param vth0=0.45\n.endl tt\n")
    file_digest(top)


@pytest.mark.parametrize("line", ['.include "absent.spice"', ".inc absent.spice", '.lib "absent.spice" tt'])
def test_missing_included_file_fails(tmp_path, line):
    top = tmp_path / "top.spice"
    top.write_text(f"* top\n{line}\n")
    with pytest.raises(KitError, match=r"top.spice:2: included file .*absent.spice is missing"):
        file_digest(top)


def test_store_and_read_back(tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    cache.put({"k": {"rise": {"delay": 1.5e-11}}})
    assert cache.get(["k", "absent"]) == {"k": {"rise": {"delay": 1.5e-11}}}
