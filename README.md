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

RESULTS_TABLE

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
