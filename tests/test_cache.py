# ----------------------------------------------------------------------------
# test_cache.py
# Cache keys follow the deck and the measurement
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from dovet.characterise.cache import Cache, file_digest
from dovet.characterise.decks import Harness
from dovet.errors import KitError
from dovet.kits import get_kit
from dovet.characterise.worker import Edges, SwitchRequest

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


# every value of a request but its context, each changed once
CHANGED = {
    "kind": "capacitance", "temperature": 100.0, "vdd": 1.2, "pin": "B", "output": "X",
    "senses": ("rise", "fall"), "ramp_rise": 2e-10, "ramp_fall": 2e-10, "window": 2e-9,
    "edges": dataclasses.replace(EDGES, lower_fall=0.1), "levels": {"B": 1}, "loads": {"Y": 2e-15},
    "supplies": (("VPWR", "vdd"), ("VGND", "gnd")), "first_edge": 3e-11, "input_edges": ("rise",),
    "samples": 4000, "timing_type": "three_state_enable", "hold_conductance": 1e-2, "transition": 3e-10,
    "start": "driven",
}


def test_every_value_of_a_request_is_in_its_key(harness, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    names = {item.name for item in dataclasses.fields(SwitchRequest)} - {"context"}
    assert set(CHANGED) == names
    keys = {name: cache.key(harness, request(**{name: value})) for name, value in CHANGED.items()}
    assert len(set(keys.values()) | {cache.key(harness, request())}) == len(CHANGED) + 1


def test_context_and_dictionary_order_leave_the_key(harness, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    one = request(context="first run", loads={"Y": 1e-15, "Z": 2e-15})
    other = request(context="second run", loads={"Z": 2e-15, "Y": 1e-15})
    assert cache.key(harness, one) == cache.key(harness, other)


def test_harness_section_and_options_change_key(harness, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    other_section = Harness(harness.kit, harness.cell, "ss")
    other_options = Harness(harness.kit, harness.cell, "tt", ("reltol=1e-4",))
    keys = {cache.key(item, request()) for item in (harness, other_section, other_options)}
    assert len(keys) == 3


def test_unknown_request_has_no_key(harness, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    with pytest.raises(TypeError, match="tuple"):
        cache.key(harness, ("inv_1", 25.0))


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
    assert (cache.hits, cache.misses) == (1, 1)


def test_lookup_past_one_chunk(tmp_path):
    from dovet.characterise.cache import LOOKUP_CHUNK
    cache = Cache(tmp_path / "cache.sqlite", "environment")
    stored = {f"k{number}": {"rise": {"delay": number * 1e-12}} for number in range(0, 2 * LOOKUP_CHUNK + 3, 2)}
    cache.put(stored)
    keys = [f"k{number}" for number in range(2 * LOOKUP_CHUNK + 3)]
    found = cache.get(keys)
    assert found == stored
    assert (cache.hits, cache.misses) == (len(stored), len(keys) - len(stored))


# ----------------------------------------------------------------------------
# ngspice init files and modules
# ----------------------------------------------------------------------------

class BareKit:
    """A kit with no files of its own but the OSDI modules given."""

    def __init__(self, modules=()):
        self.modules = list(modules)

    def input_files(self):
        return []

    def osdi_modules(self):
        return self.modules

    def init_files(self):
        return []


SPINIT = """* init
alias exit quit
unset osdi_enabled
if $?xspice_enabled
 codemodel {folder}/analog.cm
end
if $?osdi_enabled
 osdi {folder}/absent.osdi
end
"""


@pytest.fixture
def scripts(tmp_path, monkeypatch):
    folder = tmp_path / "scripts"
    folder.mkdir()
    (folder / "analog.cm").write_bytes(b"code model one")
    (folder / "spinit").write_text(SPINIT.format(folder=folder))
    monkeypatch.setenv("SPICE_SCRIPTS", str(folder))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "home").mkdir()
    return folder


def test_init_files_follow_the_guards(scripts):
    from dovet.characterise.cache import init_files
    from dovet.characterise.session import library_path
    assert init_files(library_path()) == [scripts / "spinit", scripts / "analog.cm"]


def test_missing_module_in_a_taken_branch_fails(scripts):
    from dovet.characterise.cache import init_files
    from dovet.characterise.session import library_path
    (scripts / "analog.cm").unlink()
    with pytest.raises(KitError, match=r"spinit:5: module .*analog.cm is missing"):
        init_files(library_path())


def test_missing_init_file_fails(scripts):
    from dovet.characterise.cache import init_files
    from dovet.characterise.session import library_path
    (scripts / "spinit").unlink()
    with pytest.raises(KitError, match="init file .* is missing"):
        init_files(library_path())


def test_unbalanced_init_file_fails(scripts):
    from dovet.characterise.cache import init_files
    from dovet.characterise.session import library_path
    (scripts / "spinit").write_text("end\n")
    with pytest.raises(KitError, match="'end' without 'if'"):
        init_files(library_path())


def test_module_changed_under_the_same_path_changes_the_environment(scripts):
    from dovet.characterise.cache import environment_digest
    from dovet.characterise.session import library_path
    before = environment_digest(BareKit(), library_path())
    (scripts / "analog.cm").write_bytes(b"code model two")
    assert environment_digest(BareKit(), library_path()) != before


def test_osdi_module_changed_under_the_same_path_changes_the_environment(scripts, tmp_path):
    from dovet.characterise.cache import environment_digest
    from dovet.characterise.session import library_path
    module = tmp_path / "psp103.osdi"
    module.write_bytes(b"compiled model one")
    before = environment_digest(BareKit([module]), library_path())
    module.write_bytes(b"compiled model two")
    assert environment_digest(BareKit([module]), library_path()) != before


def test_user_init_file_changes_the_environment(scripts, tmp_path):
    from dovet.characterise.cache import environment_digest, init_files
    from dovet.characterise.session import library_path
    before = environment_digest(BareKit(), library_path())
    (tmp_path / "home" / ".spiceinit").write_text("set ngbehavior=hs\n")
    assert tmp_path / "home" / ".spiceinit" in init_files(library_path())
    assert environment_digest(BareKit(), library_path()) != before
