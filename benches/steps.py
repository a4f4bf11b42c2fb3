#!/usr/bin/env python3
"""Bench `steps` (command): is the first conversion after a full-scale step already right?

The second review's case 1: comparators with the lowest thresholds run on little current and may
not decide within the 250 ns hold, so that a conversion after a large step keeps old states.
1. Trim at 27 C and 1.2 V through the logic (as the trimmed bench does), in this session.
2. At the row's supply and temperature: the static transfer, rising and falling (TRK = 1, DC
   sweep, RTL encoder), gives each code's mid-point input (half an LSB from both its
   transitions; the end codes half an LSB outside T1 and T31).
3. For every code, the full-scale step that crosses most comparators: codes 0-15 are approached
   from 620 mV (a falling step: the low comparators must all flip back), codes 16-31 from 300 mV
   (a rising step). One conversion at the far end, then one at the mid-point; the code captured
   at the end of the second conversion's hold (frame timing of the logic, RTL encoder) must equal
   the static code at that input in the sweep of the same direction.
Prints mismatches (conversions that differ), the worst code distance, and the checks made.
"""
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer  # noqa: E402
from tiq5.part import say  # noqa: E402


def static_code(sweep, mv):
    """The code of the sweep point nearest to mv."""
    xs = [v for v, _ in sweep]
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    sx = [xs[i] for i in order]
    j = min(max(bisect.bisect_left(sx, mv), 0), len(sx) - 1)
    if j > 0 and abs(sx[j - 1] - mv) < abs(sx[j] - mv):
        j -= 1
    return sweep[order[j]][1]


def midpoints(t):
    pts = {}
    for c in range(32):
        lo = t.get(c) if c >= 1 else (t[1] - transfer.LSB_MV if t[1] is not None else None)
        hi = t.get(c + 1) if c <= 30 else (t[31] + transfer.LSB_MV if t[31] is not None else None)
        if lo is not None and hi is not None and hi > lo:
            pts[c] = 0.5 * (lo + hi)
    return pts


def main():
    env = deck.Env()
    s, result = part.trimmed(env, "steps")
    sweeps = {
        "up": plant.static_sweep(s, result.code, env.vdd, env.temp, False, env.dir),
        "down": plant.static_sweep(s, result.code, env.vdd, env.temp, True, env.dir),
    }
    sp = plant.SampledPlant(s, result.code, env.vdd, env.temp, env.dir)
    checks, bad, worst = 0, 0, 0
    with open(os.path.join(env.dir, "steps.csv"), "w") as f:
        f.write("direction,code,input_mv,static,sampled\n")
        for direction, sw in sweeps.items():
            for c, mv in sorted(midpoints(transfer.transitions(sw)).items()):
                if (c < 16) != (direction == "down"):
                    continue
                want = static_code(sw, mv)
                got = sp.convert(mv, approach=direction)
                checks += 1
                if got != want:
                    bad += 1
                    worst = max(worst, abs(got - want))
                f.write(f"{direction},{c},{mv:.3f},{want},{got}\n")
    say("checks", checks)
    say("mismatches", bad)
    say("worst_code_error", worst)


if __name__ == "__main__":
    main()
