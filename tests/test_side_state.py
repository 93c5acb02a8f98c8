# ----------------------------------------------------------------------------
# test_side_state.py
# Own check of delay tables against signoff's slowest side state
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from dovet.side_state import ABSOLUTE, RELATIVE, ReportError, check, delay_items, main

CASES = Path(__file__).parent / "cases"
NAME = "sky130_fd_sc_hd__a222oi_1/tt_025C_1v80/delay/A1-Y/rise"
BEND = "sky130_fd_sc_hd__inv_1/ff_100C_1v95/delay/A-Y/rise/bend1"


def report(tmp_path, *items) -> Path:
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": list(items)}}}))
    return path


def delay(table, ngspice, name=NAME) -> dict:
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": list(ngspice)}


def test_bounds():
    assert RELATIVE == 0.05
    assert ABSOLUTE == 2.0


def test_four_items_of_the_first_landing_fail():
    lines, count = check(CASES / "side_state_items.json")
    assert count == 4
    assert [line.split(":")[0] for line in lines] == [
        "sky130_fd_sc_hd__a222oi_1/tt_025C_1v80/delay/A1-Y/rise/between",
        "sky130_fd_sc_hd__a222oi_1/tt_100C_1v80/delay/A1-Y/rise/between",
        "sky130_fd_sc_hd__a222oi_1/ss_n40C_1v60/delay/A1-Y/rise/between",
        "sky130_fd_sc_hd__a222oi_1/tt_n40C_1v20/delay/A2-Y/rise/between"]
    assert main([str(CASES / "side_state_items.json")]) == 1


# ----------------------------------------------------------------------------
# Bounds, both ngspice orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_just_inside_five_percent(tmp_path, order):
    # 4.9 ps short of 100 ps: over 2 ps, under 5 %
    lines, _ = check(report(tmp_path, delay(95.1, [60.0, 100.0][::order])))
    assert lines == []


@pytest.mark.parametrize("order", [1, -1])
def test_just_past_five_percent(tmp_path, order):
    lines, _ = check(report(tmp_path, delay(94.9, [60.0, 100.0][::order])))
    assert len(lines) == 1
    assert "short by 5.1 ps" in lines[0]


@pytest.mark.parametrize("order", [1, -1])
def test_just_inside_two_picoseconds(tmp_path, order):
    # 1.9 ps short of 20 ps: over 5 %, under 2 ps
    lines, _ = check(report(tmp_path, delay(18.1, [12.0, 20.0][::order])))
    assert lines == []


@pytest.mark.parametrize("order", [1, -1])
def test_just_past_two_picoseconds(tmp_path, order):
    lines, _ = check(report(tmp_path, delay(17.9, [12.0, 20.0][::order])))
    assert len(lines) == 1


def test_table_above_the_slowest_passes(tmp_path):
    lines, count = check(report(tmp_path, delay(300.0, [187.5, 262.4])))
    assert (lines, count) == ([], 1)


def test_slew_and_other_items_are_not_read(tmp_path):
    slew = {"name": NAME.replace("/delay/", "/slew/"), "table_ps": 1.0, "ngspice_ps": [100.0, 200.0]}
    leakage = {"name": "sky130_fd_sc_hd__inv_1/tt_025C_1v80/leakage/mean", "status": "pass"}
    lines, count = check(report(tmp_path, slew, leakage, delay(200.0, [200.0])))
    assert (lines, count) == ([], 1)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        check(tmp_path / "report.json")
    assert main([str(tmp_path / "report.json")]) == 1


def test_report_that_is_not_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"arcs": ')
    with pytest.raises(ReportError, match="not JSON"):
        check(path)


def test_report_without_arcs_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(ReportError, match="no items of an arcs check"):
        check(path)


def test_report_without_delay_items_fails(tmp_path):
    with pytest.raises(ReportError, match="holds no delay item"):
        check(report(tmp_path))


@pytest.mark.parametrize("item", [
    {"name": NAME, "ngspice_ps": [1.0]},
    {"name": NAME, "table_ps": "248.8", "ngspice_ps": [1.0]},
    {"name": NAME, "table_ps": 248.8, "ngspice_ps": []},
    {"name": NAME, "table_ps": 248.8, "ngspice_ps": [1.0, None]},
    {"name": NAME, "table_ps": float("nan"), "ngspice_ps": [1.0]},
    {"name": "sky130_fd_sc_hd__a222oi_1/tt_025C_1v80/delay/A1-Y", "table_ps": 1.0, "ngspice_ps": [1.0]},
    {"table_ps": 1.0, "ngspice_ps": [1.0]},
])
def test_garbled_item_fails(tmp_path, item):
    with pytest.raises(ReportError):
        check(report(tmp_path, item))


# ----------------------------------------------------------------------------
# Items at sharp bends
# ----------------------------------------------------------------------------

def test_bend_items_of_a_real_report_are_read():
    items = delay_items(CASES / "side_state_bends.json")
    endings = [item["name"].split("/")[-1] for item in items]
    assert len(items) == 9
    assert sorted(ending for ending in endings if ending.startswith("bend")) == ["bend1", "bend2", "bend3"]
    assert endings.count("between") == 3
    assert check(CASES / "side_state_bends.json") == ([], 9)
    assert main([str(CASES / "side_state_bends.json")]) == 0


def test_bend_item_of_a_real_report_is_judged(tmp_path):
    data = json.loads((CASES / "side_state_bends.json").read_text())
    bend = next(item for item in data["checks"]["arcs"]["items"] if item["name"].endswith("/delay/A-Y/rise/bend3"))
    bend["table_ps"] = max(bend["ngspice_ps"]) - 2.5
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))

    lines, count = check(path)
    assert count == 9
    assert [line.split(":")[0] for line in lines] == [bend["name"]]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("table, ngspice, missed", [
    (95.1, [60.0, 100.0], False),      # 4.9 ps short: over 2 ps, under 5 %
    (94.9, [60.0, 100.0], True),
    (18.1, [12.0, 20.0], False),       # 1.9 ps short: over 5 %, under 2 ps
    (17.9, [12.0, 20.0], True),
])
def test_bend_item_at_the_bounds(tmp_path, order, table, ngspice, missed):
    lines, count = check(report(tmp_path, delay(table, ngspice[::order], name=BEND)))
    assert count == 1
    assert len(lines) == (1 if missed else 0)
    assert all(line.startswith(BEND + ":") for line in lines)


@pytest.mark.parametrize("ending", ["bend2", "bend10"])
def test_later_bends_are_read(tmp_path, ending):
    name = BEND.replace("bend1", ending)
    lines, count = check(report(tmp_path, delay(14.0, [13.1, 13.1], name=BEND), delay(20.0, [20.8, 20.8], name=name)))
    assert (lines, count) == ([], 2)


@pytest.mark.parametrize("ending", ["bend", "bend0", "bendx", "bend-1", "wobble"])
def test_unknown_item_kind_fails(tmp_path, ending):
    path = report(tmp_path, delay(13.4, [13.1], name=BEND), delay(13.4, [13.1], name=BEND.replace("bend1", ending)))
    with pytest.raises(ReportError, match=r"is not CELL/CORNER/delay/ARC/EDGE\[/between\|/bendN\]"):
        check(path)
    assert main([str(path)]) == 1


@pytest.mark.parametrize("item", [
    {"name": BEND, "ngspice_ps": [13.1, 13.1]},
    {"name": BEND, "table_ps": None, "ngspice_ps": [13.1, 13.1]},
    {"name": BEND, "table_ps": 13.4},
])
def test_bend_item_without_its_numbers_fails(tmp_path, item):
    path = report(tmp_path, delay(42.2, [42.1, 42.1], name=BEND.replace("rise/bend1", "fall")), item)
    with pytest.raises(ReportError, match="lacks a table_ps number"):
        check(path)
    assert main([str(path)]) == 1
