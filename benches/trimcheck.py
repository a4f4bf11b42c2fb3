#!/usr/bin/env python3
# ==================================================================================================
# benches/trimcheck.py -- bench `trimcheck`: serial and static trims pick alike
# ==================================================================================================
# The trim procedure on the same part twice, through the logic's serial words and on the static
# plant; both must pick the same TRIM code.
# The serial read is the product's: the whole converter with the logic's RTL through d_cosim,
# words from SYNC and DOUT. The static plant holds the switch in track and decodes the comparator
# states at 460 mV with the RTL encoder; the trimmed, ramp and steps benches trim on it (with a
# sampled check of the pick, design review DR13). Icarus runs once a process, and a transient
# after the co-simulation has ended can stall, so the static search runs in a second process
# (`--static`) on the core deck: the corner's models hold no mismatch draw, so both processes
# simulate the same part.
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, trim  # noqa: E402
from tiq5.part import TRIM_TEMP, TRIM_VDD, say  # noqa: E402


def static_pick(env):
    s = part.session(env, "trimcheck_static", lambda h: deck.core(h, env.netlist, trim=trim.UNTRIMMED))
    core = plant.Core(s, env.dir).start(TRIM_VDD, TRIM_TEMP, trim.UNTRIMMED, awake=True)
    say("trim_static_code", trim.search(plant.StaticPlant(core)).code)


def main():
    env = deck.Env()
    if env.mismatch:
        sys.exit("error: trimcheck compares two processes, which share no mismatch draw: corners only")
    if "--static" in sys.argv:
        static_pick(env)
        return
    out = subprocess.run([sys.executable, os.path.abspath(__file__), "--static"], env=os.environ,
                         capture_output=True, text=True)
    sys.stderr.write(out.stderr)
    codes = [line.split("=")[1] for line in out.stdout.splitlines() if line.startswith("trim_static_code =")]
    if out.returncode != 0 or len(codes) != 1:
        sys.exit(f"error: the static search gave no code (exit {out.returncode})")
    static = int(codes[0])
    s = part.session(env, "trimcheck", lambda h: deck.converter(h, env.netlist, env.dir,
                                                                trim=trim.UNTRIMMED))
    s.cmd(deck.XSPICE_TRTOL)            # the core deck's truncation tolerance, as in the ramp
    serial = trim.search(plant.LogicPlant(s))
    say("trim_serial_code", serial.code)
    say("trim_static_code", static)
    say("same_pick", int(serial.code == static))


if __name__ == "__main__":
    main()
