import ctypes
import os
import re
import shutil
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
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

# lines of ngspice output that void a run
_FATAL = re.compile(r"error|timestep too small|aborted|singular matrix|no such vector"
                    r"|not found|unknown|failed|cannot|can't", re.IGNORECASE)
# harmless lines that match the pattern above
_BENIGN = re.compile(r"^Note: No compatibility mode|^Warning: .*default|using SPARSE", re.IGNORECASE)

_instance = None


class Session:
    """One libngspice instance in this process, working in its own run folder."""

    def __init__(self, run_dir, pdk_root, spiceinit, library="libngspice.so.0"):
        global _instance
        if _instance is not None:
            raise SpiceError("libngspice is already loaded in this process")
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, self.run_dir / ".spiceinit")

        # ngspice reads .spiceinit from the working folder at start-up
        os.environ["PDK_ROOT"] = str(pdk_root)
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ["OMP_NUM_THREADS"] = "1"
        os.chdir(self.run_dir)

        self._lines = []
        self._exited = None
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        _instance = self

        # ngspice built with OpenMP evaluates devices on 2 threads unless told, whatever
        # OMP_NUM_THREADS says
        self.command("set num_threads=1")
        self.deck = None
        self.params = {}
        self.runs = 0

    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        start = len(self._lines)
        status = self.lib.ngSpice_Command(text.encode())
        lines = self._lines[start:]
        errors = [line for line in lines
                  if line.startswith("stderr") and _FATAL.search(line) and not _BENIGN.search(line[7:])]
        if status != 0 or errors or self._exited is not None:
            raise SpiceError(f"ngspice '{text}' failed: " + " | ".join(errors or lines[-5:]))
        return lines

    def load(self, name, text):
        path = self.run_dir / name
        path.write_text(text)
        self._lines.clear()
        if self.deck:
            self.command("destroy all")
            self.command("remcirc")
        self.command(f"source {path}")
        self.deck = name
        self.params = {}

    def run(self, params, analysis="run", stop=None, scale="time"):
        """Run the loaded deck with params altered and return its scale vector.

        analysis is the command that runs it, stop the last scale value that it must reach.
        """
        if self.deck is None:
            raise SpiceError("no deck is loaded")
        self._lines.clear()
        self.command("destroy all")
        for key, value in params.items():
            # all 17 digits, because a deep bisection step is 1e-25 s on an edge near 2 ns
            self.command(f"alterparam {key}={value:.17g}")
        self.command("reset")
        self.command(analysis)
        self.runs += 1
        self.params = dict(params)
        values = self.vector(scale)

        # a transient stopped early can leave a plausible last value
        if stop is not None and (len(values) < 2 or values[-1] < stop * (1 - 1e-9)):
            raise SpiceError(f"analysis ended at {values[-1]:.4e} before {stop:.4e}")
        return values

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"no vector {name}")
        info = pointer.contents
        if not info.realdata or info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.realdata, (info.length,)).copy()

    def log(self):
        return "".join(line + "\n" for line in self._lines)
