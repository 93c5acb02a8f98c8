# ----------------------------------------------------------------------------
# session.py
# libngspice session through ctypes
# ----------------------------------------------------------------------------

import ctypes
import ctypes.util
import os
import re
import subprocess
import threading
import time

import numpy as np

from dovet.errors import SimulationError

# ngspice lines that void a run; warnings and notes are kept in the log only
ERROR_PATTERN = re.compile(
    r"error|fatal|timestep too small|aborted|singular matrix|no convergence|"
    r"cannot|could not|unknown (?:subckt|model|parameter)|not found|undefined",
    re.IGNORECASE)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name",     ctypes.c_char_p),
                ("type",     ctypes.c_int),
                ("flags",    ctypes.c_short),
                ("real",     ctypes.POINTER(ctypes.c_double)),
                ("complex",  ctypes.c_void_p),
                ("length",   ctypes.c_int)]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                  ctypes.c_int, ctypes.c_void_p)

_loaded = None
_lock = threading.Lock()


def library_path() -> str:
    """Full path of the libngspice that workers load."""
    path = os.environ.get("DOVET_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (install ngspice with --with-ngshared, "
                              "or set DOVET_LIBNGSPICE)")
    if os.path.isabs(path):
        return path
    listing = subprocess.run(["ldconfig", "-p"], capture_output=True, text=True).stdout
    for line in listing.splitlines():
        name, _, target = line.strip().partition(" => ")
        if name.split(" ")[0] == path and os.path.isfile(target):
            return target
    raise SimulationError(f"libngspice '{path}' is not in the loader cache")


class Session:
    """One libngspice instance; a process holds at most one."""

    def __init__(self, init_lines: list[str] | None = None, log_path: str | None = None):
        global _loaded
        with _lock:
            if _loaded is not None:
                raise SimulationError("this process already holds an ngspice session")
            os.environ["OMP_NUM_THREADS"] = "1"
            self.library = ctypes.CDLL(library_path())
            _loaded = self
        self.lines: list[str] = []
        self.errors: list[str] = []
        self.exited = None
        self.log = open(log_path, "a") if log_path else None
        self._send_char = SendChar(self._on_char)
        self._send_stat = SendStat(lambda text, ident, user: 0)
        self._exit = ControlledExit(self._on_exit)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        self.command("set num_threads=1")
        for line in init_lines or []:
            self.command(line)
        self.version = self._read_version()
        self.loaded = False
        self.seconds = {"apply": 0.0, "tran": 0.0, "op": 0.0}
        self.transients = 0

    # ------------------------------------------------------------------------
    # Output capture
    # ------------------------------------------------------------------------

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if " " in line else line
        if line.startswith("stderr") and ERROR_PATTERN.search(body):
            self.errors.append(body.strip())
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _read_version(self) -> str:
        start = len(self.lines)
        self.library.ngSpice_Command(b"version -f")
        for line in self.lines[start:]:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return "ngspice-" + match.group(1)
        raise SimulationError("ngspice did not report its version")

    def command(self, text: str) -> list[str]:
        start = len(self.lines)
        self.errors.clear()
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if status != 0 or self.errors or self.exited is not None:
            detail = "; ".join(self.errors) or f"status {status}"
            raise SimulationError(f"ngspice command '{text}' failed: {detail}")
        return output

    # ------------------------------------------------------------------------
    # Circuit and runs
    # ------------------------------------------------------------------------

    def load(self, deck: str) -> None:
        if self.loaded:
            raise SimulationError("the session already holds a circuit")
        lines = [line.encode() for line in deck.splitlines()] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self.errors.clear()
        status = self.library.ngSpice_Circ(array)
        if status != 0 or self.errors or self.exited is not None:
            detail = "; ".join(self.errors) or f"status {status}"
            raise SimulationError(f"ngspice could not load the deck '{deck.splitlines()[0]}': {detail}")
        self.loaded = True

    def apply(self, stimulus, reset: bool = False) -> None:
        """Alter every value of a stimulus, then set the temperature.

        With reset, the circuit goes back to the loaded deck first. Every
        altered value is read back, because ngspice accepts some `alter`
        lines without a message and leaves the device as it was.
        """
        started = time.process_time()
        if reset:
            self.command("reset")
        alterations = stimulus.alterations()
        for parameter, value in alterations:
            if isinstance(value, tuple):
                self.command(f"alter {parameter} = [ {' '.join(f'{item:.12g}' for item in value)} ]")
            else:
                self.command(f"alter {parameter} = {value:.12g}")
        for parameter, value in alterations:
            self.command(f"let probe = {parameter}")
            held = self.vector("probe")
            wanted = np.atleast_1d(np.asarray(value, dtype=float))
            if held.shape != wanted.shape or not np.allclose(held, wanted, rtol=1e-9, atol=1e-21):
                raise SimulationError(f"ngspice holds {parameter} = {held.tolist()} after altering it "
                                      f"to {wanted.tolist()}")
        self.command(f"option temp={stimulus.temperature:.12g}")
        self.seconds["apply"] += time.process_time() - started

    def tran(self, step: float, stop: float, max_step: float) -> None:
        started = time.process_time()
        self.command("destroy all")
        self.command(f"tran {step:.12g} {stop:.12g} 0 {max_step:.12g}")
        self.seconds["tran"] += time.process_time() - started
        self.transients += 1
        moments = self.vector("time")
        if len(moments) < 2 or moments[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"tran stopped at {moments[-1]:.4g} s of {stop:.4g} s")

    def op(self) -> None:
        started = time.process_time()
        self.command("destroy all")
        self.command("op")
        self.seconds["op"] += time.process_time() - started

    def vector(self, name: str) -> np.ndarray:
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"ngspice has no vector '{name}'")
        info = pointer.contents
        if info.length <= 0 or not info.real:
            raise SimulationError(f"ngspice vector '{name}' is empty")
        return np.ctypeslib.as_array(info.real, (info.length,)).copy()

    def close(self) -> None:
        if self.log:
            self.log.close()
            self.log = None
