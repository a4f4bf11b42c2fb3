#!/usr/bin/env python3
# ==================================================================================================
# benches/trimmed.py -- bench `trimmed`: static transfer and offset after trim
# ==================================================================================================
# One part trimmed at 27 C and 1.2 V, then its static transfer and its sampled mid-scale offset
# at the row's supply and temperature.
import os
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer, trim  # noqa: E402
from tiq5.ngspice import SpiceError  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402

SHIFT_MV = -0.4         # sampled less static T16 (tt, 27 C, 1.2 V: -0.41 mV)
# bisection brackets (half-width mV, steps), each to 0.0625 mV; the next one where a result lands
# on an edge, and the whole 300-620 mV range (to 0.04 mV) last
AFTER = ((0.5, 4), (2.0, 6))
BEFORE = ((8.0, 8),)
WHOLE = (300.0, 620.0, 13)
HYSTERESIS_VDD = (1.08, 1.32)


def t16_sampled(sp, guess, brackets):
    """T16 by bisection in sampled mode around a guess, each conversion following the last one
    (none at an end of the range first: docs/failures.md, trimmed bench). A result within one
    final step of a bracket's edge tries the next bracket."""
    for half, steps in brackets:
        lo, hi = guess - half, guess + half
        t = trim.t16_sampled(sp, lo, hi, None, steps, read=lambda p: p.code)
        last = (hi - lo) / 2 ** steps
        if t - lo > last and hi - t > last:
            return t
        sys.stderr.write(f"T16 {t:.3f} mV at an edge of {lo:.2f}-{hi:.2f} mV: a wider bracket\n")
    return trim.t16_sampled(sp, *WHOLE[:2], None, WHOLE[2], read=lambda p: p.code)


def static_transfer(halves, workdir, dc=True):
    """Prints the transfer's figures from its rising half (and falling one where it ran) and
    returns T16 (the mean of both directions where both ran) and the rising half's sweep. The
    hysteresis figure comes only from DC sweeps (dc): a ramp's rising less falling holds the
    comparators' lag as well."""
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
    return (None if None in t16 else sum(t16) / len(t16)), up[0]


def transfer_with_fallback(core, env, code, both):
    """The static transfer by DC sweeps, the rising one shared with the other benches at this
    point (part.shared_rising); where a sweep stops, a quasi-static ramp from a new transient
    (gear, then backward Euler where gear stops at a latch flip). Prints static_method: 0 DC
    sweep, 1 ramp with gear, 2 ramp with backward Euler. Returns static_transfer's T16 and
    rising sweep, and the method."""
    try:
        up = part.shared_rising(env, core, code)
        dc = plant.StaticDC(core, env.vdd, env.temp, code, both=both, up=up)
        say("static_method", 0)
        return static_transfer((dc.up, dc.down), core.workdir) + (0,)
    except SpiceError:
        # ngspice's words stay in the session's log; static_method says which path ran
        sys.stderr.write("the DC sweep stopped: a quasi-static ramp in its place\n")
    saves = ["v(xcore.vh)", "v(rampw)"] + [f"v({t})" for t in deck.T]
    for method, quasi_static in ((1, False), (2, True)):
        try:
            core.start(env.vdd, env.temp, code, quasi_static=quasi_static, saves=saves)
            ramp = plant.StaticRamp(core, both=both)
            say("static_method", method)
            return static_transfer((ramp.up, ramp.down), core.workdir, dc=False) + (method,)
        except SpiceError:
            if quasi_static:
                raise
            sys.stderr.write("the ramp with gear stopped: again with backward Euler\n")


def own_point(env):
    """(temp, vdd) of the run's corner in the specification's corner table."""
    with open(os.path.join(deck.ROOT, "signoff", "tiq5.limits.toml"), "rb") as f:
        found = [c for c in tomllib.load(f).get("corner", []) if c.get("name") == env.corner]
    if len(found) != 1:
        raise SystemExit(f"error: corner {env.corner!r} is not in the corner table once")
    return float(found[0]["temp"]), float(found[0]["vdd"])


def rail_agreement(env, core, code, core_up):
    """The rail alone (no level shifters) swept at the same point and TRIM as the core: prints
    the largest |T_k(rail) - T_k(core)| in LSB. A transition missing from either sweep fails."""
    rail = part.rail_beside(env, core.s, "rail")
    dc = plant.RailDC(rail, env.vdd, env.temp, code)
    ours, theirs = transfer.transitions(dc.up[0]), transfer.transitions(core_up)
    with open(os.path.join(env.dir, "rail.csv"), "w") as f:
        f.write("k,core_mv,rail_mv\n")
        f.writelines(f"{k},{theirs[k] or ''},{ours[k] or ''}\n" for k in range(1, 32))
    try:
        gap = transfer.largest_gap_lsb(ours, theirs)
    except ValueError as e:
        raise SystemExit(f"error: rail against core: {e}")
    say("rail_agreement_lsb", f"{gap:.4f}")


def sample(env, clock):
    """A mismatch sample: the rail alone trimmed on its static plant, then its rising static
    transfer at the row's point (mismatch_yield judges its missing codes)."""
    rail, result = part.trimmed_rail(env, "rail")
    clock("trim")
    dc = plant.RailDC(rail, env.vdd, env.temp, result.code)
    static_transfer((dc.up, None), env.dir)
    clock("rising DC sweep")


def main():
    env = deck.Env()
    t0 = [time.monotonic()]

    def clock(step):
        now = time.monotonic()
        sys.stderr.write(f"{step}: {now - t0[0]:.1f} s\n")
        t0[0] = now

    if env.mismatch:
        return sample(env, clock)
    core, result = part.trimmed(env, "trimmed")
    clock("trim and its sampled check")
    if (env.temp, env.vdd) == (TRIM_TEMP, TRIM_VDD):
        # untrimmed T16 about s x 6.45 mV a TRIM step above the pick's (s 0.50-0.56)
        core.start(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED, awake=True)
        guess = trim.MID_MV + 0.53 * 6.45 * (trim.UNTRIMMED - result.code)
        t = t16_sampled(plant.SampledPlant(core), guess, BEFORE)
        say("offset_before_lsb", f"{trim.offset_lsb(t):.4f}")
        clock("offset before trim")
    # a falling DC sweep costs three rising ones or more (docs/failures.md): only where the
    # hysteresis row is judged
    both = env.vdd in HYSTERESIS_VDD and env.temp == TRIM_TEMP
    t16, up, method = transfer_with_fallback(core, env, result.code, both=both)
    clock("static transfer")
    if t16 is None:
        raise SystemExit("error: the static transfer has no T16: no offset figure")
    core.start(env.vdd, env.temp, result.code, awake=True)
    t16s = t16_sampled(plant.SampledPlant(core), t16 + SHIFT_MV, AFTER)
    say("offset_lsb", f"{trim.offset_lsb(t16s):.4f}")
    say("sampled_shift_mv", f"{t16s - t16:.3f}")
    clock("offset")
    if (env.temp, env.vdd) == own_point(env):
        if method != 0:
            raise SystemExit("error: rail against core: the core's transfer is not a DC sweep")
        rail_agreement(env, core, result.code, up)
        clock("rail's DC sweep")


if __name__ == "__main__":
    main()
