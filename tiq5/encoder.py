# ==================================================================================================
# tiq5/encoder.py -- comparator states to codes by the RTL encoder
# ==================================================================================================
"""Static comparator states -> output codes, by the logic's own RTL encoder.

The transfer analysis must judge the codes the converter would give. A DC sweep cannot clock the
logic, so the states T[31:1] of every sweep point are written to a file and decoded by
tb/tiq5_encode_vectors.sv, which instantiates tiq5_encoder and tiq5_gray2bin, the very modules
tiq5_logic uses (Icarus). Counting ones would hide a code that the encoder never gives (a swapped
pair of thresholds gives 15, 14, 17 with the encoder but 15, 16, 17 by counting).
"""
import os
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/tiq5_encode_vectors.sv", "rtl/tiq5_encoder.sv", "rtl/tiq5_gray2bin.sv"]


class EncoderError(RuntimeError):
    pass


def decode(states, workdir=None):
    """states: a list of 31-element sequences of 0/1, index 0 = T1. Returns the list of codes."""
    lines = []
    for st in states:
        if len(st) != 31 or any(b not in (0, 1) for b in st):
            raise EncoderError(f"a state must be 31 bits of 0/1, got {st!r}")
        lines.append("".join(str(b) for b in reversed(st)))
    with tempfile.TemporaryDirectory(dir=workdir) as tmp:
        vvp = os.path.join(tmp, "enc.vvp")
        src = [os.path.join(ROOT, s) for s in SOURCES]
        run = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
        if run.returncode != 0:
            raise EncoderError("iverilog failed: " + run.stderr.strip())
        fin, fout = os.path.join(tmp, "in.txt"), os.path.join(tmp, "out.txt")
        with open(fin, "w") as f:
            f.write("\n".join(lines) + "\n")
        run = subprocess.run(["vvp", "-n", vvp, f"+in={fin}", f"+out={fout}"],
                             capture_output=True, text=True)
        if run.returncode != 0 or f"decoded = {len(lines)}" not in run.stdout:
            raise EncoderError("encoder run failed: " + run.stdout.strip() + run.stderr.strip())
        with open(fout) as f:
            codes = [int(x) for x in f.read().split()]
    if len(codes) != len(lines):
        raise EncoderError(f"{len(codes)} codes for {len(lines)} states")
    return codes
