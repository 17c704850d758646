"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os

import numpy as np

# messages that mean a run or a parse went wrong although ngspice does not start them with "error";
# ngspice skips a subcircuit instance with the wrong port count and keeps the previous circuit
FAILURE_SIGNS = ("singular matrix", "timestep too small", "too many parameters for subcircuit",
                 "too few parameters for subcircuit", "simulation interrupted due to error", "unknown subckt")


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# settings that the kit's models and the benches expect before a deck is read
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


class Session:
    """The library holds one circuit a process, so a process serves one sample."""

    _loaded = False

    def __init__(self, log_path=None):
        if Session._loaded:
            raise SpiceError("ngspice allows one session in a process")
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("libngspice not found (set NGSPICE_LIBRARY)")
        self.library = ctypes.CDLL(name)
        self.lines = []
        self.errors = []
        self.log = open(log_path, "w", buffering=1) if log_path else None
        self.exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT(lambda *_: 0), _THREAD(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        Session._loaded = True
        for line in SETTINGS:
            self.command(line)

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith(("error", "fatal")) or any(sign in lowered for sign in FAILURE_SIGNS):
            self.errors.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with {status}")
        return status

    def command(self, text):
        before = len(self.errors)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{text}'")
        if len(self.errors) > before:
            raise SpiceError(f"'{text}': " + "; ".join(self.errors[before:]))

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        data = np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector {name} is not finite")
        return data

    def value(self, name):
        return float(self.vector(name)[-1])

    def count(self, text):
        """Lines of the session's output so far that hold the text."""
        return sum(text in line for line in self.lines)
