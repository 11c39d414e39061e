"""An ngspice session in this process (libngspice), for searches that must keep one
mismatch draw and one continuous transient while the bench changes its sources."""

import ctypes
import os
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FATAL = ("error", "timestep too small", "simulation interrupted due to error", "singular matrix")


class SpiceError(RuntimeError):
    pass


class _Vector(Structure):
    _fields_ = [
        ("name", c_char_p),
        ("type", c_int),
        ("flags", c_short),
        ("real", POINTER(c_double)),
        ("complex", c_void_p),
        ("length", c_int),
    ]


_Print = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_Status = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_Exit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_Running = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class Session:
    """One libngspice instance.  Only one can exist in a process."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = None
        self.lib = ctypes.CDLL("libngspice.so")
        self.lib.ngGet_Vec_Info.restype = POINTER(_Vector)
        self.lib.ngSpice_Command.argtypes = [c_char_p]
        self.callbacks = (_Print(self._print), _Status(lambda *_: 0), _Exit(self._exit), _Running(lambda *_: 0))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)
        pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        for name in OSDI:
            if not (pdk / name).is_file():
                raise SpiceError(f"{pdk / name}: missing")
            self.command(f"osdi {pdk / name}")
        # xtrtol keeps the truncation tolerance at its default, where d_cosim would cut it to 1 and
        # double the run time
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"):
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1].lower()
        if line.startswith("stderr") and any(word in body for word in FATAL):
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())
        self.check(text)

    def check(self, what):
        if self.errors or self.exited is not None:
            message = "; ".join(self.errors[:3]) or f"ngspice exited with {self.exited}"
            self.log.flush()
            raise SpiceError(f"{what}: {message}")

    def source(self, deck):
        self.command(f"source {deck}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if not vector.real or vector.length <= 0:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def last(self, name):
        """Value of a vector at the newest time point."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return info.contents.real[info.contents.length - 1]

    def run_until(self, stop, first=False, step=None, end=None):
        """Start (first=True) or resume the transient until time `stop`."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        if first:
            self.command(f"tran {step:.4e} {end:.6e}")
        else:
            self.command("resume")
        time = self.vector("time")
        if time[-1] < stop:
            raise SpiceError(f"transient stopped at {time[-1]:.4e} s, before {stop:.4e} s")

    def close(self):
        self.log.close()
