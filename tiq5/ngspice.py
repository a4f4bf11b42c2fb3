# ==================================================================================================
# tiq5/ngspice.py -- libngspice driven from Python
# ==================================================================================================
"""libngspice driven from Python through ctypes: one ngspice session per process.

A session loads one deck; alterparam + reset and alter keep the session's mismatch draw (the same
devices), which is why the trim search and the measurement of a part share a session.
Every line ngspice prints is kept; a line that reports an error makes the next check raise.
"""
import ctypes as C
import ctypes.util
import os
import sys

_SendChar = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_SendStat = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_Exit = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)
_SendData = C.CFUNCTYPE(C.c_int, C.c_void_p, C.c_int, C.c_int, C.c_void_p)
_SendInit = C.CFUNCTYPE(C.c_int, C.c_void_p, C.c_int, C.c_void_p)
_BGRun = C.CFUNCTYPE(C.c_int, C.c_bool, C.c_int, C.c_void_p)


class _VectorInfo(C.Structure):
    _fields_ = [("v_name", C.c_char_p), ("v_type", C.c_int), ("v_flags", C.c_short),
                ("v_realdata", C.POINTER(C.c_double)), ("v_compdata", C.c_void_p),
                ("v_length", C.c_int)]


# Lines that void a run wherever they are printed: the co-simulation did not start or lost ports.
_FATAL_ANYWHERE = ("unable to open input file", "can not be reused", "co-simulator input counts",
                   "co-simulator output counts")


class SpiceError(RuntimeError):
    """ngspice reported an error, or a result it should have made is missing."""


# Lines of ngspice's output that void a run. Warnings are kept in the log but do not.
_ERROR_MARKS = ("error", "fatal", "timestep too small", "singular matrix", "no such vector",
                "could not find", "unknown", "aborted")


class Session:
    """One ngspice: load a deck, run commands, read vectors."""

    _instance = None

    def __init__(self, log_path=None):
        if Session._instance is not None:
            raise SpiceError("one ngspice session per process")
        Session._instance = self
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = C.CDLL(name)
        self.lines = []
        self.errors = []
        self.cosim_over = False     # set once a reset has ended the co-simulation on purpose
        self.log = open(log_path, "a") if log_path else None
        self._cb = (_SendChar(self._on_char), _SendStat(lambda *a: 0),
                    _Exit(self._on_exit), _SendData(0), _SendInit(0), _BGRun(lambda *a: 0))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], self._cb[3], self._cb[4],
                              self._cb[5], None)
        self.lib.ngGet_Vec_Info.restype = C.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = C.c_char_p

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        low = body.lower()
        if not self.cosim_over and any(m in low for m in _FATAL_ANYWHERE):
            self.errors.append(body)
        elif line.startswith("stderr") and any(m in low for m in _ERROR_MARKS):
            if "warning" not in low:
                self.errors.append(body)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def cmd(self, line):
        """Runs one command; raises on an error that ngspice printed while doing it."""
        self.errors.clear()
        rc = self.lib.ngSpice_Command(line.encode())
        if rc != 0:
            raise SpiceError(f"ngspice refused: {line}")
        if self.errors:
            raise SpiceError(f"{line}: " + " | ".join(self.errors[:5]))

    def init_kit(self):
        """What the kit's and the sign-off's start-up file do: one thread, the kit's OSDI models."""
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                     f"osdi {osdi}/psp103.osdi", f"osdi {osdi}/psp103_nqs.osdi",
                     f"osdi {osdi}/r3_cmc.osdi", f"osdi {osdi}/mosvar.osdi"):
            self.cmd(line)

    def load(self, deck_path):
        self.cmd(f"source {deck_path}")

    def vec(self, name):
        """A real vector of the current plot as a list of floats."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SpiceError(f"no vector {name}")
        info = p.contents
        if not info.v_realdata:
            raise SpiceError(f"vector {name} is not real")
        return [info.v_realdata[i] for i in range(info.v_length)]

    def value(self, name):
        """The last value of a vector (for measures and .print-like reads)."""
        v = self.vec(name)
        if not v:
            raise SpiceError(f"vector {name} is empty")
        return v[-1]


class ShimErrors:
    """fd 2 into a file while the co-simulation runs: Icarus's VPI shim prints its errors there
    (a time reversal), not through ngspice. The file is copied to stderr afterwards."""

    MARKS = ("error", "time reversal")

    def __init__(self, path):
        self.path = path
        self.errors = []

    def __enter__(self):
        sys.stderr.flush()
        self.saved = os.dup(2)
        self.file = open(self.path, "w+")
        os.dup2(self.file.fileno(), 2)
        return self

    def __exit__(self, *exc):
        sys.stderr.flush()
        os.dup2(self.saved, 2)
        os.close(self.saved)
        self.file.seek(0)
        text = self.file.read()
        self.file.close()
        sys.stderr.write(text)
        self.errors = [line for line in text.splitlines()
                       if any(m in line.lower() for m in self.MARKS) and "traceback" not in line.lower()]
        return False
