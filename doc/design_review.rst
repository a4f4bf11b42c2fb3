=====================
tiq5 design review
=====================

1. Findings
===========

The plan was reviewed before any circuit existed (DR1-DR8), again after the first cut
(R2-1 to R2-4, DR9-DR13) and after the converter had landed (R3-1 to R3-11). The table below
gives each failing case, its severity, the fix, and the check that covers it. Every row and
bench named here ran in the CI run of 2026-12-26 00:39 (README, Results). A check marked
pending stands in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Diode-compensated codes track rail, skew and temperature at 1/3 against 1/2, so a code
       moves by 2 LSB at sf, fs or -40/85 C
     - high
     - per-code sized series stacks
     - array bench ratio rows (pending), dnl
   * - DR2
     - Trim reach and step do not both fit at the skewed corners
     - high
     - graded ladder taps, s of 0.50-0.56, offset read in sampled mode
     - offset_27c, array_sensitivity
   * - DR3
     - Regulator gate and output poles both near 1 MHz
     - high
     - Miller C_c with nulling R_z, ladder as minimum load
     - phase_margin, regulator_load_step
   * - DR4
     - Power-down current misses shifter leakage and clocked flip-flops
     - high
     - shifter footer, logic clock gated by PD
     - pd_current, pd_logic_share (pending)
   * - DR5
     - Mismatch yield ignores the systematic code shrink
     - high
     - narrowest nominal code of 4.5 mV or more
     - mismatch_yield, array_narrowest (pending)
   * - DR6
     - End codes leave the window at 85 C
     - medium
     - missing codes judged over 300-620 mV
     - missing_codes at -40 and 85 C
   * - DR7
     - Stale words after wake carry SYNC
     - medium
     - SYNC only on words captured since wake, trim drops the first word
     - logic_failures, trim tests, wake
   * - DR8
     - Settling budget omits the switch and the capacitor corner
     - medium
     - C_H plus array at most 9 pF
     - settle_up, settle_down
   * - DR9
     - Length error makes sigma(T) exceed 1.0 mV on single-unit codes
     - high
     - none yet, because more area adds input capacitance
     - array_sigma (pending)
   * - DR10
     - Codes 14-15 and 19-20 only 2.4 mV wide at ss_cold
     - high
     - sizes fitted at three temperatures together
     - array_narrowest (pending)
   * - DR11
     - Top codes follow the rail and temperature more than code 16
     - high
     - none yet, the stacks would need resizing
     - array ratio rows, array_t16_drift (pending)
   * - DR12
     - Top codes too slow at ss_cold, input capacitance over budget
     - high
     - none yet
     - first_code_after_step, array_input_cap (pending)
   * - DR13
     - Static and sampled plants pick adjacent trim codes near a boundary
     - medium
     - every static pick checked by two conversions
     - static_plant_pick
   * - R2-1
     - Low comparators too slow for the hold phase
     - high
     - as DR12
     - first_code_after_step (pending)
   * - R2-2
     - Shifter hysteresis moves falling transitions
     - medium
     - T taken from the B side, DC sweeps both ways
     - hysteresis
   * - R2-3
     - CODE and serial word registered apart from unsynchronised states
     - medium
     - one Gray capture register feeds both
     - logic_failures, serial_matches
   * - R2-4
     - Missing-code rows pass on codes the encoder never gives
     - medium
     - states decoded by the RTL encoder itself
     - tests/test_transfer.py
   * - R3-1
     - Trimmed bench refuses the -40/85 C points and the 40 samples in CI
     - high
     - every point and sample in CI, cheaper ways shown equal
     - every trimmed row in CI, rail_agreement, rail_agreement_cold, rail_agreement_hot
   * - R3-2
     - Ramp replays captured states, so the logic never acts in the transient
     - medium
     - RTL in the same transient by d_cosim, CODE and DOUT read from its ports
     - ramp_in_order, serial_matches
   * - R3-3
     - Power-down judged on the pre-flow netlist
     - high
     - power decks on the routed netlist, no buffer on CLK ahead of the clock gate
     - pd_current (pending), supply_power
   * - R3-4
     - model_hysteresis_mv copies the rising thresholds
     - low
     - figure removed; the model's transition order judged instead
     - model_order, fault array_swapped_16_17_model
   * - R3-5
     - End comparators too slow for the frame at ss_cold
     - high
     - shifter's A input narrowed, shorter or wider top devices: none kept; ten times the current
       is out of reach, so the datasheet lists the conversions to discard
     - decision_time, first_code_after_step (both pending)
   * - R3-6
     - Steps bench aims at ideal code centres
     - medium
     - inputs half an LSB inside each code of the part's own static transfer, same point
     - steps bench, first_code_after_step
   * - R3-7
     - Wake tried at mid inputs only
     - medium
     - four more wakes either side of the part's own T1 and T31
     - wake (stretch)
   * - R3-8
     - Power-down margin under 0.1 uA at ff_hot on the pre-flow netlist
     - high
     - logic supply switch built (0.642 uA) and withdrawn: the power deck did not run with it
     - pd_current_margin, pd_current, pd_logic_share (pending)
   * - R3-9
     - ``make sim`` on a fresh clone lacks the array's extraction
     - high
     - the target builds the logic, the array's layout and its extraction first
     - ``make sim`` on a clean clone (README, Set-up)
   * - R3-10
     - Specified comparator's group boundaries drift with temperature after re-trim
     - high
     - per-code stacks kept
     - topology bench, array-topology (pending)
   * - R3-11
     - Datasheet's wake, supply-power and power-down figures hold under narrower conditions than
       stated
     - low
     - conditions named: 1 us power-down before each later wake, input stepping 360/560 mV, CLK
       with 1 ns edges
     - wake (stretch), supply_power, pd_current (pending)

2. Review of the logic supply switch
====================================

The change that switches the logic's supply off in power-down (Logic supply switch) was reviewed
by a reviewer who had no part in it, from the specification, the plan and the change alone. Its
findings and the checks that were to cover them are listed below. The change was withdrawn after
its power deck failed to run through, so none of these checks runs now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SW-1
     - No bench switches the new parts: the wake bench runs the RTL, powerdown holds PD high
     - high
     - powerup deck on the whole macro with the routed logic as transistors
     - powerup deck, no run finished (change withdrawn)
   * - SW-2
     - Clamps released by PD while VDDL still rises, so TRK may dip with TRKB low
     - medium
     - clamps released by PDL, after the reset hold
     - powerup deck, no run finished (change withdrawn)
   * - SW-3
     - A hold that delays both PD edges lets a short PD pulse dip VDDL with no reset
     - medium
     - PDL is PD OR delayed PD: asserted at once, released late
     - powerup deck, no run finished (change withdrawn)
   * - SW-4
     - The delayed release can move the first capture by one CLK
     - low
     - first valid code measured on the transistors
     - powerup deck, no run finished (change withdrawn)
   * - SW-5
     - A 10 um header drops 143 mV at a clock edge at tt
     - medium
     - 80 um header (35 mV at ss_cold)
     - header decks (Design failures, Logic supply switch; change withdrawn)
   * - SW-6
     - The 1.5 uA budget had no breakdown of header, hold and clamps
     - low
     - shares printed apart
     - powerdown with the switch, shares apart (change withdrawn)
   * - SW-7
     - pd_logic_share would see only the switched part
     - low
     - always-on cells on their own 0 V source, counted in the logic's share
     - powerdown with the switch (change withdrawn)
   * - SW-8
     - A clamp input floating with VDDL off could draw crowbar current
     - low
     - the control input is each clamp's series device
     - powerdown with the switch, always-on share 0.13 uA (change withdrawn)
   * - SW-9
     - The RTL, the logic bench and the reset test cannot see VDDL
     - medium
     - stated in the design note; the transistor decks prove the hold
     - powerup deck, no run finished (change withdrawn)

