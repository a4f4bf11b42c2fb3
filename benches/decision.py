#!/usr/bin/env python3
# ==================================================================================================
# benches/decision.py -- bench `decision` (command): each comparator's decision time
# ==================================================================================================
import csv
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5.deck import header_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OSDI = os.path.join(KIT, "libs.tech/ngspice/osdi")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

K = range(1, 32)
# VREG is the rail of the trimmed part at the corner's temperature and supply: trimmed at 27 C and
# 1.2 V on the comparators and their rail (the static plant of the trim, without the shifters)
TRIM_TEMP, TRIM_VDD = 27, 1.2
MID = 0.460
HALF_LSB = 3.125e-3
LOW, HIGH = 0.300, 0.620    # full-scale input before the step
STEP_AT = 10e-9
EDGE = 1e-9
STOP = 6.01e-6              # 6 us after the step: twelve times the row's limit
SWEEP = (0.300, 0.620, 0.0001)
WIRE = "8f"                 # the core's wire estimate on every A_k and B_k


# ---- the extracted array, one subcircuit a comparator ----------------------------------------------
def subckt_text(path, name, seen=None):
    """The body of subcircuit `name` in a netlist file or the files it includes."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return None
    seen.add(path)
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            inside, body = True, [line]
        elif inside:
            body.append(line)
            if head == ".ends":
                return body
        elif head == ".include":
            found = subckt_text(os.path.join(os.path.dirname(path), words[1].strip("'\"")), name, seen)
            if found:
                return found
    return None


def owner(net):
    """The comparator a net of the array belongs to, None for VH and the rails."""
    m = re.fullmatch(r"[AB](\d+)", net) or re.fullmatch(r"xc(\d+)_\w+", net, re.I)
    return int(m.group(1)) if m else None


def split_array(body):
    """One subcircuit cmp_k (VH VREG VSS A B) a comparator, from the flat array. Coupling between
    two comparators' nets (at most a few hundredths of a fF) goes to VSS on both sides. The
    capacitance among VH, VREG and VSS lies across the bench's ideal sources, and the floating
    metal pieces (net_*) couple only to those: both are left out."""
    ports = body[0].split()[2:]
    parts = {k: [] for k in K}
    for line in body[1:-1]:
        words = line.split()
        if line.startswith("*") or not words:
            continue
        name = words[0]
        if name[0] in "Cc":
            a, b, value = words[1], words[2], words[3]
            ka, kb = owner(a), owner(b)
            if ka and kb and ka != kb:
                parts[ka].append(f"{name}a {a} VSS {value}")
                parts[kb].append(f"{name}b {b} VSS {value}")
            elif ka or kb:
                parts[ka or kb].append(line)
            elif not (ka or kb) and all(n in ("VH", "VREG", "VSS") or n.startswith("net_") for n in (a, b)):
                continue
            else:
                raise SystemExit(f"error: capacitor {name} of the array joins no comparator's net")
        elif name[0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w][:-1]
            ks = {owner(n) for n in nets} - {None}
            if len(ks) != 1:
                raise SystemExit(f"error: device {name} of the array belongs to {sorted(ks)} comparators")
            parts[ks.pop()].append(line)
        elif name.startswith("Rfloat") and words[1].startswith("net_"):
            continue
        else:
            raise SystemExit(f"error: unread line in the array: {line}")
    if ports[:3] != ["VH", "VREG", "VSS"]:
        raise SystemExit(f"error: the array's ports begin {ports[:3]}")
    out = []
    for k in K:
        if not parts[k]:
            raise SystemExit(f"error: no devices found for comparator {k}")
        text = "\n".join(parts[k])
        text = re.sub(rf"\bA{k}\b", "A", text)
        text = re.sub(rf"\bB{k}\b", "B", text)
        out += [f".subckt cmp_{k} VH VREG VSS A B", text, f".ends cmp_{k}"]
    return out


# ---- decks --------------------------------------------------------------------------------------------
def run(folder, name, lines):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(OSDI, m)}\n")
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    # a singular-matrix warning on the way to an operating point is not a failure; a failed step is
    bad = re.search(r"(?im)^.*(error|timestep too small|failed).*$", p.stdout + p.stderr)
    if p.returncode or bad:
        sys.exit(f"error: deck {name} failed ({bad.group(0).strip() if bad else p.returncode}): see {folder}/{name}.log")
    sys.stderr.write(f"{name}: {time.time() - t0:.0f} s\n")
    return p.stdout


def rail_deck(header, netlist, vdd, name):
    """The comparators, regulator and ladder, the switch held in track, the input at mid-scale."""
    lines = [f"* {name}", header.rstrip("\n"), f".include {netlist}",
             f".include {os.path.join(ROOT, 'cells', 'tiq5_rail.spice')}",
             f"VDD vdd 0 dc {vdd}", "VREF vref 0 dc {vref}", f"VIN vin 0 dc {MID}",
             "VPD pd 0 dc 0", f"VTRK trk 0 dc {vdd}", "VTRKB trkb 0 dc 0"]
    lines += [f"VTRIM{i} trim{i} 0 dc 0" for i in range(5)]
    lines += ["XRAIL vdd 0 vin vref pd trk trkb trim0 trim1 trim2 trim3 trim4 vreg "
              + " ".join(f"b{k}" for k in K) + " tiq5_rail",
              ".option method=gear reltol=1e-4", ".control"]
    return lines


def set_trim(code, vdd):
    return [f"alter VTRIM{i} dc={vdd if (code >> i) & 1 else 0}" for i in range(5)]


def trim_code(header, netlist, folder):
    """The trim procedure's search on the static rail at 27 C and 1.2 V, MSB first: the TRIM above
    the highest that still trips comparator 16 at 460 mV (the end code where none or every one does)."""
    trim_header = header_at(header, TRIM_TEMP, TRIM_VDD)

    def reads_16(code):
        lines = rail_deck(trim_header, netlist, TRIM_VDD, f"trim search, TRIM {code}")
        lines += set_trim(code, TRIM_VDD) + ["op", "echo READ $&v(b16) $&v(vreg)", ".endc", ".end"]
        m = re.search(r"^READ (\S+) (\S+)", run(folder, f"trim{code}", lines), re.M)
        if not m:
            sys.exit(f"error: the trim deck did not read comparator 16 at TRIM {code}")
        return float(m.group(1)) > float(m.group(2)) / 2

    high, found = 0, False
    for bit in reversed(range(5)):
        if reads_16(high | 1 << bit):
            high, found = high | 1 << bit, True
    if not found and not reads_16(0):
        return 0
    return min(high + 1, 31)


def rail(header, netlist, vdd, code, folder):
    """VREG of the part at its TRIM at this corner's temperature and supply."""
    lines = rail_deck(header, netlist, vdd, f"rail at TRIM {code}")
    lines += set_trim(code, vdd) + ["op", "echo VREG $&v(vreg)", ".endc", ".end"]
    out = run(folder, "rail", lines)
    m = re.search(r"^VREG\s+(\S+)", out, re.M)
    if not m:
        sys.exit("error: the rail deck printed no VREG")
    return float(m.group(1))


def bench(header, netlist, comparators, vdd, vreg, sources):
    """The 31 comparators, each on its own input (VH_k = VBASE + V_k), with the level shifters and
    the core's wire estimates; each T_k drives one standard-cell input, as in the core."""
    lines = [header.rstrip("\n"), f".include {netlist}", f".include {STDCELLS}", *comparators,
             f"VDD vdd 0 dc {vdd}", f"VR vreg 0 dc {vreg:.6f}", "VPD pd 0 dc 0", "VBASE vbase 0 dc 0"]
    for k in K:
        lines += [f"V{k} vh{k} vbase {sources[k]}",
                  f"XC{k} vh{k} vreg 0 a{k} b{k} cmp_{k}",
                  f"CWA{k} a{k} 0 {WIRE}", f"CWB{k} b{k} 0 {WIRE}",
                  f"XL{k} tl{k} t{k} vdd 0 sg13g2_inv_1"]
    lines.append("XLS " + " ".join(f"a{k}" for k in K) + " " + " ".join(f"b{k}" for k in K)
                 + " pd " + " ".join(f"t{k}" for k in K) + " vdd 0 level_shifters")
    lines.append(".option method=gear reltol=1e-4")
    return lines


def columns(path):
    rows = []
    with open(path) as f:
        for line in f:
            words = line.split()
            if words:
                rows.append([float(w) for w in words])
    return rows


def crossing(rows, col, level, rising, after=0.0):
    """First time (or sweep value) past `after` at which column `col` crosses `level`."""
    for r0, r1 in zip(rows, rows[1:]):
        if r1[0] <= after:
            continue
        y0, y1 = r0[col], r1[col]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            return r0[0] + (level - y0) * (r1[0] - r0[0]) / (y1 - y0)
    return None


def main():
    t0 = time.time()
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(k)]
    if missing:
        sys.exit(f"error: {', '.join(missing)} not set: run this bench through signoff")
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    out = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.path.join(out, "decision")

    body = subckt_text(netlist, "tiq_array")
    if not body:
        sys.exit("error: no subcircuit tiq_array in the sign-off netlist")
    comparators = split_array(body)
    code = trim_code(header, netlist, work)
    vreg = rail(header, netlist, vdd, code, work)
    print(f"trim_code = {code}")
    print(f"vreg_v = {vreg:.5f}")

    # thresholds: one rising DC sweep of every input at once
    sources = {k: "dc 0" for k in K}
    lines = ["* decision: thresholds"] + bench(header, netlist, comparators, vdd, vreg, sources)
    save = " ".join(f"v(t{k})" for k in K)
    lines += [".control", f"save {save}", f"dc VBASE {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              f"wrdata thresholds.txt {save}", ".endc", ".end"]
    run(work, "thresholds", lines)
    rows = columns(os.path.join(work, "thresholds.txt"))
    thresholds = {}
    for k in K:
        t = crossing([[r[0], r[2 * k - 1]] for r in rows], 1, vdd / 2, True)
        if t is None:
            sys.exit(f"error: T{k} does not cross VDD/2 over {SWEEP[0]}-{SWEEP[1]} V")
        thresholds[k] = t

    # decisions: a full-scale step to half an LSB past each threshold, both ways
    results = {}
    for way, start, sign in (("rise", LOW, 1), ("fall", HIGH, -1)):
        sources = {k: f"dc 0 pwl(0 {start} {STEP_AT} {start} {STEP_AT + EDGE} "
                      f"{thresholds[k] + sign * HALF_LSB:.6f})" for k in K}
        lines = [f"* decision: {way}"] + bench(header, netlist, comparators, vdd, vreg, sources)
        lines += [".control", f"save {save}", f"tran 1n {STOP} 0 2n",
                  f"wrdata {way}.txt {save}", ".endc", ".end"]
        run(work, way, lines)
        rows = columns(os.path.join(work, f"{way}.txt"))
        end = rows[-1][0]
        for k in K:
            t = crossing([[r[0], r[2 * k - 1]] for r in rows], 1, vdd / 2, sign > 0, STEP_AT)
            results[(k, way)] = (t - STEP_AT) * 1e9 if t is not None else None
        results[("end", way)] = (end - STEP_AT) * 1e9

    # figures: an undecided comparator counts as the transient's whole length, and is counted
    worst, undecided, per_code = 0.0, 0, {}
    with open(os.path.join(out, "decision.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["k", "t_k_mv", "rise_ns", "fall_ns"])
        for k in K:
            row = [k, f"{thresholds[k] * 1000:.3f}"]
            per_code[k] = 0.0
            for way in ("rise", "fall"):
                t = results[(k, way)]
                if t is None:
                    undecided += 1
                    t = results[("end", way)]
                    row.append(f">{t:.1f}")
                else:
                    row.append(f"{t:.1f}")
                per_code[k] = max(per_code[k], t)
            worst = max(worst, per_code[k])
            w.writerow(row)
    for k in K:
        print(f"decision_t{k}_ns = {per_code[k]:.1f}")
    print(f"undecided = {undecided}")
    print(f"decision_max_ns = {worst:.1f}")
    print(f"run_time_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    main()
