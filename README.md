# tiq5

tiq5 is a 5-bit threshold-inverter-quantization (TIQ) flash ADC, a hard macro on IHP SG13G2
(sg13_lv MOS, rppd, cap_cmim, sg13g2_stdcell). It digitizes an RFID tag's temperature sensor,
360-560 mV from a 10 kOhm source, at 1 MS/s in bursts, from one supply of 1.08-1.32 V over
-40 to 85 C, after one production trim of the comparators' rail at 27 C and 1.2 V. Codes come out
in parallel (CODE[4:0]) and serially, LSB first (DOUT, SYNC). Every block is transistors; the TIQ
array is drawn and every converter bench runs on its extraction. The rows not met yet are in
the tables below and in `signoff/pending`.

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

The figures below come from the CI run of 2026-12-26 00:39 (`.ci/run` on a clean clone of commit
eeb555b in a fresh folder, 8 cores, exit 0, 79 minutes) unless another run is named. Its verdict
is SIGNOFF OPEN: every item that failed stands on the pending list (`signoff/pending`) with its
figure. The specification's benches took 71 minutes (4232 s), every locked row at every `at`
point and sample, and the planted faults 7 minutes (414 s). The drawn array's own sign-off in the
same run ended SIGNOFF PASS. Corners are tt, ss_cold, ff_hot, sf and fs, and every converter
bench simulates the TIQ array's extraction.

The locked rows of the specification are listed below.

| row | limit | figure |
|---|---|---|
| mid-scale offset, 27 C (offset_27c) | ±0.75 LSB | met at all 15 points: 0.05 (fs, 1.32 V) to 0.44 LSB (sf, 1.08 V) |
| mid-scale offset, -40/85 C (offset_temp) | ±4 LSB | met at all 30 points: -1.30 (fs, -40 C, 1.32 V) to +1.82 LSB (sf, 85 C, 1.08 V) |
| DNL (dnl) | ±0.8 LSB | met at all 45 points: 0.02 (tt, 27 C, 1.32 V) to 0.46 LSB (ff_hot, 85 C, 1.08 V) |
| missing codes (missing_codes) | 0 | none at any of the 45 points; narrowest code 4.40 mV (sf, -40 C) |
| mismatch yield, ss_cold (mismatch_yield) | ≥ 38 of 40 | met: 40 of 40 samples free of missing codes; largest \|DNL\| 0.36-0.92 LSB, narrowest code 0.48-4.00 mV, trim codes 15-17 |
| phase margin (phase_margin) | ≥ 55 deg | met: 68.3 (ss_cold) to 77.6 deg (ff_hot) |
| supply power, tt (supply_power) | ≤ 500 uW | met: 67.2 uW with the input stepping between 360 and 560 mV at each conversion (56.0 uA: regulator with the array 48.1, logic 6.71, level shifters 1.23); a held mid-range input draws more |
| power-down current, ff_hot (pd_current) | ≤ 2 uA | **missed**: 2.069 uA with CLK running with 1 ns edges (logic 1.829) on the routed logic |
| ramp codes in order (ramp_in_order) | 1 | met at all five corners with the logic acting: 115 (ss_cold) to 154 (ff_hot) conversions, all 32 codes |
| serial word = parallel code (serial_matches) | 1 | met at all five corners: every word framed by SYNC equal to CODE |
| model agreement (model_agreement) | ≤ 0.25 LSB | met: 0.025 (ss_cold, tt) to 0.078 LSB (sf) |
| INL, stretch (inl) | ±0.5 LSB | 0.11 (tt), 0.25 (fs) and 0.32 LSB (sf) met; 1.50 (ss_cold) and 2.63 LSB (ff_hot) missed |
| first valid code, stretch (wake) | ≤ 2 us | 1.2 us at ff_hot and fs; 2.2 us at tt and sf (input 0.545 V, within 1 mV of T29) and 3.2 us at ss_cold (input 2.4 mV under the part's own T31) after a 1 us power-down, later after a longer one, missed |

The project's own rows, from the same run, are listed below.

| row | limit | figure | status |
|---|---|---|---|
| first code after a full-scale step, inputs half an LSB inside codes 0, 1, 2, 15, 16, 29, 30, 31 from the part's own transitions (first_code_after_step) | 0 wrong | 1 of 6 (group 1) and 4 of 5 (group 2) wrong at ss_cold, none at tt, ff_hot, sf and fs | missed at ss_cold |
| largest decision time, half an LSB after a full-scale step (decision_time) | ≤ 500 ns | 96 (ff_hot), 255 (fs), 355 (tt), 573 (sf) and 5272 ns (ss_cold, k = 31) | missed at ss_cold and sf |
| hysteresis, 27 C, 1.08 and 1.32 V (hysteresis) | ≤ 0.1 LSB | 0.0000 LSB at all ten points (CI run of 2026-12-27 05:13); 0-0.0003 in the run of 2026-12-26 22:10 and 0-0.0002 in that of 00:39 | met |
| rail and comparators against the whole core, each corner at its own point (rail_agreement, rail_agreement_cold, rail_agreement_hot) | ≤ 0.05 LSB | 0.0076 (ss_cold) to 0.040 LSB (ff_hot) | met |
| trim picks alike, serial and static (static_plant_pick) | 1 | tt and ss_cold | met |
| model's transition order, tt (model_order) | 0 | 0 | met |
| settling in the track phase (settle_up, settle_down) | ≤ 0.625 mV | rising 0.04-0.22 mV, falling 0.11-0.27 mV | met |
| VREG after the array's load steps (regulator_load_step) | ≤ 750 ns | 310 (ss_cold) to 596 ns (ff_hot) | met |
| line regulation (line_regulation) | ≤ 0.5 mV | 0.39 (ss_cold) to 1.31 mV (ff_hot) | missed at four corners |
| dropout (dropout) | ≤ 0.5 mV | 0.17 (ss_cold) to 2.75 mV (ff_hot) | missed at four corners |
| the logic's power, tt (logic_power) | ≤ 10 uW | 8.05 uW | met |
| the logic's share of power-down current (pd_logic_share) | ≤ 0.6 uA | 1.83 uA | missed |
| power-down current with a quarter in hand (pd_current_margin) | ≤ 1.5 uA | 2.069 uA | missed |
| comparator noise, an estimate (comparator_noise) | ≤ 1562 uV | 489 (ss_cold) to 1140 uV rms (ff_hot) | met |
| logic testbench and gate-level reset test (logic_failures, logic_gate_failures) | 0 | 0 and 0 | met |
| routed logic (flow rows) | slack ≥ 0, 0 violations, ≤ 200 cells | setup 4.33/4.61 ns, hold 0.215/0.056 ns (slow/fast), 0 violations, 154 cells | met |
| array alone: narrowest code (array_narrowest) | ≥ 4.5 mV | 4.44 (ss_cold) to 5.48 mV (tt) | missed at ss_cold |
| array alone: dT16/dVREG (array_sensitivity) | 0.50-0.56 | 0.511-0.553 | met |
| array alone: code order (array_code_order) | 0 | 0 | met |
| array alone: dT_k/dVREG against code 16's (array_sens_ratio_low/high) | 0.9-1.1 | 0.873-1.330 | missed |
| array alone: dT_k/dTemp against code 16's (array_tc_ratio_low/high) | 0.9-1.1 | -0.02 to 3.59 | missed |
| array alone: T16 drift (array_t16_drift) | ≤ 0.1 mV/K | 0.136-0.150 mV/K | missed |
| array alone: span growth 27 to 85 C (array_span_growth) | ≤ 15% | 13.7-14.8% | met |
| array alone: current at tt (array_current) | ≤ 60 uA | 44.7 uA | met |
| array alone: input capacitance (array_input_cap) | ≤ 4.3 pF | 3.11 (ss_cold) to 6.02 pF (ff_hot) | missed at four corners |
| array alone: sigma(T_k), 200 samples (array_sigma) | ≤ 1.0 mV | 1.10 mV (code 1) | missed |
| specified comparator (topology rows) | gaps 0 mV, s ≥ 0.45 | gaps 56.4 and 26.7 mV, s 0.21 | missed, by design |

Each planted fault is a patch that the sign-off applies to a copy (`tests/faults/`). All ten were
caught in the same run, as listed below.

| fault | caught by |
|---|---|
| trim_reversed_direction, trim_doubled_step | the trim tests ("trim code off the boundary") |
| trim_absent_read, trim_garbled_read | the trim tests (absent or garbled read taken as a code) |
| regulator_rz_shorted | phase_margin, 41.3-54.6 deg at all five corners |
| logic_msb_first | logic_failures, 824 failures |
| logic_sync_no_reset | logic_gate_failures, 19 failures |
| array_swapped_16_17 | array_code_order, 6 at all five corners |
| array_swapped_16_17_model | model_order, 1 at tt |
| substrate_tie_at_ends (the drawn array's sign-off) | the kit's DRC, LU.b at 179 places |

Each bench's cost is given below in core-minutes (each run from its command file to its last
file), with its longest single run, from the CI run of 2026-12-27 05:13 (`.ci/run` on a clean
clone of commit e4fb825 in a fresh folder, 8 cores, exit 0, SIGNOFF OPEN, 105 minutes: 94
for the specification's benches, 5644 s, and 9 for the faults, 559 s). Its figures are those
of the CI run of 2026-12-26 22:10 but the hysteresis at ss_cold, 27 C, 1.32 V (0.0000 LSB
against 0.0003) and the wake bench's T1, T2, T30 and T31, now read on the 0.1 mV grid
(within 0.05 mV of the 0.2 mV windows' values, the same first valid codes).

| bench | runs | core-minutes | longest run |
|---|---|---|---|
| trimmed | 85 | 307 | 11.2 min (ss_cold, 27 C, 1.32 V, with the falling sweep) |
| steps | 10 | 132 | 16.7 min (fs, group 1) |
| ramp | 5 | 85 | 18.5 min (ss_cold) |
| wake | 5 | 37 | 8.8 min (ss_cold) |
| model | 5 | 36 | 13.1 min (ss_cold) |
| decision | 5 | 26 | 8.4 min (ss_cold) |
| settle | 5 | 26 | 5.4 min (ff_hot) |
| power | 1 | 24 | 23.7 min (tt) |
| arraymc | 1 | 20 | 19.9 min (ss_cold) |
| trimcheck | 2 | 14 | 8.1 min (ss_cold) |
| array, loadstep, loop, line, noise | 25 | 34 | 2.7 min (loadstep, ss_cold) |
| powerdown | 1 | 8 | 8.2 min (ff_hot) |
| flow, logic, topology | 3 | 2 | 1.5 min |

They add up to 748 core-minutes, and the last of them ended 94 minutes into the
specification's part of the run. The benches whose code did not change ran up to 1.3 times as
long as in the CI run of 2026-12-26 22:10 (the mismatch samples' rising sweeps 66 core-minutes
against 50, ramp 85 against 65) and some faster (settle 26 against 30), so the machine ran at
different speeds within the run. Of the cuts of docs/failures.md, the array bench took 6
core-minutes against 13, trimcheck 14 against 18 and the faults 559 s against 882. CI is over
the 80 minutes allowed (signoff/pending, ci-time).

![the TIQ array, both ends](docs/tiq_array_layout.png)
![static transfer with DNL](docs/static_transfer.png)
![transfer at tt](docs/transfer_tt.png)
![model against transistors at tt](docs/model_tt.png)

The static transfer with its DNL is the trimmed bench's DC sweep at tt, 27 C, 1.32 V
(`benches/make_plots.py` on the run of `signoff sim signoff/tiq5.toml trimmed --at temp=27 --at
vdd=1.32`, 2026-12-24 22:10). The sampled transfer is the ramp at tt with the logic acting, drawn
by `make sim` on a clean clone of commit a1e9529 (2026-12-25 19:16-19:25, 9 minutes, exit 0). Its
T16 of 465.11 mV lies about 2 mV above the trimmed bench's sampled T16 at tt (0.40 LSB, so about
462.5 mV). Part of that is the ramp's step of 0.25 LSB a conversion, and the rest has not been
looked into.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the tools below installed, the
IHP SG13G2 kit under `$PDK_ROOT`):

    make sim     # the main job: the whole converter at typical, trimmed, a slow sampled ramp
                 # through it; prints its transitions, offset and DNL, writes docs/transfer_tt.png
    make test    # the tests: pytest, the sign-off runs (the drawn array, the converter), then
                 # the pending list

`make sim` builds the logic, the logic's routed netlist, the array's layout and its extraction
before it simulates. On a clean clone of commit a1e9529 it ran through in 9 minutes
(2026-12-25 19:16-19:25). `make test` is what CI runs (`.ci/run`, which installs what it uses
first), 79 to 116 minutes on 8 cores in the CI runs of 2026-12-26 and 105 in that of 2026-12-27
05:13 (`signoff/pending`, ci-time). Also:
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
  product's serial read through the logic picks the same code at tt and ss_cold. A corner's
  part is trimmed once in a sign-off run: the first run of any bench to reach it trims it, and
  the others read its record (`tiq5/part.py`, shared_trim). A mismatch sample trims itself.
- **Static transfer** (bench `trimmed`): the core with every analog block, the switch held in
  track, the input swept by DC 300 -> 620 mV in 0.1 mV steps (and back at 27 C, 1.08 and 1.32 V,
  for the hysteresis row, along the same 0.1 mV grid within 1 mV of each rising transition, with
  0.02 mV steps within 0.2 mV of it, one step across each stretch between, and 1 mV steps
  across the two ends of the range). Each transition is the held input where its T_k crosses
  VDD/2, and the codes come from the states between crossings through the RTL encoder. The
  rising sweep at a corner's own point is made once in a sign-off run and read by the steps,
  wake and model benches there (`tiq5/part.py`, shared_rising). The offset is T16
  found again in sampled mode (conversions with the logic's frame timing) by bisection within
  0.5 mV of the static T16 and its sampled shift. CI runs all 45 points. The 40 mismatch samples
  run the comparators and their rail alone (`cells/tiq5_rail.spice`: array, regulator and trim
  ladder with mismatch, switch held in track, no level shifters), trimmed by the same procedure,
  and own rows rail_agreement, rail_agreement_cold and rail_agreement_hot show at each corner's
  own supply and temperature that this circuit's 31 transitions lie within 0.05 LSB of the whole
  core's at the same TRIM.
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
- **Power** (decks `power` and `powerdown`): the whole macro with the logic as routed by the
  kit's OpenROAD flow (its 154 cells with the clock tree below the clock gate, fill cells left
  out), converted to the kit's standard-cell transistors by `flow/netlist_spice.py` with each
  routed net's extracted capacitance. Deck `power` averages the supply current over two
  conversions at tt, one after a rising and one after a falling full-scale step. Deck
  `powerdown` averages it over 4-5 us with PD high and CLK running with 1 ns edges.
- Decks `loop`, `loadstep`, `line`, `wake`, `settle`, `array`, `topology`, `noise`, and the logic's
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
| `benches/` | `trimmed`, `trimcheck`, `ramp`, `steps`, `wake`, `model`, `arraymc`, `decision` (commands); `loop`, `loadstep`, `line`, `power`, `powerdown`, `settle`, `array`, `topology` (decks); `logic`, `flow` (commands, no corners); `array_mc.py` (bench `arraymc`, `make array-mc`); `make_sim.py` (`make sim`) |
| `layout/` | the TIQ array's layout, a klayout.db script on the kit's PCells (`tiq_array.py`), the merge of each unit's fingers into one device in its extraction (`tiq_array_fingers.py`), its picture (`tiq_array_png.py`) |
| `tests/` | pytest (trim procedure on a fake plant, transfer analysis), its cases, and the planted bugs (`tests/faults/`): four in the trim procedure, comparators 16 and 17 swapped, R_z shorted, the serial word MSB first, a substrate tie removed |
| `signoff/` | the sign-off configurations, the locked limits' copy, the pending list |
| `docs/` | the datasheet, `failures.md` (design failures, causes, fixes), the plots |
| `doc/` | `design_review.rst` (the review's findings and their checks) |
