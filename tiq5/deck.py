# ==================================================================================================
# tiq5/deck.py -- the decks that the command benches load
# ==================================================================================================
# Each into one ngspice session: the analog core alone (static and sampled plants) and the whole
# converter with the logic's RTL (d_cosim).
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
T = [f"t{k}" for k in range(1, 32)]
FRAME_NS = 1000.0
CLK_NS = 125.0
TRACK_NS = 750.0
EVENT_DELAY_NS = 30.0         # d_cosim output delay with the event clock
# Integration: gear with reltol 1e-4 for sampled runs (edges every frame); backward Euler
# (maxord 1) for the quasi-static ramps, whose latch flips gear-2 does not always get past.
OPTIONS = ".option method=gear reltol=1e-4"
# ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, a truncation-error tolerance
# seven times tighter than the core deck's (231 points a frame against 128 at tt). The ramp, the
# wake and trimcheck's serial search set it back to the default; it is a control variable, set in
# the session before `tran`.
XSPICE_TRTOL = "set xtrtol=7"
QUASI_STATIC = "option maxord=1"
SAMPLED = "option maxord=2"



class Env:
    """What signoff passes to a command bench."""

    def __init__(self):
        e = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not e.get(k)]
        if missing:
            raise SystemExit(f"error: {', '.join(missing)} not set: run this bench through signoff")
        self.header = os.path.abspath(e["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(e["SIGNOFF_NETLIST"])
        self.dir = os.path.abspath(e["SIGNOFF_DIR"])
        self.corner = e.get("SIGNOFF_CORNER", "")
        self.vdd = float(e["SIGNOFF_VDD"])
        self.temp = float(e["SIGNOFF_TEMP"])
        self.seed = e.get("SIGNOFF_SEED", "")
        with open(self.header) as f:
            self.header_text = f.read()
        os.chdir(self.dir)                  # d_cosim finds the logic by a relative name

    @property
    def mismatch(self):
        return "_mismatch" in self.header_text


def header_at(text, temp, vdd):
    """The sign-off header with its .temp and vdd lines changed, everything else kept (the
    corner's models and the sample's seed: the same part)."""
    out, seen_t, seen_v = [], False, False
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            out.append(f".temp {temp}")
            seen_t = True
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            out.append(f".param vdd={vdd}")
            seen_v = True
        else:
            out.append(line)
    if not (seen_t and seen_v):
        raise ValueError("the header has no .temp or no .param vdd line to change")
    return "\n".join(out) + "\n"


def vvp_path(run_dir):
    """The compiled logic for d_cosim, linked into the run folder under a lower-case name
    (ngspice lowers the case of d_cosim's sim_args)."""
    src = os.path.join(ROOT, "build", "logic", "tiq5_logic_cosim.vvp")
    if not os.path.exists(src):
        raise FileNotFoundError(f"{src} is missing: run `make logic` first")
    dst = os.path.join(run_dir, "tiq5_logic_cosim.vvp")
    if os.path.lexists(dst):
        os.remove(dst)
    os.symlink(src, dst)
    return "tiq5_logic_cosim.vvp"


def _common(header, netlist, vin_mv, trim, pd, input_path=None):
    """Supplies, input, PD and TRIM (0/1 sources scaled by v(vdd), so that `alterparam vdd`
    moves them with the supply), the core, its TRK/TRKB drivers and the T loads. The input is
    VIN (DC) in series with a ramp: the integral of IRAMP on CRAMP (1 nF), so that altering IRAMP
    starts, reverses or stops a ramp wherever the transient is (1 uA = 1 mV/us). input_path (mV):
    in place of VIN, the input follows these values as VPATH is swept over 0, 1, 2, ... (a DC
    sweep along a path of any steps)."""
    if input_path is None:
        source = [f"VIN vsrc0 0 dc {vin_mv / 1000.0:.6f}"]
    else:
        table = ", ".join(f"{i}, {mv / 1000.0:.6f}" for i, mv in enumerate(input_path))
        source = ["VPATH path 0 dc 0", f"BPATH vsrc0 0 v = pwl(v(path), {table})"]
    lines = [
        header.rstrip("\n"),
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'tiq5_core.spice')}",
        f".include {STDCELLS}",
        "VDD vdd 0 dc {vdd}",
        "VREF vref 0 dc {vref}",
    ] + source + [
        "IRAMP 0 rampw dc 0",
        "CRAMP rampw 0 1n",
        "RRAMP rampw 0 1e15",                     # a DC path for the integrator's node
        "BRAMP vsrc vsrc0 v = v(rampw)",
        "RSRC vsrc vin 10k",                      # the sensor's source resistance
        f"VPD pd01 0 dc {pd}",
        "BPD pd 0 v = v(pd01) * v(vdd)",
    ]
    for i in range(5):
        lines.append(f"VTRIM{i} trim{i}01 0 dc {(trim >> i) & 1}")
        lines.append(f"BTRIM{i} trim{i} 0 v = v(trim{i}01) * v(vdd)")
    lines += [
        # TRKB is a flip-flop's Q in the logic and TRK its sg13g2_inv_1: the switch sees the
        # kit's standard-cell drivers (TRKB from a sg13g2_buf_1 output stage), not ideal edges.
        "XDTRKB trkb trkbi vdd 0 sg13g2_buf_1",
        "XDTRK trk trkb vdd 0 sg13g2_inv_1",
        "XCORE vdd 0 vin vref pd trk trkb trim0 trim1 trim2 trim3 trim4 " + " ".join(T) + " tiq5_core",
    ]
    # each T_k drives a standard-cell input of the logic (one sg13g2_inv_1 gate)
    lines += [f"XL{k} tl{k} t{k} vdd 0 sg13g2_inv_1" for k in range(1, 32)]
    return lines


def core(header, netlist, vin_mv=460.0, trim=16, pd=1, input_path=None):
    """The analog core without the logic. VMODE selects TRK: 1 held (track), 0 a frame pulse
    with the logic's timing (track 0-750 ns, hold 750-1000 ns of every microsecond)."""
    lines = ["* tiq5 core bench: the analog core, TRK held or from a frame pulse"]
    lines += _common(header, netlist, vin_mv, trim, pd, input_path)
    lines += [
        "VMODE mode01 0 dc 1",
        f"VTRKP trkp01 0 pulse(1 0 {TRACK_NS}n 1n 1n {FRAME_NS - TRACK_NS - 2}n {FRAME_NS}n)",
        "BTRKBI trkbi 0 v = v(vdd) * (v(mode01) > 0.5 ? 0 : 1 - v(trkp01))",
        OPTIONS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converter(header, netlist, run_dir, vin_mv=460.0, trim=16, pd=1, event_clock_us=None):
    """The whole converter: the core and the logic's RTL through d_cosim (Icarus), CLK at 8 MHz.
    VMODE 0: TRK from the logic; 1: TRK held (after the co-simulation has ended).
    event_clock_us: CLK from a digital source for that many microseconds (rising edges at
    multiples of 125 ns), and only TRKB bridged back to the analog side; CODE, DOUT and SYNC stay
    digital nodes (c4_d .. c0_d, dout_d, sync_d), read with eprint."""
    lines = ["* tiq5 converter bench: core + logic RTL (d_cosim)"]
    lines += _common(header, netlist, vin_mv, trim, pd)
    lines += [
        "VMODE mode01 0 dc 0",
        "BTRKBI trkbi 0 v = v(vdd) * (v(mode01) > 0.5 ? 0 : v(trkbl01))",
    ]
    vvp = vvp_path(run_dir)
    ins = ["clk", "pd"] + [f"t{k}" for k in range(31, 0, -1)]
    dins = [n + "_d" for n in ins]
    outs = ["trkl", "trkbl", "c4", "c3", "c2", "c1", "c0", "dout", "sync"]
    douts = [n + "_d" for n in outs]
    bridged, delay = outs, 1e-9
    if event_clock_us is None:
        lines += [
            f"VCLK clk01 0 pulse(0 1 0 1n 1n {CLK_NS / 2 - 1}n {CLK_NS}n)",
            "BCLK clk 0 v = v(clk01) * v(vdd)",
        ]
        analog_ins = ins
    else:
        # Each edge of an analog clock costs the solver about ten steps (a breakpoint at either
        # end of its ramp), so CLK is an event source here. d_cosim's output delay is kept above
        # the 25 ns maximum step: an output that Icarus makes inside a longer step cuts that
        # step after the logic has already run, and Icarus cannot go back ("time reversal").
        with open(os.path.join(run_dir, "clk.txt"), "w") as f:
            f.write("0 0s\n")
            for k in range(1, int(event_clock_us * 1000 / CLK_NS) + 1):
                f.write(f"{k * CLK_NS * 1e-9:.9e} 1s\n{(k + 0.5) * CLK_NS * 1e-9:.9e} 0s\n")
        lines += ["ACLK [clk_d] clock", '.model clock d_source input_file="clk.txt"']
        analog_ins = ins[1:]
        bridged, delay = ["trkbl"], EVENT_DELAY_NS * 1e-9
    lines += [
        f"AIN [{' '.join(analog_ins)}] [{' '.join(n + '_d' for n in analog_ins)}] tobits",
        ".model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
        f"ALOGIC [{' '.join(dins)}] [{' '.join(douts)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:.3g}',
        f"AOUT [{' '.join(n + '_d' for n in bridged)}] [{' '.join(n + '01' for n in bridged)}] tolevels",
        ".model tolevels dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10",
        OPTIONS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rail(header, netlist, vin_mv=460.0, trim=16):
    """The comparators and their rail alone (cells/tiq5_rail.spice): the core without its level
    shifters, the switch held in track, PD low. Supplies, input and TRIM as in the core deck."""
    lines = [
        "* tiq5 rail bench: the comparators and their rail, switch held in track",
        header.rstrip("\n"),
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'tiq5_rail.spice')}",
        "VDD vdd 0 dc {vdd}",
        "VREF vref 0 dc {vref}",
        f"VIN vsrc 0 dc {vin_mv / 1000.0:.6f}",
        "RSRC vsrc vin 10k",
        "VPD pd 0 dc 0",
        "BTRK trk 0 v = v(vdd)",
        "VTRKB trkb 0 dc 0",
    ]
    for i in range(5):
        lines.append(f"VTRIM{i} trim{i}01 0 dc {(trim >> i) & 1}")
        lines.append(f"BTRIM{i} trim{i} 0 v = v(trim{i}01) * v(vdd)")
    lines += [
        "XRAIL vdd 0 vin vref pd trk trkb trim0 trim1 trim2 trim3 trim4 vreg "
        + " ".join(f"b{k}" for k in range(1, 32)) + " tiq5_rail",
        OPTIONS,
        ".end",
    ]
    return "\n".join(lines) + "\n"
