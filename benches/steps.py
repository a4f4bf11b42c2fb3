#!/usr/bin/env python3
# ==================================================================================================
# benches/steps.py -- bench `steps` (command): is the first conversion after a full-scale step
# already right? (the second review's case 1; design review DR12)
# ==================================================================================================
# The second review's case 1: comparators with the lowest thresholds run on little current and may
# not decide within the 250 ns hold, so that a conversion after a large step keeps old states.
# 1. Trim at 27 C and 1.2 V (as the trimmed bench does), in this session.
# 2. At the row's supply and temperature, sampled as in conversion (frame timing of the logic, the
#    code captured at the end of hold and decoded by the logic's RTL encoder): for each test code,
#    one conversion at the far end of the window, then three at the code's ideal mid-point
#    (360 + 6.25 k + 3.125 mV, half an LSB from both ideal transitions). Low codes come after a
#    falling step from 620 mV (the low comparators must all flip back), high codes after a rising
#    step from 300 mV. The first code must equal the settled one (the second and third, which
#    must agree with each other).
# The reference is the settled sampled code. Prints mismatches, unsettled (second and
# third disagree) and the worst code error. Writes steps.csv in the run folder.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part  # noqa: E402
from tiq5.part import say  # noqa: E402

# (code, approach): the lowest codes after a falling full-scale step, the highest after a
# rising one (the comparators that run on the least current at their trip points).
TESTS = [(0, "down"), (1, "down"), (2, "down"), (29, "up"), (30, "up"), (31, "up")]


def main():
    env = deck.Env()
    core, result = part.trimmed(env, "steps")
    core.start(env.vdd, env.temp, result.code)
    bad = unsettled = worst = 0
    with open(os.path.join(env.dir, "steps.csv"), "w") as f:
        f.write("code,approach,input_mv,first,second,third\n")
        for code, approach in TESTS:
            mv = 360.0 + 6.25 * code + 3.125
            core.convert(300.0 if approach == "up" else 620.0)
            first, second, third = core.convert(mv), core.convert(mv), core.convert(mv)
            if second != third:
                unsettled += 1
            elif first != second:
                bad += 1
                worst = max(worst, abs(first - second))
            f.write(f"{code},{approach},{mv:.3f},{first},{second},{third}\n")
    say("mismatches", bad + unsettled)
    say("unsettled", unsettled)
    say("worst_code_error", worst)


if __name__ == "__main__":
    main()
