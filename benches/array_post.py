#!/usr/bin/env python3
"""Figures of the array bench from its three DC sweeps (array_0.72.txt, _0.82, _0.92 in
$SIGNOFF_DIR; wrdata columns: VH, v(b1), VH, v(b2), ...). Transition k = the VH at which B_k
first rises through VREG/2 (linear interpolation between the 0.1 mV points)."""
import os
import sys

RAILS = (0.72, 0.82, 0.92)


def transitions(path, vreg):
    rows = [[float(x) for x in line.split()] for line in open(path) if line.strip()]
    if len(rows) < 1000:
        sys.exit(f"error: {path} has {len(rows)} points")
    half = vreg / 2
    t = []
    for k in range(31):
        col = 2 * k + 1
        found = None
        for a, b in zip(rows, rows[1:]):
            if a[col] < half <= b[col]:
                found = 1000 * (a[0] + (b[0] - a[0]) * (half - a[col]) / (b[col] - a[col]))
                break
        if found is None:
            sys.exit(f"error: B{k + 1} never crosses VREG/2 at VREG {vreg} V")
        t.append(found)
    return t


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    ts = {v: transitions(os.path.join(d, f"array_{v:.2f}.txt"), v) for v in RAILS}
    mid = ts[0.82]
    for k, x in enumerate(mid, 1):
        print(f"t{k}_mv = {x:.3f}")
    slope = [(ts[0.92][k] - ts[0.72][k]) / 200.0 for k in range(31)]   # mV per mV
    s16 = slope[15]
    ratios = [x / s16 for x in slope]
    widths = [ts[v][k + 1] - ts[v][k] for v in RAILS for k in range(30)]
    print(f"s_t16 = {s16:.4f}")
    print(f"sens_ratio_min = {min(ratios):.4f}")
    print(f"sens_ratio_max = {max(ratios):.4f}")
    print(f"narrowest_mv = {min(widths):.3f}")
    print(f"widest_mv = {max(widths):.3f}")


if __name__ == "__main__":
    main()
