# ----------------------------------------------------------------------------
# inspice_peer.py
# InSpice's ngspice shared session in a process of its own
# ----------------------------------------------------------------------------

import multiprocessing
import os
import traceback

import numpy as np

from dovet.characterise.session import library_path


def mapped_libraries() -> list[str]:
    """Real paths of every libngspice that this process has mapped."""
    with open("/proc/self/maps") as handle:
        paths = {line.split()[-1] for line in handle if "libngspice" in line}
    return sorted(os.path.realpath(path) for path in paths)


def serve(connection) -> None:
    """Load InSpice on the project's libngspice, then run decks until told to stop.

    InSpice reads NGSPICE_LIBRARY_PATH when it is imported, so the variable
    is set from dovet.characterise.session.library_path() first, and the library mapped
    afterwards must be that one file.
    """
    try:
        os.environ["OMP_NUM_THREADS"] = "1"
        os.environ["NGSPICE_LIBRARY_PATH"] = library_path()
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        ngspice = NgSpiceShared.new_instance()
        mapped = mapped_libraries()
        if mapped != [os.path.realpath(library_path())]:
            raise RuntimeError(f"InSpice mapped {mapped}, not the project's {library_path()}")
        ngspice.exec_command("set num_threads=1")
        connection.send(("ready", (ngspice.ngspice_version, NgSpiceShared.LIBRARY_PATH, mapped[0])))
    except Exception:
        connection.send(("error", traceback.format_exc()))
        return

    while True:
        job = connection.recv()
        if job is None:
            break
        deck, command, names = job
        try:
            ngspice.load_circuit(deck)
            ngspice.exec_command(command)
            plot = ngspice.plot(None, ngspice.last_plot)
            vectors = {name: np.asarray(plot[name].to_waveform(to_real=True), dtype=float) for name in names}
            ngspice.destroy()
            ngspice.remove_circuit()
            connection.send(("done", vectors))
        except Exception:
            connection.send(("error", traceback.format_exc() + f"\nngspice stderr:\n{ngspice.stderr}"))


class Peer:
    """One InSpice session in a spawned process, fed one deck at a time."""

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def __init__(self):
        context = multiprocessing.get_context("spawn")
        self.connection, child = context.Pipe()
        self.process = context.Process(target=serve, args=(child,), daemon=True)
        self.process.start()
        child.close()
        self.version, self.library_setting, self.library = self._receive("InSpice did not start")

    def _receive(self, what: str):
        try:
            status, payload = self.connection.recv()
        except EOFError:
            raise RuntimeError(f"{what}: its process died (exit code {self.process.exitcode})") from None
        if status != "ready" and status != "done":
            raise RuntimeError(f"{what}:\n{payload}")
        return payload

    def run(self, deck: str, command: str, names: list[str]) -> dict:
        """Named vectors of one deck loaded whole and run with one analysis command."""
        self.connection.send((deck, command, list(names)))
        return self._receive(f"InSpice could not run '{deck.splitlines()[0]}' with '{command}'")

    def close(self) -> None:
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass
        self.process.join(timeout=30)
        if self.process.is_alive():
            self.process.kill()


def run_deck(deck: str, command: str, names: list[str]) -> dict:
    """Named vectors of one deck in a session of its own.

    In one InSpice session each load of a sky130 deck took longer than the
    one before (10, 19 and 33 s for three loads after remcirc), so every
    deck gets a fresh process.
    """
    with Peer() as session:
        return session.run(deck, command, names)
