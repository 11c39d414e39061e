"""An ngspice session in this process (libngspice), for searches that change sources between
clock edges of a paused transient."""

import ctypes
import os
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FATAL = ("error", "timestep too small", "simulation interrupted due to error", "singular matrix")
COSIM_FATAL = ("mismatched xspice/co-simulator", "d_cosim failed")
# the ends of an operating-point search that has found its solution
SOLVED = ("gmin stepping completed", "source stepping completed", "transient op finished successfully")


class SpiceError(RuntimeError):
    pass


def cosim_wrapper(wrapper, image, folder, cwd=None):
    """The decoder's wrapper written into folder, naming the compiled decoder by a link in folder.

    ngspice lowercases the netlist, the path in sim_args included, so the path is given relative
    to the working directory of the ngspice that reads it, where the names are the project's own.
    """
    link = Path(folder) / "decoder_cosim.vvp"
    if not Path(image).is_file():
        raise SpiceError(f"{image}: missing, run make cosim")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(image).resolve())
    path = os.path.relpath(link, cwd or os.getcwd())
    path = path if path.startswith(".") else "./" + path
    if path != path.lower():
        raise SpiceError(f"{path}: ngspice would lowercase this path to the decoder")
    text = Path(wrapper).read_text()
    if "$ROOT/build/cosim/decoder_cosim.vvp" not in text:
        raise SpiceError(f"{wrapper}: no path of the decoder to fill in")
    out = Path(folder) / "decoder_cosim.inc"
    out.write_text(text.replace("$ROOT/build/cosim/decoder_cosim.vvp", path))
    return out


def fatal(line):
    """Whether a line of ngspice output voids the run by itself.

    A singular matrix is judged by the lines that follow it (Screen).
    """
    body = line.split(" ", 1)[-1].lower()
    if any(word in body for word in COSIM_FATAL):
        return True
    if not line.startswith("stderr") or not any(word in body for word in FATAL):
        return False
    return not singular(line)


def singular(line):
    return line.startswith("stderr") and "warning: singular matrix" in line.lower()


class Screen:
    """The lines of an ngspice output that void a run.

    KLU finds the matrix of the first operating-point attempt singular at some node (a noise node
    of the PSP devices, a latch node of the extracted slice), and ngspice then solves the operating
    point by gmin stepping as it does with the default solver.  A singular matrix is let through
    only when the next line starts gmin stepping and the search completes, by that stepping or by
    those that ngspice falls back on (true gmin, source stepping, a transient operating point),
    whatever singular steps it meets on the way.  The same holds for a singular step inside a
    stepping that ngspice started on its own after an attempt that did not converge.
    """

    def __init__(self):
        self.errors = []
        self.suspect = None
        self.stepping = False

    def feed(self, line):
        low = line.lower()
        starts = line.startswith("stderr") and "starting dynamic gmin stepping" in low
        if self.suspect and not self.stepping and not starts:
            self.errors.append(self.suspect)
            self.suspect = None
        if starts:
            self.stepping = True
            return
        if self.stepping and line.startswith("stderr") and any(end in low for end in SOLVED):
            self.suspect, self.stepping = None, False
            return
        # a singular step inside the stepping is judged by whether the stepping completes
        if self.stepping and singular(line):
            self.suspect = self.suspect or line
            return
        if singular(line):
            if self.suspect:
                self.errors.append(self.suspect)
            self.suspect, self.stepping = line, False
        elif fatal(line):
            self.errors.append(line)

    def faults(self):
        """Every fatal line so far, a singular matrix not yet cleared included."""
        return self.errors + ([self.suspect] if self.suspect else [])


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
    """One libngspice instance.  Only one can exist in a process.

    ivlng runs its Verilog simulation once in a process.  Started again by a new transient or a new
    load, it refuses, and ngspice then either hangs or runs on with a d_cosim of no ports and the
    code held at 0.  A circuit with d_cosim therefore gets one transient, and a session one such
    circuit.
    """

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.screen = Screen()
        self.exited = None
        self.cosim = self.cosim_used = self.started = False
        self.captured = None
        self.loaded = False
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
        if self.captured is not None:
            self.captured.append(line)
        self.screen.feed(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())
        self.check(text)

    def output(self, text):
        """The lines that a command prints."""
        self.captured = []
        try:
            self.command(text)
            return self.captured
        finally:
            self.captured = None

    def check(self, what):
        errors = self.screen.faults()
        if errors or self.exited is not None:
            message = "; ".join(errors[:3]) or f"ngspice exited with {self.exited}"
            self.log.flush()
            raise SpiceError(f"{what}: {message}")

    def source(self, deck, cosim=False):
        if cosim and self.cosim_used:
            raise SpiceError(f"{deck}: a second circuit with d_cosim in one session")
        self.command(f"source {deck}")
        self.loaded = True
        self.cosim, self.started = cosim, False
        self.cosim_used |= cosim

    def remove(self):
        """Unload the current circuit."""
        self.command("remcirc")
        self.loaded = False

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
        return self.tail(name, 1)[0]

    def tail(self, name, count):
        """The newest `count` values of a vector, fewer if it is shorter."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        length = info.contents.length
        start = max(0, length - count)
        return np.array(info.contents.real[start:length])

    def device(self, name, parameter):
        """Instance parameter or operating-point value of a device, at the newest time point."""
        self.command(f"let device_value = @{name}[{parameter}]")
        value = self.vector("device_value")
        if value.size != 1 or not np.isfinite(value[0]):
            raise SpiceError(f"@{name}[{parameter}] is not one finite number")
        return float(value[0])

    def run_until(self, stop, first=False, step=None, end=None):
        """Start (first=True) or resume the transient until time `stop`."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        if first:
            if self.started and self.cosim:
                raise SpiceError("a second transient of a circuit with d_cosim")
            self.started = True
            self.command(f"tran {step:.4e} {end:.6e}")
        else:
            self.command("resume")
        time = self.vector("time")
        if time[-1] < stop:
            raise SpiceError(f"transient stopped at {time[-1]:.4e} s, before {stop:.4e} s")

    def close(self):
        self.log.close()
