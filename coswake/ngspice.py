"""In-process ngspice through its shared library, for benches that decide between analyses."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error, or an analysis left no data."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr for problems that still let a run finish
_ERROR = re.compile(r"\berror\b|could not find a valid modelname|singular matrix|"
                    r"timestep too small|no convergence|measure .* failed", re.IGNORECASE)
_HARMLESS = re.compile(r"no compatibility mode selected|warning", re.IGNORECASE)

_LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


def _load_library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    candidates = [path] if path else []
    candidates += list(_LIBRARY_NAMES) + ["/usr/local/lib/libngspice.so.0"]
    for name in candidates:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice was not found (set NGSPICE_LIBRARY)")


class NgSpice:
    """One ngspice instance in this process. The library keeps global state, so
    a process holds exactly one of these; each bench runs in its own process."""

    _instance = None

    def __new__(cls, log=None):
        if cls._instance is not None:
            raise SimulationError("libngspice holds one simulator per process")
        self = super().__new__(cls)
        cls._instance = self
        return self

    def __init__(self, log=None):
        self.lines = []
        self.errors = []
        self.log = log
        self.exited = None
        self._lib = _load_library()
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]

        # callbacks must outlive the library's use of them
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        status = self._lib.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                        None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
            self.log.flush()
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if _ERROR.search(body) and not _HARMLESS.search(body):
            self.errors.append(body.strip())
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command and fail on any error that ngspice printed for it."""
        before = len(self.errors)
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}' (status {status})")
        if self.exited is not None:
            raise SimulationError(f"ngspice exited with status {self.exited} on '{text}'")
        if len(self.errors) > before:
            raise SimulationError(f"'{text}': " + "; ".join(self.errors[before:]))

    def load(self, path):
        """Source a deck from a file; its .control section, if any, is not run."""
        self.command(f"source {path}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector '{name}' in plot {self.plot()}")
        vec = info.contents
        if vec.v_length <= 0:
            raise SimulationError(f"vector '{name}' is empty")
        if vec.v_realdata:
            data = np.ctypeslib.as_array(vec.v_realdata, shape=(vec.v_length,)).copy()
        else:
            pairs = np.ctypeslib.as_array(vec.v_compdata, shape=(vec.v_length, 2)).copy()
            data = pairs[:, 0] + 1j * pairs[:, 1]
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector '{name}' holds NaN or inf")
        return data

    def plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def vectors(self):
        names = []
        array = self._lib.ngSpice_AllVecs(self.plot().encode())
        index = 0
        while array and array[index]:
            names.append(array[index].decode())
            index += 1
        return names
