# ----------------------------------------------------------------------------
# test_refinement.py
# Index refinement and state choice on analytic cells
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from analytic import FormulaRunner
from dovet.characterise.flow import CellFlow, IndexSettings
from dovet.characterise.interpolate import bilinear
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.points import Point
from dovet.characterise.refine import cell_key
from dovet.characterise.runs import COVER_ABSOLUTE, COVER_RELATIVE, canonical

POINTS = [Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)]
THREE_POINTS = POINTS + [Point("tt", 100.0, 1.5)]
BUFFER = CellInfo("sky130_fd_sc_hd__buf_1", 3.75, (PinInfo("A", "input"), PinInfo("X", "output", "A")),
                  ("VGND", "VNB", "VPB", "VPWR"))
A22OI = CellInfo("sky130_fd_sc_hd__a22oi_1", 7.5,
                 (PinInfo("A1", "input"), PinInfo("A2", "input"), PinInfo("B1", "input"), PinInfo("B2", "input"),
                  PinInfo("Y", "output", "!((A1&A2)|(B1&B2))")),
                 ("VGND", "VNB", "VPB", "VPWR"))


def analytic_runner(kit, delay):
    """delay(slew, load, levels) at 1.2 V, scaled by 1.2 / vdd, with a slew linear in load."""
    def model(pin, levels, edge, slew, load, vdd):
        scale = 1.2 / vdd
        return delay(slew, load, levels) * scale, 1e-11 + 1e4 * load * scale

    return FormulaRunner(kit, model)


def flow_for(cell, delay, points=POINTS, fill=False, **changes):
    kit = get_kit("sky130_fd_sc_hd")
    settings = dataclasses.replace(IndexSettings(), **changes)
    runner = analytic_runner(kit, delay)
    flow = CellFlow(kit, cell, points, settings, runner)
    flow.index.run()
    flow.refinement_step.run()
    if fill:
        flow.fill.run()
    return flow


def bilinear_delay(slew, load, levels):
    return 2e-11 + 0.3 * slew + 4e3 * load + 1e13 * slew * load


def test_bilinear_cell_needs_no_point():
    flow = flow_for(BUFFER, bilinear_delay)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) == 7
    assert len(flow.loads[arc]) == 7
    assert flow.missed == []


def test_bend_gains_slew_points_where_it_lies():
    bend = 3e-10

    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + 0.5 * abs(slew - bend)

    flow = flow_for(BUFFER, delay)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) > 7
    assert len(flow.loads[arc]) == 7

    # the points added lie in the interval that held the bend
    initial = [5e-12 * (flow.slews[arc][-1] / 5e-12) ** (step / 6) for step in range(7)]
    added = [slew for slew in flow.slews[arc] if min(abs(slew - point) / point for point in initial) > 1e-3]
    assert added
    lower = max(point for point in initial if point < bend)
    upper = min(point for point in initial if point > bend)
    assert all(lower < slew < upper for slew in added)


def test_step_that_no_index_can_follow_is_listed():
    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + (5e-11 if slew > 3.3e-10 else 0.0)

    flow = flow_for(BUFFER, delay, passes=2)
    assert len(flow.missed) == 1
    name, text = flow.missed[0]
    assert name == "A to X"
    assert "between grid points" in text


def test_axis_limit_is_kept():
    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + 1e-10 * math.sin(slew / 2e-11)

    flow = flow_for(BUFFER, delay, passes=4, max_points=9)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) <= 9
    assert len(flow.loads[arc]) <= 9
    assert flow.missed


def two_kinks(slew, load, levels):
    return 2e-11 + 4e3 * load + 0.6 * abs(slew - 60e-12) + 0.25 * abs(slew - 400e-12)


def final_grid_worst(flow, arc, delay):
    """Worst centre error of the final grid against the formula, in half arc bounds."""
    slews, loads = flow.slews[arc], flow.loads[arc]
    worst = 0.0
    for point in flow.state_runs.index_points:
        scale = 1.2 / point.vdd
        for edge in ("rise", "fall"):
            for figure in ("delay", "transition"):
                table = flow.state_runs.table(point, arc, figure, edge)
                for row in range(len(slews) - 1):
                    for column in range(len(loads) - 1):
                        slew = float(f"{math.sqrt(slews[row] * slews[row + 1]):.6e}")
                        load = float(f"{math.sqrt(loads[column] * loads[column + 1]):.6e}")
                        guess = bilinear(slews, loads, table, slew, load)
                        if figure == "delay":
                            actual = delay(slew, load, {}) * scale
                        else:
                            actual = 1e-11 + 1e4 * load * scale
                        worst = max(worst, abs(guess - actual) / max(0.025 * abs(actual), 1e-12))
    return worst


def test_cell_left_unsplit_at_the_axis_limit_is_listed():
    # eight slew points cannot follow both kinks, so a cell stays 2.5 arc bounds out
    flow = flow_for(BUFFER, two_kinks, max_points=8)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) == 8
    assert [name for name, _ in flow.missed] == ["A to X"]
    assert "cells past the arc bound" in flow.missed[0][1]

    # the reported figure is the worst of the final grid, not of cells since split
    record = flow.refinement[arc]
    assert record["final_cells"] == 7 * 6
    assert record["worst"].ratio == pytest.approx(final_grid_worst(flow, arc, two_kinks), rel=1e-9, abs=0)
    assert record["worst"].ratio > 2.0


def test_final_grid_within_the_bound_lists_no_miss():
    flow = flow_for(BUFFER, two_kinks, max_points=15)
    arc = flow.arcs[0]
    assert flow.missed == []
    assert flow.refinement[arc]["worst"].ratio == pytest.approx(final_grid_worst(flow, arc, two_kinks), rel=1e-9, abs=0)
    assert flow.refinement[arc]["worst"].ratio <= 2.0


def test_every_cell_is_judged_once():
    # a slew point splits one row of cells into two, and only those are judged again
    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + 0.5 * abs(slew - 3e-10)

    flow = flow_for(BUFFER, delay)
    arc = flow.arcs[0]
    added = len(flow.slews[arc]) - 7
    assert added > 0 and len(flow.loads[arc]) == 7
    record = flow.refinement[arc]
    assert record["cells_checked"] == (6 + 2 * added) * 6
    assert record["final_cells"] == (6 + added) * 6


def edge_ratios(delay, slews, loads, axis):
    """Linear-interpolation error at the geometric midpoint of every cell edge along one axis, both index points."""
    ratios = []
    for point in POINTS:
        scale = 1.2 / point.vdd
        along, across = (slews, loads) if axis == "slew" else (loads, slews)
        for number in range(len(along) - 1):
            middle = float(f"{math.sqrt(along[number] * along[number + 1]):.6e}")
            for other in across:
                def value(position):
                    pair = (position, other) if axis == "slew" else (other, position)
                    return delay(*pair, {}) * scale

                low, high = value(along[number]), value(along[number + 1])
                guess = low + (high - low) * (middle - along[number]) / (along[number + 1] - along[number])
                actual = value(middle)
                ratios.append(abs(guess - actual) / max(0.025 * abs(actual), 1e-12))
    return ratios


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_axis_within_the_refine_bound_is_not_split(axis):
    # One axis has a kink that fails its cells; along the other a logarithm leaves every
    # edge between 0.5 and 1 of the refine bound, so only the kinked axis gains points.
    if axis == "slew":
        def delay(slew, load, levels):
            return 20e-12 + 7e-12 * math.log(slew / 5e-12) + 1e3 * abs(load - 20e-15)
    else:
        def delay(slew, load, levels):
            return 20e-12 + 4e-12 * math.log(load / 5e-16) + 0.5 * abs(slew - 3e-10)

    flow = flow_for(BUFFER, delay)
    arc = flow.arcs[0]
    slews, loads = flow.slews[arc], flow.loads[arc]
    kept, grown = (slews, loads) if axis == "slew" else (loads, slews)
    ratios = edge_ratios(delay, slews, loads, axis)
    assert 0.5 < max(ratios) <= 1.0
    assert len(kept) == 7
    assert len(grown) > 7
    assert flow.missed == []


def test_cell_under_twice_the_refine_bound_is_split():
    # the worst centre of the first 7 by 7 grid is 1.37 half arc bounds out,
    # past the split threshold of 1 but short of 2
    def delay(slew, load, levels):
        return 20e-12 + 12e-12 * math.log(slew / 5e-12) + 4e3 * load

    first = flow_for(BUFFER, delay, passes=0)
    arc = first.arcs[0]
    assert (len(first.slews[arc]), len(first.loads[arc])) == (7, 7)
    assert 1.0 < first.refinement[arc]["worst"].ratio < 2.0

    flow = flow_for(BUFFER, delay)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) > 7
    assert len(flow.loads[arc]) == 7
    assert flow.refinement[arc]["worst"].ratio <= 1.0
    assert flow.missed == []


def test_cell_key_names_its_corners():
    arc = object()
    slews, loads = [1.0, 2.0, 3.0, 4.0], [10.0, 20.0, 30.0]
    assert cell_key(arc, slews, loads, 0, 0) == (arc, 1.0, 2.0, 10.0, 20.0)
    assert cell_key(arc, slews, loads, 2, 1) == (arc, 3.0, 4.0, 20.0, 30.0)


def two_state_flow(small, large):
    """One side state 2 ps slower at small input slews, another 3 ps slower at large ones, the third never."""
    def delay(slew, load, levels):
        base = 3e-11 + 0.3 * slew + 4e3 * load
        if set(levels) != {"A2", "B1", "B2"}:
            return base
        if levels[small] == 1 and slew < 5e-10:
            return base + 2e-12
        if levels[large] == 1 and slew >= 5e-10:
            return base + 3e-12
        return base

    flow = flow_for(A22OI, delay, points=THREE_POINTS, fill=True)
    arc = next(arc for arc in flow.arcs if arc.input == "A1")
    entries = []
    for point in THREE_POINTS:
        scale = 1.2 / point.vdd
        table = flow.state_runs.table(point, arc, "delay", "fall")
        for row, slew in enumerate(flow.slews[arc]):
            for column, load in enumerate(flow.loads[arc]):
                extra = 2e-12 if slew < 5e-10 else 3e-12
                slowest = (3e-11 + 0.3 * slew + 4e3 * load + extra) * scale
                screening = (slew, load) in flow.state_runs.screening_positions(point, arc)
                entries.append((point, slew, load, float(table[row][column]), slowest, screening))
    return entries


@pytest.mark.parametrize("small, large", [("B1", "B2"), ("B2", "B1")])
def test_slowest_state_is_covered_at_the_screening_entries(small, large):
    # the cover's margin of 1 % or 0.3 ps holds at every screening entry, no
    # entry lies above the slowest state, and every entry is within the arc bound
    for point, slew, load, written, slowest, screening in two_state_flow(small, large):
        assert written <= slowest * (1 + 1e-12)
        if screening:
            assert slowest - written <= max(COVER_RELATIVE * slowest, COVER_ABSOLUTE) * (1 + 1e-9)
        assert slowest - written <= max(0.05 * slowest, 2e-12)


@pytest.mark.xfail(strict=True, reason="listed miss dovet:between_lattice: the state 3 ps slower at large slews "
                                       "lies within 1 % at the 1650 ps probes, and the table is 146.9 ps against 148.9 ps "
                                       "(1.3 % below) at 627.7 ps and 0.5 fF")
@pytest.mark.parametrize("small, large", [("B1", "B2"), ("B2", "B1")])
def test_slowest_state_is_written_within_the_margin_at_every_entry(small, large):
    for point, slew, load, written, slowest, screening in two_state_flow(small, large):
        margin = max(COVER_RELATIVE * slowest, COVER_ABSOLUTE)
        assert slowest - written <= margin * (1 + 1e-9), (
            f"{point.name}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: table {written * 1e12:.4g} ps, "
            f"slowest state {slowest * 1e12:.4g} ps")


# ----------------------------------------------------------------------------
# The four items of the first landing as analytic cells
# ----------------------------------------------------------------------------

A222OI = CellInfo("sky130_fd_sc_hd__a222oi_1", 11.26,
                  (PinInfo("A1", "input"), PinInfo("A2", "input"), PinInfo("B1", "input"), PinInfo("B2", "input"),
                   PinInfo("C1", "input"), PinInfo("C2", "input"),
                   PinInfo("Y", "output", "!((A1&A2)|(B1&B2)|(C1&C2))")),
                  ("VGND", "VNB", "VPB", "VPWR"))
ITEM_PATTERN = re.compile(r"at slew ([\d.]+) ps .*, load ([\d.]+) fF")
BUMP_STATE = {"B1": 1, "B2": 0, "C1": 0, "C2": 1}
BUMP_WIDTH = 0.6              # natural-log units of slew and load


def first_landing_items() -> list[dict]:
    data = json.loads((Path(__file__).parent / "cases" / "side_state_items.json").read_text())
    items = []
    for item in data["checks"]["arcs"]["items"]:
        slew, load = (float(value) for value in ITEM_PATTERN.search(item["text"]).groups())
        pin = item["name"].split("/")[3].split("-")[0]
        items.append({"name": item["name"], "pin": pin, "slew": slew * 1e-12, "load": load * 1e-15,
                      "fastest": min(item["ngspice_ps"]) * 1e-12, "slowest": max(item["ngspice_ps"]) * 1e-12})
    return items


@pytest.mark.parametrize("item", first_landing_items(), ids=lambda item: item["name"])
def test_state_slowest_only_between_probe_entries_is_written(item):
    # the other states differ by 0.1 % steps, so one state covers them, and
    # one state is slower around the item's slew and load, where the first
    # landing missed it; that state alone is the cover at every point
    def delay(slew, load, levels):
        base = item["fastest"] * (0.6 + 0.2 * slew / item["slew"] + 0.2 * load / item["load"])
        if item["pin"] in levels:
            return base
        if all(levels[pin] == level for pin, level in BUMP_STATE.items()):
            distance = math.log(slew / item["slew"]) ** 2 + math.log(load / item["load"]) ** 2
            ratio = item["slowest"] / item["fastest"] - 1.0
            return base * (1.0 + ratio * math.exp(-distance / (2 * BUMP_WIDTH ** 2)))
        return base * (1.0 + 1e-3 * (levels["B1"] + 2 * levels["B2"] + 4 * levels["C1"]))

    flow = flow_for(A222OI, delay, points=THREE_POINTS, fill=True)
    arc = next(arc for arc in flow.arcs if arc.input == item["pin"])
    bump = next(number for number, state in enumerate(arc.states)
                if all(state.state.as_dict()[pin] == level for pin, level in BUMP_STATE.items()))
    assert flow.missed == []
    for point in THREE_POINTS:
        for edge in ("rise", "fall"):
            assert flow.state_runs.covers[(point, arc, edge)] == (bump,)
        scale = 1.2 / point.vdd
        table = flow.state_runs.table(point, arc, "delay", "rise")
        written = bilinear(flow.slews[arc], flow.loads[arc], table, item["slew"], item["load"])
        slowest = item["slowest"] * scale
        assert abs(written - slowest) <= max(0.05 * slowest, 2e-12), \
            f"{point.name}: table gives {written * 1e12:.4g} ps, slowest state {slowest * 1e12:.4g} ps"


# ----------------------------------------------------------------------------
# States that only part of the screening sees
# ----------------------------------------------------------------------------

OTHER_POINT = THREE_POINTS[2]          # no index point
SPECIAL = {"B1": 0, "B2": 1, "C1": 1, "C2": 0}


def special_flow(delay):
    """a222oi_1 A1 to Y from delay(slew, load, levels, vdd), with slews linear in load."""
    kit = get_kit("sky130_fd_sc_hd")

    def model(pin, levels, edge, slew, load, vdd):
        scale = 1.2 / vdd
        return delay(slew, load, levels, vdd) * scale, 1e-11 + 1e4 * load * scale

    flow = CellFlow(kit, A222OI, THREE_POINTS, IndexSettings(), FormulaRunner(kit, model))
    flow.index.run()
    flow.refinement_step.run()
    flow.fill.run()
    arc = next(arc for arc in flow.arcs if arc.input == "A1")
    special = next(number for number, state in enumerate(arc.states)
                   if all(state.state.as_dict()[pin] == level for pin, level in SPECIAL.items()))
    return flow, arc, special


def base_delay(slew, load, levels):
    """Bilinear, with the other states 0.1 % apart."""
    if "A1" in levels:
        return 2e-10
    return (1.5e-10 + 0.3 * slew + 4e3 * load) * (1.0 + 1e-3 * (levels["B1"] + 2 * levels["B2"]))


def test_state_the_lattice_catches_is_carried_to_every_point():
    # 10 % slower around one lattice entry between the probes of the first
    # index, and 3 % faster everywhere else, at every point
    def delay(slew, load, levels, vdd):
        base = base_delay(slew, load, levels)
        if "A1" in levels or not all(levels[pin] == level for pin, level in SPECIAL.items()):
            return base
        distance = math.log(slew / 2.0e-11) ** 2 + math.log(load / 2.4e-15) ** 2
        return base * (0.97 + 0.13 * math.exp(-distance / (2 * 0.3 ** 2)))

    flow, arc, special = special_flow(delay)
    runs = flow.state_runs
    assert (canonical(2.0e-11), canonical(2.4e-15)) not in runs.probes[arc]
    assert special in runs.carried[(arc, "fall")]
    assert special in runs.covers[(OTHER_POINT, arc, "fall")]
    assert special not in runs.own_covers[(OTHER_POINT, arc, "fall")]


@pytest.mark.xfail(strict=True, reason="listed miss dovet:between_lattice: a state slower only at one judged cell "
                                       "centre off the lattice is in no cover, and the table gives 104 ps against 114.5 ps "
                                       "(9.1 % below) there")
def test_state_slowest_only_at_a_judged_centre_is_written():
    # 10 % slower only near the centre of the first cell of the first index,
    # off the lattice, at every point; 3 % faster everywhere else
    def delay(slew, load, levels, vdd):
        base = base_delay(slew, load, levels)
        if "A1" in levels or not all(levels[pin] == level for pin, level in SPECIAL.items()):
            return base
        return base * (1.10 if 7e-12 < slew < 9.5e-12 and 0.75e-15 < load < 0.95e-15 else 0.97)

    flow, arc, special = special_flow(delay)
    runs = flow.state_runs
    slews, loads = flow.index.first_index(arc)
    centre = (math.sqrt(slews[0] * slews[1]), math.sqrt(loads[0] * loads[1]))
    for point in THREE_POINTS:
        table = runs.table(point, arc, "delay", "fall")
        written = bilinear(flow.slews[arc], flow.loads[arc], table, *centre)
        slowest = base_delay(*centre, {pin: level for pin, level in SPECIAL.items()} | {"A2": 1}) * 1.10 \
            * 1.2 / point.vdd
        assert slowest - written <= max(0.05 * slowest, 2e-12), \
            f"{point.name}: table gives {written * 1e12:.4g} ps, slowest state {slowest * 1e12:.4g} ps"


@pytest.mark.xfail(strict=True, reason="listed miss dovet:between_lattice: a state 3 % faster at every screening "
                                       "entry of a point that is no index point and 10 % slower between them is "
                                       "never run there, and the table gives 200.4 ps against 220.0 ps")
def test_state_slower_only_between_the_probes_of_another_point_is_written():
    # 3 % faster at every screening entry of every point, and 10 % slower at
    # the entries between the first and middle probes of the point that is
    # no index point, whose screen is the nine probes alone
    def delay(slew, load, levels, vdd):
        if "A1" in levels:
            return 2e-10
        if not all(levels[pin] == level for pin, level in SPECIAL.items()):
            return 2e-10 * (1.0 + 1e-3 * (levels["B1"] + 2 * levels["B2"]))
        between = 6e-12 < slew < 8e-11 and 0.6e-15 < load < 9e-15
        return 2e-10 * (1.10 if between and vdd == OTHER_POINT.vdd else 0.97)

    flow, arc, special = special_flow(delay)
    runs = flow.state_runs
    assert special not in runs.covers[(OTHER_POINT, arc, "fall")]
    table = runs.table(OTHER_POINT, arc, "delay", "fall")
    scale = 1.2 / OTHER_POINT.vdd
    for row, slew in enumerate(flow.slews[arc]):
        for column, load in enumerate(flow.loads[arc]):
            if 6e-12 < slew < 8e-11 and 0.6e-15 < load < 9e-15:
                slowest = 2.2e-10 * scale
                written = float(table[row][column])
                assert slowest - written <= max(0.05 * slowest, 2e-12), \
                    f"table gives {written / scale * 1e12:.1f} ps, slowest state {slowest / scale * 1e12:.1f} ps"


# ----------------------------------------------------------------------------
# Arc bound at the final grid
# ----------------------------------------------------------------------------

def judged(*cells, worst=False):
    """Misses of one arc whose final grid holds the given cells, each a list of (guess, actual).

    With `worst`, the worst error as a multiple of the arc bound instead.
    """
    from types import SimpleNamespace

    from dovet.characterise.refine import CellError, Refinement

    refinement = Refinement(SimpleNamespace(settings=IndexSettings(), index_points=(POINTS[0],)), [])
    final = [tuple(CellError(0.0, "cell_rise", "tt_025C_1v80", guess, actual) for guess, actual in cell)
             for cell in cells]
    figure, _ = refinement._judge_final(SimpleNamespace(name="A to X"), final)
    return figure if worst else refinement.missed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_worst_is_the_largest_multiple_of_the_arc_bound(order):
    # 3 ps on 100 ps is 0.6 of 5 %; 1.5 ps on 10 ps is 0.75 of the 2 ps floor
    cells = [[(103e-12, 100e-12)], [(11.5e-12, 10e-12), (10e-12, 10e-12)]]
    assert judged(*[cells[position] for position in order], worst=True) == pytest.approx(0.75, rel=0, abs=1e-4)
    assert judged([(112e-12, 100e-12)], worst=True) == pytest.approx(2.4, rel=0, abs=1e-4)


def test_final_grid_without_a_cell_fails():
    from dovet.errors import CharacterisationError

    with pytest.raises(CharacterisationError, match="no cell to judge"):
        judged()


@pytest.mark.parametrize("guess, actual, missed", [
    (104.9e-12, 100e-12, False), (105.1e-12, 100e-12, True),       # 5 %
    (95.1e-12, 100e-12, False), (94.9e-12, 100e-12, True),
    (21.9e-12, 20e-12, False), (22.1e-12, 20e-12, True),           # 2 ps
    (18.1e-12, 20e-12, False), (17.9e-12, 20e-12, True),
])
def test_arc_bound_just_inside_and_past(guess, actual, missed):
    assert bool(judged([(guess, actual)])) == missed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_missing_cell_is_named(order):
    cells = [[(106e-12, 100e-12)], [(120e-12, 100e-12), (100e-12, 100e-12)]]
    missed = judged(*[cells[position] for position in order])
    assert len(missed) == 1
    name, text = missed[0]
    assert name == "A to X"
    assert "interpolated 120 ps" in text
    assert "2 of 2 cells past the arc bound" in text


@pytest.mark.parametrize("guess, actual", [(float("nan"), 100e-12), (100e-12, float("nan")),
                                           (float("inf"), 100e-12)])
def test_figure_that_is_not_a_number_fails(guess, actual):
    from dovet.errors import CharacterisationError

    with pytest.raises(CharacterisationError, match="A to X: cell_rise at tt_025C_1v80 is not a number"):
        judged([(100e-12, 100e-12)], [(guess, actual)])
