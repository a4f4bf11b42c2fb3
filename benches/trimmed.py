#!/usr/bin/env python3
"""Bench `trimmed` (command): one part trimmed, then its mid-scale offset at the row's point.

1. Trim at 27 C and 1.2 V (the sign-off header with its .temp and vdd lines changed, the rest
   kept): the whole converter with its logic (RTL through d_cosim), codes read from SYNC/DOUT by
   the trim procedure (tiq5/trim.py) with the input held at 460 mV.
2. Offset before trim (at the 27 C, 1.2 V point only): T16 at TRIM 16, sampled as in conversion.
3. At the row's supply and temperature, with the chosen TRIM: T16 by bisection in the same
   sampled mode (frame timing of the logic, code captured at the end of hold, decoded by the
   logic's RTL encoder), one conversion a step after a first one at 300 mV.
All steps run in one ngspice session, so the part is the same throughout.
Prints trim_code, trim_in_reach, trim_reads, offset_before_lsb (27 C, 1.2 V), offset_lsb.

Not built yet (see signoff/pending): the static transfer (DNL, missing codes, T1, T31, widths,
the mismatch samples' missing codes). A DC sweep of the whole converter falls back to gmin
stepping at every point here (30-45 s a point, docs/failures.md), so a run of a mismatch sample,
which is judged on missing codes alone, stops with an error instead of printing a figure. The
offset at -40 and 85 C is not measured yet either (run time): those runs stop with an error too.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, trim  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402

WINDOW_MV = (428.0, 492.0)   # +-5 LSB about 460 mV: 8 steps give 0.25 mV (0.04 LSB)
STEPS = 8
WIDE_MV, WIDE_STEPS = (300.0, 620.0), 11


def t16(sp):
    """T16 by bisection in the narrow window; if it lands on an edge of that window, T16 lies
    outside it and the search runs again over the whole 300-620 mV."""
    lo, hi = WINDOW_MV
    sp.set_input(300.0)
    t = trim.t16_sampled(sp, lo, hi, None, STEPS, read=lambda p: p.code)
    if t - lo < 0.5 or hi - t < 0.5:
        t = trim.t16_sampled(sp, WIDE_MV[0], WIDE_MV[1], None, WIDE_STEPS, read=lambda p: p.code)
    return t


def main():
    env = deck.Env()
    if "_mismatch" in env.header_text:
        sys.exit("error: missing codes of a mismatch sample need the static transfer, which is not "
                 "built yet (signoff/pending): no figure")
    if env.temp != TRIM_TEMP:
        sys.exit("error: the offset at -40 and 85 C is not measured yet (a run costs a trim and a "
                 "bisection, over the sign-off's time budget; signoff/pending), and the static "
                 "transfer is not built: no figure")
    s, result = part.trimmed(env, "trimmed")
    say("trim_reads", len(result.reads))
    if (env.temp, env.vdd) == (TRIM_TEMP, TRIM_VDD):
        before = plant.SampledPlant(s, trim.UNTRIMMED, TRIM_VDD, TRIM_TEMP, env.dir)
        say("offset_before_lsb", f"{trim.offset_lsb(t16(before)):.4f}")
    sp = plant.SampledPlant(s, result.code, env.vdd, env.temp, env.dir)
    say("offset_lsb", f"{trim.offset_lsb(t16(sp)):.4f}")


if __name__ == "__main__":
    main()
