"""ngspice shared library session"""

import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Messages that void a run even when ngspice carries on
_FATAL = ("error", "could not find", "singular matrix", "timestep too small",
          "no such vector", "unknown subckt", "unable to find definition")


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), "libngspice.so.0", "libngspice.so",
                 ctypes.util.find_library("ngspice")):
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice not found")


class Session:
    """One ngspice process: the circuit keeps its mismatch draw across runs."""

    def __init__(self, log_path):
        self.log = open(log_path, "a", encoding="utf-8")
        self.errors = []
        self.exited = False
        self._lib = _library()
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(self._on_status),
                           _EXIT(self._on_exit), _BG_RUNNING(self._on_bg))
        send_char, send_stat, on_exit, on_bg = self._callbacks
        self._lib.ngSpice_Init(send_char, send_stat, on_exit, None, None, on_bg, None)
        self.command("set num_threads=1")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        lowered = line.lower()
        if any(word in lowered for word in _FATAL) and "warning" not in lowered:
            self.errors.append(line.strip())
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.log.flush()
        status = self._lib.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice failed on '{text}'")
        self.check()

    def check(self):
        if self.errors:
            raise SimulationError("; ".join(self.errors[:3]))

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length <= 0:
            raise SimulationError(f"no vector '{name}'")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def tran(self, step, stop, start=0.0, uic=True):
        """Run a transient and return its time axis."""
        self.command(f"tran {step:g} {stop:g} {start:g}{' uic' if uic else ''}")
        return self.vector("time")

    def run_on(self, next_stop):
        """Resume a stopped transient until next_stop(time) gives a time already reached."""
        while True:
            time = self.vector("time")
            stop = next_stop(time)
            self.command("delete all")
            if time[-1] >= stop * 0.9999:
                return time
            self.command(f"stop when time > {stop:g}")
            self.command("resume")

    def clear(self):
        self.command("destroy all")
