# ----------------------------------------------------------------------------
# test_full_report.py
# Short report of the full run's sign-off
# ----------------------------------------------------------------------------

import json

import pytest

from dovet.full_report import FullReportError, cell_rows, checks_of, main, render

MUX = "sky130_fd_sc_hd__mux4_2"
INVERTER = "sky130_fd_sc_hd__inv_1"


def delay(cell, table, ngspice, edge="rise"):
    return {"name": f"{cell}/tt_025C_1v80/delay/A-Y/{edge}", "status": "pass", "table_ps": table,
            "ngspice_ps": ngspice}


def signoff(items, verdict="PASS"):
    return {"verdict": verdict, "checks": {"liberty": {"status": "pass", "items": [{"name": "x"}], "seconds": 2.0},
                                           "arcs": {"status": "pass", "items": items, "seconds": 30.5}}}


def run(cells=(MUX, INVERTER)):
    return {"simulations": 1200, "seconds": 61.4, "jobs": 8, "cache": {"hits": 3}, "commit": "abc1234", "dirty": False,
            "cells": [{"cell": cell, "arcs": [{"arc": "A to Y"}], "missed": [], "missed_at_points": []}
                      for cell in cells]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_furthest_below_is_the_largest_shortfall_in_both_orders(order):
    # 100 ps against 104 ps is 4 ps short, 100 against 101 is 1 ps
    items = [delay(MUX, 100.0, [98.0, 104.0], "rise"), delay(MUX, 100.0, [101.0], "fall")]
    items = [items[position] for position in order] + [delay(INVERTER, 20.0, [19.0])]
    rows = cell_rows(run(), checks_of(signoff(items), "report.json"), "report.json")
    mux = next(row for row in rows if row["cell"] == MUX)
    assert mux["worst"].endswith("/rise")
    assert mux["short_ps"] == pytest.approx(4.0, abs=1e-12)
    assert mux["short_pct"] == pytest.approx(100.0 * 4.0 / 104.0, rel=1e-12)
    inverter = next(row for row in rows if row["cell"] == INVERTER)
    assert inverter["short_ps"] == pytest.approx(-1.0, abs=1e-12)


def test_report_names_the_run_and_every_check():
    items = [delay(MUX, 100.0, [104.0]), delay(INVERTER, 20.0, [19.0])]
    checks = checks_of(signoff(items), "report.json")
    text = render(run(), signoff(items), checks, cell_rows(run(), checks, "report.json"))
    assert "`dovet signoff-full` at commit abc1234, with 1200 ngspice runs in 61 s on 8 lanes" in text
    assert "Its verdict was SIGNOFF PASS." in text
    assert "| arcs | pass | 2 | 30.5 |" in text
    assert f"| {MUX} | 1 | none | 1 | 0 | 1 | {MUX}/tt_025C_1v80/delay/A-Y/rise | 4 | 3.85 |" in text
    assert "work tree held changes" not in text
    assert render(run(), signoff(items), checks, cell_rows(run(), checks, "x"), "From the cache.").count(
        "SIGNOFF PASS. From the cache.") == 1
    assert "held changes" in render(dict(run(), dirty=True), signoff(items), checks, cell_rows(run(), checks, "x"))


def test_an_arc_left_out_at_one_point_is_named_with_its_point():
    items = [delay(MUX, 100.0, [104.0]), delay(INVERTER, 20.0, [19.0])]
    data = run()
    data["cells"][1]["missed_at_points"] = [{"point": "ss_n40C_1v60", "arc": "A to Y", "error": "5.2 % past"}]
    rows = cell_rows(data, checks_of(signoff(items), "report.json"), "report.json")
    inverter = next(row for row in rows if row["cell"] == INVERTER)
    assert inverter["left_out"] == [{"arc": "A to Y at ss_n40C_1v60", "error": "5.2 % past"}]


def test_when_in_an_item_name_keeps_the_table_columns():
    items = [delay(MUX, 100.0, [104.0]), delay(INVERTER, 20.0, [19.0])]
    items[0]["name"] = f"{MUX}/tt_025C_1v80/delay/S0-X@(!A0&A1&!S1)|(!A2&A3&S1)/rise"
    checks = checks_of(signoff(items), "report.json")
    line = next(line for line in render(run(), signoff(items), checks, cell_rows(run(), checks, "x")).splitlines()
                if line.startswith(f"| {MUX}"))
    assert line.count(" | ") == 8 and "(!A0&A1&!S1)\\|(!A2&A3&S1)" in line


@pytest.mark.parametrize("change", [{"commit": None}, {"commit": ""}, {"dirty": "no"}])
def test_run_report_without_its_commit_fails(change):
    items = [delay(MUX, 100.0, [104.0]), delay(INVERTER, 20.0, [19.0])]
    checks = checks_of(signoff(items), "report.json")
    data = {key: value for key, value in dict(run(), **change).items() if value is not None}
    with pytest.raises(FullReportError, match="no commit"):
        render(data, signoff(items), checks, cell_rows(data, checks, "x"))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("verdict"), "no verdict"),
    (lambda data: data["checks"]["arcs"].pop("seconds"), "gives no seconds"),
    (lambda data: data["checks"].pop("arcs"), "no arcs check"),
    (lambda data: data["checks"]["arcs"]["items"].pop(), f"no item of {INVERTER}"),
    (lambda data: data["checks"]["arcs"]["items"][0].pop("ngspice_ps"), "lacks a table_ps number"),
])
def test_garbled_signoff_report_fails(change, message):
    data = signoff([delay(MUX, 100.0, [104.0]), delay(INVERTER, 20.0, [19.0])])
    change(data)
    with pytest.raises(FullReportError, match=message):
        cell_rows(run(), checks_of(data, "report.json"), "report.json")


def test_missing_or_garbled_files_fail(tmp_path):
    (tmp_path / "run.json").write_text(json.dumps(run()))
    (tmp_path / "bad.json").write_text("{")
    arguments = ["--output", str(tmp_path / "out.md")]
    assert main(["--run", str(tmp_path / "absent.json"), "--signoff", str(tmp_path / "run.json"), *arguments]) == 1
    assert main(["--run", str(tmp_path / "run.json"), "--signoff", str(tmp_path / "bad.json"), *arguments]) == 1
    assert not (tmp_path / "out.md").exists()
