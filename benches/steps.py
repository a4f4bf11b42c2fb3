#!/usr/bin/env python3
# ==================================================================================================
# benches/steps.py -- first conversion after a full-scale step
# ==================================================================================================
# The inputs are aimed at the part's own static transfer at the row's point (the rising DC sweep
# that the trimmed bench shares there): half an LSB inside each test code from each of its
# transitions (tiq5.transfer, aimed_inputs). Each input follows one conversion at the far end of
# 300-620 mV, so the comparators of the codes between must all flip within the frame; a wrong
# first code is followed by a second conversion of the same input. The row's parameter `group`
# splits the codes over two runs.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, transfer  # noqa: E402
from tiq5.part import say  # noqa: E402

# test codes by group
GROUPS = {
    1: [0, 1, 2, 15],
    2: [16, 29, 30, 31],
}
LO_MV, HI_MV, MID_MV = 300.0, 620.0, 460.0


def main():
    env = deck.Env()
    group = int(float(os.environ.get("SIGNOFF_GROUP", "0")))
    if group not in GROUPS:
        sys.exit("error: SIGNOFF_GROUP must be 1 or 2 (the row's `at` parameter group)")
    codes = GROUPS[group]
    core, result = part.trimmed(env, "steps")

    # static transfer at this point
    static = part.shared_rising(env, core, result.code)[0]
    inputs = transfer.aimed_inputs(transfer.transitions(static), codes)

    core.start(env.vdd, env.temp, result.code)
    mismatches = late = worst = 0
    with open(os.path.join(env.dir, "steps.csv"), "w") as f:
        f.write("code,input_mv,static,from_mv,first,second\n")
        for code, mv in inputs:
            expected = transfer.code_at(static, mv)
            far = HI_MV if mv < MID_MV else LO_MV
            core.convert(far)
            first, second = core.convert(mv), ""
            if first != expected:
                mismatches += 1
                worst = max(worst, abs(first - expected))
                second = core.convert(mv)
                late += second != expected
            f.write(f"{code},{mv:.3f},{expected},{far:.0f},{first},{second}\n")

    say("mismatches", mismatches)
    say("second_also_wrong", late)
    say("worst_code_error", worst)


if __name__ == "__main__":
    main()
