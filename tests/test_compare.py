# ----------------------------------------------------------------------------
# test_compare.py
# Flag rule, pairing, histogram and errors of dovet compare
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import pytest

from dovet import config
from dovet.cli import main
from dovet.compare import report
from dovet.compare.pair import Pairing, pair_models, point_pairs
from dovet.compare.shifts import (ArcShift, CompareError, Entry, bin_labels, bin_of, histogram, histogram_text,
                                  pair_tables)
from dovet.characterise.points import Point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "compare"
PS = 1e-12


def entry(reference_ps: float, candidate_ps: float, table: str = "cell_rise") -> Entry:
    return Entry("cell", "A to Y", table, 5e-12, 0.5e-15, "tt_025C_1v80", reference_ps * PS, candidate_ps * PS)


# ----------------------------------------------------------------------------
# Flag rule: past 5 % of the reference and past 2 ps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, candidate, flagged", [
    (100.0, 105.01, True),      # just past 5 %, 5.01 ps
    (100.0, 104.99, False),     # just under 5 %, though past 2 ps
    (100.0, 94.99, True),       # the same downwards
    (100.0, 95.01, False),
    (30.0, 32.01, True),        # 6.7 %, just past 2 ps
    (30.0, 31.99, False),       # 6.6 %, just under 2 ps
    (30.0, 27.99, True),
    (30.0, 28.01, False),
    (1000.0, 1050.1, True),
    (1000.0, 1049.9, False),
])
def test_flag_rule_near_each_limit(reference, candidate, flagged):
    assert entry(reference, candidate).flagged is flagged


def test_shift_is_relative_to_the_reference_with_its_sign():
    assert entry(100.0, 110.0).shift == pytest.approx(0.10, rel=1e-12)
    assert entry(110.0, 100.0).shift == pytest.approx(-1.0 / 11.0, rel=1e-12)
    assert entry(100.0, 110.0).difference == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_shift_is_the_largest_in_size_in_both_orders(order):
    entries = [entry(100.0, 103.0), entry(100.0, 96.0), entry(100.0, 101.0)]
    arc = ArcShift("kit", "cell", "A to Y", entries if order == 0 else entries[::-1])
    assert arc.worst.shift == pytest.approx(-0.04, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_shift_ranks_by_the_flag_limit_in_both_orders(order):
    # 50 % of a 1 ps delay is 0.5 ps, a quarter of its 2 ps limit; 4 % of 100 ps is 0.8 of its 5 ps
    entries = [entry(1.0, 1.5), entry(100.0, 104.0)]
    arc = ArcShift("kit", "cell", "A to Y", entries if order == 0 else entries[::-1])
    assert arc.worst.shift == pytest.approx(0.04, rel=1e-12)
    assert arc.worst.margin == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_flagged_entries_are_those_past_both_limits_in_both_orders(order):
    entries = [entry(100.0, 106.0), entry(30.0, 31.9), entry(30.0, 27.0)]
    arc = ArcShift("kit", "cell", "A to Y", entries if order == 0 else entries[::-1])
    assert sorted(round(item.shift, 4) for item in arc.flagged) == [-0.1, 0.06]


def test_arc_without_entries_fails():
    with pytest.raises(CompareError, match="no entry was paired"):
        ArcShift("kit", "cell", "A to Y").worst


# ----------------------------------------------------------------------------
# Pairing of tables
# ----------------------------------------------------------------------------

def side(values: list, slews=(5e-12, 50e-12), loads=(0.5e-15, 5e-15, 50e-15)) -> dict:
    tables = {name: [[value * PS for value in row] for row in values]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return {"slews": list(slews), "loads": list(loads), "tables": tables}


def test_pairing_takes_every_entry_of_every_time_table():
    values = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]
    entries = pair_tables("kit", "cell", "A to Y", "tt_025C_1v80", side(values), side(values))
    assert len(entries) == 4 * 6
    assert {item.table for item in entries} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    found = [item for item in entries if item.table == "cell_fall" and item.slew == 50e-12 and item.load == 5e-15]
    assert len(found) == 1 and found[0].reference == pytest.approx(50e-12, rel=1e-12)


def test_pairing_keeps_row_and_column_apart():
    reference = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]
    candidate = [[10.0, 20.0, 30.0], [40.0, 50.0, 66.0]]
    entries = pair_tables("kit", "cell", "A to Y", "p", side(reference), side(candidate))
    moved = {(item.slew, item.load) for item in entries if item.difference != 0.0}
    assert moved == {(50e-12, 50e-15)}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(slews=[5e-12, 60e-12]), "slews differ"),
    (lambda data: data.update(loads=[0.5e-15, 5e-15, 60e-15]), "loads differ"),
    (lambda data: data["tables"].pop("cell_fall"), "tables differ"),
    (lambda data: data["tables"]["cell_rise"][1].pop(), "not one value a load"),
    (lambda data: data["tables"]["cell_rise"].pop(), "not one row a slew"),
    (lambda data: data["tables"]["cell_rise"][0].__setitem__(0, math.nan), "not a finite number"),
    (lambda data: data["tables"]["cell_rise"][0].__setitem__(0, "12"), "not a finite number"),
])
def test_garbled_candidate_fails(change, message):
    reference = side([[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]])
    candidate = side([[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]])
    change(candidate)
    with pytest.raises(CompareError, match=message):
        pair_tables("kit", "cell", "A to Y", "p", reference, candidate)


def test_reference_without_time_table_fails():
    reference = side([[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]])
    with pytest.raises(CompareError, match="none of the tables"):
        pair_tables("kit", "cell", "A to Y", "p", {**reference, "tables": {"rise_power": []}}, reference)


def test_negative_and_zero_reference_delays_keep_the_sign_of_the_difference():
    # a slow input ramp into a small load crosses the output threshold first
    assert entry(-8.0, -7.0).shift == pytest.approx(0.125, rel=1e-12)
    assert entry(-8.0, -9.0).shift == pytest.approx(-0.125, rel=1e-12)
    assert entry(-8.0, -7.0).flagged is False              # 12.5 % but 1 ps
    assert entry(-8.0, -10.1).flagged is True              # 2.1 ps
    assert entry(0.0, 0.0).shift == 0.0
    assert entry(0.0, 1.0).shift == math.inf and entry(0.0, -1.0).shift == -math.inf
    assert bin_labels()[bin_of(entry(0.0, -1.0).shift)] == "below -20 %"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def bench_with(points: list) -> config.Bench:
    return dataclasses.replace(config.load(), points=tuple(points), source="bench.toml")


def test_points_pair_by_temperature_and_supply_across_sections():
    reference = bench_with([Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)])
    candidate = bench_with([Point("ss", -40.0, 1.2), Point("ss", 25.0, 1.8)])
    pairs = point_pairs(reference, candidate)
    assert [(own.name, other.name) for own, other in pairs] == [("tt_025C_1v80", "ss_025C_1v80"),
                                                                ("tt_n40C_1v20", "ss_n40C_1v20")]


def test_points_that_do_not_pair_fail():
    reference = bench_with([Point("tt", 25.0, 1.8)])
    with pytest.raises(CompareError, match="no point at 25 C and 1.8 V"):
        point_pairs(reference, bench_with([Point("tt", 25.0, 1.75)]))
    with pytest.raises(CompareError, match="holds points"):
        point_pairs(reference, bench_with([Point("tt", 25.0, 1.8), Point("tt", 100.0, 1.8)]))
    with pytest.raises(CompareError, match="not corners"):
        point_pairs(reference, reference, ["tt_100C_1v80"])


def test_chosen_points_leave_the_other_candidate_points_out():
    reference = bench_with([Point("tt", 25.0, 1.8), Point("tt", 100.0, 1.8)])
    candidate = bench_with([Point("ss", 100.0, 1.8), Point("ss", 25.0, 1.8)])
    pairs = point_pairs(reference, candidate, ["tt_025C_1v80"])
    assert [(own.name, other.name) for own, other in pairs] == [("tt_025C_1v80", "ss_025C_1v80")]


# ----------------------------------------------------------------------------
# Histogram and report
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("percent, label", [
    (0.0, "-0.1 to 0.1 %"), (0.1, "-0.1 to 0.1 %"), (0.1001, "0.1 to 0.5 %"), (-0.1001, "-0.5 to -0.1 %"),
    (5.0, "2 to 5 %"), (5.01, "5 to 10 %"), (-5.01, "-10 to -5 %"), (20.01, "above 20 %"), (-25.0, "below -20 %"),
])
def test_histogram_bins_at_their_edges(percent, label):
    assert bin_labels()[bin_of(percent / 100.0)] == label


def test_histogram_counts_the_worst_of_each_arc():
    arcs = [ArcShift("kit", "cell", "A to Y", [entry(100.0, 100.0), entry(100.0, 107.0)]),
            ArcShift("kit", "cell", "B to Y", [entry(100.0, 93.0)]),
            ArcShift("kit", "cell", "C to Y", [entry(100.0, 100.0)])]
    counts = histogram(arcs)
    labels = bin_labels()
    assert counts[labels.index("5 to 10 %")] == 1
    assert counts[labels.index("-10 to -5 %")] == 1
    assert counts[labels.index("-0.1 to 0.1 %")] == 1
    assert sum(counts) == 3
    text = histogram_text("kit", arcs)
    assert "worst entry shift of each of 3 arcs" in text
    assert text.count("#") > 0


def test_report_names_the_flagged_arcs_and_writes_its_files(tmp_path):
    bench = config.load()
    point = bench.points[0]
    pairing = Pairing(bench, bench, bench.kit, [(point, point)])
    pairing.arcs = [ArcShift(bench.kit, "cell", "A to Y", [entry(100.0, 107.0)]),
                    ArcShift(bench.kit, "cell", "B to Y", [entry(100.0, 100.5)])]
    data = report.write(pairing, tmp_path)
    assert data["flagged"] == ["cell A to Y"]
    assert [item["moved"] for item in data["arcs"]] == [True, True]
    assert json.loads((tmp_path / "compare.json").read_text())["flagged"] == ["cell A to Y"]
    assert "1 arcs flagged: cell A to Y" in (tmp_path / "compare.txt").read_text()
    assert (tmp_path / "compare.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_models_pair_by_cell_arc_and_point():
    class Table:
        def __init__(self, name, values):
            import numpy
            self.arc = type("Arc", (), {"name": name})()
            self.slews, self.loads = [5e-12, 50e-12], [0.5e-15, 5e-15, 50e-15]
            self.tables = {key: numpy.array(values) * PS for key in ("cell_rise", "cell_fall", "rise_transition",
                                                                      "fall_transition")}

    class Model:
        def __init__(self, point, values):
            self.cell = type("Cell", (), {"name": "cell"})()
            self.point = point
            self.arcs = [Table("A to Y", values)]

    own, other = Point("tt", 25.0, 1.8), Point("ss", 25.0, 1.8)
    values = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]
    moved = [[10.0, 20.0, 30.0], [40.0, 50.0, 70.0]]
    arcs = pair_models("kit", [Model(own, values)], [Model(other, moved)], [(own, other)])
    assert len(arcs) == 1 and len(arcs[0].entries) == 24
    assert arcs[0].worst.shift == pytest.approx(10.0 / 60.0, rel=1e-12)
    with pytest.raises(CompareError, match="no model at ss_025C_1v80"):
        pair_models("kit", [Model(own, values)], [Model(own, values)], [(own, other)])


# ----------------------------------------------------------------------------
# Command errors
# ----------------------------------------------------------------------------

def test_garbled_configuration_fails_with_its_name(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \"sky130_fd_sc_hd\"\ncells = [\n")
    assert main(["compare", str(CASES / "reltol.toml"), str(garbled), "--quiet"]) == 2
    assert "garbled.toml: not valid TOML" in capsys.readouterr().err


def test_missing_model_file_fails_with_its_path(tmp_path, capsys):
    text = (CASES / "reltol.toml").read_text().replace('typical = "tt"', 'typical = "tt"\nlibrary = "' +
                                                     str(tmp_path / "absent.lib.spice") + '"')
    candidate = tmp_path / "absent.toml"
    candidate.write_text(text)
    assert main(["compare", str(CASES / "reltol.toml"), str(candidate), "--quiet",
                 "--output", str(tmp_path / "out")]) == 2
    assert "absent.lib.spice" in capsys.readouterr().err


def test_kit_nokit_fails(tmp_path, capsys):
    candidate = tmp_path / "nokit.toml"
    candidate.write_text((CASES / "reltol.toml").read_text().replace('kit    = "sky130_fd_sc_hd"', 'kit    = "nokit"'))
    assert main(["compare", str(CASES / "reltol.toml"), str(candidate), "--quiet",
                 "--output", str(tmp_path / "out")]) == 2
    assert "of kit sky130_fd_sc_hd" in capsys.readouterr().err
    assert main(["compare", str(candidate), str(candidate), "--quiet", "--output", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and "of kit" not in error


# ----------------------------------------------------------------------------
# Reference without a committed index
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_reference_refined_at_run_time_gives_the_candidate_its_index(tmp_path, monkeypatch):
    # inv_1 at one corner, refined at run time; the same bench as candidate
    reference = CASES / "run_time_inv.toml"
    monkeypatch.chdir(tmp_path)
    assert main(["compare", str(reference), str(reference), "--quiet", "--jobs", "1",
                 "--output", str(tmp_path / "out")]) == 0
    data = json.loads((tmp_path / "out" / "compare.json").read_text())
    assert data["index"] == "refined at run time"
    assert data["simulations"]["candidate"] == 0, "the candidate ran other decks than the reference"
    assert [item["arc"] for item in data["arcs"]] == ["A to Y"]
    assert data["arcs"][0]["entries"] > 0 and not data["arcs"][0]["moved"]


@pytest.mark.slow
def test_comparison_without_an_arc_fails(tmp_path, monkeypatch, capsys):
    # a 3 by 3 index after one round leaves inv_1 A to Y out, so nothing pairs
    reference = ROOT / "tests" / "cases" / "index_inv.toml"
    monkeypatch.chdir(tmp_path)
    assert main(["compare", str(reference), str(reference), "--quiet", "--jobs", "1",
                 "--output", str(tmp_path / "out")]) == 2
    assert "no arc was paired" in capsys.readouterr().err
