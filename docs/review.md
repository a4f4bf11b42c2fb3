# Review table

Each fault found in the plan, the check in this project that shows it fixed, and its status.
DR1-DR8 are the design review of the plan (tiq5 design review of the plan); R2-1 to R2-4 are the cases of its second review (a person's reading of the plan and the
specification). Figures name the run that made them: "sign-off run" is `make test` (`signoff run
signoff/tiq5.toml`, its report in build/signoff/tiq5/report.json); "block bench" is a block's
first-cut deck run alone while it was designed (not kept in the project; see docs/failures.md).

| fault | check that shows it | status |
|---|---|---|
| DR1 compensated comparators track rail, skew and temperature differently | bench `array` (rows array_narrowest, array_sensitivity, array_sens_ratio_low/high, array_code_order); bench `topology` (rows topology_gap_upper/lower, topology_sensitivity); row dnl | open: dT_k/dVREG 0.876-1.225 of T16's at tt, 0.90-1.33 at ff_hot (array bench after revision 2; budget 0.9-1.1); the specified comparator leaves 56 and 27 mV gaps and s 0.21 with two diodes (topology bench, tt); dnl not measured (static transfer not built) |
| DR2 trim reach and trim step | trim_ladder steps (generator, cells/gen_trim_ladder.py); bench `trimmed` figures trim_code, offset_before_lsb; row offset_27c | ladder steps 6.42-6.49 mV at tt, ss_cold, ff_hot (scratch run, docs/failures.md); offset_27c: see the sign-off run |
| DR3 regulator's two poles near 1 MHz | bench `loop` (row phase_margin; figures pm_light_deg at TRIM 0 with the input at either end, pm_heavy_deg at the largest array current), array as load, TRIM 0/31, input 300-620 mV; fault regulator_rz_shorted (R_z shorted: 41.5 deg at ss_cold); bench `line` (rows line_regulation, dropout); bench `loadstep` | phase_margin met: 68.4 (ss_cold) to 77.4 deg (ff_hot), lightest load 69.1-79.8 deg (`signoff sim ... loop`, five corners, 2026-12-24 15:52-15:58); load step (bench `loadstep`, row regulator_load_step): VREG back within 1 mV 310-596 ns after the array's full-scale load steps, met at every corner (`signoff sim signoff/tiq5.toml loadstep`, five corners, 2026-12-25 03:32-03:35); line_regulation and dropout missed (signoff/pending) |
| DR4 power-down current misses two terms | bench `powerdown` (row pd_current; shares sh/ls/reg/ladder_mux/logic printed) | pd_current met: 1.74 uA at ff_hot, logic 1.50 uA (own row pd_logic_share, plan 0.6 uA: missed) (CI run of 2026-12-24 17:05) |
| DR5 mismatch yield ignored the systematic shrink | bench `array` row array_narrowest (ss_cold); `make array-mc`; bench `trimmed` at ss_cold, row mismatch_yield | narrowest code of the converter 5.53-6.38 mV at 27 C (CI run of 2026-12-24 17:05); array alone 4.44 mV at ss_cold, -40 C (missed); mismatch_yield met outside CI: 40 of 40 samples free of missing codes, narrowest code 1.1-3.7 mV (`TIQ5_ALL_POINTS=1 signoff sim ... trimmed --corner ss_cold --samples 40`, 2026-12-25 03:05-04:27; not run in CI: time) |
| DR6 end codes at 85 C | row missing_codes over 300-620 mV; figures t1_mv, t31_mv | measured at 27 C only: T1 359-375 mV, T31 552-569 mV, no missing code at 1.08 and 1.2 V (CI run of 2026-12-24 17:05); -40 and 85 C not run (CI time, signoff/pending) |
| DR7 stale words after wake carry SYNC | logic bench case 4/5 (row logic_failures); trim tests test_stale_first_word_is_dropped; bench `wake` | logic: SYNC only on words captured since wake (logic bench: 0 failures); trim drops the first word and needs two equal words (pytest); wake bench (three wakes, inputs 0.41/0.46/0.545 V; VREG's last exit from its 2 mV band): tt 1.2 us, VREG 0.449 us; ss_cold 2.2 us (0.46 V: held input 0.73 mV high in frame 0), VREG 0.455 us (`signoff sim ... wake`, 2026-12-24 16:17 tt and 16:06 ss_cold); open at ss_cold |
| DR8 settling budget left out the switch and the capacitor corner | bench `settle` with TRK from the logic (rows settle_up, settle_down) | met: rising step 0.04-0.22 mV, falling 0.11-0.27 mV at every corner, read as TRKB leaves the rail (`signoff sim signoff/tiq5.toml settle --corner tt,ff_hot,sf,fs,ss_cold`, 2026-12-25 03:16-03:24); the 0.74-0.77 mV read before was the gate edge's charge (docs/failures.md) |
| R2-1 low-threshold comparators too slow for the hold phase | bench `steps` (row first_code_after_step): after full-scale steps, first sampled code = settled code | see the sign-off run; block bench at ss_cold: k = 26-31 did not decide within 800 ns |
| R2-2 level-shifter hysteresis for falling inputs | row hysteresis: the static transfer by DC sweeps both ways at 27 C, 1.08 and 1.32 V (bench `trimmed`) | the DC sweeps hold no lag: 0 LSB at tt, 1.08 V (rising and falling transitions equal to the 0.1 mV step; `signoff sim ... trimmed`, 2026-12-24 21:30-21:39); every corner: see the CI run named in README |
| R2-3 binary code and serial word registered separately | logic RTL: the five Gray bits are the one capture register, CODE and DOUT both derive from it (rtl/tiq5_logic.sv); logic bench case 1 (serial word = CODE); row ramp serial_matches | fixed in the RTL; logic bench 0 failures; serial_matches: see the sign-off run |
| R2-4 missing-code rows could pass on codes the encoder never gives | tiq5/encoder.py decodes every sampled state with the RTL encoder (tb/tiq5_encode_vectors.sv); tests/test_transfer.py with swapped T16/T17 and a double bubble | fixed in the analysis (pytest passes); the swapped pair is one bubble that this encoder corrects (codes 15, 16, 17); a double bubble loses code 16, which counting would hide |
| DR9 per-instance length error: sigma(T) above 1.0 mV on single-unit PMOS codes | bench `arraymc` (benches/array_mc.py, also `make array-mc`: 200 fixed-seed samples, ss, -40 C, VREG 0.82 V), own row array_sigma (1.0 mV) | missed: 1.10 mV (code 1); codes 16 (1.09), 5 (1.04), 15 (1.01) also over; the rest 0.72-0.98 mV (`signoff sim signoff/tiq5.toml arraymc --corner ss_cold`, 2026-12-25 03:47-03:59); not resized: more area adds input capacitance, over its budget already |
| DR10 narrow codes where unit counts or the area cap change | bench `array` row array_narrowest at ss_cold | open, improved: 4.47 mV at ss_cold (was 2.40), the kinks came from finger counts changing with k (docs/failures.md) |
| DR11 top codes: s_k and dT_k/dTemp far from code 16's | bench `array` rows array_sens_ratio_low/high, array_tc_ratio_low/high, array_t16_drift, array_span_growth | open: s ratio up to 1.33 (ff_hot); dT_k/dTemp 0.13-3.6 of code 16's; T16 drift 0.14-0.15 mV/K; span growth 13.7-14.8% (met) |
| DR12 top codes too slow at ss_cold; input capacitance over the settling budget | row first_code_after_step (steps bench, ss_cold); bench `array` row array_input_cap; settle rows | open: trip current of k = 31 at ss, -40 C unchanged (about 13 nA at 0.82 V); input capacitance 6.3 pF at tt, 7.7 pF at ff_hot (budget 4.3 pF) |
| fault array_swapped_16_17 (planted: comparators 16 and 17 with each other's sizes) | [[fault]] on row array_code_order (array bench, every corner) | caught: with the patch the row fails at all five corners (6 transitions out of order; `signoff run signoff/tiq5.toml --only faults`, 2026-12-24 16:12, its faulty part); without it 0 at all five (array bench, 15:55-16:23); signoff's verdict on the fault was not waited for (its clean pass runs every row, stopped) |
| Layout: N+ active more than 20 um from a substrate tie (latch-up, the kit's LU.b) | fault `substrate_tie_at_ends` in `signoff/tiq_array.toml` (tests/faults/tie_at_ends.patch: the VSS tie cut to two 2 um taps at the ends), caught by drc | caught: LU.b at 65 places (`signoff run signoff/tiq_array.toml`, 2026-12-24 16:24-16:27); the clean layout passes DRC, LVS and extraction in the same run |
| Review of the first cut: the core stopped at every latch flip ('timestep too small'; DC sweep on gmin stepping) | a quasi-static ramp of tiq5_core alone (scratch runs, docs/failures.md, level shifters); bench `trimmed` (its static transfer runs the whole core, figure ramp_backward_euler) | fixed in the circuit: plain DCVSL shifters, no series node, every length in the model's range (0.1 mV hysteresis at most in DC sweeps of one comparator and shifter); the ramps ran through at tt and ss_cold with backward Euler (257 s, 345 s), with gear at tt (2026-12-24 scratch runs); gear that stops is followed by backward Euler |
| Review of the first cut: the specified comparator out of reach | bench `topology` (rows topology_gap_upper, topology_gap_lower, topology_sensitivity); pending key array-topology | analysed: 56.4 and 26.7 mV of thresholds that no L_p reaches, s 0.21-0.60 (topology bench, tt, 15:36); the per-k stacks stay |
| Review of the first cut: TRK and TRKB from ideal sources with 0.1 ns edges | every converter bench: TRKB from a sg13g2_buf_1 output stage, TRK from the sg13g2_inv_1 that the synthesised netlist uses (tiq5/deck.py, benches/settle.sp, benches/wake.sp; power and powerdown run the synthesised cells); each T_k drives a sg13g2_inv_1 input | fixed in the benches |
| Review of the first cut: no wire loads between the blocks | cells/tiq5_core.spice: VH 20 fF, VREG 60 fF, FB 10 fF, each A_k and B_k 8 fF, with their basis; the array's own wiring from its extraction (signoff/tiq_array.toml) | estimated, until the core is drawn |
| Review of the first cut: settle_down 0.98 mV at tt | bench `settle` (row settle_down) | met: 0.11-0.27 mV at every corner (`signoff sim signoff/tiq5.toml settle --corner tt,ff_hot,sf,fs,ss_cold`, 2026-12-25 03:16-03:24); row settle_up met too (0.04-0.22 mV) |
| Review of the first cut: first code after a step at ss_cold | bench `steps` (row first_code_after_step) at every corner | missed at ss_cold (4 of 6) and fs (1 of 6); met at tt, ff_hot, sf (CI run of 2026-12-24 17:05) |
| Review of the first cut: code 20 at 2.4 mV at ss_cold | bench `array` row array_narrowest (ss_cold) | improved, open: 4.47 mV (revision 2 of the sizes) |
| Review of the first cut: C_H plus the array over 9 pF | bench `array` row array_input_cap | open: the array's input 3.9-7.7 pF over corners with revision 2 (limit 4.3 pF) |
| Review of the first cut: ladder under its 15 uA minimum at TRIM 0; PM 57.6 deg at ss_cold | bench `loop` figures pm_light_deg (TRIM 0, input at either end), pm_heavy_deg; row phase_margin | margin 68.4 deg or more at every corner after the regulator's change (loop bench, 15:52-15:58); the ladder still draws 12.1 uA at ss_cold, TRIM 0 (pending key ladder-min-load) |
| Review of the first cut: the ramp dropped words without SYNC silently | bench `ramp`: every one of the 205 frames due must give a word equal to its CODE (figures words_matching, trk_errors) | fixed in the bench |
| Review of the first cut: wake took VREG's first crossing and one input | bench `wake`: the last exit from the 2 mV band, inputs 0.41, 0.46, 0.545 V | fixed in the bench; ss_cold 2.2 us at 0.46 V (stretch row, missed) |
| Review of the first cut: the power deck converges at tt | benches/power.sp (the logic as the kit's transistors, trapezoidal with KLU: its NaN retries recover; docs/failures.md, three attempts), row supply_power; own row logic_power | met: 65.1 uW, logic 6.12 uW (CI run of 2026-12-25 04:53, 43 minutes for the deck) |
| Review of the first cut: budgets missed but not judged | own rows hysteresis (27 C), line_regulation, dropout, pd_logic_share, array rows of DR9-DR12 | rows in place; hysteresis at -40 and 85 C outside CI at ss_cold and ff_hot: 0-0.016 LSB (2026-12-25 04:04-04:45), at tt, sf and fs 0-0.0001 LSB (09:24-09:53); not in CI (signoff/pending) |
| DR13 static-plant trim | bench `trimcheck` (row static_plant_pick at tt and ss_cold: serial and static picks equal); every trim checks its static pick with two sampled conversions at 460 mV (figure trim_static; sampled_shift_mv printed) | both picks equal at tt and ss_cold (16 and 16), every static pick confirmed by its sampled check; sampled less static T16 -0.45 to +0.02 mV (CI run of 2026-12-24 17:05) |
| fault regulator_rz_shorted (planted: R_z shorted) | [[fault]] on row phase_margin (loop bench) | caught at all five corners: 41.5-54.4 deg (faults run of 16:06) |
| fault logic_msb_first (planted: serial word MSB first) | [[fault]] on row logic_failures (logic bench) | caught: 822 failures of 2164 checks (16:17) |
| Review of the first cut: the static transfer not built (DNL, missing codes, mismatch yield) | bench `trimmed`: DC sweeps of the whole core 300-620 mV in 0.1 mV steps (tiq5/plant.py, StaticDC), the ramp kept as a fallback (figure static_method) | built: T16 463.05 mV at tt, 1.08 V against the ramp's mean 463.03 (21:30); CI runs the 27 C points, `make trimmed-all` the -40/85 C points and the mismatch samples (signoff/pending) |
| Trim at every point (issue of corners and mismatch): the bench stopped at -40/85 C and for samples | bench `trimmed` runs every point and sample under `make trimmed-all`; CI runs the 27 C points | -40/85 C and 1.32 V points run by `signoff sim` (figures in signoff/pending); samples: see signoff/pending |
| trimcheck's serial trim stalled at tt (CI run of 18:14) | bench `trimcheck`: the static search in its own process | fixed: 16 and 16 at tt in 258 s (21:46-21:50) |
| fault array_swapped_16_17 not caught in the CI run of 18:14 (its build left the extraction stale) | [[fault]] build `python3 cells/gen_tiq_array.py && make -B layout` | fixed: the array bench at tt on the faulty copy reads 6 transitions out of order (21:59); the CI run named in README judges it at every corner |
| Noise not estimated | bench `noise` (row comparator_noise, own budget 0.25 LSB rms): comparator 16's input-referred noise from .noise | 489 uV rms at ss_cold (`signoff sim ... noise --corner ss_cold`, 22:00), 757 uV at tt (scratch run of the same deck, 21:58); an estimate, as the datasheet says |
| Logic flow not built (issue 7) | bench `flow` (rows flow_failures, flow_setup_slow/fast, flow_hold_slow/fast, flow_drc, flow_cells): the kit's OpenROAD flow on ihp-sg13g2 | met on the RTL before the shift register: 0 failures, setup 4.31/4.60 ns, hold 0.233/0.069 ns at slow/fast, 0 router violations, 199 cells of 200 (`signoff sim ... flow`, 22:02); a copy with RTL that does not elaborate gave 15 failures |
| Specification: the real-number model's transitions within 0.25 LSB of the extracted transistors | bench `model` (row model_agreement; row inl, stretch): thresholds, rail and switch terms from the corner's block simulations, the model trimmed and ramped with the product's logic in Icarus, its static transitions against the whole core's DC sweep at the same TRIM | model_agreement met at all five corners: 0.025 LSB at tt, 0.025 at ss_cold, 0.074 at ff_hot, 0.078 at sf, 0.057 at fs; inl 0.11 LSB at tt, 0.32 at sf, 0.25 at fs (met), 1.50 at ss_cold and 2.63 at ff_hot (missed, stretch) (`signoff sim signoff/tiq5.toml model`, 2026-12-24 22:18-23:13) |
| fault array_swapped_16_17, seen by the model | bench `model`, figures t16_mv and order_errors (the model's static transitions, comparator by comparator) | moves at tt: t16_mv 463.04 -> 469.38 mV (+1.01 LSB), order_errors 0 -> 1 (the bench in a scratch copy with the patch, the array regenerated and redrawn, `make -B layout`, 22:22-22:33); agreement_lsb (0.025) and inl_abs_lsb (0.11) do not move: model and transistors carry the same swap, and the encoder turns the single bubble into codes 15, 16, 17 |
| The serial output was a combinational multiplexer free to glitch (issue 7) | rtl/tiq5_logic.sv: DOUT from the last flop of a 5-bit serial register loaded from the one capture register, SYNC a flop; logic bench (rows logic_failures, logic_gate_failures: the synthesised netlist with the kit's cell models, no unknown output after reset, DOUT and SYNC driven by flops) | fixed: 0 failures of 19162 RTL checks and 0 of 413 gate-level checks (CI run of 2026-12-24 23:20); the old multiplexer failed 3717 and 57 on a scratch copy (21:36); the word now comes in cycles 1-5 (datasheet, Timing) |
| fault logic_msb_first, re-aimed at the serial register (shifting MSB first) | [[fault]] on row logic_failures | caught (CI run of 2026-12-24 23:20; 824 failures of 19162 on a scratch copy, 21:37) |
| fault logic_sync_no_reset (planted: the SYNC flop without its reset) | [[fault]] on row logic_gate_failures | caught (CI run of 2026-12-24 23:20; 19 gate-level failures on a scratch copy, 21:37) |
| The noise row had no reason for its deck not using VDD (CI run of 2026-12-24 23:20, the run's one unlisted failure) | row comparator_noise: reason added (the array alone runs on VREG from the bench) | fixed in the configuration; not yet run by CI |
