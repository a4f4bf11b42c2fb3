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

Figures from the CI run of 2026-12-24 17:05 (`.ci/run` on a clean clone of commit 3cbce52, corners
tt, ss_cold, ff_hot, sf, fs, the array extracted), unless another run is named; the offsets at
1.2 V of that run were void (a fault of the bench, fixed since: docs/failures.md) and come from
the CI run of 18:14. The CI run of
the final commit is named in the closing note of this work. Rows not met or not run are in
`signoff/pending` with their reasons; the trimmed bench runs at 27 C, 1.08 and 1.2 V only, so
far (CI time).

| row | limit | figure |
|---|---|---|
| mid-scale offset, 27 C (offset_27c) | ±0.75 LSB | met where run: 1.08 V 0.07 (fs) to 0.46 LSB (ss_cold); 1.2 V 0.06 (fs) to 0.41 LSB (tt, ss_cold) (CI run of 18:14 on commit fd583c3, same circuits); 1.32 V not run. Trim codes tt 16, ss_cold 16, ff_hot 15, sf 8, fs 23; offset before trim tt +0.40, ss_cold +0.41, ff_hot +0.86, sf +4.74, fs -3.90 LSB |
| mid-scale offset, -40/85 C (offset_temp) | ±4 LSB | not run (CI time) |
| DNL (dnl) | ±0.8 LSB | met where run (27 C, 1.08 and 1.2 V): 0.06 (tt) to 0.20 LSB (ss_cold); narrowest code 5.53-6.38 mV |
| missing codes (missing_codes) | 0 | none at 27 C, 1.08 and 1.2 V, all five corners; T1 359-375 mV, T31 552-569 mV |
| mismatch yield, ss_cold (mismatch_yield) | ≥ 38/40 | not run (CI time); `make array-mc`: sigma(T_k) 0.72-1.10 mV (array alone) |
| phase margin (phase_margin) | ≥ 55 deg | met: 68.3 to 77.6 deg over the five corners |
| supply power, tt (supply_power) | ≤ 500 uW | not measured: the power deck stops at 3.94 us ('timestep too small'); 63.5 uW over the part it ran |
| power-down current, ff_hot (pd_current) | ≤ 2 uA | met: 1.74 uA (logic 1.50, regulator 0.09, ladder mux 0.10, level shifters 0.05) |
| ramp codes in order (ramp_in_order) | 1 | met at all five corners (205 conversions, 300-620 mV) |
| serial word = parallel code (serial_matches) | 1 | met at all five corners: 205 of 205 words, TRK's timing kept |
| model agreement (model_agreement) | ≤ 0.25 LSB | not built |
| INL, stretch (inl) | ±0.5 LSB | not built |
| first valid code, stretch (wake) | ≤ 2 us | 1.2 us at ss_cold, ff_hot, sf, fs; 2.2 us at tt (input 0.545 V) |

Own rows of the same run: logic testbench 0 failures; trim picks alike through the serial words
and on the static plant at tt and ss_cold (16 and 16); settling after a rising full-scale step
0.74-0.77 mV at four corners (limit 0.625 mV, missed; 0.30 at ss_cold), after a falling one
0.47-0.60 mV (met); first code after a full-scale step wrong in 4 of 6 cases at ss_cold and 1 at
fs; the array alone (extracted): s16 0.511-0.553 (met), narrowest code 4.44 mV at ss_cold
(missed; 4.83-5.48 elsewhere), rail and temperature tracking by code and T16 drift missed, input
capacitance 3.1-6.0 pF (missed at four corners); line regulation 0.39-1.31 mV and dropout
0.17-2.75 mV (limit 0.5 mV, missed at four corners); the logic's share of the power-down current
1.50 uA (plan 0.6 uA, missed); the static transfer's rising-less-falling gap 0.22-1.00 LSB, which
holds the comparators' lag (row hysteresis, missed). The drawn array alone (`signoff run
signoff/tiq_array.toml` in the same run): SIGNOFF PASS, DRC clean, LVS 455 devices and 65 ports,
330.0 x 26.45 um at a pitch of 10 um, the planted substrate-tie fault caught. That CI run took
about 65 minutes before its faults, against the 40 minutes allowed (signoff/pending, ci-time).

![the TIQ array, both ends](docs/tiq_array_layout.png)
![transfer at tt](docs/transfer_tt.png)

The transfer plot is the ramp bench's run at tt (`benches/make_sim.py` on the run of
`signoff sim signoff/tiq5.toml ramp --corner tt`, 2026-12-24 16:36, before the wire loads were
added).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the tools below installed, the
IHP SG13G2 kit under `$PDK_ROOT`):

    make sim     # the main job: the whole converter at typical, trimmed, a slow sampled ramp
                 # through it; prints its transitions, offset and DNL, writes docs/transfer_tt.png
    make test    # the tests: pytest, the sign-off runs (the drawn array, the converter), then
                 # the pending list

`make test` is what CI runs (`.ci/run`, which installs what it uses first). Also:
`make layout` (the array's GDS and extraction), `make array-mc` (200 fixed-seed mismatch samples
of the array alone at ss, -40 C: sigma(T_k) per code, about 6 minutes on two processes).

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
  track, the input ramped 300 -> 620 mV (and back at 27 C, 1.08 V) at 2 mV/us through 10 kOhm;
  each transition is the held input where its T_k crosses VDD/2, and the codes come from the states
  between crossings through the RTL encoder. The offset is T16 found again in sampled mode
  (conversions with the logic's frame timing) by bisection.
- **Ramp** (bench `ramp`): 205 conversions over 300-620 mV, four an LSB, the core as transistors
  with TRK from the logic's frame timing; the states captured at each frame's capture edge are
  clocked through the logic's RTL at 8 MHz (tb/tiq5_logic_replay.sv), which gives each CODE and
  serial word and checks TRK's timing.
- Decks `loop`, `line`, `power`, `powerdown`, `wake`, `settle`, `array`, `topology`, and the logic's
  own testbench (bench `logic`). Design failures met on the way, with causes, fixes and attempts:
  `docs/failures.md`; the review table: `docs/review.md`.

## What is where

| path | what |
|---|---|
| `cells/` | the blocks, one a file: `sample_hold`, `tiq_array` (generated from `tiq_array_sizes.json` by `gen_tiq_array.py`), `level_shifters` (generated by `gen_level_shifters.py`), `regulator`, `trim_ladder` (generated by `gen_trim_ladder.py`); the levels above, instances only, with estimated wire loads: `tiq5_core`, `tiq5_adc` |
| `rtl/` | the logic in SystemVerilog: `tiq5_logic` (clock gate, sequencer, one Gray capture register, serial out), `tiq5_encoder`, `tiq5_gray2bin`, and the d_cosim wrapper |
| `tb/` | the logic's testbench, the vector bench that decodes comparator states with the RTL encoder, and the replay bench of the ramp |
| `flow/` | synthesis of the logic onto sg13g2_stdcell (Yosys) and its conversion to the kit's standard-cell transistors |
| `tiq5/` | Python: the trim procedure, the ngspice runner (libngspice), the decks, the plants (static, sampled, through the logic) and the static ramp, the transfer analysis, the RTL-encoder decoder |
| `benches/` | `trimmed`, `trimcheck`, `ramp`, `steps` (commands); `loop`, `line`, `power`, `powerdown`, `wake`, `settle`, `array`, `topology` (decks); `logic`; `array_mc.py` (`make array-mc`); `make_sim.py` (`make sim`) |
| `layout/` | the TIQ array's layout, a klayout.db script on the kit's PCells (`tiq_array.py`), the merge of each unit's fingers into one device in its extraction (`tiq_array_fingers.py`), its picture (`tiq_array_png.py`) |
| `tests/` | pytest (trim procedure on a fake plant, transfer analysis), its cases, and the planted bugs (`tests/faults/`): four in the trim procedure, comparators 16 and 17 swapped, R_z shorted, the serial word MSB first, a substrate tie removed |
| `signoff/` | the sign-off configurations, the locked limits' copy, the pending list |
| `docs/` | `review.md` (the review table), `failures.md` (design failures, causes, fixes), the plots |
