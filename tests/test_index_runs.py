# ----------------------------------------------------------------------------
# test_index_runs.py
# dovet run and dovet index on a bench without a committed index
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "index_inv.toml"

pytestmark = pytest.mark.slow


def dovet(folder: Path, *words) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "dovet.cli", *words], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def refined(tmp_path_factory):
    folder = tmp_path_factory.mktemp("index_runs")
    finished = dovet(folder, "run", str(BENCH), "--jobs", "2", "--quiet", "--output", "lib")
    assert finished.returncode == 0, finished.stdout + finished.stderr
    return folder


def test_bench_without_a_committed_index_refines_and_writes_it_under_build(refined):
    from dovet import config
    from dovet.characterise import index_file
    from dovet.characterise.bench import committed_index
    from dovet.kits import get_kit

    path = refined / "build" / "index" / "index_inv.json"
    data = json.loads(path.read_text())
    assert data["command"] == f"dovet index {BENCH}"
    report = json.loads((refined / "build" / "report.json").read_text())
    assert report["index"] == "build/index/index_inv.json"
    assert report["cells"][0]["arcs"][0]["covering_states"]["rise"]["carried"] == ["-"]

    # the file written at run time is the one `dovet index` writes, and reads back
    bench = config.load(str(BENCH))
    _, parts = committed_index(bench, get_kit(bench.kit))
    cells = index_file.read(path, parts, str(BENCH))
    assert list(cells) == ["sky130_fd_sc_hd__inv_1"]
    # one round from a 3 by 3 index leaves A to Y past the arc bound, so the
    # index leaves it out, and the run writes it into no library
    entry = cells["sky130_fd_sc_hd__inv_1"]["arcs"]["A to Y"]
    assert len(entry["slews"]) == 5 and entry["verdict"]["left_out"] is True
    assert entry["verdict"]["worst"] > 1.0 and "past the arc bound" in entry["verdict"]["text"]
    assert report["cells"][0]["missed"][0]["arc"] == "A to Y"
    library = next((refined / "lib" / "tt_025C_1v80").glob("*.lib")).read_text()
    assert "sky130_fd_sc_hd__inv_1" in library and "related_pin" not in library


def test_index_command_writes_the_same_index(refined):
    target = refined / "index.json"
    finished = dovet(refined, "index", str(BENCH), "--jobs", "2", "--quiet", "--output", str(target))
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert "A to Y" in finished.stdout and "left out" in finished.stdout
    written = json.loads(target.read_text())
    at_run = json.loads((refined / "build" / "index" / "index_inv.json").read_text())
    assert written == at_run


def test_run_refuses_a_stale_committed_index(refined, tmp_path):
    # a copy of the bench whose committed index was written for other settings
    bench = tmp_path / "bench.toml"
    bench.write_text(BENCH.read_text().replace("passes           = 1", "passes           = 2"))
    (tmp_path / "index").mkdir()
    stale = json.loads((refined / "build" / "index" / "index_inv.json").read_text())
    (tmp_path / "index" / "bench.json").write_text(json.dumps(stale))
    finished = dovet(refined, "run", str(bench), "--jobs", "1", "--quiet", "--output", "lib2")
    assert finished.returncode == 2
    assert "out of date, settings differ" in finished.stderr
    assert f"run `dovet index {bench}`" in finished.stderr
