# ----------------------------------------------------------------------------
# test_runs.py
# Side states an entry runs away from the index points
# ----------------------------------------------------------------------------

import pytest

from dovet.errors import CharacterisationError
from dovet.points import Point
from dovet.runs import NEAR_ABSOLUTE, NEAR_RELATIVE, near_states

PS = 1e-12


def figures(*delays):
    return dict(enumerate(delays))


def test_constants():
    assert NEAR_RELATIVE == 0.10
    assert NEAR_ABSOLUTE == 2e-12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_just_inside_ten_percent_is_near(order):
    delays = [400 * PS, 400 * PS * (1 - 0.099)]
    assert near_states(figures(*[delays[position] for position in order])) == {0, 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_just_past_ten_percent_is_not(order):
    delays = [400 * PS, 400 * PS * (1 - 0.101)]
    slowest = order.index(0)
    assert near_states(figures(*[delays[position] for position in order])) == {slowest}


def test_two_picosecond_floor_for_short_delays():
    # 10 % of 5 ps is 0.5 ps; the floor keeps a state 1.9 ps short
    assert near_states(figures(5 * PS, 3.1 * PS)) == {0, 1}
    assert near_states(figures(5 * PS, 2.9 * PS)) == {0}


def test_negative_delays_measured_from_the_largest():
    # a slow input ramp gives negative delays; 10 % of |-30 ps| is 3 ps
    assert near_states(figures(-30 * PS, -32.9 * PS, -33.1 * PS)) == {0, 1}


def test_garbled_figure_fails():
    with pytest.raises(Exception):
        near_states({0: float("nan"), 1: 1 * PS})
    with pytest.raises(Exception):
        near_states({})


# ----------------------------------------------------------------------------
# States of an entry
# ----------------------------------------------------------------------------

@pytest.fixture
def runs():
    from dovet.arcs import cell_arcs
    from dovet.characterise import IndexSettings
    from dovet.kits import get_kit
    from dovet.runs import StateRuns

    kit = get_kit("sky130_fd_sc_hd")
    cell = kit.cell("sky130_fd_sc_hd__a222oi_1")
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1 to Y")
    runs.slews[arc] = [1e-11, 1e-10]
    runs.loads[arc] = [1e-15, 1e-14]
    runs.index_points = (INDEX,)
    return runs, arc


INDEX = Point("tt", 25.0, 1.8)
OTHER = Point("tt", 100.0, 1.8)


def test_grid_entry_at_an_index_point_runs_every_state(runs):
    runs, arc = runs
    assert runs.states(INDEX, arc, 1e-10, 1e-15) == tuple(range(9))


def test_position_between_entries_without_states_fails(runs):
    runs, arc = runs
    with pytest.raises(CharacterisationError, match="no states were chosen between"):
        runs.states(INDEX, arc, 3e-11, 1e-15)


def test_entry_at_another_point_without_states_fails(runs):
    runs, arc = runs
    with pytest.raises(CharacterisationError, match="has no states from the index points"):
        runs.states(OTHER, arc, 1e-10, 1e-15)


def fake_results(runs, arc, point, delays):
    """Results of every state at every grid entry; delays[state] is (output rise, output fall)."""
    for slew in runs.slews[arc]:
        for load in runs.loads[arc]:
            for state, (rise, fall) in enumerate(delays):
                runs.results[(point, arc, state, slew, load)] = {
                    "rise": {"edge": "fall", "delay": fall, "transition": 1e-11, "energy": 1e-15},
                    "fall": {"edge": "rise", "delay": rise, "transition": 1e-11, "energy": 1e-15}}


SECOND = Point("tt", -40.0, 1.2)


def test_states_near_at_either_index_point_and_either_edge(runs):
    runs, arc = runs
    runs.index_points = (INDEX, SECOND)
    far = (100 * PS, 100 * PS)
    first = [far] * 9
    second = [far] * 9
    first[0] = (200 * PS, 200 * PS)           # slowest at both points
    second[0] = (200 * PS, 200 * PS)
    first[3] = (185 * PS, 100 * PS)           # near on the rising output at the first point only
    second[5] = (100 * PS, 181 * PS)          # near on the falling output at the second point only
    first[7] = (179 * PS, 179 * PS)           # just past 10 % at both points
    second[7] = (179 * PS, 179 * PS)
    fake_results(runs, arc, INDEX, first)
    fake_results(runs, arc, SECOND, second)
    runs.choose_near(arc)
    for slew in runs.slews[arc]:
        for load in runs.loads[arc]:
            assert runs.states(OTHER, arc, slew, load) == (0, 3, 5)

    # at the other point state 7 is slowest but was not near at an index point
    other = list(second)
    other[7] = (300 * PS, 300 * PS)
    fake_results(runs, arc, OTHER, other)
    assert runs.entry(OTHER, arc, 1e-10, 1e-15, "rise", "delay") == pytest.approx(200 * PS, rel=1e-6, abs=0)


def test_position_between_entries_runs_the_states_tied_at_its_corners(runs):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    delays[2] = (150 * PS, 100 * PS)                     # slowest rising output
    delays[4] = (100 * PS, 150 * PS)                     # slowest falling output
    delays[6] = (150 * PS * (1 - 0.0009), 100 * PS)      # within the 0.1 % tie
    delays[8] = (150 * PS * (1 - 0.0011), 100 * PS)      # just past it
    fake_results(runs, arc, INDEX, delays)
    corners = [(slew, load) for slew in runs.slews[arc] for load in runs.loads[arc]]
    assert runs.choose_between(INDEX, arc, (3e-11, 3e-15), corners) == (2, 4, 6)
    assert runs.states(INDEX, arc, 3e-11, 3e-15) == (2, 4, 6)
