#!/usr/bin/env python3
# ==================================================================================================
# benches/wake.py -- first valid code after power-down release
# ==================================================================================================
# The whole trimmed converter with the logic's RTL through d_cosim. Seven wakes in one
# transient: three mid-range inputs, and inputs half an LSB either side of the part's own T1 and
# T31 (codes 0, 1, 30 and 31), taken from its static transfer at the same point. The input steps
# while PD is high, so C_H follows it before each wake.
#
# Icarus runs once a process and its transient must be the session's first, so the trim and the
# static transfer come from a child process (`--static`) on the core deck. The corners hold no
# mismatch draw, so both processes simulate the same part.
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, serial, transfer  # noqa: E402
from tiq5.deck import CLK_NS  # noqa: E402
from tiq5.ngspice import Session, ShimErrors  # noqa: E402
from tiq5.part import say  # noqa: E402
from tiq5.plant import PD_RELEASE, Transient  # noqa: E402

US = 1e-6
MID_INPUTS = [410.0, 460.0, 545.0]
PERIOD = 35 * CLK_NS * 1e-9             # one wake: 3.375 us awake, 1 us in power-down
AWAKE_FOR = 27 * CLK_NS * 1e-9
FIRST_CAPTURE = 1.2 * US                # the tenth CLK edge after PD falls
CAPTURES = 3                            # 1.2, 2.2 and 3.2 us: a third differing capture fails
CODE_NODES = ["c4_d", "c3_d", "c2_d", "c1_d", "c0_d"]
BAND = 0.002                            # V, VREG's settling band


def static_transitions(env):
    """The part trimmed at 27 C and 1.2 V, then its T1, T2, T30 and T31 at this point (the
    rising DC sweep that the trimmed bench shares there), printed for the parent."""
    core, result = part.trimmed(env, "wake_static")
    t = transfer.transitions(part.shared_rising(env, core, result.code)[0])
    for k in (1, 2, 30, 31):
        if t[k] is None:
            sys.exit(f"error: transition {k} is missing from the static transfer")
        say(f"t{k}_mv", f"{t[k]:.3f}")


def transitions_in_child(env):
    run = subprocess.run([sys.executable, os.path.abspath(__file__), "--static"], env=os.environ,
                         capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    found = dict(re.findall(r"^t(\d+)_mv = (\S+)$", run.stdout, re.M))
    trim = re.findall(r"^trim_code = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or sorted(found) != ["1", "2", "30", "31"] or len(trim) != 1:
        sys.exit(f"error: the trim and static transfer gave no transitions (exit {run.returncode})")
    say("trim_code", trim[0])
    for k, v in found.items():
        say(f"t{k}_mv", v)
    return int(trim[0]), {int(k): float(v) for k, v in found.items()}


def end_inputs(t):
    """Half an LSB either side of T1 and T31, or the middle of a narrower code 1 or 30."""
    half = transfer.LSB_MV / 2
    return [("code0", t[1] - half), ("code1", t[1] + min(half, (t[2] - t[1]) / 2)),
            ("code30", t[31] - min(half, (t[31] - t[30]) / 2)), ("code31", t[31] + half)]


def first_valid(codes):
    """Time from PD falling to the first capture from which every code equals the last one."""
    m = len(codes) - 1
    while m > 0 and codes[m - 1] == codes[-1]:
        m -= 1
    return (FIRST_CAPTURE + m * US) / US


def waveforms(inputs):
    """PWL text of PD and of the input for the wakes: PD falls at each t0 and rises AWAKE_FOR
    later, with 2 ns edges; the input steps in 5 ns as PD rises. Returns (pd, vin, starts)."""
    starts = [PD_RELEASE + n * PERIOD for n in range(len(inputs))]
    pd, vin = [(0.0, 1)], [(0.0, inputs[0][1])]
    for n, t0 in enumerate(starts):
        up = t0 + AWAKE_FOR
        pd += [(t0, 1), (t0 + 2e-9, 0), (up, 0), (up + 2e-9, 1)]
        if n + 1 < len(inputs):
            vin += [(up, inputs[n][1]), (up + 5e-9, inputs[n + 1][1])]
    pd_text = " ".join(f"{t:.12g} {v}" for t, v in pd)
    vin_text = " ".join(f"{t:.12g} {mv / 1000.0:.6f}" for t, mv in vin)
    return pd_text, vin_text, starts


def wakes(env, inputs, trim):
    s = Session(os.path.join(env.dir, "wake.log"))
    s.init_kit()
    path = os.path.join(env.dir, "wake.cir")
    pd, vin, starts = waveforms(inputs)
    end = starts[-1] + PERIOD
    text = deck.converter(env.header_text, env.netlist, env.dir, vin_mv=inputs[0][1], trim=trim,
                          event_clock_us=end / US + 1)
    old_pd, old_vin = "VPD pd01 0 dc 1\n", f"VIN vsrc0 0 dc {inputs[0][1] / 1000.0:.6f}\n"
    if text.count(old_pd) != 1 or text.count(old_vin) != 1:
        sys.exit("error: the converter deck's PD or VIN source is not where the wakes expect it")
    text = text.replace(old_pd, f"VPD pd01 0 pwl({pd})\n").replace(old_vin, f"VIN vsrc0 0 pwl({vin})\n")
    with open(path, "w") as f:
        f.write(text)
    s.load(path)
    s.cmd(deck.SAMPLED)
    s.cmd(deck.XSPICE_TRTOL)            # the core deck's truncation tolerance, as in the ramp
    tr = Transient(s, ["v(xcore.vreg)"])
    tr.run_to(end)

    s.cmd("eprint " + " ".join(CODE_NODES) + " > codes.txt")
    with open("codes.txt") as f:
        events = serial.parse_eprint(f.read(), CODE_NODES)
    tv, vreg = s.vec("time"), s.vec("v(xcore.vreg)")
    results = []
    for (name, mv), t0 in zip(inputs, starts):
        caps = [t0 + FIRST_CAPTURE + m * US for m in range(CAPTURES)]
        codes = [serial.bits_at(events, CODE_NODES, t + 0.1 * US) for t in caps]
        if None in codes:
            sys.exit(f"error: wake {name}: CODE unknown after a capture ({codes})")
        settled = tr.sample("v(xcore.vreg)", caps[-1])
        outside = [t for t, v in zip(tv, vreg) if t0 <= t <= caps[-1] and abs(v - settled) > BAND]
        settle = ((outside[-1] if outside else t0) - t0) / US
        results.append((name, mv, codes, first_valid(codes), settle))
    return results


def main():
    env = deck.Env()
    if env.mismatch:
        sys.exit("error: wake reads its transitions in a second process, which shares no mismatch draw")
    if "--static" in sys.argv:
        static_transitions(env)
        return
    trim, t = transitions_in_child(env)
    inputs = [(f"{mv / 1000:g}".replace(".", ""), mv) for mv in MID_INPUTS] + end_inputs(t)
    with ShimErrors(os.path.join(env.dir, "cosim.err")) as shim:
        results = wakes(env, inputs, trim)
    say("cosim_errors", len(shim.errors))
    if shim.errors:
        sys.exit("error: the co-simulation reported errors (cosim.err)")

    with open(os.path.join(env.dir, "wake.csv"), "w") as f:
        f.write("wake,input_mv,codes,first_valid_us,vreg_settle_us\n")
        for name, mv, codes, fv, settle in results:
            f.write(f"{name},{mv:.3f},{' '.join(map(str, codes))},{fv:.2f},{settle:.3f}\n")
            say(f"first_valid_{name}_us", f"{fv:.2f}")
    say("first_valid_us", f"{max(r[3] for r in results):.2f}")
    say("vreg_settle_us", f"{max(r[4] for r in results):.3f}")


if __name__ == "__main__":
    main()
