# tiq5

tiq5 is a 5-bit threshold-inverter-quantization (TIQ) flash ADC, a hard macro on IHP SG13G2
(sg13_lv MOS, rppd, cap_cmim, sg13g2_stdcell). It digitizes an RFID tag's temperature sensor,
360-560 mV from a 10 kOhm source, at 1 MS/s in bursts, from one supply of 1.08-1.32 V over
-40 to 85 C, after one production trim of the comparators' rail at 27 C and 1.2 V. Codes come out
in parallel (CODE[4:0]) and serially, LSB first (DOUT, SYNC). This is a first cut: every block is
transistors and the whole converter converts at typical, but several rows of the specification
are not met or not measured yet (table below, and `signoff/pending`).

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

Figures from the sign-off run started 2026-12-24 06:47 on commit 0102db5 (`signoff run
signoff/tiq5.toml`, schematic transistors, corners tt, ss_cold, ff_hot, sf, fs), and, for the
offset at the 27 C points that run could not finish, from benches/trimmed.py run at 07:21 under
the same headers and netlists with the sampled plant starting in power-down (docs/failures.md).
Rows not met or not measured are in `signoff/pending` with their reasons. The CI run of
2026-12-24 07:45 (`.ci/run` on a clean clone of commit 858cf25, 51 minutes) ended SIGNOFF FAIL:
besides the listed rows, the offset at ss_cold, 27 C, 1.32 V passed its time limit, the power deck
stopped ('timestep too small'), and the array's rows lacked a reason for not using VDD; those
three are now in `signoff/pending` or fixed, and CI has not been run again on this commit.

| row | limit | first cut |
|---|---|---|
| mid-scale offset, 27 C (offset_27c) | ±0.75 LSB | 0.02 to 0.46 LSB at the points measured (tt 0.46, ss_cold 0.18-0.22, ff_hot 0.02, sf 0.38-0.42, fs 0.18); trim codes tt 16, ss_cold 16, ff_hot 14, sf 8, fs 23; offset before trim sf +4.78, fs -3.82, tt +0.46 LSB |
| mid-scale offset, -40/85 C (offset_temp) | ±4 LSB | not measured yet (run time) |
| DNL (dnl) | ±0.8 LSB | not measured: static transfer not built |
| missing codes (missing_codes) | 0 | not measured: static transfer not built |
| mismatch yield, ss_cold (mismatch_yield) | ≥ 38/40 | not measured: static transfer not built |
| phase margin (phase_margin) | ≥ 55 deg | met: 68.4 (ss_cold) to 77.4 deg (ff_hot); tt 72.7 (regulator with C_c 1.0 pF, R_z 26 kOhm; `signoff sim signoff/tiq5.toml loop`, five corners, 2026-12-24 15:52-15:58) |
| supply power, tt (supply_power) | ≤ 500 uW | met: 92.2 uW (regulator and array 66.1 uA, logic 7.3 uA, level shifters 3.4 uA) |
| power-down current, ff_hot (pd_current) | ≤ 2 uA | met: 1.82 uA (logic 1.50, level shifters 0.14, ladder mux 0.10, regulator 0.09) |
| ramp codes in order (ramp_in_order) | 1 | not measured at ss_cold (the transient stops); other corners: see the CI run |
| serial word = parallel code (serial_matches) | 1 | as ramp_in_order |
| model agreement (model_agreement) | ≤ 0.25 LSB | not built: no real-number model yet |
| INL, stretch (inl) | ±0.5 LSB | not built: no real-number model yet |
| first valid code, stretch (wake) | ≤ 2 us | tt 1.2 us at inputs 0.41, 0.46 and 0.545 V; ss_cold 2.2 us (missed: 0.46 V, the first capture one code high; 1.2 us at 0.41 and 0.545 V); VREG within 2 mV 0.45-0.46 us after PD falls (`signoff sim signoff/tiq5.toml wake`, 2026-12-24 16:17 tt, 16:06 ss_cold) |

Own rows: logic testbench 0 failures of 2164 checks; settling after a rising full-scale step
0.02-0.32 mV (met), after a falling one 0.32-1.28 mV (missed at four corners); the array alone
(rows array_narrowest, array_sensitivity) and the first code after a full-scale step
(first_code_after_step) are open, see `signoff/pending`. Regulator (`signoff sim signoff/tiq5.toml
line`, five corners, 2026-12-24 15:47): the array draws at most 577 uA from VREG (ff_hot, TRIM 31);
line regulation 0.39-1.28 mV (row line_regulation, limit 0.5 mV: missed at four corners); with
twice that peak VREG moves 0.17-2.72 mV from VDD 1.32 to 1.08 V (row dropout, limit 0.5 mV:
missed at four corners).
(bench `array`, revision 2 of its sizes, `signoff sim` runs of 2026-12-24 15:55-16:11): s16 0.511-0.553
(met at every corner), narrowest code 4.47 mV at ss_cold (missed; 4.83-5.50 elsewhere), rail and
temperature tracking by code, T16 drift and input capacitance open; the specification's comparator
as worded (bench `topology`) leaves thresholds no L_p reaches; the first code after a full-scale
step (first_code_after_step) is open, see `signoff/pending`.

The TIQ array is drawn (`layout/tiq_array.py`, `make layout`; picture `docs/tiq_array_layout.png`)
from revision 2 of its sizes: 31 comparators and a dummy at each end, one orientation, at a pitch
of 10.00 um; 330.00 x 26.45 um (8729 um2). Each PMOS stack's four fingers lie in one row as
mirrored copies with a Metal2 track for each inner node; each NMOS stack is folded into rows of
at most 13 gates (chosen by the script for the least area) and each fold drawn four times, one
finger a row, its columns joined in Metal1. The dummies keep their poly, active and metal but have
no implant and no contact in the active, so the extraction finds no transistor in them. `signoff
run signoff/tiq_array.toml` (2026-12-24 16:52-16:58, 5 min 58 s) ends SIGNOFF PASS: the kit's DRC
deck finds nothing, LVS matches, the C-only extraction holds 585.8 fF of wiring, the array bench on
the extraction gives a narrowest code of 5.479 mV at tt, and the planted layout fault is caught
(LU.b). Magic extracts every finger as a transistor (1634 in the array); `make layout` merges each
unit's fingers into one device with ng (`layout/tiq_array_fingers.py`, 455 devices, as the
schematic), and `signoff/tiq5.toml` reads that netlist (its `extracted` key) in every converter
bench. Its 31 thresholds at tt lie within 0.16 mV of the schematic's (code 29; the 5 nm grid of a
finger's width moves W by up to 0.24%), its input capacitance is 4.96 pF against the schematic's
6.29 pF (`signoff sim signoff/tiq5.toml array --corner tt`, with the keys 16:52-16:54 and with
`--schematic` 16:58-16:59): Magic's netlist sets the kit's pre_layout=0, which takes the gates'
overlap and fringe allowance out of the model; the same extracted netlist with pre_layout=1 gave
6.58 pF (a scratch ngspice run of that deck, 17:01-17:03). The wake bench and the whole sign-off have
not been run on this drawing.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the tools below installed, the
IHP SG13G2 kit under `$PDK_ROOT`):

    make sim     # the main job: the whole converter at typical, trimmed, a slow ramp through it;
                 # prints its transitions, offset and DNL and writes docs/transfer_tt.png
    make test    # the tests: pytest, the sign-off run, then the pending list
    make array-mc  # mismatch of the TIQ array alone: 200 fixed-seed samples at ss, -40 C;
                   # prints sigma(T_k) per code (about 6 minutes on two processes)

`make test` is what CI runs (`.ci/run`, which installs what it uses first). It runs
`signoff run signoff/tiq5.toml`, every bench at every corner; it took 51 minutes on 8 cores
(CI run of 2026-12-24 07:45).

### Tools the project needs

- **signoff**, the project's sign-off command. It judges the benches' figures against the locked
  rows of the specification (`signoff/tiq5.limits.toml`, an equal copy of the locked file) and the
  project's own rows (`signoff/tiq5.toml`). Its last line is the verdict: only **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list
  (`signoff/pending`); this first cut ends there.
- ngspice 45 with its shared library (libngspice) and XSPICE's d_cosim for Icarus (ivlng),
  Icarus Verilog 13, Yosys with read_slang, Python 3.11 with pytest and matplotlib
  (`requirements.txt`), GNU make and patch.

## What is where

| path | what |
|---|---|
| `cells/` | the blocks, one a file: `sample_hold`, `tiq_array` (generated from `tiq_array_sizes.json` by `gen_tiq_array.py`), `level_shifters` (generated by `gen_level_shifters.py`), `regulator`, `trim_ladder` (generated by `gen_trim_ladder.py`); the levels above, instances only: `tiq5_core`, `tiq5_adc` |
| `rtl/` | the logic in SystemVerilog: `tiq5_logic` (clock gate, sequencer, one Gray capture register, serial out), `tiq5_encoder`, `tiq5_gray2bin`, and the d_cosim wrapper |
| `tb/` | the logic's testbench, and the vector bench that decodes comparator states with the RTL encoder |
| `flow/` | synthesis of the logic onto sg13g2_stdcell (Yosys) and its conversion to the kit's standard-cell transistors |
| `tiq5/` | Python: the trim procedure (`trim.py`), the ngspice runner, the converter's deck and plants, the transfer analysis, the RTL-encoder decoder |
| `tests/` | pytest (trim procedure on a fake plant, transfer analysis), its cases, and the planted bugs (`tests/faults/`): four in the trim procedure, R_z shorted in the regulator, the serial word MSB first in the logic |
| `benches/` | the benches: `trimmed`, `ramp`, `steps` (commands); `loop`, `power`, `powerdown`, `wake`, `settle`, `array`, `topology` (decks); `logic`; `array_mc.py` (`make array-mc`) |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `benches/` | the benches: `trimmed`, `ramp`, `steps` (commands); `loop`, `power`, `powerdown`, `wake`, `settle`, `array` (decks); `logic` |
| `layout/` | the TIQ array's layout, a klayout.db script on the kit's PCells (`tiq_array.py`, `make layout` writes `build/tiq_array.gds`), its extraction with each unit's fingers as one device (`tiq_array_fingers.py`, `build/tiq_array.extracted.spice`), and its picture (`tiq_array_png.py`, `docs/tiq_array_layout.png`) |
| `tests/` | pytest (trim procedure on a fake plant, transfer analysis), its cases, the four planted trim bugs and the planted layout fault (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`tiq5.toml`, the converter; `tiq_array.toml`, the drawn array alone: DRC, LVS, extraction, one row), the locked limits' copy, the pending list |
| `docs/` | `results.md` (the sign-off run's figures), `review.md` (the review table), `failures.md` (design failures, causes, fixes) |

## The trim procedure

`tiq5/trim.py`, at 27 C and 1.2 V: the input is held at 460 mV; TRIM[4:0] is searched MSB first
(successive approximation) for the 15/16 transition, keeping a bit while the code read is still
16 or more; the chosen TRIM is the one above the last that read 16 or more, so that T16 lies just
above 460 mV. Each code is read from the serial output: the first word after a change is dropped,
and a code is taken only as two equal words in a row (at most six words). An absent or garbled
word stops the procedure with an error and no trim is applied. A part beyond the trim's reach gets
the end code and is reported so. The offset is reported before trim (TRIM 16) and after.
