#!/usr/bin/env python3
# ==================================================================================================
# benches/make_sim.py -- the main job: trimmed converter and ramp at tt
# ==================================================================================================
"""The main job (`make sim`): the whole converter at typical, trimmed, and a slow sampled ramp
through it, with the sign-off's own models and netlists (`signoff sim ... ramp --corner tt`);
prints its transitions, offset and DNL as the ramp gives them (the input moves 1.56 mV a
conversion, so each figure is known to that step), and writes the transfer as
docs/transfer_tt.png.
"""
import csv
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 6.25


def main():
    """`make sim` runs the ramp; `benches/make_sim.py RUN_FOLDER` reports on a ramp run that
    already exists (for instance the sign-off run's build/signoff/tiq5/spec/ramp/tt)."""
    if len(sys.argv) > 1:
        folder = sys.argv[1]
        made_by = f"ramp run {folder}"
    else:
        cmd = ["signoff", "sim", "signoff/tiq5.toml", "ramp", "--corner", "tt"]
        print("$ " + " ".join(cmd), flush=True)
        run = subprocess.run(cmd, cwd=ROOT)
        if run.returncode != 0:
            sys.exit(run.returncode)
        found = glob.glob(os.path.join(ROOT, "build/signoff/tiq5.sim.ramp/spec/ramp/tt*/"))
        if len(found) != 1:
            sys.exit(f"error: expected one ramp run at tt, found {len(found)}")
        folder = found[0]
        made_by = "`make sim` (signoff sim signoff/tiq5.toml ramp --corner tt)"
    conv = [(float(r["vh_mv"]), int(r["code"]))
            for r in csv.DictReader(open(os.path.join(folder, "conversions.csv")))]
    t = {}
    for k in range(1, 32):
        hit = [v for v, c in conv if c >= k]
        if not hit:
            sys.exit(f"error: code {k} never came in the ramp")
        t[k] = hit[0]
    print("\nk   transition mV  ideal mV")
    for k in range(1, 32):
        print(f"{k:2d}  {t[k]:13.2f}  {360 + LSB * k:8.2f}")
    dnl = [(t[k + 1] - t[k]) / LSB - 1 for k in range(1, 31)]
    print(f"\nT16 = {t[16]:.2f} mV: offset {(t[16] - 460) / LSB:+.2f} LSB (ramp step 1.56 mV = 0.25 LSB)")
    print(f"largest |DNL| = {max(abs(x) for x in dnl):.2f} LSB (to the ramp's step)")
    plot(conv, os.path.join(ROOT, "docs", "transfer_tt.png"), made_by)


def plot(conv, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.step([v for v, _ in conv], [c for _, c in conv], where="post", lw=1.2, label="ramp, after trim")
    ax.plot([360 + LSB * k for k in range(32)], list(range(32)), ":", color="grey", label="ideal transitions")
    ax.set_xlabel("held input at the end of track (mV)")
    ax.set_ylabel("code")
    ax.set_xlim(300, 620)
    ax.set_title("tiq5 transfer, tt, 27 C, 1.2 V: sampled ramp, 4 conversions a LSB")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left")
    fig.text(0.99, 0.01, "made by " + made_by, ha="right", fontsize=7, color="grey")
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
