#!/usr/bin/env python3
"""Bench `trimmed` (command): one part trimmed, then measured at the row's supply and temperature.

1. Trim at 27 C and 1.2 V (the sign-off header with its .temp and vdd lines changed, the rest
   kept): the whole converter with its logic (RTL through d_cosim), codes read from SYNC/DOUT by
   the trim procedure (tiq5/trim.py) with the input held at 460 mV.
2. Offset before trim (at the 27 C, 1.2 V point only): T16 at TRIM 16, sampled as in conversion
   (frame timing of the logic, code at the capture instant), by bisection after a conversion at
   300 mV.
3. At the row's point, with the chosen TRIM: T16 by bisection in the same sampled mode, once
   coming from below (after a conversion at 300 mV) and once from above (620 mV); the offset is
   the worse of the two (the second review's case 2: hysteresis shows as their difference).
4. The static transfer, TRK = 1, DC sweep 300-620 mV in 0.1 mV steps, rising and falling; codes
   by the logic's RTL encoder; DNL, missing codes and widths are the worse of the two sweeps.
All steps run in one ngspice session, so the part (its mismatch draw) is the same throughout.
A mismatch sample (its header draws mismatch) is judged on missing codes alone: steps 2 and 3
are left out there, and their figures are not printed.
Prints `name = number` lines; exits non-zero if any simulation or read fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer, trim  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402

WINDOW_MV = (428.0, 492.0)   # +-5 LSB about 460 mV: 8 steps give 0.25 mV (0.04 LSB)
STEPS = 8
WIDE_MV, WIDE_STEPS = (300.0, 620.0), 11


def t16(sp, approach):
    """T16 by bisection in the narrow window; if it lands on an edge of that window, T16 lies
    outside it and the search runs again over the whole 300-620 mV."""
    lo, hi = WINDOW_MV
    t = trim.t16_sampled(sp, lo, hi, approach, STEPS, read=lambda p: p.code)
    if t - lo < 0.5 or hi - t < 0.5:
        t = trim.t16_sampled(sp, WIDE_MV[0], WIDE_MV[1], approach, WIDE_STEPS, read=lambda p: p.code)
    return t


def main():
    env = deck.Env()
    s, result = part.trimmed(env, "trimmed")
    say("trim_reads", len(result.reads))

    sample = "_mismatch" in env.header_text
    if not sample and (env.temp, env.vdd) == (TRIM_TEMP, TRIM_VDD):
        before = plant.SampledPlant(s, trim.UNTRIMMED, TRIM_VDD, TRIM_TEMP, env.dir)
        say("offset_before_lsb", f"{trim.offset_lsb(t16(before, 'up')):.4f}")
    if not sample:      # a mismatch sample is judged on missing codes alone
        sp = plant.SampledPlant(s, result.code, env.vdd, env.temp, env.dir)
        up, down = trim.offset_lsb(t16(sp, "up")), trim.offset_lsb(t16(sp, "down"))
        say("offset_up_lsb", f"{up:.4f}")
        say("offset_down_lsb", f"{down:.4f}")
        say("offset_lsb", f"{up if abs(up) >= abs(down) else down:.4f}")
        say("hysteresis_sampled_lsb", f"{abs(down - up):.4f}")

    rise = transfer.summary(plant.static_sweep(s, result.code, env.vdd, env.temp, False, env.dir))
    fall = transfer.summary(plant.static_sweep(s, result.code, env.vdd, env.temp, True, env.dir))
    say("missing_codes", max(rise["missing_codes"], fall["missing_codes"]))
    say("no_missing", int(rise["missing_codes"] == 0 and fall["missing_codes"] == 0))
    say("dnl_abs_lsb", f"{max(rise['dnl_abs_lsb'], fall['dnl_abs_lsb']):.4f}")
    say("narrowest_mv", f"{min(rise['narrowest_mv'], fall['narrowest_mv']):.3f}")
    say("widest_mv", f"{max(rise['widest_mv'], fall['widest_mv']):.3f}")
    for key in ("t1_mv", "t31_mv"):
        vals = [x[key] for x in (rise, fall) if x[key] is not None]
        if vals:        # a transition outside the window prints nothing: its row then fails
            say(key, f"{(min if key == 't1_mv' else max)(vals):.3f}")
    tr, tf = rise["transitions"], fall["transitions"]
    hyst = [abs(tr[k] - tf[k]) for k in tr if tr[k] is not None and tf[k] is not None]
    if hyst:
        say("hysteresis_static_lsb", f"{max(hyst) / transfer.LSB_MV:.4f}")
    with open(os.path.join(env.dir, "transitions.csv"), "w") as f:
        f.write("k,rising_mv,falling_mv\n")
        for k in range(1, 32):
            f.write(f"{k},{tr[k]},{tf[k]}\n")


if __name__ == "__main__":
    main()
