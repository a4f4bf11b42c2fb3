# ==================================================================================================
# cells/gen_tiq_array.py -- writes cells/tiq_array.spice from its sizing table
# ==================================================================================================
# python3 cells/gen_tiq_array.py; the netlist is generated: edit the table or this script.
# Table: per k, Nn x Wn/Ln (pull-down units), Np x Wp/Lp (pull-up units), ngn/ngp fingers.
# Its lengths, finger counts and unit counts follow rules (below); Wn and Wp were then solved per k
# at tt, 27 C, VREG 0.82 V for T_k and the first cut's trip current (5 uA up to k = 12, tapering
# to 0.4 uA at k = 31), the rules chosen on the narrowest code over tt, ss, ff, sf, fs at -40, 27,
# 85 C and VREG 0.72-0.92 V (revision 2 of the first cut).
import json, math, os, sys
def ngf(w, wf=5.0): return max(1, math.ceil(w/wf - 1e-9))
def cmp_subckt(k, c):
    """c: Nn, Wn, Ln, Np, Wp, Lp"""
    Nn, Wn, Ln, Np, Wp, Lp = c['Nn'], c['Wn'], c['Ln'], c['Np'], c['Wp'], c['Lp']
    L = [f".subckt tiq_cmp{k} VH VREG VSS A B",
         f"* comparator {k}: trip {360+6.25*k:.2f} mV at VREG 0.82 V (tt, 27 C)"]
    nodes = ['A'] + [f"n{j}" for j in range(1, Nn)] + ['VSS']
    for j in range(Nn):
        ng = c.get('ngn', ngf(Wn))
        head = (f"; pull-down {Nn} x {Wn:.3f}u/{Ln}u in series, {ng} fingers: short units = high VT (balances the PMOS); " if Ln <= 0.13 else f"; pull-down {Nn} x {Wn:.3f}u/{Ln}u in series, {ng} fingers: L {Ln}u lowers VTN (0.01 um a code: the VT share of the step); ")
        cm = (head + f"W sets T_k and the trip current; area {Nn*Wn*Ln:.1f} um2 for matching") if j == 0 else "; series unit of the pull-down stack"
        L.append(f"XMN{j+1} {nodes[j]} VH {nodes[j+1]} VSS sg13_lv_nmos w={Wn:.3f}u l={Ln}u ng={c.get('ngn', ngf(Wn))} m=1 {cm}")
    nodes = ['VREG'] + [f"p{j}" for j in range(1, Np)] + ['A']
    for j in range(Np):
        ng = c.get('ngp', ngf(Wp))
        cm = (f"; pull-up {Np} x {Wp:.3f}u/{Lp}u in series, {ng} fingers: W/(Np*L) against the NMOS sets T_k; "
              f"L graded with k (lower |VTP| up the codes); area {Np*Wp*Lp:.1f} um2 for matching") if j == 0 else "; series unit of the pull-up stack"
        L.append(f"XMP{j+1} {nodes[j+1]} VH {nodes[j]} VREG sg13_lv_pmos w={Wp:.3f}u l={Lp}u ng={c.get('ngp', ngf(Wp))} m=1 {cm}")
    L.append("XMN2B B A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; gain booster, minimum size (light load on A)")
    L.append("XMP2B B A VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; gain booster; 2x the NMOS W to put its trip near VREG/2")
    L.append(f".ends tiq_cmp{k}")
    return L
def write(table, fn):
    L = ["* ==================================================================================================",
         "* cells/tiq_array.spice -- 31 threshold-inverter (TIQ) comparators",
         "* ==================================================================================================",
         "* IHP SG13G2, sg13_lv MOS only.",
         "* Port order fixed by the block brief: VH VREG VSS A1..A31 B1..B31. Both inverters run on VREG/VSS.",
         "* Comparator k trips (B_k crosses VREG/2) at 360 + 6.25*k mV on VREG = 0.82 V (tt, 27 C).",
         "* First inverter: pull-down = series stack of Nn NMOS units Wn/Ln; pull-up = series stack of Np PMOS units Wp/Lp.",
         "*  - Stacks of short units: the halo makes a short unit's VT high (0.40-0.47 V), so the stack is a",
         "*    long, weak, well-matched device that still has the high VT needed to balance the PMOS near",
         "*    VREG/2 (inversion levels of N and P alike -> dT/dVREG near 1/2). Longer single devices have",
         "*    VTN 0.15-0.2 V, which puts the NMOS in strong inversion and s near 0.75.",
         "*  - Ln grades 0.28 um (k=1) -> 0.13 um (k=16) in equal 0.01 um steps (VTN lower for the low",
         "*    codes); Lp = 0.13 + 0.005 (k-1) + 0.001 (k-16)^2 um for k > 16, on the 5 nm grid: part of",
         "*    each step comes from VT, not from W/L, which keeps s_k near s_16; the VT share does not",
         "*    shrink at cold as the W/L share does. Equal steps: uneven ones left alternate wide and",
         "*    narrow codes at -40 and 85 C.",
         "*  - Four fingers on every device: the kit's VT moves with the finger width, so a finger count",
         "*    that changes with k put kinks in the thresholds at cold (2.3 mV codes at ss, -40 C); narrow",
         "*    NMOS fingers also raise VTN, which holds the NMOS in weaker inversion (s16 0.51-0.55).",
         "*  - W of both set per k so every comparator carries about the same current at its own trip",
         "*    point (5 uA at tt for k<=12, tapering to 0.4 uA at k=31 where the PMOS runs at |VGS| = 0.27 V).",
         "*  - Series unit counts from the area rule: NMOS Nn*Wn*Ln >= 6 um2, PMOS >= 3 um2 (sigma(T) ~ 1 mV);",
         "*    the counts of the first cut are kept: with four fingers the NMOS areas came out 7-11 um2.",
         "* Second inverter: minimum size gain booster, PMOS 2x wider so its trip sits near VREG/2.",
         "* Sizes: W solved at tt/27 C/0.82 V under the rules above (table: cells/tiq_array_sizes.json).",
         "* GENERATED by cells/gen_tiq_array.py from that table: do not edit by hand.", ""]
    for k in range(1, 32):
        L += cmp_subckt(k, table[str(k)]); L.append("")
    ports = " ".join(f"A{k}" for k in range(1,32)) + " " + " ".join(f"B{k}" for k in range(1,32))
    L.append(f".subckt tiq_array VH VREG VSS {ports}")
    for k in range(1, 32):
        L.append(f"XC{k} VH VREG VSS A{k} B{k} tiq_cmp{k}")
    L.append(".ends tiq_array")
    open(fn, 'w').write("\n".join(L) + "\n")
if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    write(json.load(open(os.path.join(here, "tiq_array_sizes.json"))), os.path.join(here, "tiq_array.spice"))
