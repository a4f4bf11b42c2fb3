# tiq5 datasheet

5-bit threshold-inverter-quantization flash ADC, hard macro on IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim, sg13g2_stdcell), for an RFID tag's temperature sensor. Preliminary: several rows of the
specification are not met yet (section 10). Every figure names the run that made
it; "CI run" is `.ci/run` on a clean clone (`make test`: `signoff run signoff/tiq5.toml`, the
report in build/signoff/tiq5/report.json); "`signoff sim`" runs are single benches with the same
models, headers and netlists, started by hand on the date given.

## 1. Description

tiq5 converts a sensor voltage of 360-560 mV, from a 10 kOhm source, at 1 MS/s in bursts, from
one supply of 1.08-1.32 V over -40 to 85 C. A CMOS transmission gate samples the input onto a
MIM hold capacitor; 31 TIQ comparators (two inverters each, on a regulated rail VREG) compare the
held voltage with thresholds set by their device sizes; 31 DCVSL level shifters bring the
comparator outputs to VDD; the logic encodes the thermometer code through Gray to binary and
sends it out in parallel and serially. The comparators' thresholds follow VREG (about 0.5 mV per
mV), so one production trim of VREG (TRIM[4:0], 27 C, 1.2 V) centres mid-scale.

```
VIN ─10k─[S/H: TG + dummies + C_H]─ VH ─► TIQ array (31 × two inverters, on VREG) ─A,B─► 31 DCVSL level shifters
                                              ▲ VREG                               (on VDD, PD footer) ─ T[31:1] ─┐
VREF ─► 5T OTA ─► PMOS pass ─► VREG ─┬─ C_OUT                                                                    ▼
          ▲      └──C_c + R_z──────┘ ├─ rppd ladder, 32 graded taps ─ TG mux ◄─ TRIM[4:0]     logic (sg13g2_stdcell, VDD):
          └──────────── FB ◄─────────────────────────────────────┘                            clock gate (PD), sequencer ─► TRK, TRKB
PD ─► OTA off, pass gate to VDD, VREG to VSS, shifter footers off, logic clock gated          encoder (one Gray register) ─► CODE[4:0]
CLK (8 MHz, 8 cycles a conversion) ──────────────────────────────────────────────────────────► shift register ─► DOUT, SYNC
```

## 2. Pins

The macro `tiq5_adc` has the pins below; all logic levels are VDD CMOS.

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | the only supply |
| VIN | in | 0.36-0.56 V | sensor output, 10 kOhm source |
| VREF | in | 0.6 V | reference for the rail regulator |
| CLK | in | VDD CMOS | 8 MHz; one conversion per 8 cycles; may run in power-down |
| PD | in | VDD CMOS | 1 = power-down: logic reset asynchronously, clock gated, rail off |
| TRIM[4:0] | in | VDD CMOS | rail code: 0 -> VREG 0.72 V, 31 -> 0.92 V, 6.45 mV steps |
| CODE[4:0] | out | VDD CMOS | binary code of the last conversion |
| DOUT | out | VDD CMOS | serial word, LSB first |
| SYNC | out | VDD CMOS | marks bit 0 of a word captured since wake |

## 3. Operating conditions

The converter is specified and simulated over the conditions below; the five process corners
are tt (27 C, 1.2 V), ss_cold (ss, -40 C, 1.08 V, resistors and capacitors wcs), ff_hot (ff,
85 C, 1.32 V, bcs), sf and fs (27 C, 1.2 V); rows at other supplies and temperatures say so.

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| VREF | | 0.6 V | |
| CLK | | 8 MHz | |
| conversion rate | | 1 MS/s | |
| input range (specified) | 360 mV | | 560 mV |
| source resistance | | 10 kOhm | |

## 4. Electrical characteristics

Every locked row of the specification follows, with its limit, its figure, the view it was
measured on (schematic, or "extracted" where the TIQ array is its extraction and the other
blocks schematics; "model" for the real-number model) and the run. LSB = 6.25 mV. Trim at
27 C, 1.2 V, its code kept at every other point.

| row | limit | figure | view | run |
|---|---|---|---|---|
| offset_27c: mid-scale offset after trim, 27 C, 1.08/1.2/1.32 V | ±0.75 LSB | 0.05 (fs, 1.32 V) to 0.44 LSB (sf, 1.08 V), all 15 points met | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| offset_temp: mid-scale offset at -40 and 85 C | ±4 LSB | -1.30 (fs, -40 C, 1.32 V) to +1.82 LSB (sf, 85 C, 1.08 V), all 30 points met | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| dnl: largest \|DNL\|, codes 1-30, every point | ±0.8 LSB | 0.02 (tt, 27 C, 1.32 V) to 0.46 LSB (ff_hot, 85 C, 1.08 V), all 45 points met | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| missing_codes over 300-620 mV, every point | 0 | none at any of the 45 points; narrowest code 4.40 mV (sf, -40 C) | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| mismatch_yield: samples free of missing codes, ss, -40 C, 1.08 V | ≥ 38 of 40 | 40 of 40, met; largest \|DNL\| 0.36-0.92 LSB, narrowest code 0.48-4.00 mV, trim codes 15-17 | schematic, the comparators and their rail alone (own rows rail_agreement, rail_agreement_cold and rail_agreement_hot: within 0.040 LSB of the whole core) | CI run of 2026-12-26 00:39 (commit eeb555b) |
| phase_margin: regulator, array as load | ≥ 55 deg | 68.3 (ss_cold) to 77.6 deg (ff_hot) | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| supply_power, tt, converting at 1 MS/s, the input stepping between 360 and 560 mV at each conversion | ≤ 500 uW | 67.2 uW, met (56.0 uA: regulator with the array on VREG 48.1, logic 6.71, level shifters 1.23); a held mid-range input draws more | schematic, the logic as routed (array extracted) | CI run of 2026-12-26 00:39 (commit eeb555b) |
| pd_current: ff_hot, CLK running with 1 ns edges | ≤ 2 uA | 2.069 uA, missed (logic 1.829, ladder mux 0.096, regulator 0.089, level shifters 0.055) | schematic, the logic as routed | CI run of 2026-12-26 00:39 (commit eeb555b) |
| ramp_in_order: slow sampled ramp gives every code in order | 1 | met at all five corners with the logic converting in the same transient, all 32 codes, none falling back: tt 132 conversions (362-567 mV), ss_cold 115 (362-540 mV), ff_hot 154 (368-609 mV), sf 124 (368-561 mV), fs 139 (355-571 mV) | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| serial_matches: every serial word equals its parallel code | 1 | met at all five corners: every word equal to its CODE, TRK and TRKB tracking 750 ns in every frame | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| model_agreement: model against the transistors' transitions | ≤ 0.25 LSB | 0.025 (ss_cold) to 0.078 LSB (sf), met at all five corners | model, extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |
| inl (stretch): endpoint fit over a long ramp | ±0.5 LSB | 0.11 (tt), 0.25 (fs), 0.32 (sf) met; 1.50 (ss_cold) and 2.63 LSB (ff_hot) missed: the codes above 16 widen with temperature | model | CI run of 2026-12-26 00:39 (commit eeb555b) |
| wake (stretch): first valid code after PD falls | ≤ 2 us | 1.2 us at ff_hot and fs; 2.2 us at tt and sf, 3.2 us at ss_cold after a 1 us power-down (later after a longer one), missed there (section 7) | extracted | CI run of 2026-12-26 00:39 (commit eeb555b) |

Further characteristics, from the project's own rows:

| characteristic | figure | run |
|---|---|---|
| offset before trim (27 C, 1.2 V, TRIM 16) | tt +0.41, ss_cold +0.42, ff_hot +0.86, sf +4.74, fs -3.89 LSB | CI run of 2026-12-26 00:39 (commit eeb555b) |
| trim code chosen | tt 16, ss_cold 16, ff_hot 15, sf 8, fs 23 (in reach at every corner) | CI run of 2026-12-26 00:39 (commit eeb555b) |
| hysteresis (rising less falling transition, DC sweeps) | 0.0000 LSB at 27 C, 1.08 and 1.32 V (CI run of 2026-12-27 05:13, commit e4fb825, the falling sweep along windows of the rising transitions; 0-0.0003 LSB in the CI run of 2026-12-26 22:10 and 0-0.0002 LSB with the whole falling sweep in that of 00:39, commit eeb555b); 0-0.016 LSB at -40 and 85 C at ss_cold and ff_hot, 0-0.0001 LSB there at tt, sf and fs (the trimmed bench of commit 6efdf6e with its falling sweeps at every point, `signoff sim`, 2026-12-25 04:04-04:45 and 09:24-09:53); the falling sweeps now run where the row is judged | |
| settling after a full-scale step within the 750 ns track (own budget 0.625 mV), read as TRKB leaves the rail | rising 0.04 (tt) to 0.22 mV (ss_cold), falling 0.11-0.27 mV, met at every corner | CI run of 2026-12-26 00:39 (commit eeb555b) |
| VREG after the array's load steps (input 300/620/460 mV through 10 kOhm, TRIM 0 and 31): back within 1 mV (own row regulator_load_step, 750 ns) | 310 (ss_cold) to 596 ns (ff_hot), met | CI run of 2026-12-26 00:39 (commit eeb555b) |
| line regulation of VREG, VDD 1.08-1.32 V (own budget 0.5 mV) | 0.39 (ss_cold) to 1.31 mV (ff_hot) | CI run of 2026-12-26 00:39 (commit eeb555b) |
| comparator input-referred noise (estimate from .noise) | 489 (ss_cold), 748-777 (tt, sf, fs) and 1140 uV rms (ff_hot); own limit 1562 uV | CI run of 2026-12-26 00:39 (commit eeb555b) |
| kT/C noise of the hold capacitor (by hand, C_H 4.7 pF plus about 5 pF of array input) | 20 uV rms | hand estimate |
| power-down current, logic's share | 1.83 uA at ff_hot on the routed logic (plan 0.6 uA, missed) | CI run of 2026-12-26 00:39 (commit eeb555b) |
| the logic's power while converting, tt (own row logic_power, plan 10 uW) | 8.05 uW on the routed logic, met | CI run of 2026-12-26 00:39 (commit eeb555b) |

Noise: the figure above is an estimate. `benches/noise.sp` biases comparator 16 of the array at
its trip point on VREG 0.82 V, integrates the small-signal noise of its first inverter's output
from 1 kHz to 10 GHz and divides it by the low-frequency gain; the decision's own bandwidth and
the sampling are not modelled, and flicker noise below 1 kHz is left out. It is small against
the LSB, so it widens each transition without moving it.

## 5. Timing

One conversion is one frame of 8 CLK cycles (1 us at 8 MHz), counted from 0 to 7.

| event | cycle | notes |
|---|---|---|
| TRK = 1 (track) | 0-5 | 750 ns: the switch tracks VIN through 10 kOhm |
| TRK = 0 (hold) | 6-7 | 250 ns: array and level shifters settle on the held voltage |
| capture | rising edge ending cycle 7 | T[31:1] registered once as five Gray bits; CODE follows |
| serial load | rising edge ending cycle 0 | the binary of the captured word loaded into the 5-bit serial register |
| SYNC | cycle 1 | a flip-flop output, high for one cycle, only for words captured since wake |
| DOUT | cycles 1-5 | the serial register's last flip-flop: bits 0..4 (LSB first) of the word captured at the end of the previous frame; 0 in cycles 6, 7 and 0 |

Power-down (PD = 1) resets the logic asynchronously: TRK = 1, TRKB = 0, DOUT = SYNC = 0, CODE = 0;
the clock is gated. After PD falls, a reset synchroniser releases the logic on the second CLK
edge and the clock gate passes the third; frame 0 is captured on the tenth rising CLK edge after
PD falls (1.125-1.25 us at 8 MHz) and its SYNC comes on the eleventh (1.25-1.375 us). SYNC marks
only words captured since that wake. A reader samples DOUT at each falling CLK edge from the one
where SYNC is first seen high, five bits.

The architecture's plan had the word in cycles 0-4 with SYNC in cycle 0; with DOUT and SYNC from
flip-flops and one capture register (so that CODE and the serial word never disagree) the word
comes one cycle later. Function and timing: the logic bench (`signoff sim signoff/tiq5.toml
logic`, 2026-12-24 22:25: 19162 checks of the RTL and 413 of the synthesised netlist with the
kit's cell models, 0 failures); the routed logic meets setup and hold at the slow and fast
corners with a 5% derate (bench `flow`, 22:30: worst setup slack 4.33 ns, worst hold slack
0.051 ns, 162 cells, no router violation).

## 6. Trim procedure

The trim is done once per part, at 27 C and 1.2 V, with VREF 0.6 V and CLK running. It centres
the 15/16 transition T16 on 460 mV. `tiq5/trim.py` implements it; a tester follows the same steps:

1. Release PD and hold VIN at 460 mV. Set TRIM = 16 (the MSB alone).
2. For each TRIM bit from the MSB (bit 4) down to bit 0: set the bit in a trial code; read the
   code at 460 mV; keep the bit if the code read is 16 or more (T16 still below 460 mV: the rail
   must rise), else clear it.
3. Reading a code: drop the first serial word after any change of TRIM or input (it may have been
   captured while the rail moved); then take a code only as two equal words in a row, trying at
   most six words. An absent word (no SYNC) or a garbled one (a bit neither 0 nor 1) stops the
   procedure with no trim applied.
4. The chosen TRIM is one above the highest code that read 16 or more: the lowest rail at which
   T16 has reached 460 mV, so the residual offset lies between 0 and one trim step of T16 (about
   0.55 LSB), on the positive side.
5. If TRIM 0 already reads 15 or less, or TRIM 31 still reads 16 or more, the part lies beyond
   the trim's reach: the end code is applied and the offset left is reported.
6. Store TRIM[4:0]; it is kept at every supply and temperature.

The search is shown in the plot below (tt; `signoff sim signoff/tiq5.toml trimmed --at temp=27 --at vdd=1.32`, 2026-12-24 22:10): the static reads (the switch held in track,
the comparator states at 460 mV decoded by the logic's encoder), then the two sampled checks at
the pick and one step below, which the benches add (design review DR13) before accepting a pick
made on the static plant. Bench `trimcheck` shows that the product's serial read through the
logic picks the same code as that static plant (row static_plant_pick).

![trim search](trim_search.png)

## 7. Power-down and wake

With PD = 1 the regulator's OTA is off, its pass device's gate is pulled to VDD and VREG to VSS,
and the level shifters' footers are off with their latch nodes pulled up. The logic is reset and
its clock gated, and CLK may keep running. Power-down current at ff, 1.32 V, 85 C, with CLK running
with 1 ns edges, is 2.07 uA, over the 2 uA limit (section 4). Slower CLK edges draw more, because
the cells ahead of the clock gate keep switching with CLK. After PD falls VREG settles within 2 mV
in 0.40-0.47 us (the latest over seven wakes at each corner, same CI run as below).

The first valid code after PD falls, for each wake input, is listed below (bench `wake`: the
trimmed part, three mid-range inputs and four either side of its own T1 and T31; CI run of
2026-12-26 00:39, commit eeb555b). The seven wakes run in one transient in the order of the
columns, and each wake after the first follows the previous one after 1 us of power-down.

| corner | 0.41 V | 0.46 V | 0.545 V | T1 - 3.1 mV | T1 + 3.1 mV | T31 - 3.1 mV | T31 + 3.1 mV |
|---|---|---|---|---|---|---|---|
| tt | 1.2 us | 1.2 us | 2.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us |
| ss_cold | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 3.2 us after a 1 us power-down; later after a longer one | 1.2 us |
| ff_hot | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us |
| sf | 1.2 us | 1.2 us | 2.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us |
| fs | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us | 1.2 us |

At tt and sf, 0.545 V lies within 1 mV of T29, where the first conversion reads one code high.

### 7.1 Conversions to discard

At ss, 1.08 V, -40 C the comparators of the upper codes decide slowly: with half an LSB of
overdrive, comparator k takes up to 550 ns (k <= 17) and up to 5.27 us (k = 31) after a
full-scale step (bench `decision`, CI run of 2026-12-26 00:39). A conversion is right once the held
input has been within half an LSB of its value for that long, and a code can hang on the
comparator below it (rising step) or above it (falling step). The user must therefore discard
conversions at that corner as listed below. The counts take the held input to be within half an
LSB of its value 600 ns into the first frame, which the steps bench bears out for codes 15 and
16. At tt, ff_hot and fs every comparator decides within 355 ns (same run) and no
conversion is discarded. At sf the top comparator takes 573 ns at its own trim, so the first
conversion after a step that ends within half an LSB of T31 can read one code off.

| code of the input after a full-scale step (ss, 1.08 V, -40 C) | conversions to discard |
|---|---|
| 0-11 | none |
| 12-23 | 1 |
| 24-26 | 2 |
| 27-28 | 3 |
| 29 | 4 |
| 30-31 | 5 |

After a wake from power-down into codes 30-31 at ss_cold, the first conversions read one code high:
two after a 1 us power-down (first valid code 3.2 us, table above), and more after a longer one, so
that the first valid code comes later than 3.2 us, failing the stretch row. The steps bench shows
the same behaviour in the converter: at ss_cold, inputs half an LSB inside codes 29, 30 and 31
after a rising step from 300 mV read 26-27 in the first conversion and 28-29 in the second, and
inputs in codes 15 and 16 after a falling step from 620 mV read one code high once (bench `steps`,
same run).

## 8. Static transfer

The transfer below is the DC sweep of the whole core after trim (tt, 27 C, 1.32 V; the same run): every analog block
present, the switch held in track, the input swept 300-620 mV in 0.1 mV steps, each transition
where T_k crosses VDD/2, the codes through the logic's encoder; the DNL below it.

![static transfer and DNL](static_transfer.png)

## 9. Layout

The TIQ array is drawn (layout/tiq_array.py, a klayout.db script on the kit's PCells): 31
comparators and a dummy at each end at one pitch of 10 um in one orientation, VH and VREG as wide
straps fed from both ends, substrate ties along the row; 330.0 x 26.45 um. The drawn array passes
the kit's DRC, LVS (455 devices) and a capacitance extraction (`signoff run
signoff/tiq_array.toml`, CI run of 2026-12-25 04:53 (commit 3d4e234)), and every converter bench simulates that extraction. The
other blocks and the macro's top level are not drawn yet.

![the TIQ array, both ends](tiq_array_layout.png)

## 10. Rows not met, and parts not built

These are the rows that are missed or not measured, with their best figures and reasons; the
project's list is `signoff/pending`, which CI prints, and the design failures behind them, with
the attempts made, are in `docs/failures.md`.

| row or part | status | best figure, reason |
|---|---|---|
| comparator topology of the specification (one NMOS and one PMOS width, L_p alone, one or two diode-connected PMOS) | out of reach, by analysis | L_p 0.13-20 um spans 411-493 mV, one diode 316-355 mV, two 262-289 mV: gaps of 56.4 and 26.7 mV that no L_p reaches, dT/dVREG 0.21-0.60 (bench `topology`, tt); the array uses per-k sized series stacks |
| inl (stretch, model) | missed at ss_cold and ff_hot | 1.50 and 2.63 LSB: the codes above 16 follow temperature more than code 16 (CI run of 2026-12-26 00:39) |
| wake (stretch) | missed at ss_cold (3.2 us after a 1 us power-down, later after a longer one), tt and sf (2.2 us) | section 7 |
| first code after a full-scale step (own row) | missed at ss_cold | 5 of 11 first codes wrong there, none at the other corners (inputs aimed at the part's own transitions; CI run of 2026-12-26 00:39); section 7.1 lists the conversions to discard |
| decision time, half an LSB after a full-scale step (own row decision_time, 500 ns) | missed at ss_cold and sf | 5.27 us at ss_cold (k = 31) and 573 ns at sf (k = 31, TRIM 8); 96-355 ns at tt, ff_hot and fs (CI run of 2026-12-26 00:39): the top PMOS is deep in weak inversion at ss, -40 C and on sf's low rail; three attempts, none kept |
| pd_current_margin (own row, 1.5 uA at ff_hot) | missed | 2.069 uA; the logic's supply switch read 0.642 uA but was withdrawn, because the power deck did not run through with it (one attempt of three) |
| array rows of the plan (narrowest code 4.5 mV at ss_cold, rail and temperature tracking by code, T16 drift 0.1 mV/K, input capacitance 4.3 pF) | missed | narrowest 4.44 mV at ss_cold; dT_k/dVREG 0.87-1.33 of code 16's; dT_k/dTemp -0.02 to 3.6 of code 16's; T16 drift 0.14-0.15 mV/K; input capacitance up to 6.0 pF (CI run of 2026-12-26 00:39) |
| line regulation and dropout (own rows, 0.5 mV) | missed at four corners | line 0.57-1.31 mV, dropout 0.69-2.75 mV at tt, sf, fs, ff_hot: the 5T OTA's gain |
| pd_current (2 uA at ff_hot) | missed | 2.069 uA with CLK running with 1 ns edges, on the routed logic, of which the logic 1.829 uA (its cells' leakage and the switching ahead of the clock gate at ff, 85 C) |
| the logic's share of the power-down current (plan 0.6 uA) | missed | 1.83 uA at ff_hot on the routed logic |
| sigma(T_k) of the array (own row array_sigma, 1.0 mV) | missed | 0.72-1.10 mV, four codes above 1.0 mV (1, 16, 5, 15; 200 fixed-seed samples, ss, -40 C; `signoff sim signoff/tiq5.toml arraymc --corner ss_cold`, 2026-12-25 03:47-03:59) |
| the ladder's minimum load (15 uA, design review DR3) | open | 12.1 uA at ss_cold, TRIM 0; phase margin at that light load 69.1 deg |
| the macro's layout beyond the TIQ array | not drawn | |
| CI time (80 minutes on 8 cores, 30 aimed at; 15 minutes a run aimed at) | missed | 105 minutes (CI run of 2026-12-27 05:13, commit e4fb825, SIGNOFF OPEN): 94 for the specification's benches, every locked row at every point and sample (748 core-minutes), 9 for the faults; the longest runs power's one run, 23.7 minutes, and arraymc's, 19.9 minutes; 79 minutes in the CI run of 2026-12-26 00:39 (commit eeb555b), 102 in that of 22:10 (commit 4a3be19), with runs that took up to 1.3 times as long on 2026-12-27 (docs/failures.md) |
| the power deck's two-conversion window against ten | open | the deck at its kept settings stopped at 4.50 us when run to 11.5 us (docs/failures.md) |
| errors of Icarus's shim in the settle and trimcheck decks | open | reported on stderr, which these benches do not read (the ramp and wake benches read it) |
