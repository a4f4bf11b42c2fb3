#!/usr/bin/env python3
# ==================================================================================================
# benches/array_mc.py -- mismatch of the TIQ array alone, sigma(T_k) per code
# ==================================================================================================
# At ss, -40 C, VREG 0.82 V (design review DR9). `make array-mc`, or bench `arraymc` (one
# process, in signoff's run folder).
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech/ngspice/models/cornerMOSlv.lib")
OSDI = os.path.join(KIT, "libs.tech/ngspice/osdi")
IN_SIGNOFF = bool(os.environ.get("SIGNOFF_DIR"))
OUT = os.path.join(os.environ["SIGNOFF_DIR"] if IN_SIGNOFF else os.path.join(ROOT, "build"), "array_mc")
SAMPLES = int(os.environ.get("SAMPLES", "200"))
JOBS = int(os.environ.get("JOBS", "1" if IN_SIGNOFF else "2"))
SEED0 = 1                                   # sample i draws with seed SEED0 + i
VREG = 0.82                                 # mid-code rail (ss_cold trims to about 0.823 V)
TEMP = -40
GAINS = (5, 10, 2, 1)                       # loop gains: the first try, then the retries


# one comparator a loop: VH_k = ideal T_k + gain*(VREG/2 - B_k) holds B_k near VREG/2, so one
# operating point gives every T_k; VH_k is off T_k by (ideal - T_k)/(gain * the comparator's
# gain of several hundred), alike in every sample, so sigma keeps it out
def deck(seed, gain):
    lines = [f"* array_mc sample seed {seed}",
             f".lib {MODELS} mos_ss_mismatch",
             f".include {ROOT}/cells/tiq_array.spice",
             f".temp {TEMP}",
             f".option seed={seed}",
             ".option method=gear reltol=1e-4",
             f"VR vreg 0 dc {VREG}"]
    for k in range(1, 32):
        t = 0.360 + 0.00625 * k
        lines.append(f"BVH{k} vh{k} 0 V = {t:.5f} + {gain}*(v(vreg)/2 - v(b{k}))")
        lines.append(f"XC{k} vh{k} vreg 0 a{k} b{k} tiq_cmp{k}")
        lines.append(f"CA{k} a{k} 0 6f")
        lines.append(f"CB{k} b{k} 0 6f")
    lines += [".control", "op",
              "echo TK " + " ".join(f"$&v(vh{k})" for k in range(1, 32)),
              "echo BK " + " ".join(f"$&v(b{k})" for k in range(1, 32)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(seed):
    for gain in GAINS:
        tk = run_once(seed, gain)
        if tk:
            return tk
    sys.exit(f"error: sample seed {seed} failed at every loop gain (see {OUT}/s{seed:03d}/run.log)")


def run_once(seed, gain):
    d = os.path.join(OUT, f"s{seed:03d}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi"):
            f.write(f"osdi {os.path.join(OSDI, m)}\n")
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck(seed, gain))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    tk = bk = None
    for line in p.stdout.splitlines():
        if line.startswith("TK "):
            tk = [1000 * float(x) for x in line.split()[1:]]
        if line.startswith("BK "):
            bk = [float(x) for x in line.split()[1:]]
    if p.returncode or "solution failed" in p.stdout or tk is None or bk is None or len(tk) != 31:
        return None
    # the loop must have closed: B_k within 50 mV of VREG/2, on the steep part of its curve
    if max(abs(b - VREG / 2) for b in bk) > 50e-3:
        return None
    return tk


def main():
    t0 = time.time()
    if IN_SIGNOFF and (os.environ.get("SIGNOFF_CORNER") != "ss_cold"
                       or float(os.environ.get("SIGNOFF_TEMP", "nan")) != TEMP):
        # its decks draw ss models at -40 C themselves: a figure at another point would be false
        sys.exit("error: bench arraymc simulates ss, -40 C only (corner ss_cold)")
    os.makedirs(OUT, exist_ok=True)
    with ThreadPoolExecutor(JOBS) as ex:
        runs = list(ex.map(run, range(SEED0, SEED0 + SAMPLES)))
    n = len(runs)
    worst = 0.0
    for k in range(31):
        xs = [r[k] for r in runs]
        m = sum(xs) / n
        s = math.sqrt(sum((x - m) ** 2 for x in xs) / (n - 1))
        worst = max(worst, s)
        print(f"sigma_t{k + 1}_mv = {s:.3f}")
    widths = [[r[k + 1] - r[k] for r in runs] for k in range(30)]
    sw = 0.0
    for w in widths:
        m = sum(w) / n
        sw = max(sw, math.sqrt(sum((x - m) ** 2 for x in w) / (n - 1)))
    print(f"sigma_t_max_mv = {worst:.3f}")
    print(f"sigma_width_max_mv = {sw:.3f}")
    print(f"samples = {n}")
    print(f"run_time_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    main()
