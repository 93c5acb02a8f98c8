# ----------------------------------------------------------------------------
# runner.py
# ngspice worker processes fed from one queue of batches
# ----------------------------------------------------------------------------

import itertools
import math
import multiprocessing
import threading
from concurrent.futures import Future
from dataclasses import dataclass
from pathlib import Path

from dovet.characterise.decks import Harness
from dovet.errors import SimulationError

BATCH_LIMIT = 16             # most runs sent to a worker at once
SPAWN_RUNS  = 64             # queued runs of a harness for each worker it has before another is parsed
USAGE       = ("parse", "apply", "tran", "op", "total", "transients")


class Worker:
    """A process holding one loaded harness."""

    def __init__(self, context, harness: Harness, deck: str, folder: Path):
        self.harness = harness
        self.folder = folder
        parent, child = context.Pipe()
        inputs = harness.cell.inputs
        outputs = [pin.name for pin in harness.cell.outputs]
        holds = tuple(harness.hold_pins())
        self.process = context.Process(target=_serve, args=(child, deck, [], str(folder), inputs, outputs, holds),
                                       daemon=True)
        self.process.start()
        child.close()
        self.connection = parent
        status, payload, seconds = self._receive()
        if status != "ready":
            self.close()
            raise SimulationError(f"{harness.cell.name} ({harness.section}): {payload}")
        self.version = payload
        self.parse_seconds = seconds

    def _receive(self):
        try:
            return self.connection.recv()
        except EOFError:
            code = self.process.exitcode
            raise SimulationError(f"ngspice worker in {self.folder} died (exit code {code})") from None

    def run(self, requests: list) -> tuple[list, dict]:
        self.connection.send(requests)
        status, payload, usage = self._receive()
        if status != "done":
            raise SimulationError(payload)
        return payload, usage

    def close(self) -> None:
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass
        self.process.join(timeout=30)
        if self.process.is_alive():
            self.process.kill()


def _serve(*arguments):
    from dovet.characterise.worker import serve
    serve(*arguments)


@dataclass
class Batch:
    harness:  Harness
    requests: list
    future:   Future
    keys:     list | None = None     # cache keys, stored as soon as the batch is done


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class Runner:
    """Runs request batches on `jobs` lanes, one ngspice worker each.

    Every caller's requests go into one queue. A lane takes the oldest batch
    whose harness has an idle worker, and otherwise starts a worker for the
    oldest batch whose harness has none. Until there is a worker for every
    lane, a lane that would wait starts one too; after that a harness gets
    another only with more than SPAWN_RUNS queued runs for each worker it
    has, because a model parse costs as much as about that many runs. Idle
    workers of other harnesses are closed past `worker_limit`.
    """

    def __init__(self, folder: Path, jobs: int, progress=None, cache=None, worker_limit: int | None = None):
        self.folder = Path(folder)
        self.jobs = max(1, jobs)
        self.worker_limit = worker_limit or max(4 * self.jobs, 16)
        self.context = multiprocessing.get_context("spawn")
        self.condition = threading.Condition()
        self.queue: list[Batch] = []
        self.idle: dict[tuple, list[Worker]] = {}
        self.count: dict[tuple, int] = {}
        self.live = 0
        self.numbers = itertools.count()
        self.simulations = 0
        self.parses = 0
        self.usage = dict.fromkeys(USAGE, 0.0)
        self.version = None
        self.progress = progress
        self.cache = cache
        self.closing = False
        self.lanes = [threading.Thread(target=self._lane, name=f"lane-{number}", daemon=True)
                      for number in range(self.jobs)]
        for lane in self.lanes:
            lane.start()

    # ------------------------------------------------------------------------
    # Requests
    # ------------------------------------------------------------------------

    def run(self, harness: Harness, requests: list) -> list:
        if not requests:
            return []
        if self.cache is None:
            return self._simulate(harness, requests)
        keys = self.cache.keys(harness, requests)
        found = self.cache.get(keys)
        missing = [position for position, key in enumerate(keys) if key not in found]
        fresh = self._simulate(harness, [requests[position] for position in missing],
                               [keys[position] for position in missing])
        found.update({keys[position]: result for position, result in zip(missing, fresh)})
        return [found[key] for key in keys]

    def _simulate(self, harness: Harness, requests: list, keys: list | None = None) -> list:
        if not requests:
            return []
        size = max(1, min(BATCH_LIMIT, math.ceil(len(requests) / (2 * self.jobs))))
        batches = [Batch(harness, requests[start:start + size], Future(),
                         keys[start:start + size] if keys is not None else None)
                   for start in range(0, len(requests), size)]
        with self.condition:
            if self.closing:
                raise SimulationError("the runner is closed")
            self.queue.extend(batches)
            self.condition.notify_all()
        results = []
        for batch in batches:
            results.extend(batch.future.result())
        return results

    # ------------------------------------------------------------------------
    # Lanes
    # ------------------------------------------------------------------------

    def _choose(self):
        """Next batch with an idle worker of its harness, or one to start a worker for."""
        for position, batch in enumerate(self.queue):
            idle = self.idle.get(batch.harness.key)
            if idle:
                del self.queue[position]
                return batch, idle.pop(), None
        queued: dict = {}
        for batch in self.queue:
            queued[batch.harness.key] = queued.get(batch.harness.key, 0) + len(batch.requests)
        for position, batch in enumerate(self.queue):
            key = batch.harness.key
            workers = self.count.get(key, 0)
            if workers >= self.jobs:
                continue
            if workers and self.live >= self.jobs and queued[key] <= SPAWN_RUNS * workers:
                continue
            evicted = None
            if self.live >= self.worker_limit:
                others = [other for other, idle in self.idle.items() if idle and other != key]
                if not others:
                    continue
                evicted = self.idle[others[0]].pop(0)
                self.count[others[0]] -= 1
                self.live -= 1
            self.count[key] = self.count.get(key, 0) + 1
            self.live += 1
            self.parses += 1
            del self.queue[position]
            return batch, None, evicted
        return None

    def _lane(self) -> None:
        while True:
            with self.condition:
                while True:
                    if self.closing:
                        return
                    choice = self._choose()
                    if choice is not None:
                        break
                    self.condition.wait()
            batch, worker, evicted = choice
            if evicted is not None:
                evicted.close()
            key = batch.harness.key
            try:
                if worker is None:
                    worker = self._start(batch.harness)
                results, usage = worker.run(batch.requests)
            except BaseException as error:
                if worker is not None:
                    worker.close()
                with self.condition:
                    self.count[key] -= 1
                    self.live -= 1
                    self.condition.notify_all()
                batch.future.set_exception(error)
                continue
            with self.condition:
                self.idle.setdefault(key, []).append(worker)
                self.simulations += len(batch.requests)
                for name, value in usage.items():
                    self.usage[name] += value
                self.condition.notify_all()
            # each batch is stored in a transaction of its own, so a run that is
            # killed keeps every batch finished before it
            if batch.keys is not None:
                try:
                    self.cache.put(dict(zip(batch.keys, results)))
                except BaseException as error:
                    batch.future.set_exception(error)
                    continue
            if self.progress is not None:
                self.progress.update(len(batch.requests))
            batch.future.set_result(results)

    def _start(self, harness: Harness) -> Worker:
        deck = harness.render(harness.default_stimulus())
        worker = Worker(self.context, harness, deck, self.folder / f"worker-{next(self.numbers)}")
        with self.condition:
            self.version = worker.version
            self.usage["parse"] += worker.parse_seconds
        return worker

    # ------------------------------------------------------------------------
    # Shutdown
    # ------------------------------------------------------------------------

    def release(self, cell_name: str) -> None:
        """Stop the idle workers of a cell that is finished."""
        with self.condition:
            workers = []
            for key in [key for key in self.idle if key[0] == cell_name]:
                workers += self.idle.pop(key)
            for worker in workers:
                self.count[worker.harness.key] -= 1
                self.live -= 1
            self.condition.notify_all()
        for worker in workers:
            worker.close()

    def close(self) -> None:
        with self.condition:
            self.closing = True
            self.condition.notify_all()
        for lane in self.lanes:
            lane.join()
        with self.condition:
            workers = [worker for group in self.idle.values() for worker in group]
            self.idle.clear()
            waiting, self.queue = self.queue, []
        for batch in waiting:
            batch.future.set_exception(SimulationError("the runner closed before the batch ran"))
        for worker in workers:
            worker.close()
