#!/usr/bin/env python3
# ==================================================================================================
# benches/model_png.py -- docs/model_tt.png from one run of bench `model`
# ==================================================================================================
# The model's static transitions less the transistors' (DC sweep), and the endpoint INL of the
# model's long ramp.
# python3 benches/model_png.py RUN_FOLDER "what made it"  (RUN_FOLDER holds model_agreement.csv)
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tiq5 import transfer  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_png.py RUN_FOLDER LABEL")
    folder, label = sys.argv[1], sys.argv[2]
    rows = list(csv.DictReader(open(os.path.join(folder, "model_agreement.csv"))))
    k = [int(r["k"]) for r in rows]
    gap = [float(r["gap_mv"]) / transfer.LSB_MV for r in rows]
    ramp = {int(r["k"]): float(r["model_ramp_mv"]) for r in rows}
    inl = transfer.inl_endpoint(ramp)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(k, gap, "o-", ms=3)
    ax[0].axhline(0.25, color="r", lw=0.8)
    ax[0].axhline(-0.25, color="r", lw=0.8)
    ax[0].set_ylabel("model - transistors (LSB)")
    ax[1].plot(k, [inl[x] for x in k], "o-", ms=3)
    ax[1].axhline(0.5, color="r", lw=0.8)
    ax[1].axhline(-0.5, color="r", lw=0.8)
    ax[1].set_ylabel("INL, model ramp (LSB)")
    ax[1].set_xlabel("transition k")
    fig.suptitle(f"tiq5 model: {label}", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "model_tt.png")
    fig.savefig(out, dpi=80)
    print(out)


if __name__ == "__main__":
    main()
