# ----------------------------------------------------------------------------
# test_centre_judgement.py
# Every cell centre judged at every written point, on an analytic buffer
# ----------------------------------------------------------------------------

import math

import pytest

from analytic import CellRunner
from dovet.characterise.flow import CellFlow, IndexSettings
from dovet.characterise.points import Point
from dovet.characterise.refine import midpoint
from dovet.errors import CharacterisationError
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo

KIT = get_kit("sky130_fd_sc_hd")
FAST, SLOW = Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)
OTHER = Point("tt", 100.0, 1.5)          # neither the fastest nor the slowest, so no index point
POINTS = [FAST, SLOW, OTHER]
BUFFER = CellInfo("sky130_fd_sc_hd__buf_1", 3.75, (PinInfo("A", "input"), PinInfo("X", "output", "A")),
                  ("VGND", "VNB", "VPB", "VPWR"))
ARC = "A to X"


def base(slew: float, load: float) -> float:
    """Linear in slew and load, so that bilinear interpolation holds it exactly."""
    return 2e-11 + 0.3 * slew + 4e3 * load


class BumpRunner(CellRunner):
    """The linear delay scaled by 1.2 / vdd, plus a bump of its own height at each listed position of OTHER,
    and `extra(slew, vdd)` everywhere; 2 fF on every input and 1 nW of leakage."""

    def __init__(self, extra=lambda slew, vdd: 0.0):
        self.bumps: dict = {}                 # (slew, load): seconds added at OTHER
        self.extra = extra
        super().__init__(KIT, self.model)

    def model(self, pin, levels, edge, slew, load, vdd):
        scale = 1.2 / vdd
        delay = base(slew, load) * scale + self.extra(slew, vdd)
        if math.isclose(vdd, OTHER.vdd):
            for (where_slew, where_load), height in self.bumps.items():
                if math.isclose(slew, where_slew, rel_tol=1e-6) and math.isclose(load, where_load, rel_tol=1e-6):
                    delay += height
        return delay, 1e-11 + 1e4 * load * scale


def indexed(runner, judged=(), **changes) -> CellFlow:
    settings = IndexSettings(**changes)
    flow = CellFlow(KIT, BUFFER, POINTS, settings, runner, search_points=POINTS, judged_points=judged)
    flow.build_index()
    return flow


def centre(flow, row: int, column: int) -> tuple:
    arc = flow.arcs[0]
    return midpoint(flow.slews[arc], row), midpoint(flow.loads[arc], column)


def arcs_by_point(models) -> dict:
    return {model.point.name: [table.arc.name for table in model.arcs] for model in models}


# ----------------------------------------------------------------------------
# The bound at a point that is no index point
# ----------------------------------------------------------------------------

def test_an_error_just_past_the_bound_leaves_the_arc_out_of_that_point_alone():
    runner = BumpRunner()
    flow = indexed(runner)
    slew, load = centre(flow, 0, 0)
    # the linear delay there is near 19 ps at 1.5 V, so the bound is 2 ps
    runner.bumps[(slew, load)] = 2.04e-12
    models = flow.finish()
    assert arcs_by_point(models) == {FAST.name: [ARC], SLOW.name: [ARC], OTHER.name: []}
    assert flow.missed == []
    [(point, arc, text)] = flow.point_missed
    assert (point, arc) == (OTHER.name, ARC)

    # hand value: the four entries around the centre interpolate the linear delay exactly
    guess = base(slew, load) * 1.2 / 1.5
    assert f"interpolated {guess * 1e12:.4g} ps, simulated {(guess + 2.04e-12) * 1e12:.4g} ps" in text
    assert "1.02 times the bound" in text
    assert flow.judgement.worst[(OTHER.name, ARC)] == pytest.approx(1.02, abs=1e-4)
    other = next(model for model in models if model.point == OTHER)
    assert [name for name, _ in other.missed_here] == [ARC]


def test_an_error_just_inside_the_bound_keeps_the_arc():
    runner = BumpRunner()
    flow = indexed(runner)
    runner.bumps[centre(flow, 0, 0)] = 1.96e-12
    models = flow.finish()
    assert arcs_by_point(models) == {name: [ARC] for name in (FAST.name, SLOW.name, OTHER.name)}
    assert flow.point_missed == []
    assert flow.judgement.worst[(OTHER.name, ARC)] == pytest.approx(0.98, abs=1e-4)
    assert flow.judgement.worst[(FAST.name, ARC)] < 1e-6


@pytest.mark.parametrize("heights", [(2.4e-12, 3.0e-12), (3.0e-12, 2.4e-12)])
def test_the_worst_cell_is_the_one_reported_in_either_order(heights):
    runner = BumpRunner()
    flow = indexed(runner)
    positions = [centre(flow, 0, 0), centre(flow, 0, 1)]
    for position, height in zip(positions, heights):
        runner.bumps[position] = height
    flow.finish()
    [(_, _, text)] = flow.point_missed
    slew, load = positions[heights.index(3.0e-12)]
    simulated = base(slew, load) * 1.2 / 1.5 + 3.0e-12
    assert f"simulated {simulated * 1e12:.4g} ps" in text
    assert "1.50 times the bound" in text
    assert "2 of 36 cells past the arc bound" in text


def test_a_centre_that_is_not_a_number_fails():
    runner = BumpRunner()
    flow = indexed(runner)
    runner.bumps[centre(flow, 1, 1)] = float("nan")
    with pytest.raises(CharacterisationError, match="not a number"):
        flow.finish()


# ----------------------------------------------------------------------------
# Refinement at a judged point
# ----------------------------------------------------------------------------

def bend_at_other(slew: float, vdd: float) -> float:
    """A bend in slew at OTHER alone."""
    return 0.5 * abs(slew - 3e-10) if math.isclose(vdd, OTHER.vdd) else 0.0


def test_a_bend_at_a_point_that_is_not_judged_is_left_out_there():
    flow = indexed(BumpRunner(bend_at_other))
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) == 7
    models = flow.finish()
    assert arcs_by_point(models)[OTHER.name] == []
    assert [(point, name) for point, name, _ in flow.point_missed] == [(OTHER.name, ARC)]


def test_a_judged_point_gains_slew_points_where_it_bends():
    flow = indexed(BumpRunner(bend_at_other), judged=[OTHER])
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) > 7
    assert len(flow.loads[arc]) == 7
    judged = flow.refinement[arc]["judged"]
    assert set(judged) == {FAST.name, SLOW.name, OTHER.name}
    assert judged[OTHER.name] <= 1.0
    models = flow.finish()
    assert arcs_by_point(models) == {name: [ARC] for name in (FAST.name, SLOW.name, OTHER.name)}
    assert flow.judgement.worst[(OTHER.name, ARC)] <= 1.0


def test_a_judged_point_that_no_index_can_follow_is_left_out_there_alone():
    def step(slew, vdd):
        return 5e-11 if math.isclose(vdd, OTHER.vdd) and slew > 3.3e-10 else 0.0

    flow = indexed(BumpRunner(step), judged=[OTHER], passes=2)
    arc = flow.arcs[0]
    # the index points judge the arc good, so it stays in every other library
    assert flow.missed == []
    assert flow.refinement[arc]["judged"][OTHER.name] > 1.0
    assert flow.refinement[arc]["arc_worst"] <= 1.0
    models = flow.finish()
    assert arcs_by_point(models) == {FAST.name: [ARC], SLOW.name: [ARC], OTHER.name: []}
