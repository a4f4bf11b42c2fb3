"""The converter in simulation, as the trim procedure and the measurements see it.

One ngspice session holds one part (its corner and mismatch draw). Its deck (tiq5/deck.py) is
loaded once; then:
  - LogicPlant: one long transient in mode 0 (logic through d_cosim), paused between steps. TRIM
    and the input are DC sources changed with `alter` while paused; words are read from SYNC and
    DOUT, as a tester reads the part. It implements the trim procedure's plant interface.
  - SampledPlant: after the logic's transient (a `reset` ends d_cosim), mode 1: TRK from a frame
    pulse with the logic's timing, and the code of a conversion is read at its capture instant
    (the end of hold) from T[31:1], decoded by the logic's RTL encoder.
"""
import bisect
import sys
import time

from . import encoder
from .deck import CLK_NS, FRAME_NS, T
from .ngspice import SpiceError

US = 1e-6
NS = 1e-9


class Transient:
    """A transient that runs in pieces: run_to(t) continues it up to time t."""

    def __init__(self, session, saves, tmax_ns=25.0, tstop_s=5e-3):
        self.s = session
        self.saves = saves
        self.tmax_ns = tmax_ns
        self.tstop_s = tstop_s
        self.started = False
        self.now = 0.0
        self.t0 = time.time()

    def run_to(self, t):
        self.s.cmd("delete all")
        self.s.cmd(f"stop when time > {t:.12g}")
        if not self.started:
            self.s.cmd("save " + " ".join(self.saves))
            self.s.cmd(f"tran 0.5n {self.tstop_s} 0 {self.tmax_ns}n")
            self.started = True
        else:
            self.s.cmd("resume")
        tv = self.s.vec("time")
        if tv[-1] < t:
            raise SpiceError(f"transient stopped at {tv[-1]:.4g} s before {t:.4g} s")
        self.now = tv[-1]
        sys.stderr.write(f"transient at {self.now * 1e6:.3f} us, {time.time() - self.t0:.1f} s\n")

    def sample(self, name, t):
        """The value of a vector at time t (the first point at or after t)."""
        tv = self.s.vec("time")
        i = bisect.bisect_left(tv, t)
        if i >= len(tv):
            raise SpiceError(f"{name} has no point at {t:.4g} s")
        return self.s.vec(name)[i]


class LogicPlant:
    """The trim procedure's plant: the whole converter with its logic, at 27 C and 1.2 V."""

    PD_RELEASE = 0.3 * US          # PD falls between two CLK edges

    def __init__(self, session, vdd):
        self.s = session
        self.vdd = vdd
        self.tr = Transient(session, ["v(sync01)", "v(dout01)", "v(c01)", "v(c11)",
                                      "v(c21)", "v(c31)", "v(c41)"])
        self.tr.run_to(self.PD_RELEASE)
        self.s.cmd("alter VPD dc=0")
        self.trim = None

    def set_trim(self, code):
        for i in range(5):
            self.s.cmd(f"alter VTRIM{i} dc={(code >> i) & 1}")
        self.trim = code

    def set_input(self, mv, approach=None):
        if approach is not None:
            far = 300.0 if approach == "up" else 620.0
            self.s.cmd(f"alter VIN dc={far / 1000.0:.6f}")
            self.tr.run_to(self.tr.now + FRAME_NS * NS)
        self.s.cmd(f"alter VIN dc={mv / 1000.0:.6f}")

    def read_words(self, n):
        start = self.tr.now
        self.tr.run_to(start + n * FRAME_NS * NS + 5.5 * CLK_NS * NS)
        tv = self.s.vec("time")
        sync = self.s.vec("v(sync01)")
        i0 = bisect.bisect_left(tv, start)
        rises = [tv[i] for i in range(max(i0, 1), len(tv)) if sync[i - 1] < 0.5 <= sync[i]]
        words = []
        for j in range(n):
            lo, hi = start + j * FRAME_NS * NS, start + (j + 1) * FRAME_NS * NS
            r = [t for t in rises if lo < t <= hi]
            words.append(self._word(r[0]) if len(r) == 1 else None)
        return words

    def _word(self, t_sync):
        w = ""
        for b in range(5):
            v = self.tr.sample("v(dout01)", t_sync + (b + 0.5) * CLK_NS * NS)
            w += "1" if v > 0.8 else "0" if v < 0.2 else "?"
        return w


class SampledPlant:
    """Sampled conversions without the logic (mode 1), at the row's supply and temperature."""

    def __init__(self, session, trim, vdd, temp, workdir=None):
        self.s = session
        self.workdir = workdir
        self.s.cosim_over = True        # the reset below ends d_cosim; mode 1 does not use it
        self.s.cmd("alterparam mode=1")
        self.s.cmd(f"alterparam vdd={vdd}")
        self.s.cmd("reset")
        self.s.cmd(f"option temp={temp}")
        for i in range(5):
            self.s.cmd(f"alter VTRIM{i} dc={(trim >> i) & 1}")
        # Start in power-down, as the part does: the operating point of the powered-down circuit
        # converges at once, where the running one falls back to gmin stepping and can fail.
        self.s.cmd("alter VPD dc=1")
        self.tr = Transient(session, [f"v({t})" for t in T])
        self.vdd = vdd
        self.tr.run_to(LogicPlant.PD_RELEASE)
        self.s.cmd("alter VPD dc=0")
        self.tr.run_to(2 * FRAME_NS * NS)      # the rail wakes and the switch settles
        self.frame = 2

    def set_input(self, mv, approach=None):
        """The plant interface's set_input: converts at once; the code is then self.code."""
        self.code = self.convert(mv, approach)

    def convert(self, mv, approach=None):
        """The code of one conversion of mv, after one conversion at the bottom ('up') or the
        top ('down') of the window if approach is given."""
        if approach is not None:
            far = 300.0 if approach == "up" else 620.0
            self.s.cmd(f"alter VIN dc={far / 1000.0:.6f}")
            self.frame += 1
            self.tr.run_to(self.frame * FRAME_NS * NS)
        self.s.cmd(f"alter VIN dc={mv / 1000.0:.6f}")
        self.frame += 1
        t_cap = self.frame * FRAME_NS * NS - 2 * NS
        self.tr.run_to(self.frame * FRAME_NS * NS)
        state = [1 if self.tr.sample(f"v({t})", t_cap) > 0.5 * self.vdd else 0 for t in T]
        return encoder.decode([state], self.workdir)[0]
