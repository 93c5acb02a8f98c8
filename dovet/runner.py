# ----------------------------------------------------------------------------
# runner.py
# ngspice worker processes and their slots
# ----------------------------------------------------------------------------

import itertools
import multiprocessing
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dovet.decks import Harness
from dovet.errors import SimulationError

CHUNK = 40


class Worker:
    """A process holding one loaded harness."""

    def __init__(self, context, harness: Harness, deck: str, folder: Path):
        self.harness = harness
        self.folder = folder
        parent, child = context.Pipe()
        inputs = harness.cell.inputs
        outputs = [pin.name for pin in harness.cell.outputs]
        self.process = context.Process(target=_serve, args=(child, deck, [], str(folder), inputs, outputs),
                                       daemon=True)
        self.process.start()
        child.close()
        self.connection = parent
        status, payload = self._receive()
        if status != "ready":
            self.close()
            raise SimulationError(f"{harness.cell.name} ({harness.section}, {harness.template}): {payload}")
        self.version = payload

    def _receive(self):
        try:
            return self.connection.recv()
        except EOFError:
            code = self.process.exitcode
            raise SimulationError(f"ngspice worker in {self.folder} died (exit code {code})") from None

    def run(self, requests: list) -> list:
        self.connection.send(requests)
        status, payload = self._receive()
        if status != "done":
            raise SimulationError(payload)
        return payload

    def close(self) -> None:
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass
        self.process.join(timeout=30)
        if self.process.is_alive():
            self.process.kill()


def _serve(*arguments):
    from dovet.worker import serve
    serve(*arguments)


class Runner:
    """Runs request batches on idle workers, at most `jobs` simulating at once."""

    def __init__(self, folder: Path, jobs: int, progress=None, per_harness: int | None = None, cache=None):
        self.folder = Path(folder)
        self.jobs = max(1, jobs)
        self.per_harness = self.jobs if per_harness is None else max(1, min(per_harness, self.jobs))
        self.context = multiprocessing.get_context("spawn")
        self.slots = threading.BoundedSemaphore(self.jobs)
        self.lock = threading.Lock()
        self.idle: dict[tuple, list[Worker]] = {}
        self.started: dict[tuple, int] = {}
        self.numbers = itertools.count()
        self.simulations = 0
        self.parses = 0
        self.version = None
        self.progress = progress
        self.cache = cache
        self.pool = ThreadPoolExecutor(max_workers=4 * self.jobs)

    def _take(self, harness: Harness) -> Worker:
        with self.lock:
            idle = self.idle.setdefault(harness.key, [])
            if idle:
                return idle.pop()
            number = next(self.numbers)
            self.started[harness.key] = self.started.get(harness.key, 0) + 1
            self.parses += 1
        deck = harness.render(harness.parameter_defaults(1.0), 25.0)
        worker = Worker(self.context, harness, deck, self.folder / f"worker-{number}")
        self.version = worker.version
        return worker

    def _give(self, worker: Worker) -> None:
        with self.lock:
            self.idle.setdefault(worker.harness.key, []).append(worker)

    def _run_chunk(self, harness: Harness, requests: list) -> list:
        with self.slots:
            worker = self._take(harness)
            try:
                results = worker.run(requests)
            except SimulationError:
                worker.close()
                raise
            self._give(worker)
        with self.lock:
            self.simulations += len(requests)
        if self.progress is not None:
            self.progress.update(len(requests))
        return results

    def run(self, harness: Harness, requests: list) -> list:
        if not requests:
            return []
        if self.cache is None:
            return self._simulate(harness, requests)
        keys = [self.cache.key(harness, request) for request in requests]
        found = self.cache.get(keys)
        missing = [position for position, key in enumerate(keys) if key not in found]
        fresh = self._simulate(harness, [requests[position] for position in missing])
        self.cache.put({keys[position]: result for position, result in zip(missing, fresh)})
        found.update({keys[position]: result for position, result in zip(missing, fresh)})
        return [found[key] for key in keys]

    def _simulate(self, harness: Harness, requests: list) -> list:
        if not requests:
            return []
        parts = max(1, min(self.per_harness, (len(requests) + CHUNK - 1) // CHUNK))
        size = (len(requests) + parts - 1) // parts
        chunks = [requests[start:start + size] for start in range(0, len(requests), size)]
        if len(chunks) == 1:
            return self._run_chunk(harness, chunks[0])
        futures = [self.pool.submit(self._run_chunk, harness, chunk) for chunk in chunks]
        results = []
        for future in futures:
            results.extend(future.result())
        return results

    def release(self, cell_name: str) -> None:
        """Stop the idle workers of a cell that is finished."""
        with self.lock:
            keys = [key for key in self.idle if key[0] == cell_name]
            workers = [worker for key in keys for worker in self.idle.pop(key)]
        for worker in workers:
            worker.close()

    def close(self) -> None:
        with self.lock:
            workers = [worker for group in self.idle.values() for worker in group]
            self.idle.clear()
        for worker in workers:
            worker.close()
        self.pool.shutdown(wait=True)
