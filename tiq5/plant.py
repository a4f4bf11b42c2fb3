# ==================================================================================================
# tiq5/plant.py -- the converter in simulation, as measurements see it
# ==================================================================================================
# As the trim procedure and the measurements see it: one part (corner and mismatch draw) in one
# ngspice session, its deck loaded once.
import bisect
import os
import sys
import time

from . import deck, encoder
from .deck import CLK_NS, FRAME_NS, T
from .ngspice import SpiceError

US = 1e-6
NS = 1e-9
PD_RELEASE = 0.3 * US           # PD falls between two CLK edges
WAKE = 2.0 * US                 # the rail settles and the switch tracks before the first use
AWAKE = 1.0 * US                # from an operating point: the drivers' and the source's edges pass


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


class Core:
    """The core deck's session as one continuous transient at one supply and temperature: TRK
    held or framed (VMODE), TRIM, the input and its ramp changed with `alter` while paused.
    start() begins a new transient (after `reset`) in power-down, whose operating point
    converges at once, and wakes it at PD_RELEASE; the rail is settled by WAKE."""

    def __init__(self, session, workdir, path_deck=None, deck_file=None):
        self.s = session
        self.workdir = workdir
        self.path_deck = path_deck      # input path (mV) -> the core deck with that input path
        self.deck_file = deck_file      # the core deck the session loaded, for dc_path
        self.tr = None

    def _set_point(self, vdd, temp, trim):
        s = self.s
        s.cmd(f"alterparam vdd={vdd}")
        s.cmd("reset")
        s.cmd(f"option temp={temp}")
        self.vdd = vdd
        self.ramp_left_mv = 0.0
        self.set_trim(trim)
        s.cmd("alter VMODE dc=1")
        s.cmd("alter IRAMP dc=0")

    def start(self, vdd, temp, trim, quasi_static=False, saves=None, awake=False):
        """awake: the transient starts from the operating point with PD low and TRK held (the
        part converting, its rail settled) in place of a wake from power-down; where that
        operating point does not converge, from power-down as without it."""
        s = self.s
        self._set_point(vdd, temp, trim)
        s.cmd(deck.QUASI_STATIC if quasi_static else deck.SAMPLED)
        s.cmd(f"alter VPD dc={0 if awake else 1}")
        self.tr = Transient(s, saves or [f"v({t})" for t in T],
                            tmax_ns=200.0 if quasi_static else 25.0)
        try:
            self.tr.run_to(PD_RELEASE)
        except SpiceError:
            if not awake:
                raise
            # ngspice's words stay in the session's log
            sys.stderr.write("no operating point with PD low: the transient starts in power-down\n")
            return self.start(vdd, temp, trim, quasi_static, saves, awake=False)
        s.cmd("alter VPD dc=0")
        self.tr.run_to(AWAKE if awake else WAKE)
        self.held = True
        return self

    def dc_sweep(self, vdd, temp, trim, lo_mv, hi_mv, step_mv):
        """A DC sweep of the input source from lo_mv to hi_mv (either way), PD low and TRK held:
        in DC the 10 kOhm carries no current, so VH follows the source. Ends any transient."""
        s = self.s
        self._set_point(vdd, temp, trim)
        s.cmd("alter VPD dc=0")
        self.tr = None
        s.cmd("save v(xcore.vh) " + " ".join(f"v({t})" for t in T))
        sign = 1 if hi_mv > lo_mv else -1
        s.cmd(f"dc vin {lo_mv / 1e3:.6f} {hi_mv / 1e3:.6f} {sign * step_mv / 1e3:.6g}")
        vh = s.vec("v(xcore.vh)")
        due = int(round(abs(hi_mv - lo_mv) / step_mv)) + 1
        if len(vh) != due:
            # a sweep that ngspice gave up part-way must not read as a whole transfer (VH itself
            # sits some 0.1 mV under the source at ff, the leakage through 10 kOhm)
            raise SpiceError(f"DC sweep gave {len(vh)} points, not {due}")
        return vh, [s.vec(f"v({t})") for t in T]

    def dc_path(self, vdd, temp, trim, points_mv):
        """A DC sweep along a path of inputs (mV, in order, steps of any size), PD low and TRK
        held: the core deck with its input following the path is loaded in place of this one
        (the same part: a corner's models hold no mismatch draw) and swept; then the core deck
        is loaded again, since `alterparam` re-reads the last deck loaded. Returns VH and
        T_1..T_31 at every point of the path. Ends any transient."""
        if self.path_deck is None or self.deck_file is None:
            raise SpiceError("no deck for a DC path: the core was made without path_deck")
        deck_path = os.path.join(self.workdir, "path.cir")
        with open(deck_path, "w") as f:
            f.write(self.path_deck(points_mv))
        s = self.s
        self.tr = None
        s.load(deck_path)
        try:
            self._set_point(vdd, temp, trim)
            s.cmd("alter VPD dc=0")
            s.cmd("save v(xcore.vh) " + " ".join(f"v({t})" for t in T))
            s.cmd(f"dc vpath 0 {len(points_mv) - 1} 1")
            vh = s.vec("v(xcore.vh)")
            if len(vh) != len(points_mv):
                raise SpiceError(f"DC path gave {len(vh)} points, not {len(points_mv)}")
            return vh, [s.vec(f"v({t})") for t in T]
        finally:
            s.cmd("remcirc")                # the path's circuit
            s.cmd("remcirc")                # the core's, which `alterparam` can no longer reset
            s.load(self.deck_file)

    def set_trim(self, code):
        for i in range(5):
            self.s.cmd(f"alter VTRIM{i} dc={(code >> i) & 1}")
        self.trim = code

    def set_vin(self, mv):
        """The input source's value: VIN less what a ramp has left on its integrator."""
        self.s.cmd(f"alter VIN dc={(mv - self.ramp_left_mv) / 1000.0:.6f}")

    def run(self, dt):
        self.tr.run_to(self.tr.now + dt)

    def states(self, t):
        return [1 if self.tr.sample(f"v({n})", t) > 0.5 * self.vdd else 0 for n in T]

    def decode(self, state):
        return encoder.decode([state], self.workdir)[0]

    def hold_track(self):
        """TRK held at 1 from now on."""
        self.s.cmd("alter VMODE dc=1")
        self.held = True

    def frames(self):
        """TRK from the frame pulse from the next frame on."""
        if self.held:
            self.s.cmd("alter VMODE dc=0")
            self.held = False
            self.frame = int(self.tr.now / (FRAME_NS * NS)) + 1
            self.tr.run_to(self.frame * FRAME_NS * NS)

    def convert(self, mv):
        """One conversion of mv in the next frame: its code is the state of T[31:1] at the end
        of its hold (the logic's capture edge), decoded by the logic's RTL encoder."""
        self.frames()
        self.set_vin(mv)
        self.frame += 1
        self.tr.run_to(self.frame * FRAME_NS * NS)
        return self.decode(self.states(self.frame * FRAME_NS * NS - 2 * NS))


def word(code):
    return "".join("1" if (code >> b) & 1 else "0" for b in range(5))


class StaticPlant:
    """The trim procedure's plant with the switch held in track (TRK = 1): the comparator states
    at the input, decoded by the logic's RTL encoder, stand in for the serial words. A static
    plant gives the same code in every word; each change of TRIM or input is followed by
    SETTLE of simulated time before the states are read."""

    SETTLE = 1.0 * US

    def __init__(self, core):
        self.c = core
        self.code = None

    def set_trim(self, code):
        self.c.set_trim(code)
        self.code = None

    def set_input(self, mv, approach=None):
        self.c.hold_track()
        if approach is not None:
            self.c.set_vin(300.0 if approach == "up" else 620.0)
            self.c.run(self.SETTLE)
        self.c.set_vin(mv)
        self.code = None

    def read_words(self, n):
        if self.code is None:
            self.c.run(self.SETTLE)
            self.code = self.c.decode(self.c.states(self.c.tr.now))
        return [word(self.code)] * n


class SampledPlant:
    """Sampled conversions of the core, TRK from a frame pulse with the logic's timing through
    the kit's standard-cell drivers. set_input converts at once (the code is then self.code);
    read_words converts the input last set once a word."""

    def __init__(self, core):
        self.c = core
        self.mv = None
        self.code = None

    def set_trim(self, code):
        self.c.set_trim(code)

    def set_input(self, mv, approach=None):
        if approach is not None:
            self.c.convert(300.0 if approach == "up" else 620.0)
        self.mv = mv
        self.code = self.c.convert(mv)

    def read_words(self, n):
        return [word(self.c.convert(self.mv)) for _ in range(n)]


class StaticRamp:
    """The static transfer: TRK held, the input ramped 300 -> 620 mV (and back to 300 mV if both)
    through 10 kOhm at RATE mV/us, the latches' flips resolved in time. Each comparator's rising
    and falling transition is the held input VH where its T_k crosses VDD/2; the codes of the
    sweep come from the states between those crossings, decoded by the logic's RTL encoder."""

    LO, HI = 300.0, 620.0
    RATE = 2.0                  # mV/us
    PAUSE = 2.0 * US            # at each end

    def __init__(self, core, rate=None, both=True):
        rate = rate or self.RATE
        c, s = core, core.s
        c.hold_track()
        c.set_vin(self.LO)
        c.run(self.PAUSE)
        t_lo = c.tr.now
        span_s = (self.HI - self.LO) / rate * US
        s.cmd(f"alter IRAMP dc={rate * 1e-6:.6g}")
        c.run(span_s)
        s.cmd("alter IRAMP dc=0")
        c.run(self.PAUSE)
        t_hi = c.tr.now
        if both:
            s.cmd(f"alter IRAMP dc={-rate * 1e-6:.6g}")
            c.run(span_s)
        else:                   # back to the bottom at 50 times the rate, not measured
            s.cmd(f"alter IRAMP dc={-50 * rate * 1e-6:.6g}")
            c.run(span_s / 50)
        s.cmd("alter IRAMP dc=0")
        c.run(self.PAUSE)
        # a transient stops at its first point past the time asked: what the ramp left on its
        # integrator is read back, and later inputs are set net of it
        c.ramp_left_mv = s.vec("v(rampw)")[-1] * 1e3
        tv = s.vec("time")
        vh = s.vec("v(xcore.vh)")
        waves = [s.vec(f"v({t})") for t in T]
        i0, i1 = bisect.bisect_left(tv, t_lo), bisect.bisect_left(tv, t_hi)
        self.vdd, self.workdir = c.vdd, c.workdir
        self.up = self._sweep(tv, vh, waves, i0, i1)
        self.down = self._sweep(tv, vh, waves, i1, len(tv) - 1) if both else None

    def _sweep(self, tv, vh, waves, i0, i1):
        return sweep(tv, vh, waves, i0, i1, self.vdd, self.workdir)


class StaticDC:
    """The static transfer by DC sweeps (the plan's method): TRK held, PD low, the input source
    swept 300 -> 620 mV in 0.1 mV steps, every analog block present; each comparator's
    transition is the VH at which its T_k crosses VDD/2, interpolated in its step; codes
    between crossings through the logic's RTL encoder. Where both, the sweep comes back down
    along a path (falling_path): the 0.1 mV grid within WINDOW of every rising transition, with
    FINE_STEP steps within FINE of it, and one step across each stretch between windows, which
    holds no rising transition; a stretch over LONG (the two ends of the range) is crossed in
    COARSE steps, since one jump of some 60 mV there made Newton fall back and slowed the whole
    path (docs/failures.md). A whole falling sweep spends most of its time in Newton's
    fallbacks at the flips, which the fine steps spare, and in Sparse's slowed factoring after
    them (docs/failures.md); the falling crossings are read on the 0.1 mV grid alone, as the
    rising ones. A DC sweep holds no lag: rising less falling is the comparators' and shifters'
    own hysteresis; a falling transition outside its window lies in a step across a stretch, at
    least WINDOW from the rising one."""

    LO, HI, STEP = 300.0, 620.0, 0.1
    WINDOW = 1.0                # mV either side of a rising transition (hysteresis limit 0.625)
    FINE, FINE_STEP = 0.2, 0.02
    LONG, COARSE = 10.0, 1.0

    def __init__(self, core, vdd, temp, trim, both=True, up=None):
        """up: the rising half where it was swept already (part.shared_rising)."""
        self.vdd, self.workdir = vdd, core.workdir
        self.up = up or self._half(core, vdd, temp, trim, self.LO, self.HI)
        self.down = None
        if both:
            rising = [v for k in range(1, 32) for v in self.up[1][k]]
            path, grid = falling_path(self.HI, self.LO, rising, self.WINDOW, self.STEP,
                                      self.FINE, self.FINE_STEP, self.LONG, self.COARSE)
            vh, waves = core.dc_path(vdd, temp, trim, path)
            vh = [vh[i] for i in grid]
            waves = [[w[i] for i in grid] for w in waves]
            self.down = sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, vdd, self.workdir)

    def _half(self, core, vdd, temp, trim, lo, hi):
        vh, waves = core.dc_sweep(vdd, temp, trim, lo, hi, self.STEP)
        return sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, vdd, self.workdir)


def falling_path(hi_mv, lo_mv, centres_mv, window_mv, step_mv, fine_mv, fine_step_mv,
                 long_mv=None, coarse_mv=None):
    """A falling path from hi_mv to lo_mv: the points of the step_mv grid within window_mv of
    a centre, the points of the fine_step_mv grid within fine_mv of it, and the two ends, in
    falling order; a stretch between them over long_mv gets the points of the coarse_mv grid
    inside it. Returns (path in mV, the indices of its points on the step_mv grid)."""
    unit = 0.01                             # mV: every grid is a whole multiple of it
    step, fine = int(round(step_mv / unit)), int(round(fine_step_mv / unit))
    lo_u, hi_u = int(round(lo_mv / unit)), int(round(hi_mv / unit))
    points = {lo_u, hi_u}
    for c in centres_mv:
        c_u = c / unit
        n = int(round(window_mv / step_mv))
        points.update(step * (int(round(c_u / step)) + j) for j in range(-n, n + 1))
        n = int(round(fine_mv / fine_step_mv))
        points.update(fine * (int(round(c_u / fine)) + j) for j in range(-n, n + 1))
    if long_mv is not None:
        long_u, coarse = int(round(long_mv / unit)), int(round(coarse_mv / unit))
        ends = sorted(points)
        for b, a in zip(ends, ends[1:]):
            if a - b > long_u:
                points.update(range(coarse * (b // coarse + 1), a, coarse))
    path = [u for u in sorted(points, reverse=True) if lo_u <= u <= hi_u]
    return [u * unit for u in path], [i for i, u in enumerate(path) if u % step == 0]


def sweep(tv, vh, waves, i0, i1, vdd, workdir, levels=None):
    """One half of a static transfer, from its waves indexed by tv (time or step), between
    points i0 and i1: (sweep, crossings): sweep is [(VH mV, code)] at the start and at every crossing;
    crossings[k] is the list of VH (mV) at which wave k crossed its level in this half. The level
    is VDD/2, or levels[i] at point i where given (VREG/2 for the rail's B_k)."""
    if levels is None:
        levels = [0.5 * vdd] * len(vh)
    if not (len(levels) == len(vh) and all(len(w) == len(vh) for w in waves)):
        raise ValueError("the waves, VH and the levels differ in length")
    state = [1 if w[i0] > levels[i0] else 0 for w in waves]
    events = []
    for k, w in enumerate(waves):
        for i in range(i0 + 1, i1 + 1):
            a, b = w[i - 1] - levels[i - 1], w[i] - levels[i]
            if (a > 0) != (b > 0):          # a point exactly on its level counts as below
                f = a / (a - b)
                t = tv[i - 1] + f * (tv[i] - tv[i - 1])
                v = vh[i - 1] + f * (vh[i] - vh[i - 1])
                events.append((t, k, 1 if b > 0 else 0, v * 1e3))
    events.sort()
    # each crossing gives two points at its input, the state before and after it, so that
    # a transition reads as that input in both directions (tiq5/transfer.py)
    states, inputs = [list(state)], [vh[i0] * 1e3]
    crossings = {k: [] for k in range(1, 32)}
    for t, k, level, v in events:
        states.append(list(state))
        state[k] = level
        states.append(list(state))
        inputs += [v, v]
        crossings[k + 1].append(v)
    codes = encoder.decode(states, workdir)
    return list(zip(inputs, codes)), crossings


class LogicPlant:
    """The trim procedure's plant through the logic: the whole converter with its RTL (d_cosim),
    one long transient, paused between steps; TRIM and the input are changed with `alter`, and
    words are read from SYNC and DOUT as a tester reads the part. It must be the session's first
    transient: Icarus runs once a process."""

    def __init__(self, session):
        self.s = session
        self.tr = Transient(session, ["v(sync01)", "v(dout01)"])
        self.tr.run_to(PD_RELEASE)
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


class Rail:
    """The comparators and their rail alone (deck.rail) in a session: operating points and DC
    sweeps at one supply and temperature, TRIM and the input changed with `alter`. A state is
    B_k against VREG/2, read from an operating point."""

    def __init__(self, session, workdir):
        self.s = session
        self.workdir = workdir

    def set_point(self, vdd, temp, trim):
        s = self.s
        s.cmd(f"alterparam vdd={vdd}")
        s.cmd("reset")
        s.cmd(f"option temp={temp}")
        self.vdd = vdd
        self.set_trim(trim)

    def set_trim(self, code):
        for i in range(5):
            self.s.cmd(f"alter VTRIM{i} dc={(code >> i) & 1}")
        self.trim = code

    def set_vin(self, mv):
        self.s.cmd(f"alter VIN dc={mv / 1000.0:.6f}")

    def states(self):
        self.s.cmd("op")
        half = 0.5 * self.s.value("v(vreg)")
        return [1 if self.s.value(f"v(b{k})") > half else 0 for k in range(1, 32)]

    def dc_sweep(self, lo_mv, hi_mv, step_mv):
        """VH, VREG and B_1..B_31 of a DC sweep of the input source (either way)."""
        s = self.s
        s.cmd("save v(xrail.vh) v(vreg) " + " ".join(f"v(b{k})" for k in range(1, 32)))
        sign = 1 if hi_mv > lo_mv else -1
        s.cmd(f"dc vin {lo_mv / 1e3:.6f} {hi_mv / 1e3:.6f} {sign * step_mv / 1e3:.6g}")
        vh = s.vec("v(xrail.vh)")
        due = int(round(abs(hi_mv - lo_mv) / step_mv)) + 1
        if len(vh) != due:
            raise SpiceError(f"DC sweep gave {len(vh)} points, not {due}")
        return vh, s.vec("v(vreg)"), [s.vec(f"v(b{k})") for k in range(1, 32)]


class RailPlant:
    """The trim procedure's static plant on the rail: each read is an operating point at the
    input and TRIM last set, its states decoded by the logic's RTL encoder. An operating point
    holds no history, so an approach from either end is refused rather than ignored."""

    def __init__(self, rail):
        self.r = rail
        self.code = None

    def set_trim(self, code):
        self.r.set_trim(code)
        self.code = None

    def set_input(self, mv, approach=None):
        if approach is not None:
            raise ValueError("the rail's static plant has no approach: an operating point has no history")
        self.r.set_vin(mv)
        self.code = None

    def read_words(self, n):
        if self.code is None:
            self.code = encoder.decode([self.r.states()], self.r.workdir)[0]
        return [word(self.code)] * n


class RailDC:
    """The rail's rising static transfer by a DC sweep 300 -> 620 mV in 0.1 mV steps: each
    comparator's transition is the VH at which B_k crosses VREG/2 (VREG read at every point),
    codes between crossings through the logic's RTL encoder."""

    LO, HI, STEP = StaticDC.LO, StaticDC.HI, StaticDC.STEP

    def __init__(self, rail, vdd, temp, trim):
        rail.set_point(vdd, temp, trim)
        vh, vreg, waves = rail.dc_sweep(self.LO, self.HI, self.STEP)
        self.up = sweep(range(len(vh)), vh, waves, 0, len(vh) - 1, vdd, rail.workdir,
                        levels=[0.5 * v for v in vreg])
        self.down = None
