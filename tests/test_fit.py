# ----------------------------------------------------------------------------
# test_fit.py
# Line fits against hand values, and libraries of one sweep
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from dovet.sweep.fit import FitError, choose_order, fit_line, read_library, read_sweep
from dovet.sweep.grid import Line
from dovet.kits import get_kit
from dovet.characterise.liberty import write_library
from dovet.characterise.points import Point

from test_liberty_writer import inverter_model


def t_line(temperatures, vdd=1.8) -> Line:
    return Line("t_nominal", "temperature", vdd, tuple(Point("tt", value, vdd) for value in temperatures), ())


def v_line(voltages) -> Line:
    return Line("v_reference", "vdd", 25.0, tuple(Point("tt", 25.0, value) for value in voltages), ())


# ----------------------------------------------------------------------------
# Least squares against hand values
# ----------------------------------------------------------------------------

def test_linear_fit_hand_values():
    # x = -40, 0, 40, 80, 120 (mean 40); y = 2 ps/C x + 100 ps + (+1, -1, 0, -1, +1) ps
    # slope = sum((x - 40) y) / sum((x - 40)^2): the noise adds (-80 + 40 + 0 - 40 + 80) ps C = 0,
    # so the slope stays 2 ps/C; intercept = mean y - 40 C slope = 180 ps - 80 ps = 100 ps
    temperatures = [-40.0, 0.0, 40.0, 80.0, 120.0]
    noise = np.array([1.0, -1.0, 0.0, -1.0, 1.0]) * 1e-12
    values = {Point("tt", value, 1.8): np.array([[2e-12 * value + 100e-12 + extra]])
              for value, extra in zip(temperatures, noise)}
    fit = fit_line(t_line(temperatures), values)
    assert fit.coefficients[0, 0, 0] == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert fit.coefficients[1, 0, 0] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert fit.residuals[:, 0, 0] == pytest.approx(-noise, rel=0, abs=1e-21)
    assert fit.predict(37.5)[0, 0] == pytest.approx(175e-12, rel=1e-9, abs=0)


def test_linear_fit_odd_noise_hand_values():
    # x = 0, 10, 20; y = 10, 13, 22 ps: slope (-10 * -5 + 10 * 7) / 200 = 0.6 ps/C,
    # intercept 15 - 0.6 * 10 = 9 ps
    values = {Point("tt", 0.0, 1.8): np.array([[10e-12]]), Point("tt", 10.0, 1.8): np.array([[13e-12]]),
              Point("tt", 20.0, 1.8): np.array([[22e-12]])}
    fit = fit_line(t_line([0.0, 10.0, 20.0]), values)
    assert fit.coefficients[:, 0, 0] == pytest.approx([0.6e-12, 9e-12], rel=1e-9, abs=0)
    assert fit.predict(5.0)[0, 0] == pytest.approx(12e-12, rel=1e-9, abs=0)


def test_quadratic_fit_hand_values():
    # D(V) = 300 ps V^2 - 1200 ps V + 1500 ps: 390.75 ps at 1.45 V, 312 ps at 1.8 V, 300.75 ps at 1.95 V
    voltages = [1.45, 1.6, 1.8, 1.95]
    values = {Point("tt", 25.0, value): np.array([[300e-12 * value ** 2 - 1200e-12 * value + 1500e-12]])
              for value in voltages}
    fit = fit_line(v_line(voltages), values)
    assert fit.coefficients[:, 0, 0] == pytest.approx([300e-12, -1200e-12, 1500e-12], rel=1e-7, abs=0)
    assert fit.predict(1.45)[0, 0] == pytest.approx(390.75e-12, rel=1e-9, abs=0)
    assert fit.predict(1.8)[0, 0] == pytest.approx(312e-12, rel=1e-9, abs=0)
    assert fit.predict(1.7125)[0, 0] == pytest.approx(300e-12 * 1.7125 ** 2 - 1200e-12 * 1.7125 + 1500e-12,
                                                     rel=1e-9, abs=0)


def test_fit_is_per_entry():
    # two entries of one table on different lines through the same points
    values = {Point("tt", value, 1.8): np.array([[value * 1e-12, 50e-12 - value * 1e-13]]) for value in (0.0, 50.0, 100.0)}
    fit = fit_line(t_line([0.0, 50.0, 100.0]), values)
    assert fit.coefficients[0, 0] == pytest.approx([1e-12, -1e-13], rel=1e-9, abs=0)
    assert fit.coefficients[1, 0] == pytest.approx([0.0, 50e-12], rel=0, abs=1e-22)


def test_fit_refuses_missing_point():
    values = {Point("tt", 0.0, 1.8): np.array([[1e-11]]), Point("tt", 50.0, 1.8): np.array([[1e-11]])}
    with pytest.raises(FitError, match="no data at tt_100C_1v80"):
        fit_line(t_line([0.0, 50.0, 100.0]), values)


def test_fit_refuses_not_a_number():
    values = {Point("tt", value, 1.8): np.array([[np.nan if value == 50.0 else 1e-11]]) for value in (0.0, 50.0, 100.0)}
    with pytest.raises(FitError, match="not a number"):
        fit_line(t_line([0.0, 50.0, 100.0]), values)


def test_fit_refuses_too_few_points():
    values = {Point("tt", 25.0, value): np.array([[1e-11]]) for value in (1.6, 1.8, 1.9)}
    with pytest.raises(FitError, match="3 points for a fit of order 2"):
        fit_line(v_line([1.6, 1.8, 1.9]), values)


def test_cubic_fit_hand_values():
    # D(T) = 1e-4 ps T^3 - 0.02 ps T^2 + 0.5 ps T + 300 ps, exact on seven points
    temperatures = [-40.0, -10.0, 20.0, 50.0, 80.0, 110.0, 125.0]
    cubic = [1e-16, -2e-14, 5e-13, 300e-12]
    values = {Point("tt", value, 1.8): np.array([[np.polyval(cubic, value)]]) for value in temperatures}
    fit = fit_line(t_line(temperatures), values, order=3)
    assert fit.order == 3
    assert fit.coefficients[:, 0, 0] == pytest.approx(cubic, rel=1e-6, abs=0)
    # 100 C: 100 - 200 + 50 + 300 = 250 ps
    assert fit.predict(100.0)[0, 0] == pytest.approx(250e-12, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Order from leave-one-out at the interior fit points
# ----------------------------------------------------------------------------

SIX_T = [-40.0, -7.0, 26.0, 59.0, 92.0, 125.0]


def series_of(line, function):
    return [np.array([[function(line.value(point))]]) for point in line.points]


def stacked(line, function):
    return [np.stack(series_of(line, function))]


def test_linear_series_takes_the_first_order():
    line = t_line(SIX_T)
    choice = choose_order(line, stacked(line, lambda value: 2e-12 * value + 100e-12))
    assert (choice.order, choice.passed) == (1, True)
    assert choice.worst(1).ratio == pytest.approx(0.0, rel=0, abs=1e-6)


def test_cubic_series_takes_the_third_order():
    # 1e-4 ps/C^3 on 200 ps: left out, a second order misses an interior point by 4.4 times the half bound
    line = t_line(SIX_T)
    choice = choose_order(line, stacked(line, lambda value: 1e-16 * value ** 3 + 200e-12))
    assert (choice.order, choice.passed) == (3, True)
    assert [item.order for item in choice.tried] == [1, 2, 3]
    assert choice.worst(2).ratio > 1.0
    assert choice.worst(3).ratio == pytest.approx(0.0, rel=0, abs=1e-6)


def test_quadratic_v_series_starts_at_the_paper_form():
    line = v_line([1.45, 1.55, 1.65, 1.75, 1.85, 1.95])
    choice = choose_order(line, stacked(line, lambda value: 300e-12 * value ** 2 - 1200e-12 * value + 1500e-12))
    assert (choice.order, choice.passed) == (2, True)
    assert [item.order for item in choice.tried] == [2]


@pytest.mark.parametrize("base, step, order", [
    # 30 ps: 2.5 % is 0.75 ps, so the half bound is 1 ps
    (30e-12, 0.99e-12, 1), (30e-12, 1.01e-12, 3),
    # 200 ps: the half bound is 2.5 % of the simulated 205.1 ps, 5.1275 ps
    (200e-12, 5.1e-12, 1), (200e-12, 5.2e-12, 3),
    # the same below the line
    (200e-12, -4.87e-12, 1), (200e-12, -4.9e-12, 3),
])
def test_interior_point_just_inside_and_past_half_the_bound(base, step, order):
    # A line with one interior point lifted by `step`: leaving that point out, every
    # order fits the straight line through the rest exactly and misses it by `step`.
    line = t_line(SIX_T)
    lifted = line.value(line.points[2])

    def delay(value):
        return base + 1e-14 * (value - lifted) + (step if value == lifted else 0.0)

    choice = choose_order(line, stacked(line, delay))
    assert choice.order == order
    assert choice.passed == (order == 1)
    assert choice.worst(1).value == lifted
    assert choice.worst(1).error == pytest.approx(-step, rel=1e-6, abs=0)


@pytest.mark.parametrize("lifts", [(1.5e-12, 3e-12), (3e-12, 1.5e-12)])
def test_worst_of_two_interior_points_in_both_orders(lifts):
    # two interior points lifted by unequal steps on 30 ps, where half the bound is 1 ps
    line = t_line(SIX_T)
    first, second = line.value(line.points[1]), line.value(line.points[3])

    def delay(value):
        return 30e-12 + (lifts[0] if value == first else lifts[1] if value == second else 0.0)

    choice = choose_order(line, stacked(line, delay))
    worse = first if lifts[0] > lifts[1] else second
    assert choice.worst(1).value == worse
    assert choice.worst(1).ratio > 1.0


def test_end_points_are_never_left_out():
    # an exponential whose second-order fit, made without -40 C, misses it by 1.85 times the half bound
    line = t_line([-40.0, -10.0, 20.0, 50.0, 80.0, 110.0, 125.0])

    def delay(value):
        return 100e-12 * np.exp(value / 150.0)

    abscissa = np.array([line.value(point) for point in line.points])
    values = delay(abscissa)
    extrapolated = np.polyval(np.polyfit(abscissa[1:], values[1:], 2), abscissa[0])
    assert abs(extrapolated - values[0]) > 0.025 * values[0]
    choice = choose_order(line, stacked(line, delay))
    assert (choice.order, choice.passed) == (2, True)
    assert all(item.value not in (abscissa[0], abscissa[-1]) for item in choice.tried)


def test_worst_entry_over_both_tables_in_both_orders():
    # A flat table takes the first order alone. An interior lift of 3 ps misses every
    # order alone (1.17, 1.17 and 1.18 times half the bound), so beside the flat table,
    # in either place, the pair takes the third order with its worst at the lift.
    line = t_line(SIX_T)
    lifted = line.value(line.points[3])
    flat = stacked(line, lambda value: 100e-12)[0]
    bump = stacked(line, lambda value: 100e-12 + (3e-12 if value == lifted else 0.0))[0]
    assert choose_order(line, [flat]).order == 1
    alone = choose_order(line, [bump])
    assert (alone.order, alone.passed) == (3, False)
    assert [round(alone.worst(order).ratio, 2) for order in (1, 2, 3)] == [1.17, 1.17, 1.18]
    assert choose_order(line, [flat, bump]).order == 3
    assert choose_order(line, [bump, flat]).order == 3
    assert choose_order(line, [bump, flat]).worst(1).value == lifted


def test_order_needs_six_points():
    line = t_line(SIX_T[:5])
    with pytest.raises(FitError, match="5 points, and an order up to 3 needs 6"):
        choose_order(line, stacked(line, lambda value: 1e-11))


def test_order_refuses_not_a_number():
    line = t_line(SIX_T)
    with pytest.raises(FitError, match="not a number"):
        choose_order(line, stacked(line, lambda value: np.nan if value == 26.0 else 1e-11))


def test_order_refuses_points_out_of_line_order():
    line = t_line(list(reversed(SIX_T)))
    with pytest.raises(FitError, match="do not rise along the line"):
        choose_order(line, stacked(line, lambda value: 1e-11))


def test_order_refuses_no_table():
    with pytest.raises(FitError, match="no table"):
        choose_order(t_line(SIX_T), [])


# ----------------------------------------------------------------------------
# Libraries of one sweep
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


def written(kit, folder, points, change=None):
    paths = []
    for number, point in enumerate(points):
        model = inverter_model(point, delay_scale=1.0 + 0.1 * number)
        if change is not None and number == len(points) - 1:
            model = change(model)
        paths.append(write_library(kit, point, [model], folder))
    return paths


def test_read_back_in_seconds(kit, tmp_path):
    point = Point("tt", 25.0, 1.8)
    [path] = written(kit, tmp_path, [point])
    found, tables = read_library(path)
    assert found == point
    cell, arc, name, slews, loads, values = tables[0]
    assert (cell, arc, name) == ("sky130_fd_sc_hd__inv_1", "A to Y", "cell_rise")
    assert slews == pytest.approx([5e-12, 5e-11, 5e-10], rel=1e-6, abs=0)
    assert loads == pytest.approx([0.5e-15, 5e-15, 50e-15], rel=1e-6, abs=0)
    assert values[2, 1] == pytest.approx(14e-11, rel=1e-6, abs=0)
    assert tables[1][2] == "cell_fall"
    assert tables[1][5][2, 1] == pytest.approx(7e-11, rel=1e-6, abs=0)


def test_sweep_of_one_index(kit, tmp_path):
    points = [Point("tt", value, 1.8) for value in (-40.0, 25.0, 125.0)]
    series = read_sweep(written(kit, tmp_path, points))
    item = series[("sky130_fd_sc_hd__inv_1", "A to Y", "cell_rise")]
    assert sorted(item.values) == points
    assert item.values[points[2]][0, 0] == pytest.approx(1.2e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_fit_refuses_another_index(kit, tmp_path, axis):
    def moved(model):
        table = model.arcs[0]
        values = list(getattr(table, axis))
        values[1] *= 1.01
        return dataclasses.replace(model, arcs=[dataclasses.replace(table, **{axis: values})])

    points = [Point("tt", value, 1.8) for value in (-40.0, 25.0, 125.0)]
    with pytest.raises(FitError, match="another index"):
        read_sweep(written(kit, tmp_path, points, moved))


def twin_libraries(kit, folder) -> list:
    """Two libraries, each of inv_1 and a copy named inv_2, and the last one without inv_2's arc."""
    def pair(point):
        model = inverter_model(point)
        twin = dataclasses.replace(model, cell=dataclasses.replace(model.cell, name="sky130_fd_sc_hd__inv_2"))
        return [model, twin]

    paths = [write_library(kit, point, pair(point), folder) for point in
             (Point("tt", -40.0, 1.8), Point("tt", 25.0, 1.8))]
    text = paths[1].read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_2")')
    start = text.index("timing () {", start)
    end = text.index("internal_power () {", start)
    paths[1].write_text(text[:start] + text[end:])
    return paths


def test_fit_refuses_a_missing_arc(kit, tmp_path):
    with pytest.raises(FitError, match="sky130_fd_sc_hd__inv_2 A to Y cell_rise is missing from"):
        read_sweep(twin_libraries(kit, tmp_path))


def test_arc_left_out_at_one_point_is_taken_from_no_library(kit, tmp_path):
    # the judgement of cell centres left inv_2's arc out of the last library alone
    paths = twin_libraries(kit, tmp_path)
    series = read_sweep(paths, left_out=frozenset({("sky130_fd_sc_hd__inv_2", "A to Y")}))
    assert {cell for cell, _, _ in series} == {"sky130_fd_sc_hd__inv_1"}
    assert len(series[("sky130_fd_sc_hd__inv_1", "A to Y", "cell_rise")].values) == 2
    # another arc's absence is still refused
    with pytest.raises(FitError, match="sky130_fd_sc_hd__inv_2 A to Y cell_rise is missing from"):
        read_sweep(paths, left_out=frozenset({("sky130_fd_sc_hd__inv_1", "A to Y")}))


def test_fit_refuses_a_library_without_delay(kit, tmp_path):
    [path] = written(kit, tmp_path, [Point("tt", 25.0, 1.8)])
    text = path.read_text()
    path.write_text(text[:text.index("timing () {")] + text[text.index("internal_power () {"):])
    with pytest.raises(FitError, match="no delay table"):
        read_library(path)


def test_fit_refuses_a_point_given_twice(kit, tmp_path):
    point = Point("tt", 25.0, 1.8)
    first = written(kit, tmp_path / "one", [point])
    second = written(kit, tmp_path / "two", [point])
    with pytest.raises(FitError, match="is also"):
        read_sweep(first + second)


def test_fit_refuses_a_garbled_library(kit, tmp_path):
    [path] = written(kit, tmp_path, [Point("tt", 25.0, 1.8)])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(FitError):
        read_library(path)


def test_fit_refuses_a_missing_library(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        read_library(tmp_path / "absent.lib")


def test_fit_refuses_a_library_named_for_another_point(kit, tmp_path):
    [path] = written(kit, tmp_path, [Point("tt", 25.0, 1.8)])
    path.write_text(path.read_text().replace("nom_temperature : 25;", "nom_temperature : 26;"))
    with pytest.raises(FitError, match="holds the point tt_026C_1v80"):
        read_library(path)
