# ----------------------------------------------------------------------------
# test_benchmark.py
# CI time file reading, good and garbled
# ----------------------------------------------------------------------------

import json

import pytest

from dovet.benchmark import read_times


def test_times_read(tmp_path):
    path = tmp_path / "ci_times.txt"
    path.write_text("tests 1816\nsignoff 44\nheldout 300\ntotal 2160\n")
    assert read_times(path) == {"tests": 1816, "signoff": 44, "heldout": 300, "total": 2160}


@pytest.mark.parametrize("text", ["tests 1816\nsignoff 44\nheldout 300\n",
                                  "tests 1816\nsignoff forty\nheldout 300\ntotal 1860\n",
                                  "tests\nsignoff 44\nheldout 300\ntotal 1860\n",
                                  "tests 1816\nsignoff 44\ntotal 1860\n"])
def test_garbled_or_short_times_fail(tmp_path, text):
    path = tmp_path / "ci_times.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        read_times(path)


@pytest.mark.parametrize("cache, message", [({"hits": 12, "misses": 100}, "took 12 results from the cache"),
                                            (None, "does not give its cache hits")])
def test_run_with_cache_hits_is_no_benchmark(tmp_path, cache, message):
    from dovet.benchmark import main

    build = tmp_path / "build"
    build.mkdir()
    (build / "ci_times.txt").write_text("tests 1816\nsignoff 44\nheldout 300\ntotal 2160\n")
    report = {"simulations": 100, "seconds": 10.0, "cells": []}
    if cache is not None:
        report["cache"] = cache
    (build / "report.json").write_text(json.dumps(report))
    with pytest.raises(SystemExit, match=message):
        main(["--clone", str(tmp_path), "--cores", "0,1", "--output", str(tmp_path / "out.md")])


def test_run_without_held_out_report_fails(tmp_path):
    from dovet.benchmark import main

    build = tmp_path / "build"
    build.mkdir()
    (build / "ci_times.txt").write_text("tests 1816\nsignoff 44\nheldout 300\ntotal 2160\n")
    report = {"simulations": 100, "seconds": 10.0, "cells": [], "cache": {"hits": 0, "misses": 100},
              "timing": {"transients": 200, "parse": 1.0, "apply": 1.0, "tran": 8.0, "core_share": 0.9},
              "model_parses": 2}
    (build / "report.json").write_text(json.dumps(report))
    with pytest.raises(SystemExit, match="cannot read the held-out runs"):
        main(["--clone", str(tmp_path), "--cores", "0,1", "--output", str(tmp_path / "out.md")])


# ----------------------------------------------------------------------------
# Aims of the run cost, each just inside and just past
# ----------------------------------------------------------------------------

def run_figures(runs=20000, cell_runs=12000, seconds=540.0, total=1500, core_per_run=0.05) -> dict:
    cells = [{"cell": "sky130_fd_sc_hd__inv_1", "runs": 20000}, {"cell": "sky130_fd_sc_hd__a222oi_1", "runs": cell_runs}]
    return {"runs": runs, "seconds": seconds, "times": {"total": total}, "core_per_run": core_per_run,
            "report": {"cells": cells}}


@pytest.mark.parametrize("changes, failing", [
    ({}, None),
    ({"runs": 20001}, 0),
    ({"cell_runs": 12001}, 1),
    ({"seconds": 540.5}, 2),
    ({"total": 1501}, 3),
    ({"core_per_run": 0.0501}, 4),
])
def test_aims_just_inside_and_just_past(changes, failing):
    from dovet.benchmark import aims

    verdicts = [met for _, _, met in aims(run_figures(**changes), cores=2)]
    assert verdicts == [position != failing for position in range(5)]


def test_aims_of_a_report_without_the_cell_fail():
    from dovet.benchmark import aims

    figures = run_figures()
    figures["report"]["cells"] = figures["report"]["cells"][:1]
    with pytest.raises(SystemExit, match="no runs of sky130_fd_sc_hd__a222oi_1"):
        aims(figures, cores=2)


# ----------------------------------------------------------------------------
# Runs of one or two input edges, and the cores of both runs
# ----------------------------------------------------------------------------

def clone_with(tmp_path, cells):
    build = tmp_path / "build"
    (build / "sweep_ci").mkdir(parents=True)
    (build / "ci_times.txt").write_text("tests 1816\nsignoff 44\nheldout 300\ntotal 2160\n")
    (build / "sweep_ci" / "ci_sample.json").write_text(json.dumps({"simulations": 10, "cache": {"hits": 0}}))
    report = {"simulations": 100, "seconds": 10.0, "cells": cells, "cache": {"hits": 0, "misses": 100},
              "timing": {"transients": 200, "parse": 1.0, "apply": 1.0, "tran": 8.0, "core_share": 0.9},
              "model_parses": 2}
    (build / "report.json").write_text(json.dumps(report))
    return tmp_path


@pytest.mark.parametrize("cells, message", [
    ([], "lists no cell"),
    ([{"cell": "a", "runs": 1, "edge_runs": {"rise": 1, "fall": 0}}, {"cell": "b", "runs": 1}],
     "for some cells only"),
    ([{"cell": "b", "runs": 1}, {"cell": "a", "runs": 1, "edge_runs": {"rise": 1, "fall": 0}}],
     "for some cells only"),
])
def test_report_without_cells_or_with_mixed_counts_fails(tmp_path, cells, message):
    from dovet.benchmark import measure

    with pytest.raises(SystemExit, match=message):
        measure(clone_with(tmp_path, cells), 2)


def test_runs_held_to_different_core_counts_fail(tmp_path):
    from dovet.benchmark import main

    with pytest.raises(SystemExit, match="same number of cores"):
        main(["--clone", str(tmp_path), "--before", str(tmp_path), "--cores", "0,1", "--before-cores", "2,3,4",
              "--output", str(tmp_path / "out.md")])


# ----------------------------------------------------------------------------
# What a run started from
# ----------------------------------------------------------------------------

def test_start_read_and_told(tmp_path):
    from dovet.benchmark import read_start, start_text

    path = tmp_path / "ci_start.txt"
    path.write_text("build_before 0\ncores 2\nhome_entries 0\n")
    start = read_start(path)
    assert start == {"build_before": 0, "cores": 2, "home_entries": 0}
    assert start_text({"commit": "abc1234", "start": start}) == (
        "The run of commit abc1234 ran on 2 cores as nproc gave them in the run, with an empty HOME, "
        "in a clone with no build folder before it.")
    assert start_text({"commit": "abc1234", "start": {"home_entries": 3, "build_before": 1}}) == (
        "The run of commit abc1234 ran with 3 entries in HOME, in a clone that held a build folder before it.")


def test_run_without_a_start_file_tells_nothing_of_it(tmp_path):
    from dovet.benchmark import read_start, start_text

    start = read_start(tmp_path / "ci_start.txt")
    assert start == {}
    assert start_text({"commit": "abc1234", "start": start}) == ""


@pytest.mark.parametrize("text", ["cores two\n", "cores 2\ncores 2\n", "home 0\n", "cores\n"])
def test_garbled_start_fails(tmp_path, text):
    from dovet.benchmark import read_start

    path = tmp_path / "ci_start.txt"
    path.write_text(text)
    with pytest.raises(SystemExit, match="garbled line"):
        read_start(path)


def test_run_on_other_cores_than_named_fails(tmp_path):
    from dovet.benchmark import measure

    clone = clone_with(tmp_path, [{"cell": "a", "runs": 1}])
    (clone / "build" / "ci_start.txt").write_text("build_before 0\ncores 8\nhome_entries 0\n")
    with pytest.raises(SystemExit, match="the run had 8 cores, but --cores names 2"):
        measure(clone, 2)
