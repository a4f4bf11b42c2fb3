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
STEPS = 6               # 4 mV / 2^6: 0.06 mV (0.01 LSB)
WIDE_STEPS = 12
HYSTERESIS_VDD = (1.08, 1.32)


def t16_sampled(sp, guess, half=None):
    """T16 by bisection in sampled mode within +-half of a guess (to 0.06 mV); if it lands on
    an edge of that bracket, the search runs again over the whole 300-620 mV."""
    half = half or BRACKET_MV
    lo, hi = guess - half, guess + half
    steps = STEPS + max(0, round(math.log2(half / BRACKET_MV)))
    sp.set_input(300.0)
    t = trim.t16_sampled(sp, lo, hi, None, steps, read=lambda p: p.code)
    if t - lo < 0.1 or hi - t < 0.1:
        t = trim.t16_sampled(sp, 300.0, 620.0, None, WIDE_STEPS, read=lambda p: p.code)
    return t


def static_transfer(halves, workdir, dc=True):
    """Prints the transfer's figures from its rising half (and falling one where it ran) and
    returns T16 (the mean of both directions where both ran). The hysteresis figure comes only
    from DC sweeps (dc): a ramp's rising less falling holds the comparators' lag as well."""
    up, down = halves
    sweeps = [transfer.summary(up[0])] + ([transfer.summary(down[0])] if down else [])
    missing = sorted(set().union(*(x["missing"] for x in sweeps)))
    say("dnl_abs_lsb", f"{max(x['dnl_abs_lsb'] for x in sweeps):.4f}")
    say("missing_codes", len(missing))
    say("no_missing", int(not missing))
    for key in ("t1_mv", "t16_mv", "t31_mv"):
        vals = [x[key] for x in sweeps if x[key] is not None]
        if len(vals) == len(sweeps):
            say(key, f"{sum(vals) / len(vals):.3f}")
    say("narrowest_mv", f"{min(x['narrowest_mv'] for x in sweeps):.3f}")
    crossings = [up[1]] + ([down[1]] if down else [])
    say("extra_crossings", sum(max(0, len(c[k]) - 1) for c in crossings for k in range(1, 32)))
    if down and dc:
        gap = [max(r) - min(d) for r, d in ((up[1][k], down[1][k]) for k in range(1, 32)) if r and d]
        if len(gap) == 31:
            say("hysteresis_static_lsb", f"{max(gap) / transfer.LSB_MV:.4f}")
    with open(os.path.join(workdir, "static.csv"), "w") as f:
        f.write("k,rising_mv,falling_mv\n")
        for k in range(1, 32):
            r = up[1][k]
            d = down[1][k] if down else []
            f.write(f"{k},{r[0] if r else ''},{d[0] if d else ''}\n")
    t16 = [x["t16_mv"] for x in sweeps]
    return None if None in t16 else sum(t16) / len(t16)


def transfer_with_fallback(core, env, code, both):
    """The static transfer by DC sweeps; where a sweep stops, a quasi-static ramp from a new
    transient (gear, then backward Euler where gear stops at a latch flip). Prints
    static_method: 0 DC sweep, 1 ramp with gear, 2 ramp with backward Euler."""
    try:
        dc = plant.StaticDC(core, env.vdd, env.temp, code, both=both)
        say("static_method", 0)
        return static_transfer((dc.up, dc.down), core.workdir)
    except SpiceError:
        # ngspice's words stay in the session's log; static_method says which path ran
        sys.stderr.write("the DC sweep stopped: a quasi-static ramp in its place\n")
    saves = ["v(xcore.vh)", "v(rampw)"] + [f"v({t})" for t in deck.T]
    for method, quasi_static in ((1, False), (2, True)):
        try:
            core.start(env.vdd, env.temp, code, quasi_static=quasi_static, saves=saves)
            ramp = plant.StaticRamp(core, both=both)
            say("static_method", method)
            return static_transfer((ramp.up, ramp.down), core.workdir, dc=False)
        except SpiceError:
            if quasi_static:
                raise
            sys.stderr.write("the ramp with gear stopped: again with backward Euler\n")


def main():
    env = deck.Env()
    if (env.mismatch or env.temp != TRIM_TEMP) and os.environ.get("TIQ5_ALL_POINTS") != "1":
        # CI runs the 27 C points (15 runs of 4 to 9 minutes); the -40 and 85 C points and the
        # 40 mismatch samples (70 more runs) do not fit its time: `make trimmed-all` runs them
        sys.exit("error: not run in CI: the -40 and 85 C points and the mismatch samples run by "
                 "`make trimmed-all` (signoff/pending)")
    core, result = part.trimmed(env, "trimmed")
    if (env.temp, env.vdd) == (TRIM_TEMP, TRIM_VDD) and not env.mismatch:
        # untrimmed T16 about s x 6.45 mV a TRIM step above the pick's (s 0.50-0.56)
        core.set_trim(trim.UNTRIMMED)
        guess = trim.MID_MV + 0.53 * 6.45 * (trim.UNTRIMMED - result.code)
        t = t16_sampled(plant.SampledPlant(core), guess, BEFORE_MV)
        say("offset_before_lsb", f"{trim.offset_lsb(t):.4f}")
    # both directions at 1.08 and 1.32 V (the hysteresis row is judged at 27 C; -40 and 85 C run
    # outside CI; a falling DC sweep costs three rising ones: docs/failures.md); rising alone
    # elsewhere
    both = env.vdd in HYSTERESIS_VDD and not env.mismatch
    t16 = transfer_with_fallback(core, env, result.code, both=both)
    if env.mismatch:
        return              # a sample is judged on its missing codes alone (mismatch_yield)
    if t16 is None:
        raise SystemExit("error: the static transfer has no T16: no offset figure")
    core.start(env.vdd, env.temp, result.code, awake=True)
    t16s = t16_sampled(plant.SampledPlant(core), t16)
    say("offset_lsb", f"{trim.offset_lsb(t16s):.4f}")
    say("sampled_shift_mv", f"{t16s - t16:.3f}")


if __name__ == "__main__":
    main()
