"""ngspice session through libngspice."""

import ctypes
import ctypes.util
import math
import re
from pathlib import Path

import numpy as np

from lean_clock import FlowError

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
# ngspice 45 cuts a command of about 1020 characters and runs the rest without a word
COMMAND_LIMIT = 1000
OSDI = "libs.tech/ngspice/osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|could not find|"
                   r"unknown subckt|no such vector|cannot open", re.I)
LAST_STEP = re.compile(r"timestep too small; time = ([-+.e\d]+)", re.I)
# how much shorter the maximum step of the last try of a run is
STEP_NUDGE = 0.01


class SimulationError(FlowError):
    """ngspice refused the deck or did not finish a run."""


def osdi_models(kit, where):
    """Paths of the kit's compiled device models; a kit that lacks one fails."""
    osdi = Path(kit) / OSDI
    missing = [name for name in OSDI_MODELS if not (osdi / name).is_file()]
    if missing:
        raise FlowError(f"{where}: {osdi} lacks {', '.join(missing)}")
    return [osdi / name for name in OSDI_MODELS]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice instance in this process, on one thread.

    libngspice keeps one circuit per process, so a process opens one session.
    Every line ngspice prints goes to the log, and a line that reports an
    error fails the command that printed it.
    """

    _open = False

    def __init__(self, kit, log, where, method="trap", fallback="gear"):
        if Session._open:
            raise FlowError("ngspice: one session a process")
        self.where, self.log, self.lines = where, Path(log), []
        self.method, self.fallback = method, fallback
        models = osdi_models(kit, where)
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise FlowError(f"{where}: libngspice not found")
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SEND_CHAR(self._printed), _SEND_STAT(lambda *_: 0), _EXIT(self._exited),
                           _RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[3], None)
        Session._open = True
        self.command("set num_threads=1")
        for model in models:
            self.command(f"osdi {model}")

    def _printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        return 0

    def _exited(self, status, unload, quit, ident, user):
        self.lines.append(f"ngspice exit {status}")
        return 0

    def _flush(self, since):
        with self.log.open("a") as log:
            log.write("\n".join(self.lines[since:]) + "\n")

    def command(self, text):
        if len(text) > COMMAND_LIMIT:
            raise SimulationError(f"{self.where}: a command of {len(text)} characters, where ngspice cuts one of "
                                  f"about 1020 without a word: '{text[:60]}'")
        since = len(self.lines)
        self.lines.append(f"> {text}")
        code = self.lib.ngSpice_Command(text.encode())
        self._flush(since)
        found = [line for line in self.lines[since + 1:] if ERROR.search(line)]
        if code or found:
            reason = found[0].removeprefix("stderr ").strip() if found else f"exit code {code}"
            raise SimulationError(f"{self.where}: '{text[:60]}' failed: {reason}; see {self.log}")

    def load(self, deck):
        """Read a whole deck, given as text, as the circuit."""
        since = len(self.lines)
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        code = self.lib.ngSpice_Circ(array)
        self._flush(since)
        found = [line for line in self.lines[since:] if ERROR.search(line)]
        if code or found:
            reason = found[0].removeprefix("stderr ").strip() if found else f"exit code {code}"
            raise SimulationError(f"{self.where}: the deck does not load: {reason}; see {self.log}")

    def vector(self, name):
        found = self.lib.ngGet_Vec_Info(name.encode())
        if not found:
            raise SimulationError(f"{self.where}: no vector {name}; see {self.log}")
        info = found.contents
        if not info.v_realdata or info.v_length < 1:
            raise SimulationError(f"{self.where}: vector {name} is empty; see {self.log}")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def names(self):
        """Names of the vectors of the current plot."""
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.lib.ngSpice_CurPlot()
        found, names = self.lib.ngSpice_AllVecs(plot), []
        while found[len(names)]:
            names.append(found[len(names)].decode())
        return names

    def alter_pwl(self, source, points):
        """Give a PWL source new points, with times to a femtosecond after a long hold.

        A list too long for one command is built one element at a time in a
        vector, which the source then takes.
        """
        numbers = [number for time, volts in points for number in (f"{time:.12e}", f"{volts:.6g}")]
        text = f"alter @{source}[pwl] = [ {' '.join(numbers)} ]"
        if len(text) <= COMMAND_LIMIT:
            self.command(text)
            return
        self.command(f"let pwl_points = vector({len(numbers)})")
        for at, number in enumerate(numbers):
            self.command(f"let pwl_points[{at}] = {number}")
        self.command(f"alter @{source}[pwl] = pwl_points")

    def tran(self, stop, max_step, vectors, method=None):
        """Run a transient a little beyond stop and return {name: array}, with 'time' among them.

        ngspice 45 can fail with 'timestep too small' at a source's breakpoint,
        after a step of about 1e-24 s: at the very last point of a run, and in
        the middle of some runs with a 1 or 2 ps step. The run goes on 20 ps past
        the time asked for, and such a failure at its end keeps the points before
        it. A failure before that runs once more with the fallback method, and
        where that fails too, once more with the first method and a maximum step
        1% shorter, which moves ngspice's time points off the breakpoint.
        A run may name its own method, which holds for that run alone.
        """
        end = math.ceil((stop + 20e-12) / 1e-11) * 1e-11
        method = method or self.method
        other = self.fallback if method == self.method else self.method
        tries = [(method, max_step), (other, max_step), (method, max_step * (1 - STEP_NUDGE))]
        try:
            for at, (how, step) in enumerate(tries):
                self.command("destroy all")
                self.command(f"option method={how}")
                try:
                    self.command(f"tran {step / 5:.4e} {end:.9e} 0 {step:.4e}")
                    break
                except SimulationError as error:
                    last = LAST_STEP.search(str(error))
                    if not last or at == len(tries) - 1:
                        raise
                    if float(last.group(1)) >= stop:
                        break
        finally:
            self.command(f"option method={self.method}")
        found = {"time": self.vector("time")}
        found.update((name, self.vector(name)) for name in vectors)
        if found["time"][-1] < stop:
            raise SimulationError(f"{self.where}: the run stopped at {found['time'][-1]:.4g} s of {stop:.4g} s; "
                                  f"see {self.log}")
        return found
