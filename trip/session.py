# ------------------------------------------------------------------------------
# session.py          one in-process ngspice through libngspice
# ------------------------------------------------------------------------------
"""A single ngspice instance driven command by command.

The trip search keeps one sample's mismatch draw and loads the device models
once, so every step of its search runs in this one instance.
"""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error, exited, or left out a vector the search needs."""


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|unable to open|could not find|undefined parameter|"
                        r"too (few|many) parameters|is not a valid", re.IGNORECASE)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

SETUP = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")


def library_path():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so",
                      ctypes.util.find_library("ngspice")):
        if candidate and os.path.exists(candidate):
            return candidate
    raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")


class Session:
    """ngspice is a process-wide singleton, so make one Session a process."""

    def __init__(self, log=None):
        self.lines, self.exited, self.log = [], None, log
        self.library = ctypes.CDLL(library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # The callbacks must outlive every call into the library.
        self.callbacks = (SEND_CHAR(self._char), SEND_STAT(lambda *_: 0), EXIT(self._exit),
                          SEND_DATA(lambda *_: 0), SEND_INIT(lambda *_: 0), BG_RUNNING(lambda *_: 0))
        if self.library.ngSpice_Init(*self.callbacks, None) != 0:
            raise SimulationError("ngSpice_Init failed")
        for line in SETUP:
            self.command(line)

    def _char(self, text, _identity, _user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; any error line it prints raises."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        errors = [line for line in new if ERROR_LINE.search(line)]
        if status != 0 or errors or self.exited is not None:
            reason = errors[0] if errors else f"exit status {self.exited}" if self.exited is not None else f"status {status}"
            raise SimulationError(f"ngspice failed on '{text}': {reason.strip()}")
        return new

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise SimulationError(f"no waveform {name} in the last analysis")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
