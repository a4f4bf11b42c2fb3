# tiq5

tiq5 is a 5-bit threshold-inverter-quantization (TIQ) flash ADC, a hard macro on IHP SG13G2
(sg13_lv MOS, rppd, cap_cmim, sg13g2_stdcell). It digitizes an RFID tag's temperature sensor,
360-560 mV from a 10 kOhm source, at 1 MS/s in bursts, from one supply of 1.08-1.32 V over
-40 to 85 C, after one production trim of the comparators' rail at 27 C and 1.2 V. Codes come out
in parallel (CODE[4:0]) and serially, LSB first (DOUT, SYNC). Every block is transistors; the TIQ
array is drawn and every converter bench runs on its extraction. Several rows of the
specification are not met or not measured yet: the table below, and `signoff/pending`.

```
VIN ─10k─[S/H: TG + dummies + C_H]─ VH ─► TIQ array (31 × two inverters, on VREG) ─A,B─► 31 DCVSL level shifters
                                              ▲ VREG                               (on VDD, PD footer) ─ T[31:1] ─┐
VREF ─► 5T OTA ─► PMOS pass ─► VREG ─┬─ C_OUT                                                                    ▼
          ▲      └──C_c + R_z──────┘ ├─ rppd ladder, 32 graded taps ─ TG mux ◄─ TRIM[4:0]     logic (sg13g2_stdcell, VDD):
          └──────────── FB ◄─────────────────────────────────────┘                            clock gate (PD), sequencer ─► TRK, TRKB
PD ─► OTA off, pass gate to VDD, VREG to VSS, shifter footers off, logic clock gated          encoder (one Gray register) ─► CODE[4:0]
CLK (8 MHz, 8 cycles a conversion) ──────────────────────────────────────────────────────────► serial out ─► DOUT, SYNC
```

## Results

Figures from the CI run of 2026-12-25 04:53 (`.ci/run` on a clean clone of commit 3d4e234,
corners tt, ss_cold, ff_hot, sf, fs, the TIQ array extracted; SIGNOFF OPEN, exit 0, every
failing item on the pending list, all 8 planted faults caught, 76 minutes) unless another run is
named; the CI run of 2026-12-25 09:54 (a clean clone of commit 6efdf6e, SIGNOFF OPEN, exit 0, 75
minutes) printed the same figures to the last digit (its values.csv equal to that run's). The figures of the trimmed bench at -40 and 85 C and of its 40 mismatch samples come from
`signoff sim` runs named in each row, which CI did not run then. CI now runs every point and
sample of that bench, and its figures there are not yet recorded here. The datasheet (`docs/datasheet.md`) has every row with its
run; `signoff/pending` lists what is not met or not measured.

| row | limit | figure |
|---|---|---|
| mid-scale offset, 27 C (offset_27c) | ±0.75 LSB | met at all 15 points: 0.05 (fs, 1.2 V) to 0.45 LSB (ss_cold, 1.2 V); trim codes tt 16, ss_cold 16, ff_hot 15, sf 8, fs 23; offset before trim tt +0.41, ss_cold +0.42, ff_hot +0.86, sf +4.74, fs -3.89 LSB |
| mid-scale offset, -40/85 C (offset_temp) | ±4 LSB | not run in CI; met at all 30 points: -1.30 (fs, -40 C) to +1.82 LSB (sf, 85 C) (`TIQ5_ALL_POINTS=1 signoff sim ... trimmed --at temp=-40,85 --at vdd=1.08,1.2,1.32`, 2026-12-24 21:59-22:58) |
| DNL (dnl) | ±0.8 LSB | met at the 15 points at 27 C: 0.02 (tt) to 0.20 LSB (ss_cold); at -40/85 C (not in CI) at most 0.46 LSB (ff_hot, 85 C; the run above) |
| missing codes (missing_codes) | 0 | none at the 15 points at 27 C, nor at the 30 at -40/85 C (the run above); narrowest code 5.5-6.4 mV at 27 C, 4.4 mV at sf, -40 C |
| mismatch yield, ss_cold (mismatch_yield) | ≥ 38/40 | not run in CI; met: 40 of 40 samples free of missing codes, narrowest code 1.1-3.7 mV, largest \|DNL\| 0.41-0.82 LSB (`TIQ5_ALL_POINTS=1 signoff sim ... trimmed --corner ss_cold --samples 40 -j 3`, 2026-12-25 03:05-04:27) |
| phase margin (phase_margin) | ≥ 55 deg | met: 68.3 (ss_cold) to 77.6 deg (ff_hot) |
| supply power, tt (supply_power) | ≤ 500 uW | met: 65.1 uW (54.2 uA: regulator with the array 48.1, logic 5.10, level shifters 1.07) |
| power-down current, ff_hot (pd_current) | ≤ 2 uA | met: 1.91 uA (logic 1.67) |
| ramp codes in order (ramp_in_order) | 1 | met at all five corners with the logic converting in the same transient: 132 conversions at tt, 115 at ss_cold, 154 at ff_hot, 124 at sf, 139 at fs, all 32 codes in order (`make sim` at tt, `signoff sim signoff/tiq5.toml ramp --corner C` at the others, 2026-12-25 18:27-18:55) |
| serial word = parallel code (serial_matches) | 1 | met at all five corners: every word equal to its CODE, TRK and TRKB tracking 750 ns in every frame, no co-simulation error (the same runs) |
| model agreement (model_agreement) | ≤ 0.25 LSB | met at all five corners: 0.025 (ss_cold, tt) to 0.078 LSB (sf) |
| INL, stretch (inl) | ±0.5 LSB | the model's long ramp: 0.11 (tt), 0.25 (fs), 0.32 LSB (sf) met; 1.50 (ss_cold) and 2.63 LSB (ff_hot) missed: the codes above 16 follow temperature more than code 16 |
| first valid code, stretch (wake) | ≤ 2 us | 1.2 us at ss_cold, ff_hot, sf, fs; 2.2 us at tt (input 0.545 V), missed there |

Own rows of the same run. Met: hysteresis (DC sweeps both ways, 27 C, 1.08 and 1.32 V)
0-0.0002 LSB (and at -40/85 C, outside CI: 0-0.016 LSB at ss_cold and ff_hot, `signoff sim`,
2026-12-25 04:04-04:45; 0-0.0001 LSB at tt, sf and fs, `signoff sim`, 09:24-09:53); trim picks alike through the serial words and on the static plant at tt
and ss_cold; settling within the track phase after full-scale steps 0.04-0.22 mV rising and
0.11-0.27 mV falling (limit 0.625 mV); the regulator back within 1 mV 310-596 ns after the array's
load steps (limit 750 ns); the logic's power 6.12 uW at tt (budget 10 uW); the logic's testbench
0 failures and its gate-level reset test 0; the logic's routed layout (the kit's OpenROAD flow):
0 router violations, worst setup slack 4.33 ns (slow) and 4.61 ns (fast), hold 0.199 and
0.051 ns, 162 cells; comparator noise (an estimate from .noise) 489-1140 uV rms (limit
1562 uV). Missed: first code after a full-scale step wrong in 4 of 6 cases at ss_cold and 1 at fs;
the array alone (extracted): narrowest code 4.44 mV at ss_cold (limit 4.5), rail and temperature
tracking by code, T16 drift 0.14-0.15 mV/K, input capacitance up to 6.0 pF (limit 4.3), sigma(T_k)
1.10 mV (limit 1.0); line regulation 0.39-1.31 mV and dropout 0.17-2.75 mV (limit 0.5 mV, missed
at four corners); the logic's share of the power-down current 1.67 uA (plan 0.6 uA). The drawn
array alone (`signoff run signoff/tiq_array.toml` in the same run): SIGNOFF PASS, DRC clean, LVS
455 devices, the capacitance extraction, the planted substrate-tie fault caught. The run took 76
minutes against the 40 allowed (signoff/pending, ci-time): 67 for the specification's benches,
whose longest single runs were the power deck (43 minutes) and bench arraymc, which ran last
(13 minutes), and 9 for the faults. The run of 09:54 took 75 (66 and 9): signoff started the
benches in the order of the rows, so the power deck (39 minutes) began 17 minutes in and arraymc
53 minutes in. With arraymc and steps leading the own rows (CI run of 2026-12-25 11:13, commit
79a7558, SIGNOFF OPEN, exit 0, the same figures) it took 77 (68 and 8): arraymc began 44 minutes
in, but the power deck took 44 minutes.

![the TIQ array, both ends](docs/tiq_array_layout.png)
![static transfer with DNL](docs/static_transfer.png)
![transfer at tt](docs/transfer_tt.png)
![model against transistors at tt](docs/model_tt.png)

The static transfer with its DNL is the trimmed bench's DC sweep at tt, 27 C, 1.32 V
(`benches/make_plots.py` on the run of `signoff sim signoff/tiq5.toml trimmed --at temp=27 --at
vdd=1.32`, 2026-12-24 22:10). The sampled transfer plot is the ramp bench's run at tt, with the logic in the transient (`make sim`,
2026-12-25 18:27-18:35).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the tools below installed, the
IHP SG13G2 kit under `$PDK_ROOT`):

    make sim     # the main job: the whole converter at typical, trimmed, a slow sampled ramp
                 # through it; prints its transitions, offset and DNL, writes docs/transfer_tt.png
    make test    # the tests: pytest, the sign-off runs (the drawn array, the converter), then
                 # the pending list

`make test` is what CI runs (`.ci/run`, which installs what it uses first). Also:
`make layout` (the array's GDS and extraction), `make model` (the model's Icarus build, which
bench `model` runs), `make array-mc` (200 fixed-seed mismatch samples
of the array alone at ss, -40 C: sigma(T_k) per code, about 6 minutes on two processes). The datasheet
is `docs/datasheet.md`.

### Tools the project needs

- **signoff**, the project's sign-off command. It judges the benches' figures against the locked
  rows of the specification (`signoff/tiq5.limits.toml`, an equal copy of the locked file) and the
  project's own rows (`signoff/tiq5.toml`; the drawn array alone in `signoff/tiq_array.toml`). Its
  last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed is on the pending list (`signoff/pending`); this design ends there for now.
- ngspice 45 with its shared library (libngspice) and XSPICE's d_cosim for Icarus (ivlng),
  Icarus Verilog 13, Yosys with read_slang, KLayout's Python module (`$PYTHON_EXE`), Python 3.11
  with pytest and matplotlib (`requirements.txt`), GNU make and patch.

## How the converter is measured

- **Trim** (`tiq5/trim.py`, at 27 C and 1.2 V): the input is held at 460 mV; TRIM[4:0] is searched
  MSB first for the 15/16 transition, keeping a bit while the code read is still 16 or more; the
  chosen TRIM is the one above the last that read 16 or more, so that T16 lies just above 460 mV.
  A code is taken only as two equal words in a row after a dropped first word; an absent or
  garbled word stops the procedure with no trim applied; a part beyond reach gets the end code.
  In the benches the words come from a static plant (switch held in track, the comparator states
  at 460 mV decoded by the logic's RTL encoder), and every pick is checked by two sampled
  conversions at 460 mV (at the pick and one step below); bench `trimcheck` shows that the
  product's serial read through the logic picks the same code at tt and ss_cold.
- **Static transfer** (bench `trimmed`): the core with every analog block, the switch held in
  track, the input swept by DC 300 -> 620 mV in 0.1 mV steps (and back at 27 C, 1.08 and 1.32 V,
  for the hysteresis row). Each transition is the held input where its T_k crosses VDD/2, and
  the codes come from the states between crossings through the RTL encoder. The offset is T16
  found again in sampled mode (conversions with the logic's frame timing) by bisection within
  0.5 mV of the static T16 and its sampled shift. CI runs all 45 points. The 40 mismatch samples
  run the comparators and their rail alone (`cells/tiq5_rail.spice`: array, regulator and trim
  ladder with mismatch, switch held in track, no level shifters), trimmed by the same procedure,
  and own row rail_agreement shows at every corner that this circuit's 31 transitions lie within
  0.05 LSB of the whole core's at the same TRIM.
- **Ramp** (bench `ramp`): the part is trimmed at 27 C and 1.2 V in a process of its own, then
  the whole converter converts in one transient, the core as transistors and the logic's RTL
  through d_cosim (Icarus), with CLK from an event source and TRK and TRKB from the logic through
  the kit's sg13g2_buf_1 and sg13g2_inv_1. Conversions 1 LSB apart from 350 mV find the first
  nonzero code; the ramp starts 1.5 LSB below it and runs at four conversions an LSB until four
  conversions past the first code 31. CODE, DOUT and SYNC are read from the logic's ports as it
  drives them. Every word framed by SYNC must equal its CODE, and TRK and TRKB at the core must
  track for 750 ns in every frame (figure trk_errors). d_cosim delays the logic's outputs by
  30 ns, kept above the 25 ns maximum step, so the hold lasts 220 ns rather than 250 ns.
- **Model** (bench `model`): a real-number SystemVerilog model of the analog core
  (`rtl/tiq5_model.sv`, Icarus) built at each corner from that corner's block simulations: the
  array alone (T_k at VREG 0.70-0.94 V from rising DC sweeps, taken both ways: no hysteresis
  within the step), the regulator and ladder with the array as load (VREG at each TRIM in one
  transient, and over the input), the switch from 10 kOhm (its time constant and pedestal). With the product's logic it is trimmed by the trim procedure
  (460 mV) and ramped 300-620 mV at 1 MS/s, 100 conversions an LSB (INL from CODE[4:0]); its
  static transitions are compared with the whole core's DC sweep at the same TRIM.
- Decks `loop`, `loadstep`, `line`, `power`, `powerdown`, `wake`, `settle`, `array`, `topology`, `noise`, and the logic's
  own testbench (bench `logic`).
- **Logic flow** (bench `flow`, `make flow`): the kit's OpenROAD flow on ihp-sg13g2 places and
  routes the logic (both Liberty corners repaired in one session, port budgets from the registers'
  mean clock arrival, 5% derate); the bench prints the steps that failed, the worst setup and hold
  slack at slow and fast on the extracted layout, the detailed router's violations and the cells.

Design failures met on the way, with their causes, fixes and attempts, are in `docs/failures.md`.
The design review's findings and the check that covers each are in `doc/design_review.rst`.

## What is where

| path | what |
|---|---|
| `cells/` | the blocks, one a file: `sample_hold`, `tiq_array` (generated from `tiq_array_sizes.json` by `gen_tiq_array.py`), `level_shifters` (generated by `gen_level_shifters.py`), `regulator`, `trim_ladder` (generated by `gen_trim_ladder.py`); the levels above, instances only, with estimated wire loads: `tiq5_core`, `tiq5_adc` |
| `rtl/` | the logic in SystemVerilog: `tiq5_logic` (clock gate, sequencer, one Gray capture register, a 5-bit serial register loaded from it), `tiq5_encoder`, `tiq5_gray2bin`, and the d_cosim wrapper; the real-number model of the analog core, `tiq5_model` |
| `tb/` | the logic's testbench and its gate-level reset test, the vector bench that decodes comparator states with the RTL encoder, and the model's bench (`tiq5_model_tb`: conversions, static sweep, long ramp) |
| `flow/` | `orfs.sh` with `orfs/` (configuration, SDC, tracks, post-tree repair, timing report): the logic through the kit's OpenROAD flow; `netlist_spice.py`: the routed netlist as the kit's standard-cell transistors with each net's extracted capacitance, for the power benches; `synth.tcl`: synthesis by Yosys alone, for the logic bench's gate-level test |
| `tiq5/` | Python: the trim procedure, the ngspice runner (libngspice), the decks, the plants (static, sampled, through the logic) and the static ramp, the transfer analysis, the RTL-encoder decoder |
| `benches/` | `trimmed`, `trimcheck`, `ramp`, `steps`, `model`, `arraymc` (commands); `loop`, `loadstep`, `line`, `power`, `powerdown`, `wake`, `settle`, `array`, `topology` (decks); `logic`, `flow` (commands, no corners); `array_mc.py` (bench `arraymc`, `make array-mc`); `make_sim.py` (`make sim`) |
| `layout/` | the TIQ array's layout, a klayout.db script on the kit's PCells (`tiq_array.py`), the merge of each unit's fingers into one device in its extraction (`tiq_array_fingers.py`), its picture (`tiq_array_png.py`) |
| `tests/` | pytest (trim procedure on a fake plant, transfer analysis), its cases, and the planted bugs (`tests/faults/`): four in the trim procedure, comparators 16 and 17 swapped, R_z shorted, the serial word MSB first, a substrate tie removed |
| `signoff/` | the sign-off configurations, the locked limits' copy, the pending list |
| `docs/` | the datasheet, `failures.md` (design failures, causes, fixes), the plots |
| `doc/` | `design_review.rst` (the review's findings and their checks) |
