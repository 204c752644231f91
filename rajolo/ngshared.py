# ==============================================================================
# ngshared.py -- ngspice as a shared library, driven step by step
# ==============================================================================
"""One in-process ngspice (libngspice) that a bench drives between stops.

The library keeps one circuit per process, so a bench that needs several
runs side by side starts one process for each.
"""

import ctypes
import ctypes.util
import os

from . import spice

ERROR_MARKS = ("error", "aborted", "timestep too small", "no such vector",
               "unknown", "not found", "cannot", "can't")


class SharedError(RuntimeError):
    """A shared-library run that did not do what it was asked."""


class _Vector(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def library_path():
    found = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not found:
        raise SharedError("libngspice is not installed")
    return found


def error_line(line):
    """True for an output line that reports a failure. Gmin and source
    stepping notes that ngspice recovers from are not failures."""
    low = line.lower()
    if low.startswith("stderr "):
        low = low[len("stderr "):]
    elif low.startswith("stdout "):
        low = low[len("stdout "):]
    low = low.strip()
    if "stepping" in low and (low.startswith("warning") or low.startswith("note")):
        return False
    if low.startswith("warning: model issue") or low.startswith("unrecognized parameter"):
        return False
    return any(mark in low for mark in ERROR_MARKS)


class Shared:
    """The process's ngspice. Every command's output is kept in lines."""

    _loaded = None

    def __init__(self, threads=1):
        if Shared._loaded is not None:
            raise SharedError("libngspice holds one circuit a process")
        self.lines = []
        self.exited = None
        self._lib = ctypes.CDLL(library_path())
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init.argtypes = [_PRINT, _STATUS, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                           ctypes.c_void_p, ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        if self._lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None) != 0:
            raise SharedError("libngspice did not start")
        Shared._loaded = self
        self.command(f"set num_threads={threads}")
        self.command("set ngbehavior=hsa")
        self.command(f"osdi {spice.OSDI}")

    def _on_print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text, check=True):
        """Run one command; returns its output lines and fails on an error line."""
        start = len(self.lines)
        code = self._lib.ngSpice_Command(text.encode())
        out = self.lines[start:]
        if self.exited is not None:
            raise SharedError(f"ngspice quit with status {self.exited} on: {text}")
        if code != 0:
            raise SharedError(f"ngspice refused: {text}")
        if check:
            bad = [line for line in out if error_line(line)]
            if bad:
                raise SharedError(f"{text}: {bad[0].strip()}")
        return out

    def load(self, path):
        self.command(f"source {path}")

    def last(self, name):
        """Last value of a vector of the current plot."""
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SharedError(f"no vector {name}")
        vector = pointer.contents
        if vector.v_length < 1 or not vector.v_realdata:
            raise SharedError(f"vector {name} is empty")
        return float(vector.v_realdata[vector.v_length - 1])

    def vector(self, name):
        """Whole vector of the current plot, as a list."""
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SharedError(f"no vector {name}")
        vector = pointer.contents
        if vector.v_length < 1 or not vector.v_realdata:
            raise SharedError(f"vector {name} is empty")
        return vector.v_realdata[:vector.v_length]

    def log(self):
        return "\n".join(self.lines) + "\n"
