# ----------------------------------------------------------------------------
# test_runs.py
# Covering states per point and output edge
# ----------------------------------------------------------------------------

import math

import pytest

from dovet.errors import CharacterisationError
from dovet.characterise.points import Point
from dovet.characterise.runs import (COVER_ABSOLUTE, COVER_RELATIVE, canonical, covering_states, lattice_positions,
                        probe_positions)

PS = 1e-12


def table(delays, transitions=None):
    """Cover input from {state: [delay at each entry]}; slews equal unless given."""
    if transitions is None:
        transitions = {state: [50 * PS] * len(values) for state, values in delays.items()}
    return {"delay": delays, "transition": transitions}


def test_constants():
    assert COVER_RELATIVE == 0.01
    assert COVER_ABSOLUTE == 0.3e-12


def test_nine_states_within_the_margin_give_the_slowest():
    delays = {state: [(400 - 0.3 * state) * PS, (300 - 0.2 * state) * PS] for state in range(9)}
    delays[5] = [400.5 * PS, 300.5 * PS]
    assert covering_states(table(delays)) == (5,)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_tied_states_stand_for_each_other(order):
    # mux4_2 A0 to X with S0 = S1 = 0: the eight states of A1 to A3 spread by 0.06 %
    # (0.07 ps), and the slowest moves between the nine probe entries (design review,
    # finding 7); one of them covers every entry
    spread = [0.07 * PS * ((state * 5 + entry * 3) % 8) / 7 for state in range(8) for entry in range(9)]
    delays = {state: [116.6 * PS + spread[state * 9 + entry] for entry in range(9)] for state in range(8)}
    if order == "falling":
        delays = {7 - state: values for state, values in delays.items()}
    cover = covering_states(table(delays))
    assert len(cover) == 1
    slowest = [max(delays, key=lambda state: delays[state][entry]) for entry in range(9)]
    assert len(set(slowest)) > 1


@pytest.mark.parametrize("untied", [0, 7], ids=["first state", "last state"])
def test_untied_state_among_tied_ones_is_the_cover(untied):
    # the same eight tied states, one of them 2 % slower at one probe entry only
    delays = {state: [116.6 * PS + 0.01 * PS * ((state + entry) % 8) for entry in range(9)] for state in range(8)}
    delays[untied][4] = 1.02 * 116.6 * PS
    cover = covering_states(table(delays))
    assert cover == (untied,)


@pytest.mark.parametrize("probe", [0, 2], ids=["first entry", "last entry"])
def test_state_slowest_at_one_entry_only_joins(probe):
    delays = {state: [100 * PS, 100 * PS, 100 * PS] for state in range(9)}
    delays[0] = [200 * PS, 200 * PS, 200 * PS]
    delays[4] = [100 * PS, 100 * PS, 100 * PS]
    delays[4][probe] = 250 * PS
    assert covering_states(table(delays)) == (0, 4)


@pytest.mark.parametrize("order", ["delay state first", "slew state first"])
def test_delay_and_slew_covered_by_different_states_keep_both(order):
    slow, slewed = (1, 3) if order == "delay state first" else (3, 1)
    delays = {state: [200 * PS if state == slow else 100 * PS] * 2 for state in range(4)}
    transitions = {state: [90 * PS if state == slewed else 50 * PS] * 2 for state in range(4)}
    assert covering_states(table(delays, transitions)) == (1, 3)


@pytest.mark.parametrize("order", ["lesser first", "lesser last"])
def test_covers_of_one_size_take_the_lesser_shortfall(order):
    # no state covers alone; {0, lesser} falls 0.2 ps short and {0, larger} 0.5 ps
    lesser, larger = (3, 4) if order == "lesser first" else (4, 3)
    delays = {0: [100 * PS, 90 * PS, 90 * PS], 1: [90 * PS, 100 * PS, 90 * PS], 2: [90 * PS, 90 * PS, 100 * PS],
              lesser: [90 * PS, 99.8 * PS, 99.8 * PS], larger: [90 * PS, 99.5 * PS, 99.5 * PS]}
    assert covering_states(table(delays)) == tuple(sorted((0, lesser)))


@pytest.mark.parametrize("short, states", [(0.99, (0,)), (1.01, (0, 1))])
def test_one_percent_just_inside_and_past(short, states):
    # each state is slowest at one entry; 1 % of 100 ps is 1 ps
    delays = {0: [100 * PS, (100 - short) * PS], 1: [(100 - short) * PS, 100 * PS]}
    assert covering_states(table(delays)) == states


@pytest.mark.parametrize("short, states", [(0.29, (0,)), (0.31, (0, 1))])
def test_absolute_floor_just_inside_and_past(short, states):
    # 1 % of 20 ps is 0.2 ps, so the 0.3 ps floor decides
    delays = {0: [20 * PS, (20 - short) * PS], 1: [(20 - short) * PS, 20 * PS]}
    assert covering_states(table(delays)) == states


@pytest.mark.parametrize("short, states", [(0.99, (0,)), (1.01, (0, 1))])
def test_slew_margin_just_inside_and_past(short, states):
    delays = {0: [100 * PS, 100 * PS], 1: [90 * PS, 90 * PS]}
    transitions = {0: [100 * PS, (100 - short) * PS], 1: [90 * PS, 100 * PS]}
    assert covering_states(table(delays, transitions)) == states


def test_negative_delays_measured_from_the_largest():
    # a slow input ramp gives negative delays; 1 % of |-100 ps| is 1 ps
    delays = {0: [-100 * PS, -100.5 * PS], 1: [-100.9 * PS, -99 * PS]}
    assert covering_states(table(delays)) == (1,)


@pytest.mark.parametrize("figures", [
    table({0: [float("nan")], 1: [1 * PS]}),
    table({0: [float("inf")], 1: [1 * PS]}),
    table({0: [1 * PS], 1: [None]}),
    table({0: [1 * PS, 2 * PS], 1: [1 * PS]}),
    table({}),
    table({0: []}),
    {"delay": {0: [1 * PS]}, "transition": {1: [1 * PS]}},
    {"delay": {0: [1 * PS]}},
], ids=["nan", "inf", "none", "short", "no states", "no entries", "other states", "no slew"])
def test_missing_or_garbled_figure_fails(figures):
    with pytest.raises(CharacterisationError):
        covering_states(figures)


def test_probe_positions_are_first_middle_and_last():
    slews = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    loads = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
    assert probe_positions(slews, loads) == [(slew, load) for slew in (1.0, 4.0, 7.0) for load in (10.0, 40.0, 70.0)]


def test_lattice_holds_the_probes_and_the_midpoints_between_them():
    slews = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    loads = [1.0, 3.0, 9.0, 27.0, 81.0, 243.0, 729.0]
    lattice = lattice_positions(slews, loads)
    slew_values = [1.0, math.sqrt(8.0), 8.0, math.sqrt(8.0 * 64.0), 64.0]
    load_values = [1.0, math.sqrt(27.0), 27.0, math.sqrt(27.0 * 729.0), 729.0]
    assert lattice == [(canonical(slew), canonical(load)) for slew in slew_values for load in load_values]
    assert set(probe_positions(slews, loads)) <= set(lattice)


# ----------------------------------------------------------------------------
# States of an entry
# ----------------------------------------------------------------------------

INDEX = Point("tt", 25.0, 1.8)
OTHER = Point("tt", 100.0, 1.8)
SECOND = Point("tt", -40.0, 1.2)
SLEWS = [1e-11, 2e-11, 5e-11, 1e-10]
LOADS = [1e-15, 2e-15, 5e-15, 1e-14]
OFF_PROBE = (2e-11, 2e-15)          # an entry of the 4 by 4 grid that is no probe


@pytest.fixture
def runs():
    from dovet.characterise.arcs import cell_arcs
    from dovet.characterise.flow import IndexSettings
    from dovet.kits import get_kit
    from dovet.characterise.runs import StateRuns

    kit = get_kit("sky130_fd_sc_hd")
    cell = kit.cell("sky130_fd_sc_hd__a222oi_1")
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1 to Y")
    runs.slews[arc] = list(SLEWS)
    runs.loads[arc] = list(LOADS)
    runs.set_screening(arc, SLEWS, LOADS)
    runs.index_points = (INDEX,)
    return runs, arc


def fake_results(runs, arc, point, delays, positions=None):
    """Results of every state at the given positions; delays[state] is (output rise, output fall).

    Each slew is half its delay, so the slowest state has the largest slew too.
    """
    positions = positions or ([(slew, load) for slew in runs.slews[arc] for load in runs.loads[arc]]
                              + runs.lattice[arc])
    for slew, load in positions:
        for state, (rise, fall) in enumerate(delays):
            runs.results[(point, arc, state, canonical(slew), canonical(load))] = {
                "rise": {"edge": "fall", "delay": fall, "transition": 0.5 * fall, "energy": 1e-15},
                "fall": {"edge": "rise", "delay": rise, "transition": 0.5 * rise, "energy": 1e-15}}


def test_every_entry_runs_the_cover_of_its_point(runs):
    runs, arc = runs
    runs.covers[(OTHER, arc, "rise")] = (2,)
    runs.covers[(INDEX, arc, "rise")] = (2, 5)
    for position in [(1e-10, 1e-15), OFF_PROBE]:
        assert runs.states(OTHER, arc, *position, "rise") == (2,)
        assert runs.states(INDEX, arc, *position, "rise") == (2, 5)


def test_index_points_screen_the_lattice_and_others_the_probes(runs):
    runs, arc = runs
    assert runs.screening_positions(INDEX, arc) == runs.lattice[arc]
    assert runs.screening_positions(OTHER, arc) == runs.probes[arc]
    assert len(runs.lattice[arc]) == 25 and len(runs.probes[arc]) == 9


def test_entry_of_an_unscreened_point_fails(runs):
    runs, arc = runs
    with pytest.raises(CharacterisationError, match="no states were screened for the rise output"):
        runs.states(OTHER, arc, *OFF_PROBE, "rise")


def test_entry_with_no_states_fails(runs):
    runs, arc = runs
    runs.covers[(OTHER, arc, "fall")] = ()
    with pytest.raises(CharacterisationError, match="has no states"):
        runs.states(OTHER, arc, *OFF_PROBE, "fall")


def test_arc_without_probes_fails(runs):
    runs, arc = runs
    del runs.probes[arc]
    with pytest.raises(CharacterisationError, match="no probe entries"):
        runs.states(OTHER, arc, *OFF_PROBE, "rise")
    with pytest.raises(CharacterisationError, match="no probe entries"):
        runs.screening_positions(OTHER, arc)


@pytest.mark.parametrize("probe", [(1e-11, 1e-15), (1e-10, 1e-14)], ids=["first entry", "last entry"])
def test_state_slowest_at_one_probe_entry_only_joins(runs, probe):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    delays[0] = (200 * PS, 200 * PS)
    fake_results(runs, arc, OTHER, delays)
    special = list(delays)
    special[4] = (250 * PS, 100 * PS)             # slowest on the rising output at one probe entry
    fake_results(runs, arc, OTHER, special, positions=[probe])
    runs.choose_cover(OTHER, arc)
    assert runs.own_covers[(OTHER, arc, "rise")] == (0, 4)
    assert runs.own_covers[(OTHER, arc, "fall")] == (0,)


def slower_at(runs, arc, point, positions, rise):
    """State 0 slowest at 200 ps everywhere but at positions, where state 6 rises in `rise`."""
    delays = [(100 * PS, 100 * PS)] * 9
    delays[0] = (200 * PS, 200 * PS)
    fake_results(runs, arc, point, delays)
    special = list(delays)
    special[6] = (rise, 100 * PS)
    fake_results(runs, arc, point, special, positions=positions)


def test_state_slower_off_the_probes_stays_out_at_other_points(runs):
    # a point that is no index point screens the nine probes only
    runs, arc = runs
    slower_at(runs, arc, OTHER, [OFF_PROBE], 300 * PS)
    runs.choose_cover(OTHER, arc)
    assert runs.own_covers[(OTHER, arc, "rise")] == (0,)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_state_slowest_on_one_edge_runs_on_that_edge_only(runs, order):
    runs, arc = runs
    delays = [(150 * PS, 150 * PS)] * 9
    if order == "rise first":
        delays[3] = (200 * PS, 50 * PS)           # slowest rising output, fastest falling
        slow_edge, fast_edge = "rise", "fall"
    else:
        delays[3] = (50 * PS, 200 * PS)
        slow_edge, fast_edge = "fall", "rise"
    fake_results(runs, arc, OTHER, delays, positions=runs.probes[arc])
    runs.screen([OTHER], [arc])
    assert runs.covers[(OTHER, arc, slow_edge)] == (3,)
    assert runs.covers[(OTHER, arc, fast_edge)] == (0,)
    items = runs.items(OTHER, arc, [OFF_PROBE])
    assert [(item[2], item[5]) for item in items] == [(0, "rise") if fast_edge == "rise" else (3, "rise"),
                                                      (3, "fall") if slow_edge == "fall" else (0, "fall")]


class CountingRunner:
    """Answers every request with one delay a state, and keeps each request."""

    def __init__(self, delays, arc):
        self.delays = delays
        self.arc = arc
        self.requests = []

    def run(self, harness, requests):
        results = []
        for request in requests:
            self.requests.append(request)
            state = self.state(request)
            result = {"window": request.window}
            for input_edge in request.input_edges:
                output_edge = request.sense(input_edge)
                rise, fall = self.delays[state]
                delay = rise if output_edge == "rise" else fall
                result[input_edge] = {"edge": output_edge, "delay": delay, "transition": 0.5 * delay,
                                      "energy": 1e-15}
            results.append(result)
        return results

    def state(self, request):
        return next(number for number, item in enumerate(self.arc.states) if item.state.as_dict() == request.levels)


def test_run_simulates_the_one_input_edge_of_its_output_edge(runs):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    runner = CountingRunner(delays, arc)
    runs.runner = runner
    runs.simulate([(OTHER, arc, 0, 1e-10, 1e-15, "rise"), (OTHER, arc, 0, 1e-10, 1e-15, "rise")])
    assert len(runner.requests) == 1
    assert runner.requests[0].input_edges == ("fall",)          # A1 to Y is negative unate
    assert runs.runs == 1
    assert runs.edge_runs == {"rise": 1, "fall": 0}
    runs.simulate([(OTHER, arc, 0, 1e-10, 1e-15)])
    assert [request.input_edges for request in runner.requests] == [("fall",), ("rise",)]
    assert runs.edge_runs == {"rise": 1, "fall": 1}


class PointRunner(CountingRunner):
    """Delays of every state by point."""

    def __init__(self, delays, arc):
        super().__init__(None, arc)
        self.by_point = delays

    def run(self, harness, requests):
        results = []
        for request in requests:
            point = next(point for point in self.by_point if point.temperature == request.temperature
                         and point.vdd == request.vdd)
            self.delays = self.by_point[point]
            results += super().run(harness, [request])
        return results


def test_state_slowest_far_from_the_index_points_lands_in_the_table(runs):
    # A state 12 % faster than the slowest at both index points is slowest at
    # a point far from them. That point's own cover runs it, and the index
    # points' cover is carried there too.
    runs, arc = runs
    runs.index_points = (INDEX, SECOND)
    at_index = [(100 * PS, 100 * PS)] * 9
    at_index[0] = (200 * PS, 200 * PS)
    at_index[7] = (176 * PS, 176 * PS)
    at_other = [(100 * PS, 100 * PS)] * 9
    at_other[0] = (200 * PS, 200 * PS)
    at_other[7] = (210 * PS, 210 * PS)
    runs.runner = PointRunner({INDEX: at_index, SECOND: at_index, OTHER: at_other}, arc)
    runs.screen([INDEX, SECOND, OTHER], [arc])
    for point in (INDEX, SECOND):
        assert runs.covers[(point, arc, "rise")] == (0,)
    assert runs.own_covers[(OTHER, arc, "rise")] == (7,)
    assert runs.covers[(OTHER, arc, "rise")] == (0, 7)
    runs.simulate(runs.items(OTHER, arc, [OFF_PROBE]))
    assert runs.entry(OTHER, arc, *OFF_PROBE, "rise", "delay") == pytest.approx(210 * PS, rel=1e-9, abs=0)
    assert runs.entry(OTHER, arc, *OFF_PROBE, "fall", "delay") == pytest.approx(210 * PS, rel=1e-9, abs=0)


def test_state_the_lattice_catches_joins_the_cover_at_every_point(runs):
    # state 6 is slowest on the rising output only at a lattice entry between
    # the probes of the index point, where every state runs; it joins the
    # cover there and is carried to the other point, whose probes never see it
    runs, arc = runs
    between = next(position for position in runs.lattice[arc] if position not in runs.probes[arc])
    for point in (INDEX, OTHER):
        slower_at(runs, arc, point, [between], 203 * PS)
    runs.screen([INDEX], [arc])
    runs.screen([OTHER], [arc])
    assert runs.covers[(INDEX, arc, "rise")] == (0, 6)
    assert runs.covers[(INDEX, arc, "fall")] == (0,)
    assert runs.own_covers[(OTHER, arc, "rise")] == (0,)
    assert runs.covers[(OTHER, arc, "rise")] == (0, 6)
    assert runs.covers[(OTHER, arc, "fall")] == (0,)
    assert runs.entry(OTHER, arc, *between, "rise", "delay") == pytest.approx(203 * PS, rel=1e-9, abs=0)


def test_state_slowest_only_at_a_judged_centre_is_not_run_there(runs):
    # a judged cell centre off the lattice runs the covering states only, so
    # a state slower there alone is in no cover and the entry gives the cover's
    # delay (the case of the listed miss dovet:between_lattice)
    runs, arc = runs
    centre = (canonical(math.sqrt(SLEWS[0] * SLEWS[1])), canonical(math.sqrt(LOADS[0] * LOADS[1])))
    assert centre not in runs.lattice[arc]
    slower_at(runs, arc, INDEX, [centre], 230 * PS)
    runs.screen([INDEX], [arc])
    assert runs.covers[(INDEX, arc, "rise")] == (0,)
    assert [item[2] for item in runs.items(INDEX, arc, [centre])] == [0, 0]
    assert runs.entry(INDEX, arc, *centre, "rise", "delay") == pytest.approx(200 * PS, rel=1e-9, abs=0)


def test_index_point_cover_outside_the_committed_states_fails(runs):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    delays[2] = (200 * PS, 200 * PS)
    fake_results(runs, arc, INDEX, delays)
    runs.carry(arc, "rise", [0])
    runs.carry(arc, "fall", [2])
    runs.carried_fixed = True
    with pytest.raises(CharacterisationError, match="which the committed index does not carry"):
        runs.screen([INDEX], [arc])


@pytest.mark.parametrize("order", ["slew state first", "slew state last"])
def test_state_of_the_largest_slew_joins_the_cover(runs, order):
    # the table takes the largest slew over the states run, so a state whose
    # slew leads at a probe entry runs everywhere, though its delay does not
    runs, arc = runs
    slow, slewed = (2, 5) if order == "slew state first" else (5, 2)
    for slew, load in runs.probes[arc]:
        for state in range(9):
            delay = 200 * PS if state == slow else 100 * PS
            transition = 90 * PS if state == slewed else 50 * PS
            runs.results[(OTHER, arc, state, slew, load)] = {
                edge: {"edge": arc.output_edge(state, edge), "delay": delay, "transition": transition,
                       "energy": 1e-15} for edge in ("rise", "fall")}
    runs.screen([OTHER], [arc])
    for edge in ("rise", "fall"):
        assert runs.covers[(OTHER, arc, edge)] == tuple(sorted((slow, slewed)))


# ----------------------------------------------------------------------------
# Tables of an arc in one pass
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["slow state first", "slow state last"])
def test_arc_tables_hold_what_each_entry_gives(runs, order):
    # every entry differs, the slowest state and the one of the largest slew
    # differ, and the two output edges run different covers
    runs, arc = runs
    slow, slewed = (2, 5) if order == "slow state first" else (5, 2)
    for row, slew in enumerate(runs.slews[arc]):
        for column, load in enumerate(runs.loads[arc]):
            base = (1 + row) * (10 + column) * PS
            for state in range(9):
                delay = base * (2.0 if state == slow else 1.0 + 0.01 * state)
                transition = base * (1.5 if state == slewed else 0.4)
                runs.results[(OTHER, arc, state, slew, load)] = {
                    edge: {"edge": arc.output_edge(state, edge), "delay": delay * (1.1 if edge == "rise" else 1.0),
                           "transition": transition, "energy": (state + 1) * 1e-15}
                    for edge in ("rise", "fall")}
    runs.covers[(OTHER, arc, "rise")] = tuple(range(9))
    runs.covers[(OTHER, arc, "fall")] = tuple(sorted((slow, slewed)))
    tables, run = runs.arc_tables(OTHER, arc)
    figures = {"cell": "delay", "transition": "transition", "power": "energy"}
    for name, table in tables.items():
        parts = name.split("_")
        edge, figure = (parts[1], "delay") if parts[0] == "cell" else (parts[0], figures[parts[1]])
        for row, slew in enumerate(runs.slews[arc]):
            for column, load in enumerate(runs.loads[arc]):
                assert table[row, column] == runs.entry(OTHER, arc, slew, load, edge, figure)
    assert list(tables) == ["cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
                            "fall_power"]
    assert run == {"rise": set(range(9)), "fall": {slow, slewed}}
    assert tables["fall_power"][1, 1] == (slow + 1) * 1e-15
    assert tables["rise_power"][1, 2] == (slow + 1) * 1e-15


def test_arc_tables_fail_on_a_missing_run(runs):
    runs, arc = runs
    fake_results(runs, arc, OTHER, [(100 * PS, 100 * PS)] * 9)
    runs.covers[(OTHER, arc, "rise")] = (0,)
    runs.covers[(OTHER, arc, "fall")] = (0,)
    del runs.results[(OTHER, arc, 0, SLEWS[-1], LOADS[1])]
    with pytest.raises(KeyError):
        runs.arc_tables(OTHER, arc)


# ----------------------------------------------------------------------------
# Covers of a committed index
# ----------------------------------------------------------------------------

def test_stored_covers_become_the_states_of_every_entry(runs):
    runs, arc = runs
    labels = [item.state.label() for item in arc.states]
    runs.carry(arc, "rise", [4])
    runs.take_covers(OTHER, arc, {"rise": [labels[4], labels[1]], "fall": [labels[7]]})
    assert runs.states(OTHER, arc, *OFF_PROBE, "rise") == (1, 4)
    assert runs.states(OTHER, arc, *OFF_PROBE, "fall") == (7,)
    assert runs.own_covers == {}


@pytest.mark.parametrize("timing_type, edge, serving", [
    ("three_state_enable", "rise", "A=1"), ("three_state_enable", "fall", "A=0"),
    ("three_state_disable", "rise", "A=0"), ("three_state_disable", "fall", "A=1")])
def test_stored_cover_of_a_three_state_arc_takes_the_states_of_its_edge(timing_type, edge, serving):
    from dovet.characterise.arcs import cell_arcs
    from dovet.characterise.flow import IndexSettings
    from dovet.kits import get_kit
    from dovet.characterise.runs import StateRuns

    kit = get_kit("sky130_fd_sc_hd")
    cell = kit.cell("sky130_fd_sc_hd__ebufn_2")
    arc = next(arc for arc in cell_arcs(cell) if arc.timing_type == timing_type)
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    other = "A=0" if serving == "A=1" else "A=1"
    cover = {edge: [serving], ("fall" if edge == "rise" else "rise"): [other]}
    runs.take_covers(OTHER, arc, cover)
    assert runs.covers[(OTHER, arc, edge)] == (arc.states.index(next(item for item in arc.states
                                                                     if item.state.label() == serving)),)
    with pytest.raises(CharacterisationError, match=rf"the {edge} output's cover at tt_100C_1v80 in the index names "
                                                    rf"states \['{other}'\], which do not move that output"):
        runs.take_covers(OTHER, arc, {**cover, edge: [other]})


@pytest.mark.parametrize("load, expected", [(1.99e-15, 2e-15), (2.01e-15, 2.01e-15), (10e-15, 10e-15)])
def test_expected_transition_is_the_slope_times_the_load_floored_at_2_ff(runs, load, expected):
    state_runs, _ = runs
    state_runs.slope[INDEX] = 2e4
    assert state_runs.expected_transition(INDEX, load) == pytest.approx(2e4 * expected, rel=1e-12)
    assert state_runs.window(INDEX, 5e-12, load) == pytest.approx(
        2e-11 + max(state_runs.ramps(5e-12)) + 6.0 * 2e4 * expected, rel=1e-12)
