#!/usr/bin/env python3
"""The main job (`make sim`): the whole converter at typical, trimmed, through the sign-off's own
models and netlists (`signoff sim ... trimmed --corner tt` at 27 C and 1.2 V); prints its
transitions, offset and DNL, and writes the transfer as docs/transfer_tt.png.
"""
import csv
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 6.25


def main():
    cmd = ["signoff", "sim", "signoff/tiq5.toml", "trimmed", "--corner", "tt", "--samples", "0",
           "--at", "temp=27", "--at", "vdd=1.2"]
    print("$ " + " ".join(cmd), flush=True)
    run = subprocess.run(cmd, cwd=ROOT)
    if run.returncode != 0:
        sys.exit(run.returncode)
    found = glob.glob(os.path.join(ROOT, "build/signoff/tiq5.sim.trimmed/spec/trimmed/tt*/transitions.csv"))
    if len(found) != 1:
        sys.exit(f"error: expected one transitions.csv from the run, found {len(found)}")
    rows = list(csv.DictReader(open(found[0])))
    ks, up, down = [], [], []
    for r in rows:
        if r["rising_mv"] in ("None", "") or r["falling_mv"] in ("None", ""):
            sys.exit(f"error: transition {r['k']} lies outside 300-620 mV")
        ks.append(int(r["k"]))
        up.append(float(r["rising_mv"]))
        down.append(float(r["falling_mv"]))
    print("\nk   rising mV  falling mV  ideal mV")
    for k, a, b in zip(ks, up, down):
        print(f"{k:2d}  {a:9.2f}  {b:10.2f}  {360 + LSB * k:8.2f}")
    dnl = [(up[i + 1] - up[i]) / LSB - 1 for i in range(30)]
    print(f"\nT16 (static, rising) = {up[15]:.2f} mV, static offset = {(up[15] - 460) / LSB:+.3f} LSB")
    print(f"largest |DNL| (rising) = {max(abs(x) for x in dnl):.3f} LSB")
    print("(the sampled offset and the figures of both sweeps are printed by the sign-off run above)")
    plot(ks, up, down, os.path.join(ROOT, "docs", "transfer_tt.png"))


def plot(ks, up, down, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    xs, ys = [300.0], [0]
    for k, t in zip(ks, up):
        xs += [t, t]
        ys += [k - 1, k]
    xs.append(620.0)
    ys.append(31)
    ax.plot(xs, ys, lw=1.2, label="rising sweep")
    ax.plot([360 + LSB * k for k in range(32)], list(range(32)), ":", color="grey", label="ideal transitions")
    ax.set_xlabel("input (mV)")
    ax.set_ylabel("code")
    ax.set_xlim(300, 620)
    ax.set_title("tiq5 static transfer, tt, 27 C, 1.2 V, after trim")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left")
    fig.text(0.99, 0.01, "made by `make sim` (signoff sim ... trimmed --corner tt)", ha="right",
             fontsize=7, color="grey")
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
