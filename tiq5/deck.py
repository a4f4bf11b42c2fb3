"""The decks that the command benches (trimmed, ramp, steps) load into one ngspice session.

The whole converter: the analog core (cells/tiq5_core.spice over the sign-off's cell netlist) and
the logic's RTL through d_cosim (Icarus). A mode parameter selects where the core's TRK comes from:
    mode 0  the logic (d_cosim): conversion as the product does it;
    mode 1  a frame pulse with the logic's timing (track 0-750 ns, hold 750-1000 ns of each
            microsecond), for sampled measurements after a `reset`, which the d_cosim instance
            does not survive (Icarus runs once a process);
    mode 2  TRK held at 1, for the static (DC) transfer.
All VDD-level inputs (CLK, PD, TRIM, TRK) are 0/1 sources scaled by v(vdd), so that one
`alterparam vdd` moves them with the supply.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = [f"t{k}" for k in range(1, 32)]
FRAME_NS = 1000.0
CLK_NS = 125.0
TRACK_NS = 750.0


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
        with open(self.netlist) as f:       # read: its cells are what is simulated
            self.netlist_text = f.read()
        os.chdir(self.dir)                  # d_cosim finds the logic by a relative name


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


def converter(header, netlist, run_dir, mode=0, vin_mv=460.0, trim=16, pd=1, ramp=None):
    """The deck text. The input is VIN (DC, swept by the static transfer) in series with VRAMP
    (0 V, or the waveform `ramp` that adds to it, e.g. a PWL starting at 0)."""
    bits = [(trim >> i) & 1 for i in range(5)]
    lines = [
        "* tiq5 converter bench: core + logic RTL (d_cosim)",
        header.rstrip("\n"),
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'tiq5_core.spice')}",
        f".param mode={mode}",
        "VDD vdd 0 dc {vdd}",
        "VREF vref 0 dc {vref}",
        f"VIN vsrc0 0 dc {vin_mv / 1000.0:.6f}",
        f"VRAMP vsrc vsrc0 {ramp or 'dc 0'}",
        "RSRC vsrc vin 10k",                      # the sensor's source resistance
        f"VCLK clk01 0 pulse(0 1 0 1n 1n {CLK_NS / 2 - 1}n {CLK_NS}n)",
        "BCLK clk 0 v = v(clk01) * v(vdd)",
        f"VPD pd01 0 dc {pd}",
        "BPD pd 0 v = v(pd01) * v(vdd)",
    ]
    for i, b in enumerate(bits):
        lines.append(f"VTRIM{i} trim{i}01 0 dc {b}")
        lines.append(f"BTRIM{i} trim{i} 0 v = v(trim{i}01) * v(vdd)")
    lines += [
        f"VTRKP trkp01 0 pulse(1 0 {TRACK_NS}n 1n 1n {FRAME_NS - TRACK_NS - 2}n {FRAME_NS}n)",
        "BTRK trk 0 v = v(vdd) * ({mode} < 0.5 ? v(trkl01) : ({mode} < 1.5 ? v(trkp01) : 1))",
        "BTRKB trkb 0 v = v(vdd) - v(trk)",
        "XCORE vdd 0 vin vref pd trk trkb trim0 trim1 trim2 trim3 trim4 " + " ".join(T) + " tiq5_core",
    ]
    vvp = vvp_path(run_dir)
    ins = ["clk", "pd"] + [f"t{k}" for k in range(31, 0, -1)]
    dins = [n + "_d" for n in ins]
    outs = ["trkl", "trkbl", "c4", "c3", "c2", "c1", "c0", "dout", "sync"]
    douts = [n + "_d" for n in outs]
    lines += [
        f"AIN [{' '.join(ins)}] [{' '.join(dins)}] tobits",
        ".model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
        f"ALOGIC [{' '.join(dins)}] [{' '.join(douts)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"AOUT [{' '.join(douts)}] [{' '.join(n + '01' for n in outs)}] tolevels",
        ".model tolevels dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10",
        ".option method=gear reltol=1e-4",
        ".end",
    ]
    return "\n".join(lines) + "\n"
