# ----------------------------------------------------------------------------
# test_three_state.py
# Three-state arcs, hold element and outcomes on synthetic waveforms
# ----------------------------------------------------------------------------

import dataclasses
import shutil
import subprocess

import numpy as np
import pytest

from dovet.characterise import three_state
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flow import Arc, ArcTables, CellModel
from dovet.characterise.decks import CHARGE_SCALE, Harness
from dovet.errors import CharacterisationError, MeasurementError, SimulationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.liberty import write_library
from dovet.liberty_reader import parse_liberty, table_values
from dovet.characterise.points import Point
from dovet.characterise.worker import Edges, SwitchRequest, run_switch

KIT    = get_kit("sky130_fd_sc_hd")
EBUFN  = "sky130_fd_sc_hd__ebufn_2"
VDD    = 1.8
EDGES  = Edges(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
HOLDS  = ("Z",)
POINT  = Point("tt", 25.0, VDD)

SLEWS  = [5e-12, 5e-11, 5e-10]
LOADS  = [0.5e-15, 5e-15, 50e-15]


def ebufn() -> CellInfo:
    return KIT.cell(EBUFN)


def arcs_by_name() -> dict:
    return {arc.name: arc for arc in cell_arcs(ebufn())}


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def test_ebufn_arcs_and_senses():
    arcs = arcs_by_name()
    assert list(arcs) == ["A to Z", "TE_B to Z three_state_enable", "TE_B to Z three_state_disable"]
    assert [arc.sense for arc in arcs.values()] == ["positive_unate", "negative_unate", "positive_unate"]


def test_data_arc_has_no_disabled_state():
    # TE_B = 1 leaves Z floating, so A to Z runs with TE_B = 0 alone
    arc = arcs_by_name()["A to Z"]
    assert [state.state.as_dict() for state in arc.states] == [{"TE_B": 0}]
    assert arc.input_edges(0) == ("rise", "fall")


@pytest.mark.parametrize("name, input_edge, edges", [
    # enable: A = 1 drives Z up from 0 V, A = 0 down from vdd
    ("TE_B to Z three_state_enable",  "fall", {"A=0": "fall", "A=1": "rise"}),
    # disable: Z leaves 0 V (0 to Z, cell_rise) with A = 0 and vdd (1 to Z, cell_fall) with A = 1
    ("TE_B to Z three_state_disable", "rise", {"A=0": "rise", "A=1": "fall"}),
])
def test_three_state_arcs_run_one_edge_a_state(name, input_edge, edges):
    arc = arcs_by_name()[name]
    found = {}
    for state in range(len(arc.states)):
        assert arc.input_edges(state) == (input_edge,)
        found[arc.states[state].state.label()] = arc.output_edge(state, input_edge)
        other = "rise" if input_edge == "fall" else "fall"
        with pytest.raises(CharacterisationError, match=f"runs the input {input_edge} only"):
            arc.output_edge(state, other)
    assert found == edges


def test_active_high_enable_reverses_the_edges():
    cell = CellInfo("high_enable", 1.0, (PinInfo("A", "input"), PinInfo("EN", "input"),
                                         PinInfo("Z", "output", "A", "!EN")), ("VGND", "VPWR"))
    arcs = {arc.name: arc for arc in cell_arcs(cell)}
    assert [state.state.as_dict() for state in arcs["A to Z"].states] == [{"EN": 1}]
    assert arcs["EN to Z three_state_enable"].input_edges(0) == ("rise",)
    assert arcs["EN to Z three_state_enable"].sense == "positive_unate"
    assert arcs["EN to Z three_state_disable"].input_edges(0) == ("fall",)
    assert arcs["EN to Z three_state_disable"].sense == "negative_unate"


def test_enable_on_both_edges_fails():
    cell = CellInfo("xor_enable", 1.0, (PinInfo("A", "input"), PinInfo("E1", "input"), PinInfo("E2", "input"),
                                        PinInfo("Z", "output", "A", "E1^E2")), ("VGND", "VPWR"))
    with pytest.raises(CharacterisationError, match="xor_enable output Z: pin E1 enables the output on both"):
        cell_arcs(cell)


def test_garbled_three_state_expression_fails():
    cell = CellInfo("garbled", 1.0, (PinInfo("A", "input"), PinInfo("TE_B", "input"),
                                     PinInfo("Z", "output", "A", "(TE_B")), ("VGND", "VPWR"))
    with pytest.raises(Exception, match="missing '\\)'"):
        cell_arcs(cell)


def test_disabled_states_of_ebufn():
    expression = three_state.three_state_expression(ebufn().pin("Z"))
    assert three_state.disabled_states(expression, ["A", "TE_B"]) == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


# ----------------------------------------------------------------------------
# Hold element
# ----------------------------------------------------------------------------

def request(timing_type="combinational", kind="delay", senses=("rise", "fall"), conductance=None, **changes):
    held = three_state.conductance(timing_type) if conductance is None else conductance
    base = SwitchRequest(context="synthetic ebufn", kind=kind, temperature=25.0, vdd=VDD, pin="TE_B", output="Z",
                         senses=senses, ramp_rise=1e-10, ramp_fall=1e-10, window=2e-9, edges=EDGES,
                         levels={"A": 1}, loads={"Z": 1e-15}, supplies=(("VPWR", "vdd"),),
                         timing_type=timing_type, hold_conductance=held, transition=3e-10)
    return dataclasses.replace(base, **changes)


def test_hold_is_zero_in_an_ordinary_run():
    (pin, level, gate), = three_state.hold_sources(request(), "rise", 1e-9, HOLDS)
    assert pin == "Z"
    assert set(level[1::2]) == {0.0} and set(gate[1::2]) == {0.0}


def test_enable_hold_lets_go_before_the_edge():
    held = request(three_state.ENABLE, senses=(None, "rise"))
    (_, level, gate), = three_state.hold_sources(held, "fall", 1e-9, HOLDS)

    # Z rises, so it is held at 0 V; the gate falls from 10 mS to 0 between 5 and 10 ps
    assert set(level[1::2]) == {0.0}
    corners = list(zip(gate[0::2], gate[1::2]))
    assert corners[:3] == [(0.0, 1e-2), (5e-12, 1e-2), (1e-11, 0.0)]
    assert all(value == 0.0 for moment, value in corners if moment >= held.first_edge)
    falling = request(three_state.ENABLE, senses=(None, "fall"))
    (_, level, _), = three_state.hold_sources(falling, "fall", 1e-9, HOLDS)
    assert set(level[1::2]) == {VDD}


def test_disable_pull_is_a_resistor_to_mid_rail():
    (_, level, gate), = three_state.hold_sources(request(three_state.DISABLE), "rise", 1e-9, HOLDS)
    assert set(level[1::2]) == {0.9}
    assert all(value == pytest.approx(1.0 / 300e3, rel=1e-12, abs=0) for value in gate[1::2])


@pytest.mark.parametrize("edge, start, final", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_output_capacitance_drives_the_output(edge, start, final):
    driven = request(kind=three_state.OUTPUT_CAPACITANCE, pin="Z", conductance=three_state.HOLD_CONDUCTANCE)
    (_, level, gate), = three_state.hold_sources(driven, edge, 1e-9, HOLDS)
    assert (level[1], level[5]) == (start, final)
    assert set(gate[1::2]) == {1e-2}


def test_harness_renders_the_hold_element():
    harness = Harness(KIT, ebufn(), "tt")
    deck = harness.render(harness.default_stimulus())
    assert "Bhold_z z hold_z I = v(gate_z) * (v(z) - v(hold_z))" in deck
    assert "Fq_vhold_z 0 q_vhold_z Vhold_z" in deck
    inverter = Harness(KIT, KIT.cell("sky130_fd_sc_hd__inv_1"), "tt")
    assert "Bhold_" not in inverter.render(inverter.default_stimulus())


def test_stimulus_without_the_hold_fails():
    harness = Harness(KIT, ebufn(), "tt")
    stimulus = dataclasses.replace(harness.default_stimulus(), holds=())
    with pytest.raises(SimulationError, match="every supply, input, load and hold"):
        harness.render(stimulus)


# ----------------------------------------------------------------------------
# Outcomes on synthetic waveforms
# ----------------------------------------------------------------------------

class ThreeStateSession:
    """An ebufn whose Z follows the hold element as ngspice would, in closed form.

    In a disable run Z starts at its rail less `droop` volts and, `lag` after
    the enable input's ramp ends, relaxes towards the pull's level with time
    constant `tau`; with no pull it stays put. In an enable run Z starts where
    the hold sets it (or at `floating` with the hold off) and ramps to the
    other rail `lag` after the input edge, over the input's ramp. After a
    drive, Z starts at the rail the driver drives (at `undriven` instead,
    when given), sits at the hold's level from the moment the hold is on,
    and ramps `driven_lag` after the measured edge over `driven_stretch`
    times the input's ramp. Every call of tran is counted.
    """

    def __init__(self, tau=1e-9, lag=50e-12, droop=0.0, floating=0.6, drift=0.0, driven_lag=None,
                 driven_stretch=1.0, undriven=None):
        self.tau, self.lag, self.droop, self.floating, self.drift = tau, lag, droop, floating, drift
        self.driven_lag = lag if driven_lag is None else driven_lag
        self.driven_stretch, self.undriven = driven_stretch, undriven
        self.runs = 0

    def apply(self, stimulus):
        self.stimulus = stimulus

    def tran(self, step, stop, max_step):
        self.runs += 1
        _, _, pwl = next(item for item in self.stimulus.inputs if item[0] == "TE_B")
        (_, level, gate), = self.stimulus.holds
        self.time = np.array(sorted(set(pwl[0::2]) | set(gate[0::2]) | set(np.linspace(0.0, stop, 4001))))
        self.time = self.time[self.time <= stop]
        self.enable = np.interp(self.time, pwl[0::2], pwl[1::2])
        self.waves = {"te_b": self.enable, "a": np.full_like(self.time, VDD * self.a_level()),
                      "hold_z": np.interp(self.time, level[0::2], level[1::2]),
                      "gate_z": np.interp(self.time, gate[0::2], gate[1::2])}
        if pwl[9] > pwl[1]:                                   # TE_B ends high: disable
            end = pwl[4]
            rail = VDD if self.a_level() else 0.0
            start = rail - self.droop if rail else rail + self.droop
            target = level[1] if gate[1] > 0.0 else start
            moved = np.clip(self.time - end - self.lag, 0.0, None)
            self.z = target + (start - target) * np.exp(-moved / self.tau)
        else:                                                 # TE_B ends low: enable
            final = VDD if self.a_level() else 0.0
            if pwl[9] == pwl[1]:                              # low first too: after a drive
                edge, end, lag, stretch, released = pwl[6], pwl[8], self.driven_lag, self.driven_stretch, gate[8]
                driven = final if self.undriven is None else self.undriven
                start = np.where(self.time < gate[4], driven, level[1])
            else:
                edge, end, lag, stretch, released = pwl[2], pwl[4], self.lag, 1.0, gate[4]
                start = np.full_like(self.time, level[1] if gate[1] > 0.0 else self.floating)
            drift = np.clip(self.time - released, 0.0, None) * self.drift
            share = np.clip((self.time - edge - lag) / ((end - edge) * stretch), 0.0, 1.0)
            self.z = start + drift + (final - start - drift) * share
        self.waves["z"] = self.z
        self.waves["q_vin_te_b"] = np.zeros_like(self.time)

    def a_level(self):
        return dict((pin, dc) for pin, dc, _ in self.stimulus.inputs)["A"] / VDD

    def vector(self, name):
        if name == "time":
            return self.time
        if name in self.waves:
            return self.waves[name]
        if name == "vpwr":
            return np.full_like(self.time, VDD)
        return np.zeros_like(self.time)


def disable(a_level=1, **changes):
    sense = "fall" if a_level else "rise"
    return request(three_state.DISABLE, senses=(sense, None), levels={"A": a_level}, input_edges=("rise",),
                   **changes)


def enable(a_level=1, **changes):
    sense = "rise" if a_level else "fall"
    return request(three_state.ENABLE, senses=(None, sense), levels={"A": a_level}, input_edges=("fall",),
                   **changes)


@pytest.mark.parametrize("a_level", [0, 1])
def test_disable_settling_at_mid_rail_is_the_expected_outcome(a_level):
    # Z relaxes from its rail to 0.9 V: it has left the rail by 10 % of the
    # swing when exp(-t / tau) = 0.8, t = tau ln 1.25 after it starts moving,
    # which is 50 ps past the ramp's end; the input crosses 50 % half a ramp in
    tau = 1e-9
    result = run_switch(ThreeStateSession(tau=tau), disable(a_level, window=10e-9), ["A", "TE_B"], ["Z"], HOLDS)
    expected = 0.5e-10 + 50e-12 + tau * np.log(1.25)
    assert result["rise"]["edge"] == ("fall" if a_level else "rise")
    assert result["rise"]["delay"] == pytest.approx(expected, rel=1e-4)

    # 20 to 80 % of the move to mid-rail: tau ln 4
    assert result["rise"]["transition"] == pytest.approx(tau * np.log(4.0), rel=1e-4)
    assert set(result["rise"]) == {"edge", "delay", "transition", "window"}


@pytest.mark.parametrize("a_level", [0, 1])
def test_disable_without_the_pull_fails(a_level):
    # Z stays at its rail, so it neither leaves it nor settles at mid-rail
    with pytest.raises(MeasurementError, match="did not settle within 0.1% of mid-rail"):
        run_switch(ThreeStateSession(), disable(a_level, hold_conductance=0.0, window=10e-9), ["A", "TE_B"], ["Z"],
                   HOLDS)


def test_disable_start_just_inside_the_limit():
    result = run_switch(ThreeStateSession(droop=0.049 * VDD), disable(window=10e-9), ["A", "TE_B"], ["Z"], HOLDS)
    assert result["rise"]["delay"] > 0.0


def test_disable_start_just_past_the_limit_fails():
    with pytest.raises(MeasurementError, match="more than 5% of the swing from its 1.8 V rail"):
        run_switch(ThreeStateSession(droop=0.051 * VDD), disable(window=10e-9), ["A", "TE_B"], ["Z"], HOLDS)


@pytest.mark.parametrize("a_level", [0, 1])
def test_enable_from_the_other_rail(a_level):
    result = run_switch(ThreeStateSession(), enable(a_level), ["A", "TE_B"], ["Z"], HOLDS)
    assert result["fall"]["edge"] == ("rise" if a_level else "fall")
    assert result["fall"]["delay"] == pytest.approx(50e-12, abs=1e-15)
    assert "energy" not in result["fall"]


@pytest.mark.parametrize("a_level, floating", [(1, 1.35), (0, 0.45)])
def test_enable_without_the_hold_fails(a_level, floating):
    # the floating levels of design review finding 28 at 25 C, each on the wrong side
    with pytest.raises(MeasurementError, match="output starts at"):
        run_switch(ThreeStateSession(floating=floating), enable(a_level, hold_conductance=0.0), ["A", "TE_B"],
                   ["Z"], HOLDS)


def test_enable_drift_before_the_edge_just_inside_and_past_the_limit():
    # Z drifts after the hold lets go at 10 ps; by the edge at 20 ps it has moved 10 ps times the rate
    rate = 0.099 * VDD / 10e-12
    run_switch(ThreeStateSession(drift=rate), enable(1), ["A", "TE_B"], ["Z"], HOLDS)
    with pytest.raises(MeasurementError, match="when the input edge begins"):
        run_switch(ThreeStateSession(drift=0.101 * VDD / 10e-12), enable(1), ["A", "TE_B"], ["Z"], HOLDS)


# ----------------------------------------------------------------------------
# Enable runs after a drive
# ----------------------------------------------------------------------------

def test_enable_after_a_drive_stimulus():
    # TE_B falls, so it is low while the driver drives Z, high from 1.05 ns, and falls again at 6 ns
    driven = enable(1, start=three_state.DRIVEN, first_edge=three_state.DRIVEN_EDGE)
    stimulus = driven.stimulus("fall", 8e-9, ["A", "TE_B"], HOLDS)
    inputs = {pin: (dc, pwl) for pin, dc, pwl in stimulus.inputs}
    dc, pwl = inputs["TE_B"]
    assert dc == 0.0
    assert list(zip(pwl[0::2], pwl[1::2])) == [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, VDD), (6e-9, VDD),
                                               (pytest.approx(6.1e-9, rel=1e-12), 0.0)]
    assert set(inputs["A"][1][1::2]) == {VDD}

    # the hold is off during the drive, pulls Z to 0 V from 1.1 ns and lets go 10 ps before the edge
    (_, level, gate), = stimulus.holds
    assert set(level[1::2]) == {0.0}
    assert gate == pytest.approx((0.0, 0.0, 1.1e-9, 0.0, 1.11e-9, 1e-2, 5.98e-9, 1e-2, 5.99e-9, 0.0), rel=1e-12)


@pytest.mark.parametrize("start, changes, match", [
    ("drivn", {}, "start 'drivn' is not one of idle, driven"),
    (three_state.DRIVEN, {"timing_type": three_state.DISABLE}, "only an enable delay run starts after a drive"),
    (three_state.DRIVEN, {"kind": "capacitance"}, "only an enable delay run starts after a drive"),
    (three_state.DRIVEN, {"first_edge": 1.13e-9 - 1e-15}, "comes before the pull"),
])
def test_garbled_start_after_a_drive_fails(start, changes, match):
    request = dataclasses.replace(enable(1, start=start, first_edge=three_state.DRIVEN_EDGE), **changes)
    with pytest.raises(SimulationError, match=match):
        request.stimulus("fall", 8e-9, ["A", "TE_B"], HOLDS)


def test_start_after_a_drive_just_at_its_limit():
    # the pull's gate is on 1.1 to 1.11 ns and lets go from 20 ps before the edge: 1.13 ns is the earliest edge
    request = enable(1, start=three_state.DRIVEN, first_edge=1.13e-9)
    (_, _, gate), = request.stimulus("fall", 3e-9, ["A", "TE_B"], HOLDS).holds
    assert gate[4] <= gate[6] < gate[8]


@pytest.mark.parametrize("driven_lag, stretch, delay_from, transition_from", [
    (40e-12, 1.1, "idle", "driven"),
    (60e-12, 0.9, "driven", "idle"),
])
def test_enable_takes_the_larger_figure_of_the_two_starts(driven_lag, stretch, delay_from, transition_from):
    # The input ramp is 100 ps and crosses 50 % in its middle. Idle: Z ramps
    # over 100 ps from 50 ps after the edge, so the delay is 50 ps and the
    # 20 to 80 % time 60 ps. After a drive Z ramps over stretch times 100 ps
    # from driven_lag after the edge: delay driven_lag + 50 ps (stretch - 1),
    # transition 60 ps times stretch.
    session = ThreeStateSession(driven_lag=driven_lag, driven_stretch=stretch)
    result = run_switch(session, enable(1), ["A", "TE_B"], ["Z"], HOLDS)["fall"]
    expected = {"idle": {"delay": 50e-12, "transition": 60e-12},
                "driven": {"delay": driven_lag + 50e-12 * (stretch - 1.0), "transition": 60e-12 * stretch}}
    assert session.runs == 2
    for start, figures in expected.items():
        for name, value in figures.items():
            assert result["starts"][start][name] == pytest.approx(value, rel=1e-6)
    assert result["delay"] == pytest.approx(expected[delay_from]["delay"], rel=1e-6)
    assert result["transition"] == pytest.approx(expected[transition_from]["transition"], rel=1e-6)


def test_enable_after_a_drive_that_never_drove_fails():
    # Z at mid-rail at t = 0: the driver did not drive it to the rail of the edge's end
    with pytest.raises(MeasurementError, match=r"after a drive: output starts at 0.9 V .* not at the rise rail"):
        run_switch(ThreeStateSession(undriven=0.5 * VDD), enable(1), ["A", "TE_B"], ["Z"], HOLDS)


@pytest.mark.parametrize("request_of, runs", [
    (lambda: enable(1), 2),
    (lambda: enable(1, kind="capacitance"), 1),
    (lambda: disable(1, window=10e-9), 1),
])
def test_only_an_enable_delay_runs_after_a_drive(request_of, runs):
    session = ThreeStateSession()
    try:
        run_switch(session, request_of(), ["A", "TE_B"], ["Z"], HOLDS)
    except MeasurementError:
        pass                     # the synthetic cell draws no input charge; only the count is asked here
    assert session.runs == runs


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def ebufn_model(point: Point) -> CellModel:
    arcs = arcs_by_name()
    grid = np.add.outer(np.array([1.0, 2.0, 4.0]), np.array([0.0, 10.0, 100.0])) * 1e-11
    data = {"cell_rise": grid, "cell_fall": 0.5 * grid, "rise_transition": 2.0 * grid, "fall_transition": 1.5 * grid,
            "rise_power": np.full((3, 3), 3e-15), "fall_power": np.full((3, 3), 1e-15)}
    enable_tables = {name: 1.1 * data[name] for name in three_state.TABLES[three_state.ENABLE]}
    disable_tables = {"cell_rise": 3.0 * grid, "cell_fall": 2.5 * grid, "rise_transition": 4.0 * grid,
                      "fall_transition": 3.5 * grid}
    tables = [ArcTables(arcs["A to Z"], SLEWS, LOADS, data, {}),
              ArcTables(arcs["TE_B to Z three_state_enable"], SLEWS, LOADS, enable_tables, {}),
              ArcTables(arcs["TE_B to Z three_state_disable"], SLEWS, LOADS, disable_tables, {})]
    return CellModel(cell=ebufn(), point=point, arcs=tables,
                     capacitance={"A": (1.3e-15, 1.4e-15), "TE_B": (3.2e-15, 3.3e-15), "Z": (2.8e-15, 2.9e-15)},
                     leakage={"!A&!TE_B": 1e-12, "A&TE_B": 2e-12}, max_capacitance={"Z": 120e-15}, missed=[])


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return write_library(KIT, POINT, [ebufn_model(POINT)], tmp_path_factory.mktemp("ebufn"))


def test_written_z_pin(library):
    cell = parse_liberty(library.read_text(), str(library)).get("cell", EBUFN)
    pin = cell.get("pin", "Z")
    assert pin.attributes["three_state"] == "TE_B"
    # 2.8 and 2.9 fF in the library's picofarads, with their mean
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0028, rel=1e-6, abs=0)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.0029, rel=1e-6, abs=0)
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.00285, rel=1e-6, abs=0)
    groups = [(timing.attributes["related_pin"], timing.attributes["timing_type"], timing.attributes["timing_sense"],
               sorted(group.kind for group in timing.groups))
              for timing in pin.find("timing")]
    assert groups == [
        ("A", "combinational", "positive_unate", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("TE_B", "three_state_enable", "negative_unate",
         ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("TE_B", "three_state_disable", "positive_unate",
         ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])]
    assert [power.attributes["related_pin"] for power in pin.find("internal_power")] == ["A"]


def test_disable_tables_keep_their_edges(library):
    parsed = parse_liberty(library.read_text(), str(library))
    timing = parsed.get("cell", EBUFN).get("pin", "Z").find("timing")[2]
    name = f"delay_{EBUFN}_TE_B_Z_three_state_disable"
    template = parsed.get("lu_table_template", name)
    _, _, rise = table_values(timing.get("cell_rise", name), template)
    _, _, fall = table_values(timing.get("cell_fall", name), template)
    # 3 and 2.5 times 0.01 ns at the first entry
    assert rise[0][0] == pytest.approx(0.03, rel=1e-6, abs=0)
    assert fall[0][0] == pytest.approx(0.025, rel=1e-6, abs=0)


def test_missing_disable_table_fails(tmp_path):
    model = ebufn_model(POINT)
    del model.arcs[2].tables["cell_fall"]
    with pytest.raises(CharacterisationError, match="three_state_disable: no cell_fall table"):
        write_library(KIT, POINT, [model], tmp_path)


def test_three_state_output_without_capacitance_fails(tmp_path):
    model = ebufn_model(POINT)
    del model.capacitance["Z"]
    with pytest.raises(CharacterisationError, match="three-state output Z has no capacitance"):
        write_library(KIT, POINT, [model], tmp_path)


def test_opensta_reads_the_library_without_warning(library, tmp_path):
    sta = shutil.which("sta")
    assert sta is not None, "sta (OpenSTA) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell dovet_sky130_{POINT.name}/{EBUFN}\n")
    finished = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=120)
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert " Z tristate enable=!TE_B function=A" in output, output

    # OpenSTA's arcs: TE_B falling enables Z to 1 or 0, rising disables it from 0 or 1
    arcs = output[output.index("Timing arcs"):].split()
    assert " ".join(arcs) == ("Timing arcs A -> Z combinational ^ -> ^ v -> v "
                              "TE_B -> Z tristate enable v -> Z1 v -> Z0 "
                              "TE_B -> Z tristate disable ^ -> 0Z ^ -> 1Z"), output


def test_yosys_reads_the_library_without_warning(library, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    finished = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {library}"], cwd=tmp_path,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0, output
    assert "warning" not in output.lower(), output


def test_expected_disable_delay_against_a_hand_value():
    # 300 kohm on 10 fF and 3 fF of Z: 3.9 ns, and ln(0.5 / 0.4) of it to leave the rail by 10 % of the swing
    assert three_state.expected_disable_delay(10e-15) == pytest.approx(8.7026e-10, rel=1e-4)
    assert three_state.expected_disable_delay(20e-15) > three_state.expected_disable_delay(10e-15)
