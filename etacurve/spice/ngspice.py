"""libngspice through ctypes, one instance per process."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY_CANDIDATES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")

# Messages on stderr that do not void a run. ngspice prints these for every
# successful load of the sky130 models and for every analysis.
BENIGN_STDERR = (
    re.compile(r"^Note: "),
    re.compile(r"^Using SPARSE"),
    re.compile(r"^\s*$"),
)


RECOVERED = re.compile(r"^stderr Note: Dynamic gmin stepping completed")


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def library_path():
    configured = os.environ.get("ETACURVE_LIBNGSPICE")
    if configured:
        return configured
    for candidate in LIBRARY_CANDIDATES:
        if Path(candidate).exists():
            return candidate
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise NgspiceError("libngspice not found; set ETACURVE_LIBNGSPICE to its path")


class Ngspice:
    """One libngspice instance. The library keeps global state, so a process holds one."""

    def __init__(self):
        self._lib = ctypes.CDLL(library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._output = []
        self._exited = None

        # keep the callbacks referenced for the life of the library
        self._send_char = _SendChar(self._on_char)
        self._send_stat = _SendStat(lambda text, ident, user: 0)
        self._controlled_exit = _ControlledExit(self._on_exit)
        self._lib.ngSpice_Init(self._send_char, self._send_stat, self._controlled_exit, None, None, None, None)

        banner = self.command("version -s")
        match = re.search(r"ngspice-(\S+)", " ".join(banner))
        if not match:
            raise NgspiceError(f"cannot read the ngspice version from {banner!r}")
        self.version = match.group(0)

        self.command("set ngbehavior=hsa")
        self.command("set ng_nomodcheck")
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        self._output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = status
        return 0

    def _collect(self, tolerate=None):
        lines, self._output = self._output, []
        errors = []
        # a tolerated warning counts only where a completed gmin stepping follows it
        recovered_after = [False] * len(lines)
        recovered = False
        for index in range(len(lines) - 1, -1, -1):
            recovered_after[index] = recovered
            recovered |= bool(RECOVERED.search(lines[index]))
        for index, line in enumerate(lines):
            if line.startswith("stderr "):
                message = line[len("stderr "):]
                if tolerate is not None and recovered_after[index] and tolerate.search(message):
                    continue
                if not any(pattern.search(message) for pattern in BENIGN_STDERR):
                    errors.append(message)
        if self._exited is not None:
            status, self._exited = self._exited, None
            errors.append(f"ngspice exited with status {status}")
        return lines, errors

    def command(self, text, tolerate=None):
        """Run one command; a stderr line matching tolerate is let through only where gmin stepping then
        completed the operating point."""
        self._output = []
        status = self._lib.ngSpice_Command(text.encode())
        lines, errors = self._collect(tolerate)
        if status != 0 or errors:
            raise NgspiceError(f"{text!r} failed: " + "; ".join(errors or [f"status {status}"]))
        return [line.split(" ", 1)[-1] for line in lines]

    def load(self, deck_text):
        lines = deck_text.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._output = []
        status = self._lib.ngSpice_Circ(array)
        _, errors = self._collect()
        if status != 0 or errors:
            raise NgspiceError("deck did not load: " + "; ".join(errors or [f"status {status}"]))

    def _info(self, name, data):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise NgspiceError(f"no vector {name!r}")
        info = pointer.contents
        if not getattr(info, data):
            kind = "real" if data == "v_realdata" else "complex"
            raise NgspiceError(f"vector {name!r} holds no {kind} data")
        return info

    def vector(self, name):
        info = self._info(name, "v_realdata")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def complex_vector(self, name):
        info = self._info(name, "v_compdata")
        pairs = ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double))
        values = np.ctypeslib.as_array(pairs, shape=(info.v_length, 2)).copy()
        return values[:, 0] + 1j * values[:, 1]

    def remove_circuit(self):
        self.command("destroy all")
        self.command("remcirc")


_instance = None


def instance():
    global _instance
    if _instance is None:
        os.environ["OMP_NUM_THREADS"] = "1"
        _instance = Ngspice()
    return _instance
