#!/usr/bin/env python3
# ==================================================================================================
# benches/trimmed.py -- bench `trimmed` (command): one part trimmed at 27 C and 1.2 V, then its
# static transfer and its sampled mid-scale offset at the row's supply and temperature.
# ==================================================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer, trim  # noqa: E402
from tiq5.ngspice import SpiceError  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402

BRACKET_MV = 2.0        # sampled T16 searched within +-2 mV of the static one first
BEFORE_MV = 8.0         # the untrimmed T16 within +-8 mV of its estimate from the pick
STEPS = 7               # 4 mV / 2^7: 0.03 mV
WIDE_STEPS = 12
HYSTERESIS_VDD = (1.08, 1.32)
RUN_VDD = (1.08, 1.2)   # the points run at 27 C: the main figure's supply and the nominal one


def t16_sampled(sp, guess, half=None):
    """T16 by bisection in sampled mode within +-half of a guess (to 0.03 mV); if it lands on
    an edge of that bracket, the search runs again over the whole 300-620 mV."""
    half = half or BRACKET_MV
    lo, hi = guess - half, guess + half
    steps = STEPS + max(0, round(math.log2(half / BRACKET_MV)))
    sp.set_input(300.0)
    t = trim.t16_sampled(sp, lo, hi, None, steps, read=lambda p: p.code)
    if t - lo < 0.1 or hi - t < 0.1:
        t = trim.t16_sampled(sp, 300.0, 620.0, None, WIDE_STEPS, read=lambda p: p.code)
    return t


def static_transfer(core, both):
    """The rising sweep (and the falling one if both); prints the transfer's figures and
    returns T16 (the mean of both directions where both ran)."""
    ramp = plant.StaticRamp(core, both=both)
    sweeps = [transfer.summary(ramp.up[0])]
    if both:
        sweeps.append(transfer.summary(ramp.down[0]))
    missing = sorted(set().union(*(x["missing"] for x in sweeps)))
    say("dnl_abs_lsb", f"{max(x['dnl_abs_lsb'] for x in sweeps):.4f}")
    say("missing_codes", len(missing))
    say("no_missing", int(not missing))
    for key in ("t1_mv", "t16_mv", "t31_mv"):
        vals = [x[key] for x in sweeps if x[key] is not None]
        if len(vals) == len(sweeps):
            say(key, f"{sum(vals) / len(vals):.3f}")
    say("narrowest_mv", f"{min(x['narrowest_mv'] for x in sweeps):.3f}")
    crossings = [ramp.up[1]] + ([ramp.down[1]] if both else [])
    say("extra_crossings", sum(max(0, len(c[k]) - 1) for c in crossings for k in range(1, 32)))
    if both:
        gap = [max(r) - min(d) for r, d in ((ramp.up[1][k], ramp.down[1][k])
                                             for k in range(1, 32)) if r and d]
        if len(gap) == 31:
            # rising less falling: hysteresis plus the comparators' lag both ways (an upper bound)
            say("hysteresis_static_lsb", f"{max(gap) / transfer.LSB_MV:.4f}")
    with open(os.path.join(core.workdir, "static.csv"), "w") as f:
        f.write("k,rising_mv,falling_mv\n")
        for k in range(1, 32):
            r = ramp.up[1][k]
            d = ramp.down[1][k] if both else []
            f.write(f"{k},{r[0] if r else ''},{d[0] if d else ''}\n")
    t16 = [x["t16_mv"] for x in sweeps]
    return None if None in t16 else sum(t16) / len(t16)


def ramp_with_fallback(core, env, code, both):
    """The static transfer with gear; where its transient stops ('timestep too small' at a
    latch flip), once more from a new transient with backward Euler."""
    saves = ["v(xcore.vh)", "v(rampw)"] + [f"v({t})" for t in deck.T]
    try:
        core.start(env.vdd, env.temp, code, saves=saves)
        t16 = static_transfer(core, both)
        say("ramp_backward_euler", 0)
        return t16
    except SpiceError as e:
        sys.stderr.write(f"gear ramp stopped: {e}; again with backward Euler\n")
    core.start(env.vdd, env.temp, code, quasi_static=True, saves=saves)
    t16 = static_transfer(core, both)
    say("ramp_backward_euler", 1)
    return t16


def main():
    env = deck.Env()
    if env.mismatch or env.temp != TRIM_TEMP or env.vdd not in RUN_VDD:
        # a run costs 8 to 14 minutes of computing (trim, the static transfer, the sampled
        # bisection): the 40 mismatch samples and the points at 1.32 V, -40 and 85 C do not fit
        # the 40 minutes of CI yet (signoff/pending); they stop here with no figure
        sys.exit("error: not run: the mismatch samples and the points at 1.32 V, -40 and 85 C do "
                 "not fit the CI's time yet (signoff/pending)")
    core, result = part.trimmed(env, "trimmed")
    if (env.temp, env.vdd) == (TRIM_TEMP, TRIM_VDD) and not env.mismatch:
        # untrimmed T16 about s x 6.45 mV a TRIM step above the pick's (s 0.50-0.56)
        core.set_trim(trim.UNTRIMMED)
        guess = trim.MID_MV + 0.53 * 6.45 * (trim.UNTRIMMED - result.code)
        t = t16_sampled(plant.SampledPlant(core), guess, BEFORE_MV)
        say("offset_before_lsb", f"{trim.offset_lsb(t):.4f}")
    # both directions where the hysteresis row is judged (27 C, 1.08 and 1.32 V); rising alone
    # elsewhere (its transitions lag by the comparators' delay: docs/failures.md)
    both = env.temp == TRIM_TEMP and env.vdd in HYSTERESIS_VDD
    t16 = ramp_with_fallback(core, env, result.code, both=both)
    if t16 is None:
        raise SystemExit("error: the static transfer has no T16: no offset figure")
    t16s = t16_sampled(plant.SampledPlant(core), t16)
    say("offset_lsb", f"{trim.offset_lsb(t16s):.4f}")
    say("sampled_shift_mv", f"{t16s - t16:.3f}")


if __name__ == "__main__":
    main()
