#!/usr/bin/env python3
# ==================================================================================================
# benches/model.py -- bench `model`: the real-number model against the transistors
# ==================================================================================================
# The real-number model of the analog core (rtl/tiq5_model.sv) built from this corner's block
# simulations, run with the product's logic in Icarus, against the whole core's transistors at
# the same TRIM code.
# Compared (agreement_lsb): for each k = 1..31, the model's static transition (switch held in
# track, so no tracking error, as in a DC sweep; the input rising, so the comparator's rising
# threshold) against the rising transition of the transistors' DC sweep (plant.StaticDC: the
# whole core, extracted array where drawn, TRK held, VH where T_k crosses VDD/2); both as VH.
# inl_abs_lsb: endpoint fit of the transitions of the model's long sampled ramp, 1 MS/s, CODE[4:0]
# read from the product's logic, against LSB = 6.25 mV. Everything at the run's supply and
# temperature, the model's trim included (the production trim's 27 C, 1.2 V is the trimmed bench's).
import bisect
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tiq5 import deck, part, plant, transfer, trim  # noqa: E402
from tiq5.ngspice import Session  # noqa: E402
from tiq5.part import say  # noqa: E402

ROOT = deck.ROOT
VVP = os.path.join(ROOT, "build", "model", "tiq5_model_tb.vvp")
K = range(1, 32)
ARRAY_PORTS = ("vh vreg 0 " + " ".join(f"a{k}" for k in K) + " " + " ".join(f"b{k}" for k in K)
               + " tiq_array")
# each array output drives one level-shifter NMOS gate and its wiring (as the array bench)
ARRAY_LOADS = [f"CA{k} a{k} 0 6f\nCB{k} b{k} 0 6f" for k in K]
# array alone: rails, and a rising sweep of VH over a window in proportion to the rail (T1 to
# T31 lie at 0.43-0.69 VREG at tt and ss_cold; a crossing within WIN_EDGE of an end voids the run)
VREG_GRID = [0.70, 0.74, 0.78, 0.82, 0.86, 0.90, 0.94]
WIN_LO, WIN_HI, VH_STEP = 0.36, 0.78, 0.00025
WIN_EDGE = 0.010
VREG_HYST = 0.82                    # the rail of the one falling sweep (array_hysteresis_mv)
# regulator and ladder: VREG at each TRIM (array at 460 mV), each code held CODE_US in one
# transient and read at its end (settled: moved less than SETTLED_V over its last quarter),
# and over VH at TRIM 16 (its load)
CODE_US = 2.0
SETTLED_V = 10e-6
LOAD_LO, LOAD_HI, LOAD_STEP = 0.30, 0.62, 0.001
# switch: held inputs, one frame each, from 40 mV below
SW_LEVELS = [0.30 + 0.04 * i for i in range(9)]
SW_T1, SW_T2 = 200e-9, 350e-9       # two points of the track phase for tau
# model runs
STATIC_RATE = 0.5                   # mV/us, switch held in track
RAMP_PER_LSB = 100                  # conversions per LSB in the long ramp
RAMP_LO, RAMP_HI = 300.0, 620.0


class BenchError(RuntimeError):
    pass


def t0():
    return time.time()


def log(msg):
    sys.stderr.write(msg + "\n")
    sys.stderr.flush()


# --- block decks --------------------------------------------------------------------------------

def write(env, name, lines):
    path = os.path.join(env.dir, name)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def array_deck(env):
    return write(env, "model_array.cir", [
        "* model bench: the TIQ array alone, on a rail from the bench",
        env.header_text.rstrip("\n"),
        f".include {env.netlist}",
        "VR vreg 0 dc 0.82",
        "VH vh 0 dc 0.46",
        "XARR " + ARRAY_PORTS,
        *ARRAY_LOADS,
        deck.OPTIONS + " klu",          # Sparse factors the extracted array three times as slowly
        ".end"])


def rail_deck(env, code=None):
    """TRIM[4:0] at VDD levels: held at code, or (None) stepping through the codes 0..31, one
    every CODE_US (1 ns edges)."""
    lines = [
        "* model bench: regulator and trim ladder, the TIQ array as load",
        env.header_text.rstrip("\n"),
        f".include {env.netlist}",
        "VDD vdd 0 dc {vdd}",
        "VREF vref 0 dc {vref}",
        "VPD pd 0 dc 0",
        "VH vh 0 dc 0.46",
        "XREG vref fb vreg pd vdd 0 regulator",
        "XLAD vreg fb trim0 trim1 trim2 trim3 trim4 vdd 0 trim_ladder",
        "XARR " + ARRAY_PORTS,
        *ARRAY_LOADS]
    for i in range(5):
        if code is not None:
            lines.append(f"BTRIM{i} trim{i} 0 v = v(vdd) * {(code >> i) & 1}")
            continue
        pwl = [(0.0, 0)]
        for n in range(1, 32):
            t = n * CODE_US * 1e-6
            pwl += [(t, pwl[-1][1]), (t + 1e-9, (n >> i) & 1)]
        lines.append(f"VTRIM{i} trim{i}01 0 pwl(" + " ".join(f"{t:.10g} {b}" for t, b in pwl) + ")")
        lines.append(f"BTRIM{i} trim{i} 0 v = v(vdd) * v(trim{i}01)")
    lines += [deck.OPTIONS, ".end"]
    return write(env, "model_rail.cir" if code is None else f"model_rail{code}.cir", lines)


def switch_deck(env):
    """The switch from 10 kOhm onto C_H and the array (rail 0.82 V), TRK and TRKB from the kit's
    standard-cell drivers with the logic's frame timing; the input one level a frame."""
    pwl = [(0.0, SW_LEVELS[0] - 0.04)]
    for i, v in enumerate(SW_LEVELS):
        t = (i + 1) * 1e-6
        pwl += [(t, pwl[-1][1]), (t + 1e-9, v)]
    src = " ".join(f"{t:.12g} {v:.6f}" for t, v in pwl)
    return write(env, "model_switch.cir", [
        "* model bench: the sample switch from 10 kOhm, the TIQ array on 0.82 V as its load",
        env.header_text.rstrip("\n"),
        f".include {env.netlist}",
        f".include {deck.STDCELLS}",
        "VDD vdd 0 dc {vdd}",
        "VR vreg 0 dc 0.82",
        f"VIN vsrc 0 pwl({src})",
        "RSRC vsrc vin 10k",
        "XSH vin vh trk trkb vdd 0 sample_hold",
        "XARR " + ARRAY_PORTS,
        *ARRAY_LOADS,
        "CWVH vh 0 20f",
        f"VTRKP trkp01 0 pulse(1 0 {deck.TRACK_NS}n 1n 1n {deck.FRAME_NS - deck.TRACK_NS - 2}n {deck.FRAME_NS}n)",
        "BTRKBI trkbi 0 v = v(vdd) * (1 - v(trkp01))",
        "XDTRKB trkb trkbi vdd 0 sg13g2_buf_1",
        "XDTRK trk trkb vdd 0 sg13g2_inv_1",
        deck.OPTIONS,
        ".end"])


# --- block simulations --------------------------------------------------------------------------

def crossing(x, y, level, rising):
    """First x at which y crosses level in the given direction (linear between points)."""
    for i in range(1, len(y)):
        a, b = y[i - 1], y[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return x[i - 1] + (x[i] - x[i - 1]) * (level - a) / (b - a)
    return None


def array_sweep(s, vreg, rising):
    """T_k at one rail: B_k through VREG/2 in a DC sweep of VH over the window, one way."""
    lo, hi = round(WIN_LO * vreg / VH_STEP) * VH_STEP, round(WIN_HI * vreg / VH_STEP) * VH_STEP
    a, b = (lo, hi) if rising else (hi, lo)
    s.cmd(f"alter VR dc={vreg}")
    s.cmd(f"dc vh {a:.5f} {b:.5f} {VH_STEP if rising else -VH_STEP}")
    vh = s.vec("v(vh)")
    if abs(vh[-1] - b) > 1e-6:
        raise BenchError(f"array sweep at VREG {vreg} V stopped at VH {vh[-1]:.4f} V")
    th = {}
    for k in K:
        th[k] = crossing(vh, s.vec(f"v(b{k})"), vreg / 2, rising)
        if th[k] is None or not lo + WIN_EDGE <= th[k] <= hi - WIN_EDGE:
            raise BenchError(f"B{k} does not cross VREG/2 inside {lo:.4f}-{hi:.4f} V at VREG "
                             f"{vreg} V ({'rising' if rising else 'falling'}): {th[k]}")
    return th


def array_thresholds(s, env):
    """T_k(VREG): rising sweeps at every rail. The array alone is two static inverters a
    comparator, no latch: its DC transfer is single-valued, and the falling sweeps gave the
    rising thresholds to 0.0000 mV at tt and ss_cold (signoff sim, 2026-12-25 03:07-03:27), so
    the model takes the rising thresholds both ways; one falling sweep (VREG_HYST) checks it on
    every run: a difference over one step voids the run. Returns (T_k per rail, hysteresis V)."""
    s.load(array_deck(env))
    s.cmd("save v(vh) " + " ".join(f"v(b{k})" for k in K))
    up = {k: [] for k in K}
    for vreg in VREG_GRID:
        th = array_sweep(s, vreg, True)
        for k in K:
            up[k].append(th[k])
    j = VREG_GRID.index(VREG_HYST)
    dn = array_sweep(s, VREG_HYST, False)
    hyst = max(abs(up[k][j] - dn[k]) for k in K)
    if hyst > VH_STEP:
        raise BenchError(f"the array's falling thresholds differ from its rising ones by "
                         f"{hyst * 1e3:.4f} mV at VREG {VREG_HYST} V: more than one step")
    return up, hyst


def rail_table(s, env):
    """VREG (V) at each TRIM code with the array as load at VH 460 mV (one transient through the
    codes, each read settled at the end of its CODE_US; a DC sweep of the codes fell back to gmin
    stepping at every code), and the load's term: VREG at TRIM 16 over VH 300-620 mV (a DC sweep
    in 1 mV steps) less its value at 460 mV. Returns (by_code, vh_mv, load_v)."""
    s.load(rail_deck(env))
    s.cmd("save v(vreg) " + " ".join(f"v(trim{i})" for i in range(5)))
    tstop = 32 * CODE_US * 1e-6
    s.cmd(f"tran 10n {tstop:.6g} 0 100n")
    tv, vr = s.vec("time"), s.vec("v(vreg)")
    bits = [s.vec(f"v(trim{i})") for i in range(5)]
    if tv[-1] < tstop * (1 - 1e-9):
        raise BenchError(f"rail transient stopped at {tv[-1]:.4g} s")
    vreg = []
    for code in range(32):
        end = (code + 1) * CODE_US * 1e-6 - 2e-9
        got = sum(1 << i for i in range(5) if at(tv, bits[i], end) > env.vdd / 2)
        if got != code:
            raise BenchError(f"rail transient: TRIM {got} where {code} was due")
        v, v_q = at(tv, vr, end), at(tv, vr, end - 0.25 * CODE_US * 1e-6)
        if abs(v - v_q) > SETTLED_V:
            raise BenchError(f"rail at TRIM {code}: moved {abs(v - v_q) * 1e6:.1f} uV over the "
                             "last quarter of its time")
        vreg.append(v)
    s.load(rail_deck(env, 16))
    s.cmd("save v(vh) v(vreg)")
    s.cmd(f"dc vh {LOAD_LO} {LOAD_HI + 1e-5} {LOAD_STEP}")
    vh, vl = s.vec("v(vh)"), s.vec("v(vreg)")
    if abs(vh[-1] - LOAD_HI) > 1e-6:
        raise BenchError(f"rail sweep over VH stopped at {vh[-1]:.4f} V")
    mid = vl[min(range(len(vh)), key=lambda i: abs(vh[i] - 0.46))]
    return vreg, vh, [v - mid for v in vl]


def at(tv, y, t):
    i = bisect.bisect_left(tv, t)
    if i == 0 or i >= len(tv):
        raise BenchError(f"no point at {t:.4g} s")
    f = (t - tv[i - 1]) / (tv[i] - tv[i - 1])
    return y[i - 1] + f * (y[i] - y[i - 1])


def switch_terms(s, env):
    """Per held input L: tau of the track phase (from the 40 mV step's error at two times), the
    error left at the end of track, and the pedestal (VH at the capture less VH at the end of
    track)."""
    s.load(switch_deck(env))
    s.cmd("save v(vh)")
    tstop = (len(SW_LEVELS) + 1) * 1e-6
    s.cmd(f"tran 1n {tstop:.6g} 0 10n")        # 10 ns steps: tau within 0.5%, pedestal 3 uV of 2 ns
    tv, vh = s.vec("time"), s.vec("v(vh)")
    if tv[-1] < tstop * (1 - 1e-9):
        raise BenchError(f"switch transient stopped at {tv[-1]:.4g} s")
    rows = []
    for i, lev in enumerate(SW_LEVELS):
        f0 = (i + 1) * 1e-6
        e1, e2 = lev - at(tv, vh, f0 + SW_T1), lev - at(tv, vh, f0 + SW_T2)
        if not (e1 > e2 > 0.02e-3):
            raise BenchError(f"switch at {lev:.2f} V: errors {e1 * 1e3:.4f}, {e2 * 1e3:.4f} mV "
                             "do not give a time constant")
        tau = (SW_T2 - SW_T1) / math.log(e1 / e2)
        end = at(tv, vh, f0 + deck.TRACK_NS * 1e-9 - 2e-9)
        cap = at(tv, vh, f0 + deck.FRAME_NS * 1e-9 - 5e-9)
        rows.append((lev, tau, end - lev, cap - end))
    return rows


# --- the model's data file ------------------------------------------------------------------------

def write_model_data(env, up, rail, sw):
    by_code, vh, load = rail
    path = os.path.join(env.dir, "model_data.txt")
    with open(path, "w") as f:
        f.write(f"corner {env.corner or 'none'} vdd {env.vdd} temp {env.temp}\n")
        f.write(f"nv {len(VREG_GRID)}\n")
        f.write("vreg " + " ".join(f"{v:.6f}" for v in VREG_GRID) + "\n")
        for k in K:
            f.write(f"up {k} " + " ".join(f"{x:.7f}" for x in up[k]) + "\n")
            f.write(f"dn {k} " + " ".join(f"{x:.7f}" for x in up[k]) + "\n")    # the rising ones
        f.write("rail " + " ".join(f"{x:.7f}" for x in by_code) + "\n")
        f.write(f"nh {len(vh)}\n")
        f.write("vh " + " ".join(f"{x:.6f}" for x in vh) + "\n")
        f.write("load " + " ".join(f"{x:.8f}" for x in load) + "\n")
        f.write(f"ns {len(sw)}\n")
        for lev, tau, err, ped in sw:
            f.write(f"sw {lev:.6f} {tau * 1e9:.4f} {err:.8f} {ped:.8f}\n")
        f.write("end\n")
    return path


# --- the model in Icarus --------------------------------------------------------------------------

def run_model(env, data, mode, tag, **args):
    """One run of tb/tiq5_model_tb.sv; returns its stdout lines."""
    if not os.path.exists(VVP):
        raise BenchError(f"{VVP} is missing: run `make model` first")
    cmd = ["vvp", "-n", VVP, f"+data={data}", f"+mode={mode}"]
    cmd += [f"+{k}={v}" for k, v in args.items()]
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=env.dir)
    with open(os.path.join(env.dir, f"model_{tag}.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or "done" not in run.stdout.splitlines() or "error" in run.stdout:
        raise BenchError(f"model run {tag} failed: " + (run.stdout + run.stderr)[-500:])
    return run.stdout.splitlines()


class ModelPlant:
    """The trim procedure's plant on the model: each read is a run of the model and the logic from
    wake, the input held; the words are the logic's CODE[4:0] of successive frames."""

    def __init__(self, env, data):
        self.env, self.data = env, data
        self.trim, self.mv, self.runs = trim.UNTRIMMED, trim.MID_MV, 0

    def set_trim(self, code):
        self.trim = code

    def set_input(self, mv, approach=None):
        self.mv = mv

    def read_words(self, n):
        self.runs += 1
        lines = run_model(self.env, self.data, "convert", f"trim{self.runs}", trim=self.trim,
                          vin=f"{self.mv:.4f}", frames=n + 1)
        codes = [int(x.split()[5]) for x in lines if x.startswith("frame ")]
        return [plant.word(c) for c in codes[1:n + 1]]


def model_static(env, data, code):
    """The model's transitions with the switch held in track: VH at each comparator's flip."""
    lines = run_model(env, data, "static", "static", trim=code, rate=STATIC_RATE,
                      lo=RAMP_LO, hi=RAMP_HI)
    up = {k: [] for k in K}
    dn = {k: [] for k in K}
    for x in lines:
        p = x.split()
        if p and p[0] in ("rise", "fall"):
            (up if p[0] == "rise" else dn)[int(p[1])].append(float(p[2]))    # mV
    return up, dn


def model_ramp(env, data, code):
    """The long sampled ramp: (VIN sampled mV, CODE) of each conversion."""
    lines = run_model(env, data, "ramp", "ramp", trim=code, lo=RAMP_LO, hi=RAMP_HI,
                      per_lsb=RAMP_PER_LSB)
    return [(float(x.split()[3]), int(x.split()[5])) for x in lines if x.startswith("conv ")]


# --- main -------------------------------------------------------------------------------------------

def main():
    env = deck.Env()
    start = t0()
    s = Session(os.path.join(env.dir, "model.log"))
    s.init_kit()
    up, hyst = array_thresholds(s, env)
    log(f"array alone: {t0() - start:.0f} s")
    rail = rail_table(s, env)
    log(f"regulator and ladder: {t0() - start:.0f} s")
    sw = switch_terms(s, env)
    log(f"switch: {t0() - start:.0f} s")
    data = write_model_data(env, up, rail, sw)
    say("array_hysteresis_mv", f"{hyst * 1e3:.4f}")
    say("switch_tau_ns", f"{max(r[1] for r in sw) * 1e9:.2f}")
    say("switch_pedestal_span_mv", f"{(max(r[3] for r in sw) - min(r[3] for r in sw)) * 1e3:.4f}")

    # the trim on the model: the product's search (tiq5/trim.py) at 460 mV
    result = trim.search(ModelPlant(env, data))
    code = result.code
    say("trim_code", code)
    say("vreg_trim_mv", f"{rail[0][code] * 1e3:.3f}")
    say("vreg_load_span_mv", f"{(max(rail[2]) - min(rail[2])) * 1e3:.4f}")
    say("trim_in_reach", int(result.in_reach))

    m_up, _ = model_static(env, data, code)
    missing = [k for k in K if len(m_up[k]) != 1]
    if missing:
        raise BenchError(f"model static sweep: comparators {missing} did not flip once rising")
    say("order_errors", sum(1 for k in range(1, 31) if m_up[k + 1][0] <= m_up[k][0]))
    ramp = model_ramp(env, data, code)
    tr = transfer.transitions(ramp)
    if any(tr[k] is None for k in K):
        raise BenchError("model ramp: a transition is missing")
    inl = transfer.inl_endpoint(tr)
    say("inl_abs_lsb", f"{max(abs(x) for x in inl.values()):.4f}")
    say("conversions", len(ramp))
    say("ramp_t1_mv", f"{tr[1]:.3f}")
    say("ramp_t16_mv", f"{tr[16]:.3f}")
    say("ramp_t31_mv", f"{tr[31]:.3f}")
    log(f"model: {t0() - start:.0f} s")

    # the transistors: the whole core's rising DC sweep at the same TRIM code, as the trimmed
    # bench composes and shares it at this point
    text = deck.core(deck.header_at(env.header_text, part.TRIM_TEMP, part.TRIM_VDD), env.netlist,
                     trim=trim.UNTRIMMED)
    path = write(env, "model_core.cir", [text.rstrip("\n")])
    s.load(path)
    cross = part.shared_rising(env, plant.Core(s, env.dir, deck_file=path), code)[1]
    log(f"transistors: {t0() - start:.0f} s")
    bad = [k for k in K if not cross[k]]
    if bad:
        raise BenchError(f"transistors: T{bad} never crossed VDD/2 in 300-620 mV")
    gaps = {k: (m_up[k][0] - cross[k][0]) for k in K}
    with open(os.path.join(env.dir, "model_agreement.csv"), "w") as f:
        f.write("k,model_static_mv,transistor_dc_mv,gap_mv,model_ramp_mv\n")
        for k in K:
            f.write(f"{k},{m_up[k][0]:.4f},{cross[k][0]:.4f},{gaps[k]:.4f},{tr[k]:.4f}\n")
    worst = max(K, key=lambda k: abs(gaps[k]))
    say("agreement_lsb", f"{abs(gaps[worst]) / transfer.LSB_MV:.4f}")
    say("agreement_worst_k", worst)
    say("t1_mv", f"{m_up[1][0]:.3f}")
    say("t16_mv", f"{m_up[16][0]:.3f}")
    say("t31_mv", f"{m_up[31][0]:.3f}")
    say("transistor_t16_mv", f"{cross[16][0]:.3f}")
    say("bench_s", f"{t0() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:          # any failure voids the run: no figure is made up
        sys.stderr.write(f"error: {type(e).__name__}: {e}\n")
        sys.exit(1)
