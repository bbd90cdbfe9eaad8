"""One ngspice session through libngspice, so that a trim search and its final run share one netlist and one mismatch draw."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error, or a run stopped short."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr in normal operation
_HARMLESS = re.compile(r"pause requested|simulation interrupted|condition met|^Note:|^Warning: .*(renamed|ignored)", re.I)
_FATAL = re.compile(r"error|singular matrix|timestep too small|aborted|not parsed|could not|unable to", re.I)

# A singular matrix in the operating point's first Newton steps is recovered by gmin or source
# stepping, and ngspice says so.
_SINGULAR = re.compile(r"singular matrix", re.I)
_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def screen(errors, line):
    """errors after one line of ngspice's output: a fatal line is added, and a recovered operating
    point clears the singular-matrix warnings before it."""
    body = re.sub(r"^(stdout|stderr) ", "", line)
    if line.startswith("stderr") and _FATAL.search(body) and not _HARMLESS.search(body):
        return errors + [body]
    if _RECOVERED.search(body):
        return [error for error in errors if not _SINGULAR.search(error)]
    return errors


class Session:
    def __init__(self, log_path, library=None):
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self._lib = ctypes.CDLL(name)
        self._log = open(log_path, "a", buffering=1)
        self._errors = []
        self._exited = None
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._start_up()

    def _on_text(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self._log.write(line + "\n")
        self._errors = screen(self._errors, line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self._exited = status
        return 0

    def _start_up(self):
        """libngspice skips the user's start-up file, so its lines (threads, OSDI models, paths) are sent here."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise SimulationError("SPICE_USERINIT_DIR has no .spiceinit; run under signoff")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line)

    def command(self, text):
        self._errors = []
        self._log.write(f"> {text}\n")
        self._lib.ngSpice_Command(text.encode())
        if self._exited is not None:
            raise SimulationError(f"ngspice exited ({self._exited}) on: {text}")
        if self._errors:
            raise SimulationError(f"{text}: {self._errors[0]}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def run_to(self, stop_time, step, end_time, max_step):
        """Run (or resume) the transient to stop_time, inside a transient that ends at end_time."""
        self.command("delete all")
        if stop_time < end_time:
            self.command(f"stop when time > {stop_time:.6e}")
        if self._started:
            self.command("resume")
        else:
            self.command(f"tran {step:.3e} {end_time:.6e} 0 {max_step:.3e}")
            self._started = True
        reached = self.vector("time")[-1]
        if reached < stop_time * (1 - 1e-6):
            raise SimulationError(f"the transient stopped at {reached:.4e} s, short of {stop_time:.4e} s")

    def new_transient(self):
        self._started = False

    _started = False
