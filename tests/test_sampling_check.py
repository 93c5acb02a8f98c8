# ----------------------------------------------------------------------------
# test_sampling_check.py
# Entry pick, bounds, library reading and report of the sampling check
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from dovet.sampling_check import (SamplingError, compare, groups, library_file, passed, ratio, read_library,
                                  report_text, worst_entries, worst_item)

CASE  = Path(__file__).parent / "cases" / "liberty" / "sampling_case.lib"
PAIRS = {"case_inv": [("A", "Y")]}


# ----------------------------------------------------------------------------
# Worst entries
# ----------------------------------------------------------------------------

CORNERS = [(0, 0), (0, 3), (3, 0), (3, 3)]


def table(**entries):
    values = np.array([[1.0, 2.0, 3.0, 4.0],
                       [5.0, 6.0, 7.0, 8.0],
                       [9.0, 10.0, 11.0, 12.0],
                       [13.0, 14.0, 15.0, 16.0]])
    for name, value in entries.items():
        row, column = int(name[1]), int(name[2])
        values[row, column] = value
    return values


def test_corners_and_largest_slew_entry():
    assert worst_entries(table(e12=30.0)) == CORNERS + [(1, 2)]


@pytest.mark.parametrize("first, second, pick", [(30.0, 20.0, (1, 1)), (20.0, 30.0, (2, 2))])
def test_larger_of_two_candidates_is_picked(first, second, pick):
    assert worst_entries(table(e11=first, e22=second)) == CORNERS + [pick]


def test_largest_slew_at_a_corner_counts_once():
    assert worst_entries(table()) == CORNERS


def test_tie_with_a_corner_counts_once():
    entries = worst_entries(table(e21=16.0))
    assert entries == CORNERS


@pytest.mark.parametrize("values", [np.array([[1.0, math.nan], [2.0, 3.0]]), np.array([1.0, 2.0]),
                                    np.zeros((0, 3))])
def test_garbled_transition_table_fails(values):
    with pytest.raises(SamplingError):
        worst_entries(values)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_relative_term_of_delay_and_slew(figure, sign):
    reference = 1e-9                          # 0.5 % is 5 ps, above the 0.5 ps floor
    assert ratio(figure, reference * (1.0 + sign * 0.00499), reference) < 1.0
    assert ratio(figure, reference * (1.0 + sign * 0.00501), reference) > 1.0


@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_absolute_term_of_delay_and_slew(figure, sign):
    reference = 20e-12                        # 0.5 % is 0.1 ps, below the 0.5 ps floor
    assert ratio(figure, reference + sign * 0.499e-12, reference) < 1.0
    assert ratio(figure, reference + sign * 0.501e-12, reference) > 1.0


def test_negative_delay_takes_its_size():
    reference = -1e-9
    assert ratio("delay", reference * 1.00499, reference) < 1.0
    assert ratio("delay", reference * 1.00501, reference) > 1.0


@pytest.mark.parametrize("reference", [5e-15, -1.5e-15])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_energy_bound(reference, sign):
    assert ratio("energy", reference * (1.0 + sign * 0.0099), reference) < 1.0
    assert ratio("energy", reference * (1.0 + sign * 0.0101), reference) > 1.0


def test_energy_has_no_absolute_floor():
    assert ratio("energy", 1.02e-18, 1e-18) > 1.0


def test_zero_reference_energy_fails():
    with pytest.raises(SamplingError, match="reference internal energy is 0"):
        ratio("energy", 1e-16, 0.0)


@pytest.mark.parametrize("product, reference", [(math.nan, 1e-9), (1e-9, math.inf), (None, 1e-9)])
def test_figure_that_is_not_a_number_fails(product, reference):
    with pytest.raises(SamplingError):
        ratio("delay", product, reference)


def test_compare_refuses_the_wrong_output_edge():
    figures = {"edge": "fall", "delay": 1e-10, "transition": 1e-10, "energy": 1e-15}
    with pytest.raises(SamplingError, match="measured the output 'fall'"):
        compare(figures, figures, "rise")


def test_compare_judges_every_figure():
    reference = {"edge": "rise", "delay": 1e-10, "transition": 2e-10, "energy": 4e-15}
    product = dict(reference, energy=4.1e-15)
    ratios = compare(product, reference, "rise")
    assert ratios["delay"] == 0.0 and ratios["transition"] == 0.0
    assert ratios["energy"] == pytest.approx(2.5)
    assert not passed(ratios)


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

def test_library_is_read():
    indexes, capacitances = read_library(CASE, PAIRS)
    index = indexes[("case_inv", "A", "Y")]
    assert index.slews == pytest.approx((1e-11, 1e-10, 1.5e-9))
    assert index.loads == pytest.approx((0.5e-15, 2e-15, 10e-15, 50e-15))
    assert index.transitions["rise"][2, 3] == pytest.approx(0.73e-9)
    assert index.transitions["fall"].shape == (3, 4)
    assert capacitances[("case_inv", "Y")] == pytest.approx(50e-15)


def test_missing_library_fails(tmp_path):
    (tmp_path / "tt_025C_1v80").mkdir()
    with pytest.raises(SamplingError, match="no library of corner tt_025C_1v80"):
        library_file(tmp_path, "tt_025C_1v80")
    with pytest.raises(SamplingError, match="cannot read"):
        read_library(tmp_path / "tt_025C_1v80" / "absent.lib", PAIRS)


def test_library_of_a_corner_is_found(tmp_path):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "dovet_case.lib").write_text(CASE.read_text())
    assert library_file(tmp_path, "tt_025C_1v80") == folder / "dovet_case.lib"


def test_missing_cell_fails():
    with pytest.raises(SamplingError, match="cell case_nand2 is missing from the library"):
        read_library(CASE, {"case_nand2": [("A", "Y")]})


def test_missing_arc_fails():
    with pytest.raises(SamplingError, match="arc B to Y is missing from the library"):
        read_library(CASE, {"case_inv": [("A", "Y"), ("B", "Y")]})


@pytest.mark.parametrize("old, new", [('"0.160, 0.170, 0.240, 0.73"', '"0.160, nan, 0.240, 0.73"'),
                                      ('"0.160, 0.170, 0.240, 0.73"', '"0.160, 0.170, 0.240"'),
                                      ('"0.006, 0.015, 0.060, 0.29"', '"0.006, 0.015, 0.060, -0.29"'),
                                      ("max_capacitance : 0.05;", ""),
                                      ('index_1 ("0.01, 0.1, 1.5");', 'index_1 ("0.01, 1.5, 0.1");')])
def test_garbled_library_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(SamplingError):
        read_library(path, PAIRS)


# ----------------------------------------------------------------------------
# Summary and report
# ----------------------------------------------------------------------------

def item(edge="rise", ratios=(0.2, 0.3, 0.4), corner="tt_025C_1v80", slew=5e-12, load=0.5e-15):
    ratios = dict(zip(("delay", "transition", "energy"), ratios))
    return {"cell": "case_inv", "arc": "A to Y", "output_edge": edge, "input_edge": "fall", "corner": corner,
            "state": "-", "slew": slew, "load": load, "largest_slew_entry": False, "ratios": ratios,
            "passed": passed(ratios)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_item_in_both_orders(order):
    candidates = [item(ratios=(0.2, 0.9, 0.1), slew=5e-12), item(ratios=(0.7, 0.3, 0.1), slew=1.5e-9)]
    items = [candidates[position] for position in order]
    assert worst_item(items, "delay")["slew"] == 1.5e-9
    assert worst_item(items, "transition")["slew"] == 5e-12


def test_one_miss_fails_its_group():
    found = groups([item(), item(ratios=(0.2, 1.2, 0.4)), item(edge="fall")])
    assert [(group["output_edge"], group["runs"], group["passed"]) for group in found] == \
        [("rise", 2, False), ("fall", 1, True)]


def fake_data(dirty=True):
    cost = {kind: {"runs": 8, "seconds": seconds, "transients": 8.0}
            for kind, seconds in (("slope", 0.1), ("product", 0.1), ("reference", 1.2))}
    return {"command": "python -m dovet.sampling_check --libraries build/lib --jobs 3", "commit": "abc1234",
            "dirty": dirty, "config": "configs/sky130.toml", "libraries": "build/lib",
            "corners": ["tt_025C_1v80"], "ngspice": "ngspice-45", "jobs": 3, "usable_cores": 3, "cores": 8,
            "samples": 4000, "product_samples": 500, "cost": cost,
            "items": [item(), item(edge="fall", ratios=(0.1, 0.2, 1.5), slew=1.5e-9)]}


def test_report_names_its_command_and_commit():
    text = report_text(fake_data())
    lines = text.splitlines()
    assert lines[0] == "# Edge sampling check"
    assert lines[2].startswith("Generated by `python -m dovet.sampling_check` from the libraries in `build/lib`")
    assert "`python -m dovet.sampling_check --libraries build/lib --jobs 3` at commit abc1234" in text
    assert "The work tree was dirty" in text
    assert "## 1. Run" in text and "## 2. Bounds" in text and "## 4. Cost" in text


def test_report_gives_misses_and_cost():
    text = report_text(fake_data(dirty=False))
    assert "The work tree was clean." in text
    assert "| internal energy |         1.500 |" in text and "| miss   |" in text
    assert "1 of 2 comparisons miss a bound" in text
    row = next(line for line in text.splitlines() if line.startswith("| reference, 4000 samples"))
    assert [cell.strip() for cell in row.strip("|").split("|")] == ["reference, 4000 samples", "8", "0.1500", "1.000"]
    assert "12.0 times" in text


# ----------------------------------------------------------------------------
# One max_capacitance an output over the corners
# ----------------------------------------------------------------------------

def test_one_max_capacitance_over_the_corners():
    from dovet.sampling_check import one_max_capacitance

    libraries = [{("case_inv", "Y"): 5e-14}, {("case_inv", "Y"): 5e-14}]
    assert one_max_capacitance("case_inv", "Y", libraries) == pytest.approx(5e-14, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_that_disagree_on_max_capacitance_fail(order):
    from dovet.sampling_check import one_max_capacitance

    libraries = [{("case_inv", "Y"): 5e-14}, {("case_inv", "Y"): 5.1e-14}][::order]
    with pytest.raises(SamplingError, match="not one value"):
        one_max_capacitance("case_inv", "Y", libraries)
