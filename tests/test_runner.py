# ----------------------------------------------------------------------------
# test_runner.py
# Lanes, batches and worker choice of the runner, without ngspice
# ----------------------------------------------------------------------------

import threading
import time
from concurrent.futures import Future
from types import SimpleNamespace

import pytest

from dovet.errors import SimulationError
from dovet.characterise.runner import BATCH_LIMIT, SPAWN_RUNS, Batch, Runner


def harness(cell: str, section: str = "tt"):
    return SimpleNamespace(key=(cell, section), cell=SimpleNamespace(name=cell), section=section)


class FakeWorker:
    """Answers each request with itself after a short wait, and counts the lanes busy at once."""

    busy = 0
    most = 0
    lock = threading.Lock()

    def __init__(self, harness, fail_on=None):
        self.harness = harness
        self.fail_on = fail_on
        self.closed = False
        self.parse_seconds = 0.0
        self.version = "fake"

    def run(self, requests):
        with FakeWorker.lock:
            FakeWorker.busy += 1
            FakeWorker.most = max(FakeWorker.most, FakeWorker.busy)
        time.sleep(0.01)
        with FakeWorker.lock:
            FakeWorker.busy -= 1
        if self.fail_on in requests:
            raise SimulationError(f"request {self.fail_on} failed")
        return [("done", request) for request in requests], {"tran": 0.001 * len(requests), "transients": len(requests)}

    def close(self):
        self.closed = True


@pytest.fixture
def runner(tmp_path, monkeypatch):
    started = []

    def start(self, harness):
        worker = FakeWorker(harness, fail_on=getattr(self, "fail_on", None))
        started.append(worker)
        return worker

    monkeypatch.setattr(Runner, "_start", start)
    FakeWorker.busy = FakeWorker.most = 0
    made = Runner(tmp_path, jobs=3)
    made.started = started
    yield made
    made.close()


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_results_come_back_in_request_order(runner):
    requests = list(range(100))
    assert runner.run(harness("inv"), requests) == [("done", request) for request in requests]
    assert runner.simulations == 100
    assert runner.usage["transients"] == 100


def test_every_lane_is_used_and_no_more(runner):
    runner.run(harness("inv"), list(range(300)))
    assert FakeWorker.most == 3
    assert len(runner.started) == 3


def test_lanes_fill_with_workers_first(runner):
    # 60 runs go out as batches of 10; lanes without a worker start one
    assert min(BATCH_LIMIT, -(-60 // 6)) == 10
    runner.run(harness("inv"), list(range(60)))
    assert runner.parses == 3


def test_few_runs_take_no_parse_past_the_lanes(runner):
    runner.run(harness("inv"), list(range(300)))
    runner.run(harness("inv"), list(range(60)))
    assert runner.parses == 3


def test_a_failed_run_raises_and_closes_its_worker(runner):
    runner.fail_on = 7
    with pytest.raises(SimulationError, match="request 7 failed"):
        runner.run(harness("inv"), list(range(20)))
    assert any(worker.closed for worker in runner.started)
    runner.fail_on = None
    assert runner.run(harness("inv"), [1, 2]) == [("done", 1), ("done", 2)]


def test_callers_share_the_lanes(runner):
    results = {}

    def one(cell):
        results[cell] = runner.run(harness(cell), list(range(30)))

    threads = [threading.Thread(target=one, args=(cell,)) for cell in ("inv", "nand")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results["inv"] == results["nand"] == [("done", request) for request in range(30)]
    assert FakeWorker.most <= 3


# ----------------------------------------------------------------------------
# Choice of batch and worker
# ----------------------------------------------------------------------------

def choice_runner(tmp_path, jobs=2, limit=None):
    made = Runner.__new__(Runner)
    made.jobs = jobs
    made.worker_limit = limit or 4 * jobs
    made.queue, made.idle, made.count = [], {}, {}
    made.live = made.parses = 0
    return made


def batch(cell):
    return Batch(harness(cell), [1], Future())


def test_batch_with_an_idle_worker_goes_first(tmp_path):
    runner = choice_runner(tmp_path)
    idle = FakeWorker(harness("nand"))
    runner.idle = {("nand", "tt"): [idle]}
    runner.count = {("nand", "tt"): 1}
    older, newer = batch("inv"), batch("nand")
    runner.queue = [older, newer]
    chosen, worker, evicted = runner._choose()
    assert (chosen, worker, evicted) == (newer, idle, None)


def test_oldest_batch_starts_a_worker_when_none_is_idle(tmp_path):
    runner = choice_runner(tmp_path)
    older, newer = batch("inv"), batch("nand")
    runner.queue = [older, newer]
    chosen, worker, evicted = runner._choose()
    assert (chosen, worker, evicted) == (older, None, None)
    assert runner.count[("inv", "tt")] == 1
    assert runner.parses == 1


def many(cell, runs):
    return Batch(harness(cell), list(range(runs)), Future())


def test_second_worker_just_past_the_queued_runs_of_one(tmp_path):
    runner = choice_runner(tmp_path, jobs=4)
    runner.count = {("inv", "tt"): 1, ("nand", "tt"): 3}
    runner.live = 4
    runner.queue = [many("inv", SPAWN_RUNS // 2), many("inv", SPAWN_RUNS // 2)]
    assert runner._choose() is None
    runner.queue.append(many("inv", 1))
    chosen, worker, _ = runner._choose()
    assert worker is None
    assert runner.count[("inv", "tt")] == 2


def test_lane_without_a_worker_starts_one_below_the_queued_runs(tmp_path):
    runner = choice_runner(tmp_path, jobs=4)
    runner.count = {("inv", "tt"): 1}
    runner.live = 1
    runner.queue = [many("inv", 1)]
    assert runner._choose()[1] is None
    assert runner.count[("inv", "tt")] == 2


def test_no_harness_gets_more_workers_than_lanes(tmp_path):
    runner = choice_runner(tmp_path, jobs=2)
    runner.count = {("inv", "tt"): 2}
    runner.live = 2
    runner.queue = [many("inv", 10 * SPAWN_RUNS)]
    assert runner._choose() is None
    runner.queue.append(batch("nand"))
    assert runner._choose()[0].harness.key == ("nand", "tt")


def test_worker_limit_closes_an_idle_worker_of_another_harness(tmp_path):
    runner = choice_runner(tmp_path, jobs=2, limit=2)
    spare = FakeWorker(harness("buf"))
    runner.idle = {("buf", "tt"): [spare]}
    runner.count = {("buf", "tt"): 1, ("nand", "tt"): 1}
    runner.live = 2
    runner.queue = [batch("inv")]
    chosen, worker, evicted = runner._choose()
    assert (worker, evicted) == (None, spare)
    assert runner.live == 2
    assert runner.count[("buf", "tt")] == 0


def test_worker_limit_with_nothing_idle_waits(tmp_path):
    runner = choice_runner(tmp_path, jobs=2, limit=2)
    runner.count = {("buf", "tt"): 1, ("nand", "tt"): 1}
    runner.live = 2
    runner.queue = [batch("inv")]
    assert runner._choose() is None
