#!/usr/bin/env python3
# ==================================================================================================
# benches/ramp.py -- bench `ramp`: a trimmed part converting a slow ramp
# ==================================================================================================
# The whole converter runs in one transient: the analog core as transistors and the logic's RTL
# through d_cosim, TRK and TRKB from the logic through the kit's standard-cell drivers. CODE, DOUT
# and SYNC are read from the logic's ports as it drove them (ngspice's event nodes).
#
# Icarus runs once a process and its transient must be the session's first, so the part is
# trimmed in a child process (`--trim`, the product's procedure at 27 C and 1.2 V on the core
# deck). The corners hold no mismatch draw, so both processes simulate the same part.
#
# The window: conversions 1 LSB apart from 350 mV find the first nonzero code, the ramp starts
# 1.5 LSB below it (at least 0.5 LSB below T1) and stops 1 LSB past the first code 31, or at
# 620 mV. Every code must come in order inside it, so a transition outside the window fails.
#
# d_cosim delays the logic's outputs by 30 ns, so TRK falls 30 ns after its CLK edge and the hold
# lasts 220 ns instead of 250 ns; the track keeps its 750 ns.
import bisect
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, serial, transfer  # noqa: E402
from tiq5.deck import CLK_NS, EVENT_DELAY_NS, FRAME_NS, TRACK_NS  # noqa: E402
from tiq5.ngspice import Session, ShimErrors, SpiceError  # noqa: E402
from tiq5.part import say  # noqa: E402
from tiq5.plant import PD_RELEASE, Transient  # noqa: E402

LSB = transfer.LSB_MV
SCAN_FROM, SCAN_TO = 350.0, 420.0       # mV, in steps of 1 LSB
START_BELOW = 1.5 * LSB
HI_MV = 620.0
PER_LSB = 4
TAIL = PER_LSB                          # conversions after the first code 31
RATE = LSB / PER_LSB / (FRAME_NS * 1e-3)    # mV/us: 1.5625
US = 1e-6
CAPTURE0 = 1.5 * US                     # frame 0's capture edge: the tenth CLK edge after PD falls
CLOCK_US = 400.0
CODE_NODES = ["c4_d", "c3_d", "c2_d", "c1_d", "c0_d"]
PORTS = ["sync", "dout", "c4", "c3", "c2", "c1", "c0"]


def capture(n):
    return CAPTURE0 + n * FRAME_NS * 1e-9


def trim_in_child(env):
    """The trim figures of a child process, printed again here; returns the TRIM code."""
    run = subprocess.run([sys.executable, os.path.abspath(__file__), "--trim"], env=os.environ,
                         capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    figures = re.findall(r"^(trim_\w+) = (\S+)$", run.stdout, re.M)
    names = [n for n, _ in figures]
    if run.returncode != 0 or names.count("trim_code") != 1:
        sys.exit(f"error: the trim gave no code (exit {run.returncode})")
    for name, value in figures:
        say(name, value)
    return int(dict(figures)["trim_code"])


class Run:
    """The converter's session: one transient, paused at frame edges."""

    def __init__(self, env, trim_code):
        self.s = Session(os.path.join(env.dir, "ramp.log"))
        self.s.init_kit()
        path = os.path.join(env.dir, "ramp.cir")
        with open(path, "w") as f:
            f.write(deck.converter(env.header_text, env.netlist, env.dir, vin_mv=SCAN_FROM,
                                   trim=trim_code, event_clock_us=CLOCK_US))
        self.s.load(path)
        self.s.cmd(deck.SAMPLED)
        self.s.cmd(deck.XSPICE_TRTOL)
        self.vdd = env.vdd
        self.tr = Transient(self.s, ["v(trk)", "v(trkb)", "v(xcore.vh)"])
        self.tr.run_to(PD_RELEASE)
        self.s.cmd("alter VPD dc=0")
        self.frame = 0
        self.tr.run_to(capture(0) + 0.1 * US)

    def code(self, n):
        """CODE as the logic drives it after frame n's capture edge."""
        self.s.cmd("eprint " + " ".join(CODE_NODES) + " > codes.txt")
        with open("codes.txt") as f:
            events = serial.parse_eprint(f.read(), CODE_NODES)
        return serial.bits_at(events, CODE_NODES, capture(n) + 0.1 * US)

    def next_frame(self, vin_mv=None):
        """Runs to just after the next capture edge, with VIN set while that frame tracks."""
        if vin_mv is not None:
            self.s.cmd(f"alter VIN dc={vin_mv / 1000.0:.6f}")
        self.frame += 1
        self.tr.run_to(capture(self.frame) + 0.1 * US)
        return self.code(self.frame)


def crossings(tv, wave, level):
    """Times at which wave rises through level and at which it falls through it."""
    rises, falls = [], []
    for i in range(1, len(tv)):
        if wave[i - 1] < level <= wave[i]:
            rises.append(tv[i])
        elif wave[i - 1] >= level > wave[i]:
            falls.append(tv[i])
    return rises, falls


def switch_timing(s, vdd, captures):
    """VH (mV) where TRK falls before each capture edge, and the number of frames whose TRK or
    TRKB at the core did not track for 750 ns and hold until the capture (one edge each way)."""
    tv, vh = s.vec("time"), s.vec("v(xcore.vh)")
    trk = crossings(tv, s.vec("v(trk)"), 0.5 * vdd)
    trkb = crossings(tv, s.vec("v(trkb)"), 0.5 * vdd)
    frame, track = FRAME_NS * 1e-9, TRACK_NS * 1e-9
    inputs, errors = [], 0
    for t_c in captures:
        def within(times):
            return [t for t in times if t_c - frame < t < t_c]
        starts = (within(trk[0]), within(trkb[1]))         # TRK rises, TRKB falls
        ends = (within(trk[1]), within(trkb[0]))
        if not ends[0]:
            raise SpiceError(f"TRK did not fall in the frame captured at {t_c * 1e6:.3f} us")
        good = all(len(x) == 1 for x in starts + ends) and all(
            abs(end[0] - start[0] - track) < 2e-9 for start, end in zip(starts, ends))
        errors += 0 if good else 1
        inputs.append(vh[bisect.bisect_left(tv, ends[0][0])] * 1e3)
    return inputs, errors


def convert(env, trim_code):
    """The window's start, the ramp, and each ramp frame's CODE, word, held input; the number of
    frames with a TRK error, and the number of conversions due."""
    run = Run(env, trim_code)

    # window start
    scan = SCAN_FROM
    while run.next_frame(scan) == 0:
        scan += LSB
        if scan > SCAN_TO:
            sys.exit(f"error: the code stayed 0 up to {SCAN_TO} mV")
    start = scan - START_BELOW
    say("scan_hit_mv", f"{scan:.2f}")
    run.next_frame(start)                   # this frame settles the step down
    run.s.cmd(f"alter IRAMP dc={RATE * 1e-6:.6g}")
    first = run.frame + 1

    # the ramp, up to TAIL conversions after the first code 31
    after_top, top_mv = None, start
    while after_top is None or run.frame - after_top < TAIL:
        code = run.next_frame()
        top_mv = start + RATE * (run.tr.now - capture(first - 1)) * 1e6
        if code == serial.CODES - 1 and after_top is None:
            after_top = run.frame
        if after_top is None and top_mv > HI_MV:
            break

    # every word and code of the ramp's frames
    run.s.cmd("eprint " + " ".join(n + "_d" for n in PORTS) + " > ports.txt")
    with open("ports.txt") as f:
        events = serial.parse_eprint(f.read(), PORTS)
    frames = serial.words(events, CLK_NS * 1e-9, FRAME_NS * 1e-9)
    # captures are CAPTURE0 + n us, moved by d_cosim's output delay
    shift = EVENT_DELAY_NS * 1e-9
    lo, hi = capture(first) - 0.5 * US, capture(run.frame - 1) + 0.5 * US
    ramp = [f for f in frames if lo <= f[0] - shift <= hi]
    codes = [c for _, c, _ in ramp]
    words = [w for _, _, w in ramp]
    inputs, trk_errors = switch_timing(run.s, env.vdd, [t - shift for t, _, _ in ramp])
    due = run.frame - first
    if len(ramp) != due:
        sys.stderr.write(f"{len(ramp)} words where {due} conversions were due\n")
    return codes, words, inputs, trk_errors, due


def main():
    env = deck.Env()
    if env.mismatch:
        sys.exit("error: ramp trims in a second process, which shares no mismatch draw: corners only")
    if "--trim" in sys.argv:
        part.trimmed(env, "ramp_trim")
        return
    trim_code = trim_in_child(env)
    with ShimErrors(os.path.join(env.dir, "cosim.err")) as shim:
        codes, words, inputs, trk_errors, due = convert(env, trim_code)
    valid = len(codes) == due and trk_errors == 0 and not shim.errors
    say("conversions", len(codes))
    say("codes_in_order", serial.codes_in_order(codes) if valid else 0)
    say("serial_matches", serial.serial_matches(codes, words) if valid else 0)
    say("trk_errors", trk_errors)
    say("cosim_errors", len(shim.errors))
    say("words_matching", sum(1 for c, w in zip(codes, words) if c is not None and w == c))
    say("codes_seen", len({c for c in codes if c is not None}))
    say("code_falls", sum(1 for a, b in zip(codes, codes[1:]) if None not in (a, b) and b < a))
    say("window_lo_mv", f"{inputs[0]:.2f}")
    say("window_hi_mv", f"{inputs[-1]:.2f}")
    ramp_t = transfer.transitions([(v, c) for v, c in zip(inputs, codes) if c is not None])
    for k in (1, 16, 31):
        if ramp_t[k] is not None:
            say(f"t{k}_mv", f"{ramp_t[k]:.2f}")
    with open(os.path.join(env.dir, "conversions.csv"), "w") as f:
        f.write("vh_mv,code,serial\n")
        for v, c, w in zip(inputs, codes, words):
            f.write(f"{v:.3f},{c},{w}\n")


if __name__ == "__main__":
    main()
