# ----------------------------------------------------------------------------
# test_sweep.py
# Sweep lines, the CI sample and the held-out gate
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from analytic import FormulaRunner
from dovet import config
from dovet.sweep import grid
from dovet.characterise.flow import CellFlow
from dovet.errors import ConfigError
from dovet.sweep.fit import fit_line
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.pending import read_rows
from dovet.characterise.points import Point
from dovet.sweep.run import (Direct, GateError, HeldOut, entry_positions, exclusion_key, exclusions_from, fit_all, gate,
                         held_out_runs, judge, left_out_arcs_from, point_arc_key, point_arcs_from, sample_runs,
                         sample_series)

BENCH = config.load()


# ----------------------------------------------------------------------------
# Lines of the default bench
# ----------------------------------------------------------------------------

def test_default_grid_has_68_libraries():
    built = grid.build(BENCH.sweep, 1.8)
    assert len(built.points) == 68
    lines = {line.name: line for line in built.lines}
    assert len(lines["t_nominal"].points) == 34
    assert len(lines["v_reference"].points) == 21
    assert len(lines["t_low"].points) == 12
    assert [point.name for point in built.extrapolated] == ["tt_n55C_1v80", "tt_150C_1v80"]
    assert all(point.extrapolated for point in built.extrapolated)
    assert not any(point.extrapolated for line in built.lines for point in line.points)


def test_extrapolated_points_say_so_in_the_report_rows():
    from dovet.sweep.run import point_rows
    rows = {row["point"]: row for row in point_rows(grid.build(BENCH.sweep, 1.8), {})}
    assert rows["tt_n55C_1v80"]["note"] == "extrapolated, -55 C"
    assert rows["tt_150C_1v80"]["note"] == "extrapolated, 150 C"
    assert rows["tt_150C_1v80"]["lines"] == []
    assert "note" not in rows["tt_125C_1v80"] and "note" not in rows["tt_n40C_1v20"]
    assert rows["tt_025C_1v80"]["lines"] == ["t_nominal", "v_reference"]


def test_held_out_points_of_the_plan():
    lines = {line.name: line for line in grid.build(BENCH.sweep, 1.8).lines}
    assert [point.temperature for point in lines["t_nominal"].held_out] == [-37.5, 37.5, 122.5]
    assert [point.temperature for point in lines["t_low"].held_out] == [-32.5, 42.5, 117.5]
    assert [point.vdd for point in lines["v_reference"].held_out] == [1.4625, 1.7125, 1.9375]
    assert {point.vdd for point in lines["t_low"].held_out} == {1.2}
    assert {point.temperature for point in lines["v_reference"].held_out} == {25.0}


def test_held_out_points_lie_in_the_first_a_middle_and_the_last_interval():
    for line in grid.build(BENCH.sweep, 1.8).lines:
        values = [line.value(point) for point in line.points]
        first, middle, last = (line.value(point) for point in line.held_out)
        assert values[0] < first < values[1]
        assert values[-2] < last < values[-1]
        assert 0 < np.searchsorted(values, middle) < len(values) - 1
        for value in (first, middle, last):
            below = max(item for item in values if item < value)
            above = min(item for item in values if item > value)
            assert value == pytest.approx(0.5 * (below + above), rel=0, abs=1e-9)


def test_paper_steps():
    built = grid.build(BENCH.sweep, 1.8, "paper")
    lines = {line.name: line for line in built.lines}
    assert len(lines["t_nominal"].points) == 166
    assert len(lines["v_reference"].points) == 51
    assert len(lines["t_low"].points) == 166
    assert lines["v_reference"].points[1].vdd == pytest.approx(1.46, rel=0, abs=1e-12)
    assert all(point not in line.points for line in built.lines for point in line.held_out)


def test_ci_sample_keeps_both_ends():
    lines = {line.name: line for line in grid.build(BENCH.sweep, 1.8, every=4).lines}
    assert [point.temperature for point in lines["t_nominal"].points] == [-40, -20, 0, 20, 40, 60, 80, 100, 120, 125]
    assert [point.vdd for point in lines["v_reference"].points] == pytest.approx(
        [1.45, 1.55, 1.65, 1.75, 1.85, 1.95], rel=0, abs=1e-12)
    # every fourth of the twelve points of t_low leaves four, so every second is taken
    assert [point.temperature for point in lines["t_low"].points] == [-40, -10, 20, 50, 80, 110, 125]
    for line in lines.values():
        held = [line.value(point) for point in line.held_out]
        values = [line.value(point) for point in line.points]
        assert values[0] < min(held) and max(held) < values[-1]
        assert len(values) >= 6


def test_ci_sample_holds_out_the_midpoints_of_its_own_intervals():
    # first, middle (interval n // 2) and last of the sample's own intervals
    lines = {line.name: line for line in grid.build(BENCH.sweep, 1.8, every=4).lines}
    assert [point.temperature for point in lines["t_nominal"].held_out] == [-30.0, 50.0, 122.5]
    assert [point.vdd for point in lines["v_reference"].held_out] == pytest.approx([1.50, 1.70, 1.90], rel=0,
                                                                                    abs=1e-12)
    assert [point.temperature for point in lines["t_low"].held_out] == [-25.0, 65.0, 117.5]
    assert {point.vdd for point in lines["t_low"].held_out} == {1.2}
    for line in lines.values():
        values = [line.value(point) for point in line.points]
        for point in line.held_out:
            value = line.value(point)
            below = max(item for item in values if item < value)
            above = min(item for item in values if item > value)
            assert value == pytest.approx(0.5 * (below + above), rel=0, abs=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 1.0, 2.0, 3.0], (0.5, 1.5, 2.5)),
    ([0.0, 1.0, 2.0, 4.0, 8.0], (0.5, 3.0, 6.0)),
    ([0.0, 2.0, 3.0, 7.0, 8.0, 10.0], (1.0, 5.0, 9.0)),
])
def test_sample_held_out_by_hand(values, expected):
    assert grid.sample_held_out(values) == pytest.approx(expected, rel=0, abs=1e-12)


def test_sample_held_out_needs_three_intervals():
    with pytest.raises(ConfigError, match="no three intervals"):
        grid.sample_held_out([0.0, 1.0, 2.0])


@pytest.mark.parametrize("count, every, expected", [
    # 21 values: every fourth keeps 6, the least
    (21, 4, [0, 4, 8, 12, 16, 20]),
    # 20 values: every fourth and the last keep 6
    (20, 4, [0, 4, 8, 12, 16, 19]),
    # 17 values: every fourth keeps 5, every third and the last 7
    (17, 4, [0, 3, 6, 9, 12, 15, 16]),
    # 6 values: every one
    (6, 4, [0, 1, 2, 3, 4, 5]),
])
def test_sample_keeps_six_points_and_both_ends(count, every, expected):
    values = [float(number) for number in range(count)]
    assert grid.sample(values, every) == [float(number) for number in expected]


def test_too_few_points_to_choose_an_order():
    # five points cannot choose up to the third order; six can
    settings = replace_line(BENCH.sweep, "v_reference", first=1.5, last=1.9, step=0.1, held_out=(1.55, 1.75, 1.85))
    with pytest.raises(ConfigError, match="5 points, and choosing an order up to 3 needs 6"):
        grid.build(settings, 1.8)
    settings = replace_line(BENCH.sweep, "v_reference", first=1.4, last=1.9, step=0.1, held_out=(1.45, 1.75, 1.85))
    assert len(grid.build(settings, 1.8).lines[1].points) == 6


def test_every_held_out_point_is_off_the_line():
    with pytest.raises(ConfigError, match="held-out value 40 is a point of the line"):
        settings = replace_line(BENCH.sweep, "t_nominal", held_out=(-37.5, 40.0, 122.5))
        grid.build(settings, 1.8)


@pytest.mark.parametrize("value", [-40.0, 125.0, 130.0])
def test_held_out_point_outside_the_line(value):
    settings = replace_line(BENCH.sweep, "t_nominal", held_out=(-37.5, 37.5, value))
    with pytest.raises(ConfigError):
        grid.build(settings, 1.8)


def test_line_must_be_whole_steps():
    settings = replace_line(BENCH.sweep, "v_reference", step=0.03)
    with pytest.raises(ConfigError, match="not a whole number of 0.03 steps"):
        grid.build(settings, 1.8)


def test_extrapolated_point_must_lie_outside_the_model_range():
    settings = dataclasses.replace(BENCH.sweep, extrapolated=(-40.0,))
    with pytest.raises(ConfigError, match="inside the model range"):
        grid.build(settings, 1.8)


@pytest.mark.parametrize("steps, every", [("fine", 1), ("default", 0)])
def test_unknown_steps_and_sample(steps, every):
    with pytest.raises(ConfigError):
        grid.build(BENCH.sweep, 1.8, steps, every)


@pytest.mark.parametrize("text, message", [
    ('section = "tt"\nreference_temperature = 25.0\n', "has no"),
    ('section = "tt"\nreference_temperature = "warm"\n', "must be a number"),
    ('reference_temperature = 25.0\n', "needs a model"),
    ('section = "tt"\nreference_temperature = 25.0\nslope = 1\n', "unknown keys"),
])
def test_garbled_sweep_table(text, message):
    import tomllib
    with pytest.raises(ConfigError, match=message):
        grid.parse(tomllib.loads(text), "case.toml")


def replace_line(settings, name, **changes):
    lines = tuple(dataclasses.replace(line, **changes) if line.name == name else line for line in settings.lines)
    return dataclasses.replace(settings, lines=lines)


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

def held(cell="cell", arc="A to Y", ratio=0.5, direct=100e-12, predicted=None, line="t_nominal"):
    predicted = direct * (1 + 0.05 * ratio) if predicted is None else predicted
    return HeldOut(cell, arc, ratio, predicted - direct, direct, predicted, "cell_rise", "tt_037p5C_1v80",
                   "T line at 1.8 V", (5e-12, 5e-16), line)


def fits(*items):
    return {item.key: item for item in items}


A_NOMINAL = ("cell", "A to Y", "t_nominal")
A_LOW     = ("cell", "A to Y", "t_low")
B_NOMINAL = ("cell", "B to Y", "t_nominal")
B_LOW     = ("cell", "B to Y", "t_low")


def row(sweep=None, sample=None):
    """A fit row giving the multiple of the bound of either kind of run."""
    parts = ["held-out error 6 %"]
    if sample is not None:
        parts.append(f"{sample:.2f} times the bound of 5 % or 2 ps (dovet sweep --ci-sample at abc1234)")
    if sweep is not None:
        parts.append(f"{sweep:.2f} times the bound of 5 % or 2 ps (dovet sweep at abc1234)")
    return "; ".join(parts)


def test_gate_passes_every_judged_fit():
    verdict = gate(fits(held(), held(arc="B to Y")), [A_NOMINAL, B_NOMINAL], {}, sampled=False)
    assert verdict.passed
    assert len(verdict.judged) == 2


def test_gate_fails_a_miss():
    verdict = gate(fits(held(ratio=1.01)), [A_NOMINAL], {}, sampled=False)
    assert not verdict.passed
    assert "held-out error" in verdict.failures[0]


def test_gate_fails_an_absent_fit():
    verdict = gate(fits(held()), [A_NOMINAL, B_NOMINAL], {}, sampled=False)
    assert verdict.failures == ["cell B to Y on t_nominal: absent from the fits, although the index keeps it"]


def test_gate_takes_an_arc_left_out_of_the_libraries_with_its_row():
    # the index left B to Y out, so it has no fit on any line
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   index_left_out=frozenset({("cell", "B to Y")}), arc_rows=frozenset({("cell", "B to Y")}))
    assert verdict.passed
    assert verdict.absent == [B_NOMINAL, B_LOW]


def test_gate_fails_an_arc_the_index_leaves_out_without_its_row():
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   index_left_out=frozenset({("cell", "B to Y")}))
    assert verdict.failures == [f"cell B to Y on {line}: left out of the libraries by the index, and no row "
                                "arc:cell:B:Y lists it" for line in ("t_nominal", "t_low")]


def test_gate_fails_an_absent_arc_that_the_index_keeps_even_with_a_row():
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   arc_rows=frozenset({("cell", "B to Y")}))
    assert verdict.failures == [f"cell B to Y on {line}: absent from the fits, although the index keeps it"
                                for line in ("t_nominal", "t_low")] + [
        "row arc:cell:B:Y lists an arc that the index keeps in the libraries"]


def test_gate_takes_an_arc_left_out_at_one_point_with_its_rows():
    # the judgement of cell centres left B to Y out of two points' libraries, so it has no fit
    left = {("cell", "B to Y"): {"tt_n55C_1v80", "tt_025C_1v45"}}
    rows = frozenset({("cell", "B to Y", "tt_n55C_1v80"), ("cell", "B to Y", "tt_025C_1v45")})
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   point_left_out=left, arc_point_rows=rows)
    assert verdict.passed
    assert verdict.absent == [B_NOMINAL, B_LOW]


def test_gate_fails_an_arc_left_out_at_a_point_without_its_row():
    left = {("cell", "B to Y"): {"tt_n55C_1v80", "tt_025C_1v45"}}
    rows = frozenset({("cell", "B to Y", "tt_n55C_1v80")})
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   point_left_out=left, arc_point_rows=rows)
    assert verdict.failures == [f"cell B to Y on {line}: left out of the libraries of 1 points by the judgement of "
                                "its cell centres, and no row lists arc:cell:B:Y:tt_025C_1v45"
                                for line in ("t_nominal", "t_low")]


def test_rows_of_an_arc_left_out_at_one_point():
    adder = "sky130_fd_sc_hd__fa_1"
    rows = read_rows(f"arc:{INVERTER}:A:Y:tt_n55C_1v80    cell_fall 2.4 ps past, 1.22 times the bound\n"
                     f"arc:{adder}:CIN:SUM:positive:tt_025C_1v475    6.1 % between grid points\n"
                     f"arc:{INVERTER}:A:Y    left out of every library, 6 % between grid points\n"
                     "arc:sky130_fd_sc_hd__dfxtp_1:setup_rising:rise_constraint:ss_n40C_1v60    2.6 ps past\n")
    assert point_arcs_from(rows) == {(INVERTER, "A to Y", "tt_n55C_1v80"),
                                     (adder, "CIN to SUM positive", "tt_025C_1v475")}
    assert left_out_arcs_from(rows) == {(INVERTER, "A to Y")}
    assert point_arc_key(adder, "CIN to SUM positive", "tt_025C_1v475") == f"arc:{adder}:CIN:SUM:positive:tt_025C_1v475"
    assert point_arc_key(INVERTER, "A to Y", "tt_n55C_1v80") == f"arc:{INVERTER}:A:Y:tt_n55C_1v80"


@pytest.mark.parametrize("key", ["arc:sky130_fd_sc_hd__inv_1:A::tt_n55C_1v80",
                                 "arc::A:Y:tt_n55C_1v80",
                                 "arc:sky130_fd_sc_hd__fa_1:A:SUM:binate:tt_n55C_1v80"])
def test_garbled_point_arc_row(key):
    with pytest.raises(GateError):
        point_arcs_from({key: "6 %"})


def test_point_arc_row_off_the_configuration_fails_by_name():
    from dovet.sweep.run import rows_off_bench
    stray = "arc:sky130_fd_sc_hd__inv_2:A:Y:tt_n55C_1v80"
    with pytest.raises(GateError, match=f"pending rows \\['{stray}'\\] name a cell or line"):
        rows_off_bench({}, frozenset(), BENCH.cells, {"t_low"},
                       frozenset({("sky130_fd_sc_hd__inv_2", "A to Y", "tt_n55C_1v80")}))


def test_gate_fails_a_row_of_a_kept_arc():
    verdict = gate(fits(held(), held(arc="B to Y")), [A_NOMINAL, B_NOMINAL], {}, sampled=False,
                   arc_rows=frozenset({("cell", "B to Y"), ("other", "A to Y")}))
    assert verdict.failures == ["row arc:cell:B:Y lists an arc that the index keeps in the libraries"]


def test_gate_record_counts_every_expected_fit_and_names_the_arc_rows():
    from dovet.sweep.run import gate_record
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL, B_LOW], {}, sampled=False,
                   index_left_out=frozenset({("cell", "B to Y")}), arc_rows=frozenset({("cell", "B to Y")}))
    record = gate_record(verdict, ["t_nominal", "t_low"])
    assert (record["judged"], record["fits"]) == (2, 4)
    assert record["absent"] == ["arc:cell:B:Y"]
    assert record["judged_by_line"] == {"t_nominal": 1, "t_low": 1}


def test_gate_fails_a_listed_fit_that_is_absent():
    verdict = gate(fits(held(), held(line="t_low")), [A_NOMINAL, A_LOW, B_NOMINAL],
                   {B_NOMINAL: row(sweep=3.0)}, sampled=False)
    assert verdict.failures == ["cell B to Y on t_nominal: listed as left out of the fitted model, but absent "
                                "from the fits, so its figure cannot be measured"]


def test_gate_leaves_out_a_listed_miss():
    verdict = gate(fits(held(), held(line="t_low", ratio=3.0), held(arc="B to Y", line="t_low")),
                   [A_NOMINAL, A_LOW, B_LOW], {A_LOW: row(sweep=3.0)}, sampled=False)
    assert verdict.passed
    assert [item.key for item in verdict.excluded] == [A_LOW]
    assert [item.key for item in verdict.judged] == [A_NOMINAL, B_LOW]
    assert [(item.key, item.row, item.measured.ratio) for item in verdict.listed] == [(A_LOW, 3.0, 3.0)]


def test_gate_keeps_the_other_lines_of_a_listed_arc():
    verdict = gate(fits(held(ratio=1.5), held(line="t_low", ratio=3.0), held(arc="B to Y", line="t_low")),
                   [A_NOMINAL, A_LOW, B_LOW], {A_LOW: row(sweep=3.0)}, sampled=False)
    assert not verdict.passed
    assert verdict.failures[0].startswith("cell A to Y on t_nominal: held-out error")


def test_gate_notes_a_listed_fit_that_passes():
    verdict = gate(fits(held(), held(arc="B to Y")), [A_NOMINAL, B_NOMINAL], {B_NOMINAL: row(sweep=0.5)},
                   sampled=False)
    assert verdict.passed
    assert [item.key for item in verdict.judged] == [A_NOMINAL]
    assert verdict.notes[0].startswith("cell B to Y on t_nominal: listed as left out of the fitted model, but within")


def test_gate_fails_with_nothing_to_judge():
    verdict = gate(fits(held(ratio=3.0)), [A_NOMINAL], {A_NOMINAL: row(sweep=3.0)}, sampled=False)
    assert verdict.failures == ["no fit is left to judge on t_nominal"]


def test_gate_fails_a_line_with_nothing_to_judge():
    # every fit of t_low is listed, so that line has none judged although t_nominal has
    verdict = gate(fits(held(), held(arc="B to Y"), held(line="t_low", ratio=3.0),
                        held(arc="B to Y", line="t_low", ratio=4.0)),
                   [A_NOMINAL, B_NOMINAL, A_LOW, B_LOW], {A_LOW: row(sweep=3.0), B_LOW: row(sweep=4.0)},
                   sampled=False)
    assert verdict.failures == ["no fit is left to judge on t_low"]


def test_gate_fails_with_no_fit_expected():
    assert gate({}, [], {}, sampled=False).failures == ["no fit is left to judge"]


def test_gate_fails_a_listed_fit_the_sweep_lacks():
    verdict = gate(fits(held()), [A_NOMINAL], {("cell", "C to Y", "t_nominal"): row(sweep=3.0)}, sampled=False)
    assert "holds no such fit" in verdict.failures[0]


@pytest.mark.parametrize("figure, measured, passes", [
    (3.30, 3.0, True), (3.31, 3.0, False), (2.70, 3.0, True), (2.69, 3.0, False),
    # the row of the case in design review finding 25: 3.86 against 364 measured
    (3.86, 364.0, False),
])
def test_row_figure_just_inside_and_past_ten_percent(figure, measured, passes):
    verdict = gate(fits(held(), held(arc="B to Y", ratio=measured)), [A_NOMINAL, B_NOMINAL],
                   {B_NOMINAL: row(sweep=figure)}, sampled=False)
    assert verdict.passed is passes
    assert verdict.listed[0].row == figure
    if not passes:
        assert verdict.failures == [f"cell B to Y on t_nominal: its row gives {figure:.2f} times the bound for the "
                                    f"sweep, measured {measured:.2f}"]


@pytest.mark.parametrize("sampled, figure", [(True, 2.0), (False, 5.0)])
def test_row_figure_of_its_own_kind_of_run(sampled, figure):
    reason = row(sweep=5.0, sample=2.0)
    verdict = gate(fits(held(), held(arc="B to Y", ratio=figure)), [A_NOMINAL, B_NOMINAL], {B_NOMINAL: reason},
                   sampled=sampled)
    assert verdict.passed
    assert verdict.listed[0].row == figure


@pytest.mark.parametrize("reason", [
    "held-out error 6 %",
    "held-out error 6 %, 3.00 times the bound of 5 % or 2 ps (dovet sweep --ci-sample at abc1234)",
    "held-out error 6 %, 3.00 times the bound of 5 % or 2 ps",
])
def test_row_without_a_figure_of_this_run_fails(reason):
    verdict = gate(fits(held(), held(arc="B to Y", ratio=3.0)), [A_NOMINAL, B_NOMINAL], {B_NOMINAL: reason},
                   sampled=False)
    assert verdict.failures == ["cell B to Y on t_nominal: its row gives no multiple of the bound for the sweep, "
                                "measured 3.00"]


def test_row_with_two_figures_of_one_run_fails():
    reason = row(sweep=3.0) + "; " + row(sweep=3.1)
    with pytest.raises(GateError, match="two figures of the sweep"):
        gate(fits(held(), held(arc="B to Y", ratio=3.0)), [A_NOMINAL, B_NOMINAL], {B_NOMINAL: reason},
             sampled=False)


def test_exclusions_from_pending_rows():
    rows = read_rows("fit:sky130_fd_sc_hd__inv_1:A:Y:t_low    held-out error 19.3 % at tt_042p5C_1v20\n"
                     "arc:sky130_fd_sc_hd__inv_1:A:Y    left out of the libraries, 6.1 % between grid points\n"
                     "dovet:sweep    not built yet\n")
    assert exclusions_from(rows) == {("sky130_fd_sc_hd__inv_1", "A to Y", "t_low"):
                                     "held-out error 19.3 % at tt_042p5C_1v20"}
    assert left_out_arcs_from(rows) == {("sky130_fd_sc_hd__inv_1", "A to Y")}
    assert exclusion_key("sky130_fd_sc_hd__inv_1", "A to Y", "t_low") == "fit:sky130_fd_sc_hd__inv_1:A:Y:t_low"


def test_rows_of_the_halves_of_a_binate_arc():
    from dovet.sweep.run import arc_key
    adder = "sky130_fd_sc_hd__fa_1"
    rows = read_rows(f"fit:{adder}:A:SUM:negative:t_low    held-out error 6 %\n"
                     f"arc:{adder}:CIN:SUM:positive    left out of the libraries, 6.1 % between grid points\n")
    assert exclusions_from(rows) == {(adder, "A to SUM negative", "t_low"): "held-out error 6 %"}
    assert left_out_arcs_from(rows) == {(adder, "CIN to SUM positive")}
    assert exclusion_key(adder, "A to SUM negative", "t_low") == f"fit:{adder}:A:SUM:negative:t_low"
    assert arc_key(adder, "CIN to SUM positive") == f"arc:{adder}:CIN:SUM:positive"


@pytest.mark.parametrize("key", ["fit:sky130_fd_sc_hd__inv_1:AY:t_low", "fit:sky130_fd_sc_hd__inv_1:A:Y",
                                 "fit:sky130_fd_sc_hd__inv_1:A::t_low", "fit:sky130_fd_sc_hd__fa_1:A:SUM:binate:t_low",
                                 "fit:sky130_fd_sc_hd__fa_1:A:SUM:positive:x:t_low"])
def test_garbled_exclusion_row(key):
    with pytest.raises(GateError):
        exclusions_from({key: "6 %"})


@pytest.mark.parametrize("key", ["arc:sky130_fd_sc_hd__inv_1:AY", "arc:sky130_fd_sc_hd__inv_1:A:Y:t_low",
                                 "arc:sky130_fd_sc_hd__inv_1::Y", "arc:sky130_fd_sc_hd__fa_1:A:SUM:positive:x"])
def test_garbled_arc_row(key):
    with pytest.raises(GateError):
        left_out_arcs_from({key: "6 %"})


INVERTER = "sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("exclusions, arc_rows, stray", [
    ({(INVERTER, "A to Y", "t_nominl"): "x"}, frozenset(), f"fit:{INVERTER}:A:Y:t_nominl"),
    ({("sky130_fd_sc_hd__inv_2", "A to Y", "t_low"): "x"}, frozenset(), "fit:sky130_fd_sc_hd__inv_2:A:Y:t_low"),
    ({}, frozenset({("sky130_fd_sc_hd__inv_2", "A to Y")}), "arc:sky130_fd_sc_hd__inv_2:A:Y"),
])
def test_row_off_the_configuration_fails_by_name(exclusions, arc_rows, stray):
    from dovet.sweep.run import rows_off_bench
    with pytest.raises(GateError, match=f"pending rows \\['{stray}'\\] name a cell or line"):
        rows_off_bench(exclusions, arc_rows, BENCH.cells, {"t_nominal", "t_low", "v_reference"})


def test_rows_of_the_configuration_pass():
    from dovet.sweep.run import rows_off_bench
    rows_off_bench({(INVERTER, "A to Y", "t_low"): "x"}, frozenset({(INVERTER, "B to Y")}), BENCH.cells,
                   {"t_nominal", "t_low", "v_reference"})


def test_sweep_refuses_a_misspelt_line_before_any_run(tmp_path, monkeypatch, capsys):
    from dovet.cli import main
    monkeypatch.setattr("dovet.sweep.run.run", lambda *arguments, **keywords: pytest.fail("the sweep ran"))
    pending = tmp_path / "pending"
    pending.write_text(f"fit:{INVERTER}:A:Y:t_nominl  held-out error 6 %\n")
    assert main(["sweep", "--ci-sample", "--quiet", "--pending", str(pending)]) == 2
    assert f"fit:{INVERTER}:A:Y:t_nominl" in capsys.readouterr().err


def test_gate_fails_a_row_of_an_arc_the_cell_lacks():
    verdict = gate(fits(held(), held(arc="B to Y")), [A_NOMINAL, B_NOMINAL], {}, sampled=False,
                   arc_rows=frozenset({("cell", "C to Y")}))
    assert verdict.failures == ["row arc:cell:C:Y lists an arc that cell does not have"]


# ----------------------------------------------------------------------------
# Direct values at the five entries
# ----------------------------------------------------------------------------

FIVE_ENTRIES = [(5e-12, 5e-16), (5e-12, 8e-14), (1.5e-9, 5e-16), (1.5e-9, 8e-14), (8e-11, 6e-15)]
HELD_OUT     = [Point("tt", 37.5, 1.8), Point("tt", 25.0, 1.7125)]


class ListedRuns:
    """Delays looked up by (point, arc, state, edge), one for each of the five entries."""

    def __init__(self, delays):
        self.delays = delays
        self.simulated = []

    def simulate(self, items):
        self.simulated += items

    def serving_states(self, arc, edge):
        return [state for state in range(len(arc.states)) if any(key[1] == arc.name and key[2] == state and
                                                                  key[3] == edge for key in self.delays)]

    def edge_result(self, point, arc, state, slew, load, edge):
        assert (point, arc, state, slew, load) in self.simulated
        return {"delay": self.delays[(point, arc.name, state, edge)][FIVE_ENTRIES.index((slew, load))]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_held_out_runs_keep_the_largest_delay_of_every_state(order):
    from collections import namedtuple
    from types import SimpleNamespace

    # each state is the slower one at some entries, in either order
    rise   = ([30e-12, 52e-12, 41e-12, 75e-12, 60e-12], [33e-12, 50e-12, 44e-12, 71e-12, 62e-12])
    fall   = ([28e-12, 47e-12, 39e-12, 68e-12, 55e-12], [26e-12, 49e-12, 36e-12, 70e-12, 53e-12])
    slower = {"cell_rise": [33e-12, 52e-12, 44e-12, 75e-12, 62e-12],
              "cell_fall": [28e-12, 49e-12, 39e-12, 70e-12, 55e-12]}

    # the second point is 1.25 times slower
    delays = {}
    for point, scale in zip(HELD_OUT, (1.0, 1.25)):
        for arc in ("A to Y", "B to Y"):
            for number, state in enumerate(order):
                delays[(point, arc, state, "rise")] = [value * scale for value in rise[number]]
                delays[(point, arc, state, "fall")] = [value * scale for value in fall[number]]

    # B to Y is left out by the index
    Arc = namedtuple("Arc", "name states")
    kept, left_out = Arc("A to Y", ("B=0", "B=1")), Arc("B to Y", ("A=0", "A=1"))
    runs = ListedRuns(delays)
    flow = SimpleNamespace(state_runs=runs, missed=[("B to Y", "2 of 42 cells past the arc bound")],
                           arcs=[kept, left_out], index=SimpleNamespace(five_entries=lambda arc: FIVE_ENTRIES),
                           cell=SimpleNamespace(name="cell"))
    direct = Direct()
    held_out_runs(flow, HELD_OUT, direct)

    assert sorted(runs.simulated) == sorted((point, kept, state, slew, load) for point in HELD_OUT
                                            for state in (0, 1) for slew, load in FIVE_ENTRIES)
    assert direct.entries == {("cell", "A to Y"): FIVE_ENTRIES}
    assert sorted(direct.values) == sorted(("cell", "A to Y", table, point) for table in ("cell_rise", "cell_fall")
                                           for point in HELD_OUT)
    for point, scale in zip(HELD_OUT, (1.0, 1.25)):
        for table, values in slower.items():
            assert direct.values[("cell", "A to Y", table, point)] == pytest.approx(
                [value * scale for value in values], rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_states_of_one_output_edge_count_for_that_edge_alone(order):
    # an enable arc: one state moves Z up and the other down, and the faster
    # state of each edge has no figure of the other edge
    from collections import namedtuple

    from dovet.sweep.run import slowest_values
    rising, falling = order
    delays = {(HELD_OUT[0], "TE_B to Z three_state_enable", rising, "rise"): [40e-12] * 5,
              (HELD_OUT[0], "TE_B to Z three_state_enable", falling, "fall"): [30e-12] * 5}
    Arc = namedtuple("Arc", "name states")
    arc = Arc("TE_B to Z three_state_enable", ("A=0", "A=1"))
    runs = ListedRuns(delays)
    runs.simulate([(HELD_OUT[0], arc, state, slew, load) for state in (0, 1) for slew, load in FIVE_ENTRIES])
    values = slowest_values(runs, HELD_OUT[0], arc, FIVE_ENTRIES, lambda slew, load: (0, 1))
    assert list(values["cell_rise"]) == [40e-12] * 5
    assert list(values["cell_fall"]) == [30e-12] * 5


class WindowIndex:
    """Index set-up of a sample that records the points whose window slopes it measures."""

    def __init__(self):
        self.sloped = None
        self.taken = None

    def use_capacitance(self, stored):
        pass

    def use_largest_slews(self, stored, points):
        self.taken = list(points)

    def set_axes(self):
        pass

    def five_entries(self, arc):
        return FIVE_ENTRIES

    def largest_slews(self, points):
        self.sloped = list(points)


@pytest.mark.parametrize("flop, held", [(True, False), (True, True), (False, False)],
                         ids=["flop", "flop on a stored index", "other cell"])
def test_flip_flop_sample_sizes_its_windows_at_every_point(flop, held):
    # the data lead of a flip-flop run is its window, so its sample points take
    # windows from their own slopes; other cells keep the first guess. A point
    # whose largest slew the index holds takes it from there with no run.
    from collections import namedtuple
    from types import SimpleNamespace

    from dovet.characterise.flipflop import FlopFlow
    from dovet.sweep.run import sample_runs
    built = grid.build(BENCH.sweep, 1.8, every=4)
    points = sorted({point for line in built.lines for point in line.points} | set(built.held_out))
    nominal = Point("tt", 25.0, 1.8)
    Arc = namedtuple("Arc", "name states")
    arc = Arc("CLK to Q", ("-",))
    delays = {(point, arc.name, 0, edge): [100e-12] * 5 for point in points + [nominal] for edge in ("rise", "fall")}
    flow = object.__new__(FlopFlow) if flop else SimpleNamespace()
    flow.state_runs = ListedRuns(delays)
    flow.state_runs.delays_at = lambda point, arc, slew, load, edge: {0: 100e-12}
    stored = sorted(set(points) | {nominal})[::2] if held else []
    flow.index, flow.nominal = WindowIndex(), nominal
    flow.stored = {"arcs": {}, "largest_slew": {point.name: 1e-9 for point in stored}}
    if flop:
        flow.refinement_step = SimpleNamespace(missed=[])
        flow.stored_screen = True
    else:
        flow.missed = []
    flow.arcs, flow.cell = [arc], SimpleNamespace(name="cell")
    sample_runs(flow, built, Direct())
    assert flow.index.sloped == (sorted((set(points) | {nominal}) - set(stored)) if flop else None)
    assert flow.index.taken == (stored or None)


# ----------------------------------------------------------------------------
# Held-out judgement on an analytic cell
# ----------------------------------------------------------------------------

AND_OR = CellInfo("sky130_fd_sc_hd__a21oi_1", 5.0,
                  (PinInfo("A1", "input"), PinInfo("A2", "input"), PinInfo("B1", "input"),
                   PinInfo("Y", "output", "!((A1&A2)|B1)")), ("VGND", "VNB", "VPB", "VPWR"))


class SweptRunner(FormulaRunner):
    """A formula runner whose formula also takes the temperature."""

    def __init__(self, kit, model):
        super().__init__(kit, None)
        self.swept = model

    def run(self, harness, requests):
        answers = []
        for request in requests:
            self.model = lambda pin, levels, edge, slew, load, vdd: self.swept(
                pin, levels, edge, slew, load, vdd, request.temperature)
            answers += super().run(harness, [request])
        return answers


def delay_model(curvature=0.0):
    """Linear in T and quadratic in V; curvature adds a T^2 term."""
    def model(pin, levels, edge, slew, load, vdd, temperature):
        base = 50e-12 + 0.2 * slew + 5e3 * load
        scale = (1.0 + 2e-3 * (temperature - 25.0) + curvature * (temperature - 42.5) ** 2) \
            * (1.2 * vdd ** 2 - 4.5 * vdd + 5.0)
        return base * scale, 1e-11 + 1e4 * load

    return model


def sample_fits(model, cell=AND_OR):
    """Flow, direct runs, series and fits of a CI sample of an analytic cell."""
    kit = get_kit("sky130_fd_sc_hd")
    built = grid.build(BENCH.sweep, 1.8, every=4)
    flow = CellFlow(kit, cell, [], BENCH.index, SweptRunner(kit, model))
    direct = Direct()
    sample_runs(flow, built, direct)
    series = sample_series(direct, sorted({point for line in built.lines for point in line.points}))
    return flow, direct, series, fit_all(series, built.lines), built


def sampled(model, cell=AND_OR):
    flow, direct, series, fits, built = sample_fits(model, cell)
    return flow, direct, judge(series, fits.chosen, direct, built.lines, sampled=True)


def sampled_paper(model, cell=AND_OR):
    """Held-out errors of the paper's form and the chosen orders of a CI sample."""
    _, direct, series, fits, built = sample_fits(model, cell)
    return fits, judge(series, fits.paper, direct, built.lines, sampled=True), \
        judge(series, fits.chosen, direct, built.lines, sampled=True)


def test_exact_model_passes_every_arc():
    flow, direct, worst = sampled(delay_model())
    assert {arc for _, arc, _ in worst} == {"A1 to Y", "A2 to Y", "B1 to Y"}
    assert {line for _, _, line in worst} == {"t_nominal", "v_reference", "t_low"}
    assert max(found.ratio for found in worst.values()) < 1e-6


def test_five_entries_are_the_corners_and_centre():
    flow, direct, _ = sampled(delay_model())
    arc = flow.arcs[0]
    slews, loads = flow.slews[arc], flow.loads[arc]
    assert direct.entries[(AND_OR.name, arc.name)] == [
        (slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
        (slews[3], loads[3])]


def test_curvature_past_the_bound_is_caught():
    # a T^2 term that puts the paper's linear form 5.8 % out at the held-out
    # 50 C of the sample's middle interval; the second order takes it exactly
    fits, paper, worst = sampled_paper(delay_model(curvature=2e-5))
    assert paper[(AND_OR.name, "A1 to Y", "t_nominal")].ratio > 1.0
    assert paper[(AND_OR.name, "A1 to Y", "v_reference")].ratio < 1e-6
    assert fits.orders[(AND_OR.name, "A1 to Y", "t_nominal")].order == 2
    assert fits.orders[(AND_OR.name, "A1 to Y", "t_low")].order == 2
    assert fits.orders[(AND_OR.name, "A1 to Y", "v_reference")].order == 2
    assert max(found.ratio for found in worst.values()) < 1e-6


@pytest.mark.parametrize("growth", [0.0008, -0.0008])
def test_sample_fits_and_judges_the_same_states(growth):
    # B1 to Y is sensitised by the three states with A1 & A2 = 0. The state A1 = 1 is
    # 1 % faster than the others at 25 C and, hot, grows slower or faster (design review,
    # finding 24). The sample fits the states slowest at 25 C and judges the same ones,
    # so neither a state change nor its absence shows as a fit error.
    def model(pin, levels, edge, slew, load, vdd, temperature):
        delay, transition = delay_model()(pin, levels, edge, slew, load, vdd, temperature)
        if pin == "B1" and levels.get("A1") == 1:
            delay *= 0.99 + growth * max(temperature - 25.0, 0.0)
        return delay, transition

    flow, direct, worst = sampled(model)
    arc = next(arc for arc in flow.arcs if arc.name == "B1 to Y")
    assert len(arc.states) == 3
    hot = next(point for point in grid.build(BENCH.sweep, 1.8, every=4).held_out if point.temperature == 122.5)
    fit_point = next(iter(grid.build(BENCH.sweep, 1.8, every=4).lines[0].points))
    assert direct.states[(AND_OR.name, "B1 to Y", hot)] == direct.states[(AND_OR.name, "B1 to Y", fit_point)]
    assert all(1 not in [arc.states[state].state.as_dict()["A1"] for state in chosen]
               for chosen in direct.states[(AND_OR.name, "B1 to Y", hot)])
    assert max(found.ratio for found in worst.values()) < 1e-6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_held_out_errors_in_both_orders(order):
    # two entries of the same table: 3 % and 4 % out; the judge keeps the 4 %
    from dovet.sweep.fit import Series
    from dovet.sweep.grid import Line
    line = Line("t_nominal", "temperature", 1.8, tuple(Point("tt", value, 1.8) for value in (0.0, 50.0, 100.0)),
                (Point("tt", 25.0, 1.8),))
    values = {point: np.array([[100e-12, 100e-12]]) for point in line.points}
    series = {("cell", "A to Y", "cell_rise"): Series("cell", "A to Y", "cell_rise", np.array([1e-11, 1e-11]),
                                                      np.array([1e-15, 2e-15]), values),
              ("cell", "A to Y", "cell_fall"): Series("cell", "A to Y", "cell_fall", np.array([1e-11, 1e-11]),
                                                      np.array([1e-15, 2e-15]), values)}
    measured = np.array([100e-12 / 1.03, 100e-12 / 1.04])[list(order)]
    direct = Direct(entries={("cell", "A to Y"): [(1e-11, 1e-15), (1e-11, 2e-15)]},
                    values={("cell", "A to Y", "cell_rise", line.held_out[0]): measured,
                            ("cell", "A to Y", "cell_fall", line.held_out[0]): np.array([100e-12, 100e-12])})
    fits = {(key, line.name): fit_line(line, item.values) for key, item in series.items()}
    worst = judge(series, fits, direct, [line], sampled=True)
    found = worst[("cell", "A to Y", "t_nominal")]
    assert found.percent == pytest.approx(4.0, rel=1e-9, abs=0)
    assert found.entry == [(1e-11, 1e-15), (1e-11, 2e-15)][order.index(1)]


@pytest.mark.parametrize("direct, predicted, passes", [
    (100e-12, 105e-12, True), (100e-12, 105.001e-12, False), (100e-12, 94.999e-12, False),
    (10e-12, 12e-12, True), (10e-12, 12.001e-12, False), (10e-12, 7.999e-12, False),
])
def test_bound_just_inside_and_past(direct, predicted, passes):
    from dovet.sweep.run import bound
    assert (abs(predicted - direct) / bound(direct) <= 1.0 + 1e-12) is passes


def test_missing_direct_run_fails():
    from dovet.sweep.fit import Series
    from dovet.sweep.grid import Line
    line = Line("t_nominal", "temperature", 1.8, tuple(Point("tt", value, 1.8) for value in (0.0, 50.0, 100.0)),
                (Point("tt", 25.0, 1.8),))
    values = {point: np.array([[100e-12]]) for point in line.points}
    series = {("cell", "A to Y", "cell_rise"): Series("cell", "A to Y", "cell_rise", np.array([1e-11]),
                                                      np.array([1e-15]), values)}
    direct = Direct(entries={("cell", "A to Y"): [(1e-11, 1e-15)]})
    with pytest.raises(GateError, match="no direct run at tt_025C_1v80"):
        judge(series, {(key, line.name): fit_line(line, item.values) for key, item in series.items()}, direct,
              [line], sampled=True)


@pytest.mark.parametrize("slew, load, position", [
    (8e-11,              2e-15,              (2, 1)),
    (8e-11 * (1 + 9e-7), 2e-15,              (2, 1)),      # just inside 1e-6
    (8e-11 * (1 + 2e-6), 2e-15,              None),        # just past
    (8e-11,              2e-15 * (1 - 9e-7), (2, 1)),
    (8e-11,              2e-15 * (1 - 2e-6), None),
    (4e-11,              2e-15,              None),        # slew off the axis
    (8e-11,              4e-15,              None),        # load off the axis
])
def test_entry_on_the_library_index_within_one_part_per_million(slew, load, position):
    from dovet.sweep.fit import Series
    slews, loads = np.array([5e-12, 2e-11, 8e-11]), np.array([5e-16, 2e-15, 8e-15])
    series = Series("cell", "A to Y", "cell_rise", slews, loads, {})
    entries = [(5e-12, 5e-16), (slew, load)]
    if position is None:
        with pytest.raises(GateError, match="cell A to Y cell_rise: entry .* is not on the library's index"):
            entry_positions(series, entries, sampled=False)
    else:
        assert entry_positions(series, entries, sampled=False) == [(0, 0), position]


@pytest.mark.parametrize("slower", [0, 1])
def test_fit_points_run_the_state_slowest_at_25_c(slower):
    # B1 to Y: of the states with A1 = 1 and A2 = 1, one is 5 % slower at every point, in either order
    def model(pin, levels, edge, slew, load, vdd, temperature):
        delay, transition = delay_model()(pin, levels, edge, slew, load, vdd, temperature)
        if pin == "B1" and levels.get(("A1", "A2")[slower]) == 1:
            delay *= 1.05
        return delay, transition

    flow, direct, worst = sampled(model)
    arc = next(arc for arc in flow.arcs if arc.name == "B1 to Y")
    wanted = next(number for number, state in enumerate(arc.states)
                  if state.state.as_dict()[("A1", "A2")[slower]] == 1)
    point = next(iter(grid.build(BENCH.sweep, 1.8, every=4).lines[0].points))
    assert direct.states[(AND_OR.name, "B1 to Y", point)] == [(wanted,)] * 5
    assert worst[(AND_OR.name, "B1 to Y", "t_nominal")].ratio < 1e-6


# ----------------------------------------------------------------------------
# Report of a sweep
# ----------------------------------------------------------------------------

def held_record(ratio, percent=1.5):
    return {"error_pct": percent, "error_ps": 1.0, "ratio": ratio, "direct_ps": 100.0, "predicted_ps": 101.0,
            "table": "cell_rise", "point": "d", "slew_ps": 5.0, "load_ff": 0.5}


def report_data(**changes):
    residuals = {"mean_pct": 1.0, "worst_pct": 2.0, "worst_ps": 3.0}
    data = {"simulations": 10, "seconds": 60.0, "cache": {"hits": 0, "misses": 10}, "jobs": 8, "runs": {"c": 10},
            "lines": {"t_nominal": {"label": "T line at 1.8 V", "variable": "temperature", "points": ["a", "b", "c"],
                                    "held_out": ["d"]}},
            "points": [{"point": "a", "extrapolated": False, "library": "x", "lines": ["t_nominal"]}],
            "arcs": [{"cell": "c", "arc": "A to Y",
                      "tables": {"cell_rise": {"centre_slew_ps": 90.0, "centre_load_ff": 8.0,
                                               "coefficients": {"t_nominal": [2e-16, -1.4e-13, 1.2e-10]},
                                               "paper_coefficients": {"t_nominal": [-1.5e-13, 1.3e-10]}}},
                      "fits": {"t_nominal": {"order": 2, "paper_order": 1, "order_passed": True,
                                             "leave_one_out": [{"order": 1, "ratio": 1.6}, {"order": 2, "ratio": 0.4}],
                                             "fitted_model": True, "residuals": residuals,
                                             "paper_residuals": {"mean_pct": 4.0, "worst_pct": 8.0, "worst_ps": 9.0},
                                             "heldout": held_record(0.5), "paper_heldout": held_record(2.5, 12.5)}}}],
            "gate": {"passed": True, "judged": 1, "fits": 1, "judged_by_line": {"t_nominal": 1}, "excluded": [],
                     "listed": [], "absent": [], "failures": []},
            "ci_sample": False}
    data.update(changes)
    return data


def test_report_names_both_runs():
    from dovet.sweep.report import render
    text = render(report_data(), report_data(simulations=0, seconds=12.5, cache={"hits": 10, "misses": 0}),
                  ("abc1234", "def5678"), "dovet sweep --jobs 8", 8, [])
    assert "first ran at commit abc1234" in text
    assert "second at commit def5678" in text
    assert "| full cache | 0 | 10 | 0 | 12.5 s |" in text


def test_report_gives_the_chosen_order_beside_the_paper_form():
    from dovet.sweep.report import render
    text = render(report_data(), report_data(simulations=0, seconds=12.5, cache={"hits": 10, "misses": 0}),
                  ("abc1234", "def5678"), "dovet sweep --jobs 8", 8, [])
    assert "| c | A to Y | t_nominal | 1 | 2 | 1: 1.60, 2: 0.40 | yes |" in text
    assert ("| c | A to Y | cell_rise | 90 | 8 | t_nominal | 2 | 0.0002, -0.14, 120 | ps/C^2, ps/C, ps | "
            "-0.15, 130 | yes |") in text
    assert "| c | A to Y | t_nominal | 1.00 | 2.00 | 3 | 4.00 | 8.00 | 9 |" in text
    assert ("| c | A to Y | t_nominal | 2 | +1.50 | +1 | 0.50 | +12.50 | 2.50 | cell_rise | d | 5 | 0.5 | yes |"
            in text)
    assert ("The gate passed over 1 of 1 fits of the fitted model (1 on t_nominal), and 0 of 1 are left out of it. "
            "The paper's form misses the bound in 1 of 1 fits.") in text


def test_report_marks_a_listed_fit_and_gives_both_figures():
    from dovet.sweep.report import render
    data = report_data()
    data["arcs"][0]["fits"]["t_nominal"]["fitted_model"] = False
    data["gate"].update(judged=0, excluded=["fit:c:A:Y:t_nominal"], judged_by_line={"t_nominal": 0},
                        listed=[{"key": "fit:c:A:Y:t_nominal", "row": 1.6, "measured": 1.5}])
    rerun = dict(data, simulations=0, seconds=12.5, cache={"hits": 10, "misses": 0})
    text = render(report_data(), rerun, ("abc1234", "def5678"), "dovet sweep --jobs 8", 8, [])
    assert "| -0.15, 130 | no |" in text
    assert "| 5 | 0.5 | no |" in text
    assert "| `fit:c:A:Y:t_nominal` | 1.60 | 1.50 |" in text


def test_report_refuses_a_rerun_that_simulated():
    from dovet.sweep.report import ReportError, render
    with pytest.raises(ReportError, match="not a full-cache run"):
        render(report_data(), report_data(cache={"hits": 9, "misses": 1}), ("abc", "abc"), "dovet sweep", 8, [])


@pytest.mark.parametrize("text, message", [("{", "cannot read"), ('{"simulations": 1}', "has no"),
                                           (None, "CI sample")])
def test_report_refuses_a_garbled_input(tmp_path, text, message):
    import json
    from dovet.sweep.report import ReportError, load
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(report_data(ci_sample=True)) if text is None else text)
    with pytest.raises(ReportError, match=message):
        load(path)


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("fits"), "an arc has no 'fits'"),
    (lambda arc: arc.pop("tables"), "an arc has no 'tables'"),
    (lambda arc: arc["fits"].pop("t_nominal"), "c A to Y has no fit on t_nominal"),
])
def test_report_refuses_an_arc_without_its_fits(tmp_path, change, message):
    import json
    from dovet.sweep.report import ReportError, load
    data = report_data()
    change(data["arcs"][0])
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=message):
        load(path)


def test_report_reads_a_whole_arc(tmp_path):
    import json
    from dovet.sweep.report import load
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(report_data()))
    assert load(path)["arcs"][0]["fits"]["t_nominal"]["order"] == 2


def test_delay_that_is_not_a_number_at_25_c_fails():
    from dovet.characterise.states import StateError

    def model(pin, levels, edge, slew, load, vdd, temperature):
        delay, transition = delay_model()(pin, levels, edge, slew, load, vdd, temperature)
        if pin == "B1" and levels.get("A1") == 1 and temperature == 25.0:
            delay = float("nan")
        return delay, transition

    with pytest.raises(StateError, match="not a finite number"):
        sampled(model)


# ----------------------------------------------------------------------------
# Sign-off of the sweep libraries in the report
# ----------------------------------------------------------------------------

SWEEP_POINTS = [{"point": "tt_025C_1v80", "lines": ["t_nominal", "v_reference"], "extrapolated": False},
                {"point": "tt_125C_1v80", "lines": ["t_nominal"], "extrapolated": False},
                {"point": "tt_150C_1v80", "lines": [], "extrapolated": True, "note": "extrapolated, 150 C"},
                {"point": "ss_n40C_1v60", "lines": [], "extrapolated": False,
                 "note": "locked corner on no line, for the sign-off only"}]


def delay_item(corner: str, table: float, slowest: float, arc: str = "A-Y/rise") -> dict:
    return {"name": f"sky130_fd_sc_hd__inv_1/{corner}/delay/{arc}", "status": "pass", "table_ps": table,
            "ngspice_ps": [slowest - 3.0, slowest]}


def signoff_report(tmp_path, items, verdict="PASS"):
    import json
    data = {"verdict": verdict,
            "checks": {"liberty": {"status": "pass", "items": [{"name": "x"}] * 4, "seconds": "2.0"},
                       "arcs": {"status": "pass", "items": items, "seconds": "30.5"}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def every_point(table=100.0, slowest=100.0):
    return [delay_item(point["point"], table, slowest) for point in SWEEP_POINTS]


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_item_by_line_in_both_orders(tmp_path, order):
    from dovet.sweep.report import signoff_figures
    worse = delay_item("tt_125C_1v80", 90.0, 100.0, "A-Y/fall")      # 10 ps short, bound 5 ps
    milder = delay_item("tt_025C_1v80", 19.0, 20.0, "A-Y/fall")      # 1 ps short, bound 2 ps
    pair = [worse, milder] if order == "worse first" else [milder, worse]
    figures = signoff_figures(signoff_report(tmp_path, every_point() + pair), SWEEP_POINTS)
    assert figures["worst"]["t_nominal"]["item"].endswith("tt_125C_1v80/delay/A-Y/fall")
    assert figures["worst"]["t_nominal"]["ratio"] == pytest.approx(2.0, rel=1e-12)
    assert figures["worst"]["v_reference"]["ratio"] == pytest.approx(0.5, rel=1e-12)
    assert figures["worst"]["extrapolated"]["ratio"] == 0.0
    assert figures["worst"]["locked corner"]["short_ps"] == 0.0
    assert figures["delay_items"] == 6 and figures["corners"] == 4
    assert figures["checks"]["arcs"] == {"status": "pass", "items": 6, "seconds": 30.5}


def test_table_above_every_state_gives_a_negative_shortfall(tmp_path):
    from dovet.sweep.report import signoff_figures
    figures = signoff_figures(signoff_report(tmp_path, every_point(table=110.0)), SWEEP_POINTS)
    assert figures["worst"]["t_nominal"]["short_ps"] == pytest.approx(-10.0)
    assert figures["worst"]["t_nominal"]["ratio"] == pytest.approx(-2.0)


def test_item_at_a_corner_the_sweep_lacks_fails(tmp_path):
    from dovet.sweep.report import ReportError, signoff_figures
    items = every_point() + [delay_item("tt_100C_1v80", 100.0, 100.0)]
    with pytest.raises(ReportError, match="tt_100C_1v80, which is no point of the sweep"):
        signoff_figures(signoff_report(tmp_path, items), SWEEP_POINTS)


def test_point_without_a_delay_item_fails(tmp_path):
    from dovet.sweep.report import ReportError, signoff_figures
    with pytest.raises(ReportError, match="no delay item at ss_n40C_1v60"):
        signoff_figures(signoff_report(tmp_path, every_point()[:3]), SWEEP_POINTS)


@pytest.mark.parametrize("text, message", [
    ("{", "cannot read"), ("[]", "no verdict"), ('{"verdict": "PASS", "checks": {}}', "no verdict"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass"}}}', "no list of items"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": 3}}}', "no list of items"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": [], "seconds": "x"}}}', "gives seconds"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": [], "seconds": null}}}', "gives seconds"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": []}}}', "check arcs gives no seconds"),
    ('{"verdict": "PASS", "checks": {"liberty": {"status": "pass", "items": [], "seconds": 1.0}}}',
     "no items of an arcs check"),
])
def test_garbled_signoff_report_fails(tmp_path, text, message):
    from dovet.sweep.report import ReportError, signoff_figures
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        signoff_figures(path, SWEEP_POINTS)


@pytest.mark.parametrize("minutes, met", [(20.0, "yes"), (20.05, "no")])
def test_signoff_aim_just_inside_and_past(tmp_path, minutes, met):
    from dovet.sweep.report import render, signoff_figures
    points = [dict(point, library="x") for point in SWEEP_POINTS]
    figures = signoff_figures(signoff_report(tmp_path, every_point()), SWEEP_POINTS)
    text = render(report_data(points=points), report_data(points=points, simulations=0, seconds=60.0,
                                                          cache={"hits": 10, "misses": 0}),
                  ("abc1234", "def5678"), "dovet sweep --jobs 8", 8, [], signoff=figures,
                  signoff_minutes=minutes, signoff_commit="def5678")
    assert f"| sign-off of every library | {minutes:.1f} min | 20 min | {met} |" in text
    assert "| full-cache sweep | 60.0 s | 60 s | yes |" in text
    assert "| empty-cache sweep | 1.0 min | 45 min | yes |" in text
    assert "Its verdict was SIGNOFF PASS" in text
    assert "These locked corners lie on no line" in text and "ss_n40C_1v60." in text


def test_signoff_without_its_time_fails(tmp_path):
    from dovet.sweep.report import ReportError, render, signoff_figures
    figures = signoff_figures(signoff_report(tmp_path, every_point()), SWEEP_POINTS)
    with pytest.raises(ReportError, match="wall time"):
        render(report_data(), report_data(simulations=0, cache={"hits": 10, "misses": 0}), ("a", "b"),
               "dovet sweep", 8, [], signoff=figures)


@pytest.mark.parametrize("first_seconds, rerun_seconds, rows", [
    (45.0 * 60, 60.0, ("| empty-cache sweep | 45.0 min | 45 min | yes |", "| full-cache sweep | 60.0 s | 60 s | yes |")),
    (45.1 * 60, 60.1, ("| empty-cache sweep | 45.1 min | 45 min | no |", "| full-cache sweep | 60.1 s | 60 s | no |")),
])
def test_sweep_aims_just_inside_and_past(tmp_path, first_seconds, rerun_seconds, rows):
    from dovet.sweep.report import render, signoff_figures
    points = [dict(point, library="x") for point in SWEEP_POINTS]
    figures = signoff_figures(signoff_report(tmp_path, every_point()), SWEEP_POINTS)
    text = render(report_data(points=points, seconds=first_seconds),
                  report_data(points=points, simulations=0, seconds=rerun_seconds, cache={"hits": 10, "misses": 0}),
                  ("abc1234", "def5678"), "dovet sweep --jobs 8", 8, [], signoff=figures, signoff_minutes=3.0,
                  signoff_commit="def5678")
    for row in rows:
        assert row in text


# ----------------------------------------------------------------------------
# Summary of a sweep
# ----------------------------------------------------------------------------

SUMMARY_SLEWS = np.array([1e-11, 2e-11, 4e-11])
SUMMARY_LOADS = np.array([1e-15, 2e-15, 4e-15, 8e-15])


def summary_delay(table, row, column, temperature, vdd):
    """D = a T + c V^2 + d with a, c and d different at every entry and in each table."""
    shift = 0.5e-12 if table == "cell_fall" else 0.0
    slope = (row + 1) * 1e-13 + column * 1e-14
    curve = 10e-12 + row * 1e-12 + column * 3e-12 + shift
    offset = 50e-12 + row * 7e-12 + column * 2e-12
    return slope * temperature + curve * vdd ** 2 + offset


def summary_outcome(listed=()):
    from dovet.sweep.fit import Series
    from dovet.sweep.grid import Grid, Line
    from dovet.sweep.run import SweepOutcome, expected_fits
    t_line = Line("t_nominal", "temperature", 1.8,
                  tuple(Point("tt", value, 1.8) for value in (-40.0, -7.0, 26.0, 59.0, 92.0, 125.0)),
                  (Point("tt", 37.5, 1.8),))
    v_line = Line("v_reference", "vdd", 25.0,
                  tuple(Point("tt", 25.0, value) for value in (1.45, 1.55, 1.65, 1.75, 1.85, 1.95)),
                  (Point("tt", 25.0, 1.7125),))
    built = Grid((t_line, v_line), ())
    points = sorted(set(t_line.points) | set(v_line.points))
    series = {}
    for table in ("cell_rise", "cell_fall"):
        values = {point: np.array([[summary_delay(table, row, column, point.temperature, point.vdd)
                                    for column in range(len(SUMMARY_LOADS))] for row in range(len(SUMMARY_SLEWS))])
                  for point in points}
        series[("cell", "A to Y", table)] = Series("cell", "A to Y", table, SUMMARY_SLEWS, SUMMARY_LOADS, values)

    # the centre entry lies off the middle of the table, at row 1 and column 2
    entries = [(SUMMARY_SLEWS[0], SUMMARY_LOADS[0]), (SUMMARY_SLEWS[0], SUMMARY_LOADS[-1]),
               (SUMMARY_SLEWS[-1], SUMMARY_LOADS[0]), (SUMMARY_SLEWS[-1], SUMMARY_LOADS[-1]),
               (SUMMARY_SLEWS[1], SUMMARY_LOADS[2])]
    positions = [(0, 0), (0, 3), (2, 0), (2, 3), (1, 2)]
    direct = Direct(entries={("cell", "A to Y"): entries})
    for table in ("cell_rise", "cell_fall"):
        for point in built.held_out:
            direct.values[("cell", "A to Y", table, point)] = np.array(
                [summary_delay(table, row, column, point.temperature, point.vdd) for row, column in positions])
    fits = fit_all(series, built.lines)
    worst = judge(series, fits.chosen, direct, built.lines, sampled=False)
    paper = judge(series, fits.paper, direct, built.lines, sampled=False)

    class Flow:
        cell = CellInfo("cell", 1.0, (), ())
        arcs = [type("Arc", (), {"name": "A to Y"})()]
        missed = []

    exclusions = {key: row(sweep=0.0) for key in listed}
    verdict = gate(worst, expected_fits([Flow()], built.lines), exclusions, sampled=False)
    return SweepOutcome(grid=built, steps="default", every=1, sampled=False, libraries={}, series=series, fits=fits,
                        worst=worst, verdict=verdict, simulations=0, seconds=0.0, jobs=1, version="", cache={},
                        cells=["cell"], runs={}, entries=direct.entries, paper_worst=paper)


def test_summary_gives_the_centre_entry_coefficients():
    from dovet.sweep.run import summary
    data = summary(summary_outcome())
    arc = data["arcs"][0]
    for table in ("cell_rise", "cell_fall"):
        item = arc["tables"][table]
        assert (item["centre_slew_ps"], item["centre_load_ff"]) == (20.0, 4.0)
        slope = summary_delay(table, 1, 2, 1.0, 0.0) - summary_delay(table, 1, 2, 0.0, 0.0)
        curve = summary_delay(table, 1, 2, 0.0, 1.0) - summary_delay(table, 1, 2, 0.0, 0.0)
        offset = summary_delay(table, 1, 2, 0.0, 0.0)
        assert item["coefficients"]["t_nominal"] == pytest.approx([slope, curve * 1.8 ** 2 + offset],
                                                                  rel=1e-9, abs=0)
        assert item["paper_coefficients"]["t_nominal"] == pytest.approx(item["coefficients"]["t_nominal"],
                                                                        rel=1e-9, abs=0)
        assert item["coefficients"]["v_reference"] == pytest.approx([curve, 0.0, 25.0 * slope + offset],
                                                                    rel=1e-6, abs=1e-18)
        assert item["fitted_model"] == {"t_nominal": True, "v_reference": True}
    assert arc["fits"]["t_nominal"]["order"] == 1
    assert arc["fits"]["v_reference"]["order"] == 2
    assert data["gate"]["passed"]
    assert data["gate"]["judged_by_line"] == {"t_nominal": 1, "v_reference": 1}


def test_summary_marks_a_listed_fit_beside_its_coefficients():
    from dovet.sweep.run import summary
    data = summary(summary_outcome(listed=[("cell", "A to Y", "v_reference")]))
    arc = data["arcs"][0]
    assert arc["tables"]["cell_rise"]["fitted_model"] == {"t_nominal": True, "v_reference": False}
    assert arc["fits"]["v_reference"]["fitted_model"] is False
    assert data["gate"]["listed"] == [{"key": "fit:cell:A:Y:v_reference", "row": 0.0, "measured": 0.0}]
