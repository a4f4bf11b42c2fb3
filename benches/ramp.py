#!/usr/bin/env python3
"""Bench `ramp` (command): one part trimmed, then a slow sampled ramp through the whole circuit.

1. Trim at 27 C and 1.2 V, as the trimmed bench does (`--trim-only` runs this step alone and
   prints trim_code). It runs in a process of its own: the logic's co-simulation runs once a
   process, and the ramp needs it again. The ramp bench has no mismatch samples, so the second
   process simulates the very same devices (the corner's models, no random draw).
2. At the row's supply and temperature, with the chosen TRIM: the input ramps 340 -> 580 mV
   (every transition of the specification's range with 3 LSB to spare at each end) through
   10 kOhm at 4 conversions per LSB (154 conversions), the logic as RTL through d_cosim.
   Every word is read as a tester would: SYNC marks bit 0, DOUT gives bits 0..4, LSB first; the
   parallel CODE is read in the same frame.
Prints codes_in_order (1 if the codes never fall and every code 0..31 comes), serial_matches (1
if every serial word equals CODE), conversions, and the ramp's transitions T1, T16 and T31 (the
input at the end of track of the first conversion that gives code k or more; the ramp moves
1.56 mV a conversion). Writes conversions.csv in the run folder.
The comparison with the static transfer waits for it (not built yet, signoff/pending).
"""
import bisect
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer  # noqa: E402
from tiq5.ngspice import Session, SpiceError  # noqa: E402
from tiq5.part import say  # noqa: E402
LO_MV, HI_MV = 340.0, 580.0
PER_LSB = 4
START_US = 3.0


def main():
    env = deck.Env()
    if "--trim-only" in sys.argv:
        part.trimmed(env, "trim")
        return
    run = subprocess.run([sys.executable, os.path.abspath(__file__), "--trim-only"],
                         capture_output=True, text=True)
    sys.stdout.write("".join(l + "\n" for l in run.stdout.splitlines() if " = " in l))
    m = re.search(r"^trim_code = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not m:
        sys.stderr.write(run.stdout + run.stderr)
        raise SystemExit("error: the trim step failed")
    trim_code = int(m.group(1))

    n_conv = int(round((HI_MV - LO_MV) / transfer.LSB_MV * PER_LSB))
    t1 = START_US + n_conv
    stop_us = t1 + 3.0
    span = (HI_MV - LO_MV) / 1e3
    pwl = f"pwl(0 0 {START_US}u 0 {t1}u {span} {stop_us}u {span})"
    s = Session(os.path.join(env.dir, "ngspice.log"))
    s.init_kit()
    text = deck.converter(env.header_text, env.netlist, env.dir, mode=0, vin_mv=LO_MV,
                          trim=trim_code, pd=1, ramp=pwl)
    path = os.path.join(env.dir, "ramp.cir")
    with open(path, "w") as f:
        f.write(text)
    s.load(path)
    tr = plant.Transient(s, ["v(sync01)", "v(dout01)"] + [f"v(c{i}01)" for i in range(5)])
    tr.run_to(plant.LogicPlant.PD_RELEASE)
    s.cmd("alter VPD dc=0")
    tr.run_to(stop_us * 1e-6)

    tv = s.vec("time")
    sync = s.vec("v(sync01)")
    rises = [tv[i] for i in range(1, len(tv)) if sync[i - 1] < 0.5 <= sync[i]]
    clk = deck.CLK_NS * 1e-9
    convs = []          # (input mV at the end of track, CODE, serial word or None)
    for ts in rises:
        if ts + 5 * clk > tv[-1]:
            break
        bits = [tr.sample("v(dout01)", ts + (b + 0.5) * clk) for b in range(5)]
        cbits = [tr.sample(f"v(c{i}01)", ts + 4 * clk) for i in range(5)]
        if any(0.2 < x < 0.8 for x in bits + cbits):
            word = None
        else:
            word = sum(1 << b for b in range(5) if bits[b] > 0.5)
        code = sum(1 << i for i in range(5) if cbits[i] > 0.5)
        t_sample = ts - (deck.FRAME_NS - deck.TRACK_NS) * 1e-9
        convs.append((vin_at(t_sample * 1e6, pwl_points(START_US, t1)), code, word))
    if len(convs) < n_conv:
        raise SpiceError(f"{len(convs)} conversions where {n_conv} were due")
    codes = [c for _, c, _ in convs]
    in_order = all(b >= a for a, b in zip(codes, codes[1:])) and set(codes) == set(range(32))
    matches = all(w == c for _, c, w in convs)
    say("conversions", len(convs))
    say("codes_in_order", int(in_order))
    say("serial_matches", int(matches))
    say("codes_seen", len(set(codes)))
    say("code_falls", sum(1 for a, b in zip(codes, codes[1:]) if b < a))

    ramp_t = transfer.transitions([(v, c) for v, c, _ in convs])
    for k in (1, 16, 31):
        if ramp_t[k] is not None:
            say(f"t{k}_mv", f"{ramp_t[k]:.2f}")
    with open(os.path.join(env.dir, "conversions.csv"), "w") as f:
        f.write("vin_mv,code,serial\n")
        for v, c, w in convs:
            f.write(f"{v:.3f},{c},{'' if w is None else w}\n")


def pwl_points(t0_us, t1_us):
    return [(0.0, LO_MV), (t0_us, LO_MV), (t1_us, HI_MV), (1e9, HI_MV)]


def vin_at(t_us, pts):
    i = bisect.bisect_right([p[0] for p in pts], t_us) - 1
    (ta, va), (tb, vb) = pts[i], pts[i + 1]
    return va + (vb - va) * (t_us - ta) / (tb - ta)


if __name__ == "__main__":
    main()
