# Review table

Each fault found in the plan, the check in this project that shows it fixed, and its status at
this first cut. DR1-DR8 are the design review of the plan (tiq5 design review of the plan); R2-1
to R2-4 are the cases of its second review (a person's reading of the plan and the
specification). Figures name the run that made them: "sign-off run" is `make test` (`signoff run
signoff/tiq5.toml`, its report in build/signoff/tiq5/report.json); "block bench" is a block's
first-cut deck run alone while it was designed (not kept in the project; see docs/failures.md).

| fault | check that shows it | status at this first cut |
|---|---|---|
| DR1 compensated comparators track rail, skew and temperature differently | bench `array` (rows array_narrowest, array_sensitivity; figures sens_ratio_min/max); row dnl | open: block bench gave dT_k/dVREG ratios 0.89-1.30 of T16's (budget 0.9-1.1); the array departs from the specification's topology (docs/failures.md); dnl not measured (static transfer not built) |
| DR2 trim reach and trim step | trim_ladder steps (generator, cells/gen_trim_ladder.py); bench `trimmed` figures trim_code, offset_before_lsb; row offset_27c | ladder steps 6.42-6.49 mV at tt, ss_cold, ff_hot (scratch run, docs/failures.md); offset_27c: see the sign-off run |
| DR3 regulator's two poles near 1 MHz | bench `loop` (row phase_margin), array as load, TRIM 0/31, input 300-620 mV | see the sign-off run (57.0 deg at tt in `signoff sim ... loop --corner tt` with the first-cut array) |
| DR4 power-down current misses two terms | bench `powerdown` (row pd_current; shares sh/ls/reg/ladder_mux/logic printed) | see the sign-off run |
| DR5 mismatch yield ignored the systematic shrink | bench `trimmed` at ss_cold (narrowest width), row mismatch_yield | not measured: the static transfer is not built (signoff/pending) |
| DR6 end codes at 85 C | row missing_codes over 300-620 mV; figures t1_mv, t31_mv | not measured: the static transfer is not built (signoff/pending) |
| DR7 stale words after wake carry SYNC | logic bench case 4/5 (row logic_failures); trim tests test_stale_first_word_is_dropped; bench `wake` | logic: SYNC only on words captured since wake (logic bench: 0 failures); trim drops the first word and needs two equal words (pytest); wake: see the sign-off run |
| DR8 settling budget left out the switch and the capacitor corner | bench `settle` with TRK from the logic (rows settle_up, settle_down) | see the sign-off run (0.39 mV both ways at tt in an early `signoff sim ... settle --corner tt`) |
| R2-1 low-threshold comparators too slow for the hold phase | bench `steps` (row first_code_after_step): after full-scale steps, first sampled code = settled code | see the sign-off run; block bench at ss_cold: k = 26-31 did not decide within 800 ns |
| R2-2 level-shifter hysteresis for falling inputs | row hysteresis (static sweeps both ways) | not measured in the converter (static transfer not built); block bench: at most 0.025 mV (transient), 0.1 mV (DC, ss_cold) |
| R2-3 binary code and serial word registered separately | logic RTL: the five Gray bits are the one capture register, CODE and DOUT both derive from it (rtl/tiq5_logic.sv); logic bench case 1 (serial word = CODE); row ramp serial_matches | fixed in the RTL; logic bench 0 failures; serial_matches: see the sign-off run |
| R2-4 missing-code rows could pass on codes the encoder never gives | tiq5/encoder.py decodes every sampled state with the RTL encoder (tb/tiq5_encode_vectors.sv); tests/test_transfer.py with swapped T16/T17 and a double bubble | fixed in the analysis (pytest passes); the swapped pair is one bubble that this encoder corrects (codes 15, 16, 17); a double bubble loses code 16, which counting would hide |
| Layout: N+ active more than 20 um from a substrate tie (latch-up, the kit's LU.b) | fault `substrate_tie_at_ends` in `signoff/tiq_array.toml` (tests/faults/tie_at_ends.patch: the VSS tie cut to two 2 um taps at the ends), caught by drc | caught: LU.b at 65 places (`signoff run signoff/tiq_array.toml`, 2026-12-24 16:24-16:27); the clean layout passes DRC, LVS and extraction in the same run |
