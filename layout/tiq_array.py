# ==================================================================================================
# layout/tiq_array.py -- the TIQ array's layout in klayout.db
# ==================================================================================================
# 31 comparators and two dummies, IHP SG13G2.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/tiq_array.py [OUT.gds]
# Sizes come from the generated netlist cells/tiq_array.spice. Units: um.
import math
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAY = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
       "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0), "nsdblock": (7, 21)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
ROWGAP = 0.50        # between the folds of a stack
FGAP = 0.30          # between the finger rows of a fold
TRACK = 0.42         # M2 track pitch over a strip
VIA, CNT = 0.19, 0.16

ly = db.Layout()
ly.dbu = 0.001


def g(x):
    """On the 5 nm grid."""
    return round(x / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*LAY[layer])).insert(db.DBox(g(x0), g(y0), g(x1), g(y1)))


def sq(cell, layer, cx, cy, size):
    cx, cy = g(cx), g(cy)
    box(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via1(cell, cx, cy, m2=True):
    """Via1 with its Metal1 (0.01 side, 0.05 end) and Metal2 landing."""
    cx, cy = g(cx), g(cy)
    sq(cell, "v1", cx, cy, VIA)
    box(cell, "m1", cx - 0.105, cy - 0.145, cx + 0.105, cy + 0.145)
    if m2:
        box(cell, "m2", cx - 0.145, cy - 0.13, cx + 0.145, cy + 0.13)


def stack_via(cell, cx, cy):
    """Metal1 rail to Metal3 strap."""
    sq(cell, "v1", cx, cy, VIA)
    sq(cell, "m2", cx, cy, 0.40)
    sq(cell, "v2", cx, cy, VIA)


def poly_contact(cell, cx, cy):
    sq(cell, "poly", cx, cy, 0.30)
    sq(cell, "cont", cx, cy, CNT)
    sq(cell, "m1", cx, cy, 0.30)


def um(value):
    return float(value.rstrip("u"))


def sizes(path):
    """{k: {"n": (units, w, l, ng), "p": (...)}} of the first inverters, from the netlist."""
    found, cur = {}, None
    for line in open(path):
        line = line.split(";")[0].strip()
        if m := re.match(r"\.subckt tiq_cmp(\d+)\b", line):
            cur = found.setdefault(int(m[1]), {"n": [], "p": []})
        elif line.startswith(".ends"):
            cur = None
        elif cur is not None and line[:1].upper() == "X":
            t = line.split()
            par = dict(kv.split("=") for kv in t[6:])
            if t[2] == "VH":
                cur["n" if "nmos" in t[5] else "p"].append((um(par["w"]), um(par["l"]), int(par["ng"])))
    out = {}
    for k, c in found.items():
        out[k] = {}
        for kind in "np":
            assert len(set(c[kind])) == 1, f"comparator {k}: unequal {kind} units"
            w, l, ng = c[kind][0]
            out[k][kind] = (len(c[kind]), w, l, ng)
    return out


def finger(w):
    """A finger's width on the 5 nm grid, on 10 nm under 0.3 um (the PCell's contacts need it)."""
    return g(w) if w >= 0.3 else round(w, 2)


def pcell(kind, **par):
    return ly.create_cell(kind, "SG13_dev", {k: v for k, v in par.items()})


def parts(cell, layer):
    """Merged shapes of a layer in a cell, as boxes sorted by x (um)."""
    region = db.Region(cell.begin_shapes_rec(ly.layer(*LAY[layer]))).merged()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


def fold(n, gmax):
    """A chain of n gates folded into rows of at most gmax, serpentine: [(offset in gate pitches, nodes)]."""
    count = math.ceil(n / gmax)
    sizes_, left = [], n
    for i in range(count):
        sizes_.append(math.ceil(left / (count - i)))
        left -= sizes_[-1]
    rows, start, off = [], 0, 0
    for i, gates in enumerate(sizes_):
        nodes = list(range(start, start + gates + 1))
        if i % 2:
            off += sizes_[i - 1] - gates
            nodes.reverse()
        rows.append((off, nodes))
        start += gates
    return rows


def tracks_fit(count, wf):
    """Metal2 tracks for `count` inner nodes over a finger of width wf."""
    return count == 0 or (count == 1 and wf >= 0.5) or (count > 1 and (wf - 0.5) / (count - 1) >= TRACK - 1e-9)


def rows_of(n, wf, l, f, gmax, lmax=None):
    """A stack of n series units, f fingers each: [(offset in gate pitches, group, node of each region)].
    In one row, as mirrored copies of the chain, if that row is no longer than lmax and the inner
    nodes' Metal2 tracks fit the finger width; otherwise the chain folded (fold) and each fold
    drawn f times, one finger a row, the rows' columns joined in Metal1 (no tracks)."""
    if lmax is not None and f > 1 and f * n * (l + 0.38) + 0.30 <= lmax + 1e-9 and tracks_fit(n - 1, wf):
        return [(0, 0, [(r % n if (r // n) % 2 == 0 else n - r % n) if r < f * n else (0 if f % 2 == 0 else n)
                         for r in range(f * n + 1)])]
    return [(off, i, nodes) for i, (off, nodes) in enumerate(fold(n, gmax)) for _ in range(f)]


def levels(rows, wf):
    """Distance of each row from the stack's edge: FGAP between fingers, ROWGAP between folds."""
    out = [0.0]
    for a, b in zip(rows, rows[1:]):
        out.append(out[-1] + wf + (FGAP if a[1] == b[1] else ROWGAP))
    return out


class Strip:
    """One row of a stack: a PCell of `gates` series gates placed at (x, y) (active's lower left)."""

    def __init__(self, cell, kind, gates, wf, l, x, y):
        self.pc = pcell(kind, w=f"{gates * wf:.3f}u", l=f"{l:.3f}u", ng=str(gates))
        cell.insert(db.DCellInstArray(self.pc.cell_index(), db.DTrans(g(x), g(y))))
        move = lambda b: b.moved(db.DVector(g(x), g(y)))  # noqa: E731
        self.cols = [move(b) for b in parts(self.pc, "m1")]
        self.gates = [move(b) for b in parts(self.pc, "poly")]
        self.bottom, self.top = g(y), g(y + wf)
        assert len(self.cols) == gates + 1 and len(self.gates) == gates, "unexpected PCell geometry"


def stack(cell, kind, n, wf, l, f, gmax, lmax, x, y_edge, down):
    """Rows of a stack from y_edge, the first row holding node A: downwards for the NMOS (A = node 0,
    VSS = n), upwards for the PMOS (nodes counted from VREG, A = n)."""
    rows = rows_of(n, wf, l, f, gmax, lmax)
    out = []
    for (off, _, nodes), dy in zip(rows, levels(rows, wf)):
        y = y_edge - dy - wf if down else y_edge + dy
        s = Strip(cell, kind, len(nodes) - 1, wf, l, x + off * (l + 0.38), y)
        s.nodes = nodes if down else [n - j for j in nodes]
        out.append(s)
    return out


def join_rows(cell, strips):
    """Metal1 from row to row where a column holds the same node in both (fingers, serpentine turns)."""
    for a, b in zip(strips, strips[1:]):
        joined = 0
        for ca, na in zip(a.cols, a.nodes):
            for cb, nb in zip(b.cols, b.nodes):
                if abs(ca.left - cb.left) < 1e-6 and na == nb:
                    box(cell, "m1", ca.left, min(a.top, b.top), ca.right, max(a.bottom, b.bottom))
                    joined += 1
        assert joined, "rows of a stack not joined"


def gate_bar(cell, strips, x_pad, y0, y1):
    """All gates of a stack to one poly bar (y0..y1), contacted at its left end (x_pad)."""
    for s in strips:
        for b in s.gates:
            box(cell, "poly", b.left, min(s.bottom, y0), b.right, max(s.top, y1))
    box(cell, "poly", x_pad - 0.15, y0, max(b.right for b in strips[0].gates), y1)
    poly_contact(cell, x_pad, (y0 + y1) / 2)


def internal_tracks(cell, s, n):
    """Internal nodes that recur in a row (mirrored fingers): one Metal2 track each."""
    inner = [j for j in range(1, n) if s.nodes.count(j) > 1]
    if not inner:
        return
    step = min(0.45, (s.top - s.bottom - 0.5) / max(1, len(inner) - 1))
    assert step >= TRACK - 1e-9, "too many tracks for the finger width"
    for t, j in enumerate(inner):
        y = s.bottom + 0.25 + t * step
        xs = [s.cols[r].center().x for r, node in enumerate(s.nodes) if node == j]
        for cx in xs:
            via1(cell, cx, y, m2=False)
        box(cell, "m2", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)


def tie_all(cell, strips, pad, y0, y1, rail_y):
    """A dummy's stack: every region and its gate bar onto one Metal2 plate, down or up to its rail."""
    for s in strips:
        for c in s.cols:
            via1(cell, c.center().x, (s.bottom + s.top) / 2)
    via1(cell, *pad)
    xs = [c.center().x for s in strips for c in s.cols] + [pad[0]]
    box(cell, "m2", min(xs) - 0.2, y0, max(xs) + 0.2, y1)
    for cx in xs[::3]:
        sq(cell, "v1", cx, rail_y, VIA)


def no_devices(cell):
    """A dummy's stacks as bare poly over bare active: no implant (pSD off, nSD:block on), no contacts
    in the active (nSDB.e), so the extraction finds no transistor; metal, poly and active stay drawn."""
    cell.flatten(True)
    act = db.Region(cell.shapes(ly.layer(*LAY["act"]))).merged()
    cont = cell.shapes(ly.layer(*LAY["cont"]))
    for s in [s for s in cont.each() if not db.Region(s.polygon).inside(act).is_empty()]:
        cont.erase(s)
    cell.shapes(ly.layer(*LAY["psd"])).clear()
    cell.shapes(ly.layer(*LAY["nsdblock"])).insert(act.sized(200).sized(300).sized(-300))  # no notch (nSDB.b)


def main(out):
    table = sizes(os.path.join(ROOT, "cells/tiq_array.spice"))
    ks = sorted(table)
    assert ks == list(range(1, 32)), "the netlist must hold tiq_cmp1..31"
    units = {k: {kind: (n, finger(w / ng), l, ng) for kind, (n, w, l, ng) in table[k].items()} for k in ks}
    stacks = [u[kind] for u in units.values() for kind in "np"]

    def length(n, wf, l, f, gmax, lmax=None):
        return max((len(nodes) - 1 + off) * (l + 0.38) + 0.30 for off, _, nodes in rows_of(n, wf, l, f, gmax, lmax))

    def height(n, wf, l, f, gmax, lmax):
        rows = rows_of(n, wf, l, f, gmax, lmax)
        return levels(rows, wf)[-1] + wf

    def plan(gmax):
        """Area, pitch and stack heights with folds of at most gmax gates; a stack's fingers go in one
        row where that row is no longer than the longest fold."""
        lmax = max(length(*u, gmax) for u in stacks)
        p = g(math.ceil((X0 + max(length(*u, gmax, lmax) for u in stacks) + 0.70 + 0.87 + 0.50) / 0.05) * 0.05)
        hn = max(height(*u["n"], gmax, lmax) for u in units.values())
        hp = max(height(*u["p"], gmax, lmax) for u in units.values())
        return p * (hn + hp + 6.4), gmax, lmax, p, hn, hp

    # Columns: strips from X0, the VH pad left of them, the second inverter at XI; the folds that
    # give the least area.
    X0, PAD = 1.0, 0.40
    _, gmax, lmax, P, hn, hp = min(plan(gmax) for gmax in range(2, 41))
    XI = g(P - 0.87 - 0.50)
    # Levels, bottom up.
    RAIL_N = (0.0, 1.2)
    YN = g(1.8 + hn)                          # top of the NMOS rows
    NBAR = (YN + 0.25, YN + 0.55)
    ABAR = (YN + 0.80, YN + 1.10)
    NW0 = YN + 1.20
    PBAR = (YN + 1.35, YN + 1.65)
    YP = YN + 1.90                            # bottom of the PMOS rows
    RAIL_P = (YP + hp + 0.6, YP + hp + 1.8)
    H = RAIL_P[1] + 0.3
    VH = (YN + 0.30, YN + 1.60)

    top = ly.create_cell("tiq_array")
    columns = [(0, 1, True)] + [(i, k, False) for i, k in enumerate(ks, 1)] + [(32, 31, True)]
    ports = []
    for i, k, dummy in columns:
        cell = ly.create_cell(f"tiq_dummy{i}" if dummy else f"tiq_cmp{k}")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(g(i * P), 0)))
        nn, wn, ln, fn = units[k]["n"]
        np_, wp, lp, fp = units[k]["p"]
        ns = stack(cell, "nmos", nn, wn, ln, fn, gmax, lmax, X0, YN, True)
        ps = stack(cell, "pmos", np_, wp, lp, fp, gmax, lmax, X0, YP, False)
        xpad = X0 - PAD
        gate_bar(cell, ns, xpad, *NBAR)
        gate_bar(cell, ps, xpad, *PBAR)
        npad, ppad = (xpad, sum(NBAR) / 2), (xpad, sum(PBAR) / 2)
        join_rows(cell, ns)
        join_rows(cell, ps)
        if dummy:
            tie_all(cell, ns, npad, RAIL_N[0] + 0.3, NBAR[1] + 0.1, sum(RAIL_N) / 2)
            tie_all(cell, ps, ppad, PBAR[0] - 0.1, RAIL_P[1] - 0.3, sum(RAIL_P) / 2)
            no_devices(cell)
            continue
        # first inverter: inner nodes, A up/down to the A bar, VSS down, VREG up
        for s in ns + ps:
            internal_tracks(cell, s, nn if s in ns else np_)
        a_cols = [c for c, node in zip(ns[0].cols, ns[0].nodes) if node == 0]
        a_cols += [c for c, node in zip(ps[0].cols, ps[0].nodes) if node == np_]
        for c in [c for c, node in zip(ns[0].cols, ns[0].nodes) if node == 0]:
            box(cell, "m1", c.left, c.top, c.right, ABAR[1])
        for c in [c for c, node in zip(ps[0].cols, ps[0].nodes) if node == np_]:
            box(cell, "m1", c.left, ABAR[0], c.right, c.bottom)
        for c in [c for c, node in zip(ns[-1].cols, ns[-1].nodes) if node == nn]:
            box(cell, "m1", c.left, RAIL_N[1] - 0.2, c.right, c.bottom)
        for c in [c for c, node in zip(ps[-1].cols, ps[-1].nodes) if node == 0]:
            box(cell, "m1", c.left, c.top, c.right, RAIL_P[0] + 0.2)
        # VH: both gate bars to one Metal2 line, onto the Metal3 strap
        via1(cell, *npad)
        via1(cell, *ppad)
        box(cell, "m2", xpad - 0.15, NBAR[0], xpad + 0.15, PBAR[1])
        sq(cell, "v2", xpad, sum(VH) / 2, VIA)
        # second inverter: NMOS top at YN, PMOS bottom at YP, one poly gate contacted on the A bar
        n2 = pcell("nmos", w="0.15u", l="0.13u", ng="1")
        p2 = pcell("pmos", w="0.3u", l="0.13u", ng="1")
        gn, gp = parts(n2, "poly")[0], parts(p2, "poly")[0]
        an = db.DBox()
        for b in parts(n2, "act"):
            an += b
        xn, yn = XI, YN - an.top
        xp, yp = XI + gn.left - gp.left, YP
        cell.insert(db.DCellInstArray(n2.cell_index(), db.DTrans(g(xn), g(yn))))
        cell.insert(db.DCellInstArray(p2.cell_index(), db.DTrans(g(xp), g(yp))))
        gx0, gx1 = XI + gn.left, XI + gn.right
        box(cell, "poly", gx0, yn + gn.top - 0.05, gx1, yp + gp.bottom + 0.05)
        gcx = (gx0 + gx1) / 2
        poly_contact(cell, gcx, sum(ABAR) / 2)
        box(cell, "m1", min(c.left for c in a_cols), ABAR[0], gcx + 0.15, ABAR[1])
        (sn, dn), (sp, dp) = [[b.moved(db.DVector(x, y)) for b in parts(pc, "m1")]
                              for pc, x, y in ((n2, xn, yn), (p2, xp, yp))]
        box(cell, "m1", sn.left, RAIL_N[1] - 0.2, sn.right, sn.bottom)
        box(cell, "m1", sp.left, sp.top, sp.right, RAIL_P[0] + 0.2)
        for c in (dn, dp):
            via1(cell, c.center().x, c.center().y)
            sq(cell, "m1", c.center().x, c.center().y, 0.32)
        box(cell, "m2", dn.center().x - 0.13, dn.center().y, dn.center().x + 0.13, dp.center().y)
        x = i * P
        ports.append(("m1", f"A{k}", x + min(c.left for c in a_cols) + 0.08, sum(ABAR) / 2))
        ports.append(("m2", f"B{k}", x + dn.center().x, (dn.center().y + dp.center().y) / 2))

    # Rails, taps, wells and straps along the array; VH, VREG and VSS labelled at both ends.
    W = 33 * P
    box(top, "m1", 0, RAIL_N[0], W, RAIL_N[1])
    box(top, "m1", 0, RAIL_P[0], W, RAIL_P[1])
    box(top, "nwell", 0, NW0, W, H)
    # substrate tie under VSS and well tie under VREG, the array's whole length (LU.a, LU.b)
    for rail, y0 in (("ptap1", RAIL_N[0] + 0.1), ("ntap1", RAIL_P[0] + 0.1)):
        tap = pcell(rail, w=f"{W - 1.0:.2f}u", l="1.0u")
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0.5, g(y0))))
    for lo, hi in (RAIL_N, RAIL_P, VH):
        box(top, "m3", 0, lo, W, hi)
    for j in range(int((W - 2 * P) / 2.0)):      # the dummies' plates take the ends
        cx = P + 1.0 + 2.0 * j
        stack_via(top, cx, sum(RAIL_N) / 2)
        stack_via(top, cx, sum(RAIL_P) / 2)
    for name, (lo, hi) in (("VSS", RAIL_N), ("VREG", RAIL_P), ("VH", VH)):
        for x in (0.5, W - 0.5):
            ports.append(("m3", name, x, (lo + hi) / 2))
    for layer, name, x, y in ports:
        top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(g(x), g(y))))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    print(f"tiq_array: {W:.2f} x {H:.2f} um = {W * H:.0f} um2, pitch {P:.2f} um, folds of at most {gmax} gates, {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/tiq_array.gds"))
