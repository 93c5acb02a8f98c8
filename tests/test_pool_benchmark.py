# ----------------------------------------------------------------------------
# test_pool_benchmark.py
# Time files and figures of the pool benchmark
# ----------------------------------------------------------------------------

import json

import pytest

from dovet.pool_benchmark import BenchmarkError, measure, read_time

TIME = """\tCommand being timed: "dovet run configs/benchmark_a222oi.toml --jobs 8 --no-cache"
\tUser time (seconds): 1500.00
\tSystem time (seconds): 100.00
\tPercent of CPU this job got: 727%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 3:40.00
\tExit status: 0
"""


def folder(tmp_path, time_text=TIME, cache=None, timing=None):
    (tmp_path / "time.txt").write_text(time_text)
    report = {"simulations": 10000, "model_parses": 8, "cache": cache or {"hits": 0, "misses": 0},
              "timing": timing or {"parse": 80.0, "apply": 40.0, "tran": 1300.0, "op": 0.0, "transients": 16000}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return tmp_path


def test_figures_against_hand_values(tmp_path):
    figures = measure(folder(tmp_path), cores=8)

    # 1600 core seconds over 8 lanes for 220 s is 90.9 %, and 0.16 s a run
    assert figures["wall"] == pytest.approx(220.0, rel=1e-6, abs=0)
    assert figures["share"] == pytest.approx(1600.0 / (8 * 220.0), rel=1e-6, abs=0)
    assert figures["core_per_run"] == pytest.approx(0.16, rel=1e-6, abs=0)
    assert figures["core_per_transient"] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert figures["per_run"]["tran"] == pytest.approx(0.13, rel=1e-6, abs=0)
    assert figures["per_run"]["other"] == pytest.approx((1600.0 - 1420.0) / 10000, rel=1e-6, abs=0)


def test_report_without_transients_fails(tmp_path):
    with pytest.raises(BenchmarkError, match="no count of transient analyses"):
        measure(folder(tmp_path, timing={"parse": 80.0, "apply": 40.0, "tran": 1300.0, "op": 0.0}), cores=8)


def test_hours_in_the_wall_time(tmp_path):
    text = TIME.replace("3:40.00", "1:02:03.5")
    (tmp_path / "time.txt").write_text(text)
    assert read_time(tmp_path / "time.txt")["wall"] == pytest.approx(3723.5, rel=1e-6, abs=0)


def test_run_with_cache_hits_fails(tmp_path):
    with pytest.raises(BenchmarkError, match="took 5 results from the cache"):
        measure(folder(tmp_path, cache={"hits": 5, "misses": 9995}), cores=8)


@pytest.mark.parametrize("text, message", [
    (TIME.replace("Exit status: 0", "Exit status: 1"), "exit status 1"),
    (TIME.replace("\tUser time (seconds): 1500.00\n", ""), "no 'user' line"),
    ("", "no 'user' line"),
])
def test_garbled_or_failed_time_file_fails(tmp_path, text, message):
    with pytest.raises(BenchmarkError, match=message):
        measure(folder(tmp_path, time_text=text), cores=8)


def test_missing_time_file_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "time.txt").unlink()
    with pytest.raises(BenchmarkError, match="cannot read"):
        measure(tmp_path, cores=8)
