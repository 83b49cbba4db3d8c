"""A transient in ngspice's shared library that a bench can stop, read, alter and resume.

The loop bench needs decisions taken inside one transient (where the first reference edge goes, after
the pre-roll has shown the fdiv edges), so it drives libngspice through ctypes rather than a batch
run. One Session is one process's one circuit: d_cosim with Icarus runs one model a process, so each
session lives in a process of its own (see run_in_process).
"""
import ctypes
import multiprocessing
import os
import re
from pathlib import Path

import numpy as np

LIB = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
FATAL = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|not converge|can't find")


class _VecInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SimulationError(RuntimeError):
    pass


class Session:
    """One circuit in libngspice. Commands run in the calling thread (no background thread)."""

    def __init__(self, workdir, log_name):
        self.workdir = Path(workdir)
        os.chdir(self.workdir)                   # .spiceinit and d_cosim's files are found here
        self.log = open(self.workdir / log_name, "w")
        self.lines = []
        self.exited = None
        self.lib = ctypes.CDLL(LIB)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self._cb = (_PRINT(self._print), _STAT(lambda *a: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)

    def _print(self, text, _id, _user):
        line = text.decode("latin-1")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited is not None:
            raise SimulationError(f"ngspice refused '{text}'")
        # the operating point's gmin stepping may warn of a singular matrix before source stepping
        # converges: a warning, not a failure (a transient that cannot go on says "timestep too small")
        bad = [ln for ln in self.lines[start:] if FATAL.search(ln) and not ln.startswith("Warning: singular matrix")]
        if bad:
            raise SimulationError(f"'{text}': " + "; ".join(bad[:4]))

    def load(self, deck):
        self.command(f"source {deck}")

    def run_to(self, t, resume=False):
        """Run (or resume) the transient until t; then the vectors hold everything up to t."""
        self.command("delete all")
        self.command(f"stop when time > {t:.12g}")
        self.command("resume" if resume else "run")

    def vec(self, name):
        m = re.fullmatch(r"i\((.*)\)", name)
        if m:                                     # a source's current is the vector NAME#branch
            name = f"{m.group(1)}#branch"
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        v = info.contents
        if not v.realdata or v.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        return np.ctypeslib.as_array(v.realdata, shape=(v.length,)).copy()

    def close(self):
        self.log.close()


def _child(queue, function, args):
    try:
        queue.put(("ok", function(*args)))
    except Exception as error:               # handed to the parent, which raises it
        queue.put(("error", f"{type(error).__name__}: {error}"))


def run_in_process(function, *args):
    """function(*args) in a fresh process (a fresh libngspice), returning its result."""
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    process = context.Process(target=_child, args=(queue, function, args))
    process.start()
    while True:
        try:
            status, value = queue.get(timeout=10)
            break
        except Exception:                    # queue.Empty: still running, or died without a word
            if not process.is_alive():
                raise SimulationError(f"the simulation process died (exit {process.exitcode})") from None
    process.join()
    if status != "ok":
        raise SimulationError(value)
    if process.exitcode != 0:
        raise SimulationError(f"the simulation process ended with {process.exitcode}")
    return value
