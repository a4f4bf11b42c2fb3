#!/usr/bin/env python3
# ==================================================================================================
# benches/trimcheck.py -- bench `trimcheck` (command): the trim procedure on the same part twice,
# through the logic's serial words and on the static plant; both must pick the same TRIM code.
# ==================================================================================================
# The serial read is the product's: the whole converter with the logic's RTL through d_cosim,
# words from SYNC and DOUT. The static plant holds the switch in track and decodes the comparator
# states at 460 mV with the RTL encoder; the trimmed, ramp and steps benches trim on it (with a
# sampled check of the pick, design review DR13). One session, so one part (corner and draw).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, trim  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402


def main():
    env = deck.Env()
    s = part.session(env, "trimcheck", lambda h: deck.converter(h, env.netlist, env.dir,
                                                                trim=trim.UNTRIMMED))
    serial = trim.search(plant.LogicPlant(s))
    s.cosim_over = True             # the reset below ends d_cosim; the static plant needs no logic
    core = plant.Core(s, env.dir).start(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED)
    static = trim.search(plant.StaticPlant(core))
    say("trim_serial_code", serial.code)
    say("trim_static_code", static.code)
    say("same_pick", int(serial.code == static.code))


if __name__ == "__main__":
    main()
