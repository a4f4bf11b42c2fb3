#!/usr/bin/env python3
# ==================================================================================================
# benches/make_plots.py -- the datasheet's plots from one trimmed run
# ==================================================================================================
# The static transfer with its DNL (docs/static_transfer.png) and the trim search
# (docs/trim_search.png), from one run of bench `trimmed`.
# usage: benches/make_plots.py RUN_FOLDER "run name"   (RUN_FOLDER holds static.csv, trim_reads.csv)
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 6.25


def rising(folder):
    rows = list(csv.DictReader(open(os.path.join(folder, "static.csv"))))
    if len(rows) != 31 or any(not r["rising_mv"] for r in rows):
        sys.exit(f"error: {folder}/static.csv does not hold 31 rising transitions")
    return [float(r["rising_mv"]) for r in rows]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__ or "usage: benches/make_plots.py RUN_FOLDER 'run name'")
    folder, made_by = sys.argv[1], sys.argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = rising(folder)
    dnl = [(t[k + 1] - t[k]) / LSB - 1 for k in range(30)]
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, height_ratios=[3, 1.4])
    a.step([300.0] + t + [620.0], list(range(32)) + [31], where="post", lw=1.2, label="after trim")
    a.plot([360 + LSB * k for k in range(1, 32)], list(range(1, 32)), ".", ms=3, color="grey",
           label="ideal transitions")
    a.set_xlim(300, 620)
    a.set_xlabel("input (mV), switch held in track")
    a.set_ylabel("code")
    a.grid(alpha=0.3)
    a.legend(loc="upper left")
    a.set_title("tiq5 static transfer (DC sweep, 0.1 mV steps)")
    b.bar(range(1, 31), dnl, color="tab:blue")
    b.axhline(0.8, color="tab:red", lw=0.8)
    b.axhline(-0.8, color="tab:red", lw=0.8)
    b.set_xlim(0, 31)
    b.set_ylim(-1, 1)
    b.set_xlabel("code")
    b.set_ylabel("DNL (LSB)")
    b.grid(alpha=0.3)
    fig.text(0.99, 0.005, "made by " + made_by, ha="right", fontsize=7, color="grey")
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "static_transfer.png")
    fig.savefig(out)
    print(f"wrote {os.path.relpath(out, ROOT)}")

    reads = list(csv.DictReader(open(os.path.join(folder, "trim_reads.csv"))))
    if not reads:
        sys.exit(f"error: {folder}/trim_reads.csv is empty")
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for plant, style in (("static", "o-"), ("check", "s"), ("sampled", "^-")):
        pts = [(int(r["trim"]), int(r["code"])) for r in reads if r["plant"] == plant]
        if pts:
            ax.plot(range(1, len(pts) + 1) if plant != "check" else
                    [len([r for r in reads if r["plant"] == "static"]) + i + 1 for i in range(len(pts))],
                    [c for _, c in pts], style, label=f"{plant}: code at 460 mV")
            for i, (tr, c) in enumerate(pts):
                x = (i + 1 if plant != "check" else
                     len([r for r in reads if r["plant"] == "static"]) + i + 1)
                ax.annotate(f"TRIM {tr}", (x, c), textcoords="offset points", xytext=(4, 4), fontsize=7)
    ax.axhline(15.5, color="grey", ls=":", lw=0.8)
    ax.set_xlabel("read")
    ax.set_ylabel("code at 460 mV")
    ax.set_title("tiq5 trim search at 27 C, 1.2 V, input 460 mV")
    ax.grid(alpha=0.3)
    ax.legend(loc="best", fontsize=8)
    fig.text(0.99, 0.005, "made by " + made_by, ha="right", fontsize=7, color="grey")
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "trim_search.png")
    fig.savefig(out)
    print(f"wrote {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()
