#!/usr/bin/env python3
# ==================================================================================================
# benches/ramp.py -- bench `ramp` (command): one part trimmed, then a slow sampled ramp 300 -> 620
# mV through the whole circuit at four conversions an LSB; codes in order, serial word = CODE.
# ==================================================================================================
# The analog core runs as transistors with TRK from a frame pulse of the logic's timing (through
# the kit's standard-cell drivers); the state of T[31:1] at each capture edge is then clocked
# through the logic's RTL at 8 MHz (tb/tiq5_logic_replay.sv), which gives each frame's CODE and
# serial word and checks that its TRK keeps the frame pulse's timing. The logic is not in the
# ngspice run itself: its clock edges made a conversion about three times as slow there.
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, transfer  # noqa: E402
from tiq5.deck import FRAME_NS, TRACK_NS  # noqa: E402
from tiq5.ngspice import SpiceError  # noqa: E402
from tiq5.part import say  # noqa: E402

LO_MV, HI_MV = 300.0, 620.0
PER_LSB = 4
STDV = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
REPLAY = ["tb/tiq5_logic_replay.sv", "rtl/tiq5_encoder.sv", "rtl/tiq5_gray2bin.sv",
          "rtl/tiq5_logic.sv", f"{STDV}/sg13g2_stdcell.v", f"{STDV}/sg13g2_udp.v"]


def replay(states, workdir):
    """Each frame's (code, word) from the logic's RTL fed with the captured states."""
    fin = os.path.join(workdir, "captured_states.txt")
    with open(fin, "w") as f:
        for st in states:
            f.write("".join(str(b) for b in reversed(st)) + "\n")
    vvp = os.path.join(workdir, "replay.vvp")
    run = subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "tiq5_logic_replay"]
                         + [os.path.join(deck.ROOT, s) if not s.startswith("/") else s
                            for s in REPLAY], capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit("error: the replay bench does not compile: " + run.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", vvp, f"+in={fin}"], capture_output=True, text=True)
    out = run.stdout
    m_trk, m_frames = re.search(r"^trk_errors = (\d+)$", out, re.M), re.search(r"^frames = (\d+)$", out, re.M)
    if run.returncode != 0 or not m_trk or not m_frames:
        raise SystemExit("error: the replay bench did not finish: " + out[-2000:] + run.stderr[-2000:])
    frames = {int(a): (int(b), int(c)) for a, b, c in
              re.findall(r"^frame (\d+) code (\d+) word (\d+)$", out, re.M)}
    return frames, int(m_trk.group(1))


def main():
    env = deck.Env()
    core, result = part.trimmed(env, "ramp")
    n_conv = int(round((HI_MV - LO_MV) / transfer.LSB_MV * PER_LSB))
    rate = transfer.LSB_MV / PER_LSB / (FRAME_NS * 1e-3)        # mV/us: 1.5625
    core.start(env.vdd, env.temp, result.code, saves=["v(xcore.vh)"] + [f"v({t})" for t in deck.T])
    core.set_vin(LO_MV)
    core.frames()
    core.convert(LO_MV)                     # one conversion at the start of the ramp
    core.s.cmd(f"alter IRAMP dc={rate * 1e-6:.6g}")
    states, inputs = [], []
    for _ in range(n_conv):
        core.frame += 1
        t_end = core.frame * FRAME_NS * 1e-9
        core.tr.run_to(t_end)
        states.append(core.states(t_end - 2e-9))
        inputs.append(core.tr.sample("v(xcore.vh)", t_end - (FRAME_NS - TRACK_NS) * 1e-9) * 1e3)
    frames, trk_errors = replay(states, env.dir)
    codes = [frames.get(n, (None, None))[0] for n in range(n_conv)]
    words = [frames.get(n, (None, None))[1] for n in range(n_conv)]
    if None in codes:
        raise SpiceError(f"the logic gave {len(frames)} captures where {n_conv} were due")
    in_order = all(b >= a for a, b in zip(codes, codes[1:])) and set(codes) == set(range(32))
    matches = sum(1 for c, w in zip(codes, words) if w == c)
    say("conversions", n_conv)
    say("codes_in_order", int(in_order))
    say("serial_matches", int(matches == n_conv and trk_errors == 0))
    say("words_matching", matches)
    say("trk_errors", trk_errors)
    say("codes_seen", len(set(codes)))
    say("code_falls", sum(1 for a, b in zip(codes, codes[1:]) if b < a))
    ramp_t = transfer.transitions(list(zip(inputs, codes)))
    for k in (1, 16, 31):
        if ramp_t[k] is not None:
            say(f"t{k}_mv", f"{ramp_t[k]:.2f}")
    with open(os.path.join(env.dir, "conversions.csv"), "w") as f:
        f.write("vh_mv,code,serial\n")
        for v, c, w in zip(inputs, codes, words):
            f.write(f"{v:.3f},{c},{w}\n")


if __name__ == "__main__":
    main()
