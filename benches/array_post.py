#!/usr/bin/env python3
# ==================================================================================================
# benches/array_post.py -- figures of the array bench from its sweeps
# ==================================================================================================
# From its DC sweeps and small-signal points
# sweep files (wrdata): VH, i(vr), VH, v(b1), ..., VH, v(b31); transition k = the VH at which
# B_k first rises through VREG/2 (linear between the 0.25 mV points)
import os
import sys

RAILS = (0.72, 0.82, 0.92)
TEMPS = (-40, 27, 85)
CIN_MV = range(300, 621, 40)


def read(path):
    rows = [[float(x) for x in line.split()] for line in open(path) if line.strip()]
    if len(rows) < 1000:
        sys.exit(f"error: {path} has {len(rows)} points")
    return rows


def transitions(rows, vreg, what):
    half = vreg / 2
    t = []
    for k in range(31):
        col = 2 * k + 3
        found = None
        for a, b in zip(rows, rows[1:]):
            if a[col] < half <= b[col]:
                found = 1000 * (a[0] + (b[0] - a[0]) * (half - a[col]) / (b[col] - a[col]))
                break
        if found is None:
            sys.exit(f"error: B{k + 1} never crosses VREG/2 ({what})")
        t.append(found)
    return t


def widths(t):
    return [t[k + 1] - t[k] for k in range(30)]


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    own = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if own not in TEMPS:
        sys.exit(f"error: the corner's temperature {own} is not one of the swept {TEMPS}")

    # the 0.82 V rail at the corner's own temperature is that temperature's sweep
    rail = {v: read(os.path.join(d, f"array_{v:.2f}.txt")) for v in RAILS if v != 0.82}
    rail[0.82] = read(os.path.join(d, f"array_t{int(own)}.txt"))
    ts = {v: transitions(rail[v], v, f"VREG {v} V") for v in RAILS}
    tt = {c: transitions(read(os.path.join(d, f"array_t{c}.txt")), 0.82, f"{c} C") for c in TEMPS}
    mid = ts[0.82]
    for k, x in enumerate(mid, 1):
        print(f"t{k}_mv = {x:.3f}")
    # rail: s_k = dT_k/dVREG over 0.72-0.92 V, at the corner's temperature
    slope = [(ts[0.92][k] - ts[0.72][k]) / 200.0 for k in range(31)]
    s16 = slope[15]
    ratios = [x / s16 for x in slope]
    print(f"s_t16 = {s16:.4f}")
    print(f"s_t1 = {slope[0]:.4f}")
    print(f"s_t31 = {slope[30]:.4f}")
    print(f"sens_ratio_min = {min(ratios):.4f}")
    print(f"sens_ratio_max = {max(ratios):.4f}")
    # widths over the three rails; the code order (each transition above the one below)
    ws = [w for v in RAILS for w in widths(ts[v])]
    wt_all = ws + [w for c in TEMPS for w in widths(tt[c])]
    print(f"order_errors = {sum(1 for w in wt_all if w <= 0)}")
    print(f"narrowest_mv = {min(ws):.3f}")
    print(f"widest_mv = {max(ws):.3f}")
    print(f"narrowest_code = {1 + min(range(90), key=lambda i: ws[i]) % 30}")
    # temperature: dT_k/dTemp from -40 to 85 C at VREG 0.82 V
    tc = [(tt[85][k] - tt[-40][k]) / 125.0 for k in range(31)]
    tc16 = tc[15]
    print(f"tc_t16_mv_per_k = {abs(tc16):.4f}")
    print(f"tc_t1_mv_per_k = {tc[0]:.4f}")
    print(f"tc_t31_mv_per_k = {tc[30]:.4f}")
    tcr = [x / tc16 for x in tc] if abs(tc16) > 1e-3 else None
    if tcr is None:
        sys.exit("error: dT16/dTemp is zero: the ratio is undefined")
    print(f"tc_ratio_min = {min(tcr):.4f}")
    print(f"tc_ratio_max = {max(tcr):.4f}")
    # the worst difference from code 16's slope, against code 16's 0.1 mV/K budget
    print(f"tc_spread_mv_per_k = {max(abs(x - tc16) for x in tc):.4f}")
    span = {c: tt[c][30] - tt[c][0] for c in TEMPS}
    print(f"span_growth_pct = {100 * (span[85] / span[27] - 1):.2f}")
    print(f"span_cold_pct = {100 * (span[-40] / span[27] - 1):.2f}")
    wt = wt_all[len(ws):]
    print(f"narrowest_temp_mv = {min(wt):.3f}")
    # current from VREG at VH = 460 mV, VREG 0.82 V (the sweep point nearest 460 mV)
    row = min(rail[0.82], key=lambda r: abs(r[0] - 0.46))
    print(f"iarray_ua = {abs(row[1]) * 1e6:.3f}")
    # input capacitance at 1 MHz over the input range
    cin = []
    for mv in CIN_MV:
        rows = [line.split() for line in open(os.path.join(d, f"cin_{mv}.txt")) if line.strip()]
        if len(rows) != 1:
            sys.exit(f"error: cin_{mv}.txt has {len(rows)} rows")
        cin.append(float(rows[0][-1]))
    print(f"cin_max_pf = {max(cin):.3f}")
    print(f"cin_460_pf = {cin[4]:.3f}")
    print(f"cin_end_pf = {max(cin[0], cin[-1]):.3f}")


if __name__ == "__main__":
    main()
