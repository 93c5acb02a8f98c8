# ----------------------------------------------------------------------------
# test_sweep_runs.py
# CI sample of inv_1 through ngspice: cache, kill and hand deck
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import sqlite3
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "sweep_inv.toml"

NOMINAL           = 1.8       # V
REFERENCE         = 25.0      # C
HAND_TEMPERATURES = (-40.0, 125.0)
HAND_VOLTAGES     = (1.45, 1.95)
SLOPE_TOLERANCE   = 0.10      # fitted dD/dT against the hand chord over the T line
KILL_AFTER_ROWS   = 20


def sweep_command(folder: Path, *extra) -> list[str]:
    pending = folder / "pending"
    pending.write_text("")
    return [sys.executable, "-m", "dovet.cli", "sweep", str(BENCH), "--ci-sample", "--jobs", "2", "--quiet",
            "--output", str(folder / "sweep"), "--pending", str(pending), *extra]


def environment() -> dict:
    # the package beside these tests, which in a planted-fault copy is the patched one
    return dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")


def run_sweep(folder: Path, *extra) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    finished = subprocess.run(sweep_command(folder, *extra), cwd=folder, env=environment(),
                              capture_output=True, text=True)
    assert finished.returncode in (0, 1), finished.stdout + finished.stderr
    return json.loads((folder / "sweep" / "ci_sample.json").read_text())


def rows(cache: Path) -> int:
    # the sweep opens the file a moment before it creates the table, and no row is stored until it has
    connection = sqlite3.connect(cache)
    try:
        tables = connection.execute("SELECT name FROM sqlite_master WHERE type = 'table' AND name = 'result'")
        if tables.fetchone() is None:
            return 0
        return connection.execute("SELECT COUNT(*) FROM result").fetchone()[0]
    finally:
        connection.close()


def heldout_figures(report: dict) -> dict:
    return {(arc["cell"], arc["arc"], line): (fit["order"], fit["heldout"], fit["paper_heldout"])
            for arc in report["arcs"] for line, fit in arc["fits"].items()}


# ----------------------------------------------------------------------------
# Cache: a killed sweep, a rerun from it, and --no-cache
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def killed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("killed")
    cache = folder / "build" / "cache" / "results.sqlite"
    process = subprocess.Popen(sweep_command(folder), cwd=folder, env=environment(), start_new_session=True,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)

    # polled by count of stored rows, with a limit on the polls rather than on seconds
    for _ in range(3000):
        if process.poll() is not None:
            break
        if cache.is_file() and rows(cache) >= KILL_AFTER_ROWS:
            break
        time.sleep(0.1)
    assert process.poll() is None, "the sweep ended before it could be killed: " + process.stderr.read()
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()
    stored = rows(cache)
    connection = sqlite3.connect(cache)
    check = connection.execute("PRAGMA integrity_check").fetchone()[0]
    connection.close()
    return folder, stored, check


@pytest.fixture(scope="module")
def rerun(killed):
    folder, _, _ = killed
    return run_sweep(folder)


@pytest.fixture(scope="module")
def fresh_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fresh")
    return folder, run_sweep(folder, "--no-cache")


@pytest.fixture(scope="module")
def fresh(fresh_folder):
    return fresh_folder[1]


@pytest.mark.slow
def test_killed_sweep_leaves_the_cache_whole(killed):
    _, stored, check = killed
    assert check == "ok"
    assert stored >= KILL_AFTER_ROWS


@pytest.mark.slow
def test_rerun_finishes_from_the_cache(killed, rerun):
    folder, stored, _ = killed
    assert rerun["cache"]["hits"] >= stored
    assert rerun["cache"]["misses"] == rows(folder / "build" / "cache" / "results.sqlite") - stored
    assert rerun["cache"]["hits"] + rerun["cache"]["misses"] >= rerun["simulations"]
    assert rerun["simulations"] == rerun["cache"]["misses"]


@pytest.mark.slow
def test_no_cache_simulates_again(fresh, rerun):
    assert fresh["cache"] == {"hits": 0, "misses": 0}
    assert fresh["simulations"] == rerun["cache"]["hits"] + rerun["cache"]["misses"]
    assert heldout_figures(fresh) == heldout_figures(rerun)


@pytest.mark.slow
def test_no_cache_run_writes_no_cache(fresh_folder):
    folder, report = fresh_folder
    assert report["simulations"] > 0
    assert not (folder / "build" / "cache").exists()


# ----------------------------------------------------------------------------
# Temperature slope against a hand deck
# ----------------------------------------------------------------------------

def hand_delays(folder: Path, temperature: float, vdd: float, slew: float, load: float) -> dict:
    """cell_fall and cell_rise of inv_1 from tests/cases/peer_inv_1_temperature.sp."""
    program = shutil.which("ngspice")
    assert program, "the ngspice program is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    text = Template((CASES / "peer_inv_1_temperature.sp").read_text()).substitute(
        pdk_root=os.environ["PDK_ROOT"], temperature=f"{temperature:g}", vdd=f"{vdd:g}", half=f"{vdd / 2:g}",
        ramp=f"{slew / 0.6:.9g}", load=f"{load:.9g}")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    finished = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE)}
    for name in ("input_rise", "output_fall", "input_fall", "output_rise"):
        assert name in found, f"ngspice gave no {name}:\n{finished.stdout}"
    return {"cell_fall": found["output_fall"] - found["input_rise"],
            "cell_rise": found["output_rise"] - found["input_fall"]}


@pytest.fixture(scope="module")
def centre(fresh):
    [arc] = fresh["arcs"]
    return arc["tables"]


@pytest.fixture(scope="module")
def hand(centre, tmp_path_factory):
    """Hand-deck delays at the centre entry, keyed by (temperature, vdd)."""
    slew = centre["cell_fall"]["centre_slew_ps"] * 1e-12
    load = centre["cell_fall"]["centre_load_ff"] * 1e-15
    folder = tmp_path_factory.mktemp("hand")
    points = [(temperature, NOMINAL) for temperature in HAND_TEMPERATURES]
    points += [(REFERENCE, vdd) for vdd in HAND_VOLTAGES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        delays = pool.map(lambda point: hand_delays(folder / f"{point[0]:g}_{point[1]:g}", point[0], point[1],
                                                    slew, load), points)
        return dict(zip(points, delays))


def test_hand_deck_meets_the_product_sample_entry(centre):
    # the hand deck takes the ramp as slew / 0.6, so the kit's thresholds must be 20 and 80 %
    from dovet.kits import get_kit
    header = get_kit("sky130_fd_sc_hd").header
    assert (header.slew_lower_rise, header.slew_upper_rise, header.slew_derate) == (0.2, 0.8, 1.0)
    assert (header.input_threshold_rise, header.output_threshold_fall) == (0.5, 0.5)
    assert header.nom_voltage == NOMINAL
    assert centre["cell_rise"]["centre_slew_ps"] == centre["cell_fall"]["centre_slew_ps"]


@pytest.mark.slow
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_temperature_slope_against_hand_deck(centre, hand, table):
    low, high = HAND_TEMPERATURES
    chord = (hand[(high, NOMINAL)][table] - hand[(low, NOMINAL)][table]) / (high - low)
    coefficients = centre[table]["coefficients"]["t_nominal"]
    fitted = (np.polyval(coefficients, high) - np.polyval(coefficients, low)) / (high - low)
    assert abs(chord) > 1e-14, f"hand deck: {table} hardly moves with temperature ({chord:.3g} s/C)"
    assert abs(fitted - chord) <= SLOPE_TOLERANCE * abs(chord), (
        f"temperature slope of {table}: fit {fitted * 1e12:.4g} ps/C, hand deck {chord * 1e12:.4g} ps/C")


@pytest.mark.slow
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("temperature", HAND_TEMPERATURES)
def test_fitted_delay_against_hand_deck(centre, hand, table, temperature):
    fitted = np.polyval(centre[table]["coefficients"]["t_nominal"], temperature)
    measured = hand[(temperature, NOMINAL)][table]
    assert abs(fitted - measured) <= max(0.05 * abs(measured), 2e-12), (
        f"{table} at {temperature:g} C: fit {fitted * 1e12:.4g} ps, hand deck {measured * 1e12:.4g} ps")


@pytest.mark.slow
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("vdd", HAND_VOLTAGES)
def test_supply_fit_against_hand_deck(centre, hand, table, vdd):
    fitted = np.polyval(centre[table]["coefficients"]["v_reference"], vdd)
    measured = hand[(REFERENCE, vdd)][table]
    assert abs(fitted - measured) <= max(0.05 * abs(measured), 2e-12), (
        f"{table} at {vdd:g} V: fit {fitted * 1e12:.4g} ps, hand deck {measured * 1e12:.4g} ps")


@pytest.mark.slow
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_supply_slope_against_hand_deck(centre, hand, table):
    # the fitted dD/dV between the ends of the V line against the hand chord
    low, high = HAND_VOLTAGES[0], HAND_VOLTAGES[-1]
    coefficients = centre[table]["coefficients"]["v_reference"]
    fitted = (np.polyval(coefficients, high) - np.polyval(coefficients, low)) / (high - low)
    chord = (hand[(REFERENCE, high)][table] - hand[(REFERENCE, low)][table]) / (high - low)
    assert abs(fitted - chord) <= SLOPE_TOLERANCE * abs(chord), (
        f"supply slope of {table}: fit {fitted * 1e12:.4g} ps/V, hand deck {chord * 1e12:.4g} ps/V")
