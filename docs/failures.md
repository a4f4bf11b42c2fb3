# Design failures

Each failure met while building tiq5, with its cause and its fix. Where a limit is still missed,
the attempts at it are listed. Figures name the run that made them; "block bench" means the
block's own first-cut deck, run alone at the corner named while the block was designed, before it
joined the converter (those decks are not kept in the project; the converter's benches judge the
blocks now).

## Sample switch (sample_hold)

- **R_on rose with width past about 16 um a finger** (block bench, ss_cold). A 24 um single-finger
  PMOS gave a higher R_on than a 16 um one: the PSP card misbehaves for very wide single fingers.
  Fix: 4 um fingers (the PMOS is w=24u ng=6).
- **Half-size dummies left a pedestal that varies with the input** (0.56 mV over 0.30-0.62 V at
  tt, block bench; budget 0.625 mV). Cause: with 10 kOhm and no capacitance on VIN, more than half
  of the switch's channel charge goes to VH on a 1 ns edge. Fix: dummies at 0.8 times the switch
  width (worst 0.16 mV, ss_cold). The ratio depends on the source impedance and on the edge rate
  (1 pF on VIN gives 0.68 mV at ff_hot): it is checked again once the macro's VIN node and the
  logic's TRK driver are drawn.

- **Falling full-scale step leaves 0.98 mV at the end of track** (settle bench, tt, row
  settle_down, budget 0.625 mV; the rising step leaves 0.16 mV). It is not RC settling: with C_H cut
  from 4.7 to 3.46 pF (attempt 1) the errors grew to 1.32 mV falling and 0.31 mV rising. The
  comparators that flip late in the track phase kick charge through their gate-drain capacitance
  onto VH, and the 10 kOhm source must take it away again; less C_H makes the kick larger. Kept at
  4.7 pF; open (signoff/pending). Next: faster comparator decisions (see the array), or a lower
  source impedance seen by VH early in the track phase.

## TIQ array (tiq_array)

- **The specification's plain topology did not reach the thresholds** (block bench, tt): one NMOS
  size for all k and one PMOS width, L_p setting T_k, with a long (low-VT) NMOS: s16 of 0.7-0.8,
  only about 105 mV of threshold range, fold-back at short L_p, and microsecond decisions for the
  low codes. The top codes need the NMOS weak against a PMOS that sees only 0.27 V at T31. Fix in
  this first cut: the first inverter is a series stack of short NMOS units (high VT, good matching
  area, weak W/L) against a stack of PMOS units, with the unit widths and lengths graded per k.
  **This departs from the specification's wording** ("each first inverter keeps W fixed and sets
  its trip point by the PMOS channel length alone"; the lowest with diode-connected compensation):
  it stays open in the pending list until the array meets the rows either way.
- **Diode above the PMOS plus diode below the NMOS** (the DR1 remedy): keeps s at 0.50 but draws
  only 10-17 nA at tt (four thresholds add up to more than VREG). Not used.
- **One NMOS size for every k**: the trip current falls exponentially with T_k, the low codes were
  about 50 times slower. Fix: per-k widths for about the same current at each trip point.
- **Span shrinks at cold** (115 mV at ss_cold against 187 mV at tt): threshold steps from size
  ratios scale with temperature. Fix (partial): VT-graded lengths for the low codes. Open: the
  upper half still compresses (narrowest code 2.74 mV at ss_cold after trim, block bench).
- **Input capacitance 7.7 pF** with the first area rules (10 / 4 um2). Fix: 6 / 3 um2 and a PMOS
  area cap: 3.8-4.3 pF at the ends of the range, 5.4-5.6 pF in mid-range (the comparators near VH
  multiply their gate-drain capacitance) against a budget of about 4 pF (block bench, tt).
- **Decision time at ss_cold** (the second review's case 1): at VREG 0.842 V (trimmed there),
  half an LSB of overdrive after a full-scale step, k = 1-8 decide in 116-147 ns, k = 16 in 231 ns,
  k = 25 in 731 ns and k = 26-31 not within 800 ns (block bench); at tt k <= 29 within 150 ns, k = 31
  209 ns. The comparators run at about 1/20 of their tt current there. Open: the steps bench
  judges it in the converter.
- **Kinks between codes**: the number of stacked units changes with k and the PMOS area cap sets
  in near k = 20: 2.6 mV codes at ss_cold, codes 19-20. Open.

### Layout of the array (layout/tiq_array.py)

Met while drawing it; each was a DRC failure in `signoff run signoff/tiq_array.toml --only drc,lvs`
(2026-12-24, 15:20-15:24), since fixed (that run's DRC is clean, LVS matches).
- **Metal1 area (M1.d, 62 places)**: the second inverter's drains, a 0.16 x 0.26 um contact column
  with a 0.21 x 0.29 um via landing, hold 0.06 um2 of Metal1 (rule 0.09). Fix: a 0.32 um square of
  Metal1 under each drain via.
- **Metal2 space (M2.b, 13 places)** in the mirrored NMOS stacks with most inner nodes (k = 20:
  seven tracks at 0.43 um): the vias' own Metal2 landings (0.26 um tall) came within 0.20 um of the
  next track. Fix: a via on a track lands on the track alone (0.2 um wide: the 0.005 um side
  enclosure of Via1; the 0.05 um end enclosure lies along the track).
- **Metal2 notch (M2.b, 1 place)** where a dummy's Metal2 plate half covered a VSS rail via
  stack's landing. Fix: the rail stacks leave the dummies' columns; the dummies' plates reach their
  rails through Via1s of their own.
- **The extracted array simulated 779 transistors against the schematic's 455**, and the wake
  bench at tt took 4 min 49 s on it against 3 min 13 s on the schematic (15:32 and 15:39). Cause:
  Magic extracts every gate as a transistor, a gate of a multi-finger PCell too (a probe: one
  sg13_lv_nmos PCell, ng=2, gave two transistors in `signoff extract`, 16:10), so the units' 264
  extra fingers stay; and the two dummy comparators' 60 shorted gates were kept as transistors.
  Drawing each unit as one multi-finger PCell would change nothing. Fix: (1) the dummies keep
  their poly, active and metal but get no implant (no pSD, nSD:block over their active) and no
  contact in the active, which Magic's rules for nfet and pfet then do not take as transistors
  (719 left); (2) `layout/tiq_array_fingers.py` merges each unit's parallel fingers in Magic's
  netlist into one device with ng, as the schematic writes it (455), and `signoff/tiq5.toml`
  reads that netlist through its `extracted` key.
- **nSD:block rules on the dummies**: no contact may lie under nSD:block (nSDB.e, met on the probe
  cell), and the block over a folded stack's rows left a 0.1 um notch (nSDB.b, 2 places, in
  `signoff run signoff/tiq_array.toml --only drc,lvs,pex`, 16:12). Fix: the dummies' contacts in
  the active are removed; the block is the active grown by 0.2 um and closed by 0.3 um.

## Level shifters (level_shifters)

- **Hysteresis on a falling input** (the second review's case 2). A alone had to pull N2 down
  against P2. Fix: T is taken from N1 (the node B pulls down) and P2 is made much weaker than the A
  pull-down at the A level where B switches, so that N2 is already low in both directions when B
  decides (block bench: at most 0.025 mV in transient, 0.1 mV from a DC up/down sweep at ss_cold).
- **Current just above the trip point at ff_hot.** A only has one inverter's gain and stays at
  0.2-0.3 V for several mV above the trip at 85 C, so the A pull-down conducted 0.5-0.9 uA a cell.
  Fix (partial): two A devices in series and current-limited pull-ups: about 0.33 uA for the one or
  two cells within about 1 LSB above the input, leakage only once every cell is 32 mV or more from
  its trip. A weaker A pull-down brings the hysteresis back at ss_cold (0.7 mV with a 0.2 um stack),
  so the current is left; it is counted in the power row, which it does not threaten.
- **Falling delay of 100-130 ns.** The weak pull-ups were long PMOS gated by the latch nodes, about
  60 fF on N1. Fix: each pull-up is a long always-on limiter (gate at VSS) above a small 0.15u/0.3u
  switch gated by the other latch node (block bench: at most 8.9 ns).
- **0.7 mV hysteresis at ss_cold, VREG 0.72 V,** once the A stack used L = 0.2 um: its VT is too
  high at -40 C to beat P2 at A of about 0.35 V. Fix: the A stack at L = 0.5 um (lower VT in this kit).

## Regulator and trim ladder (regulator, trim_ladder)

- **A ladder of units in series alone needed more than 1000 units** for steps within 1%. First fix:
  each segment a series/parallel network of up to 8 units of one size: 287 units, steps
  6.385-6.491 mV (block bench, tt). That string then stopped the converter's transient with
  'timestep too small' on its inner nodes (trimmed bench, tt, reltol 1e-4) and cost about a tenth
  of the run time. Second fix: one rppd of width 4 um a segment, its length giving its
  resistance (cells/gen_trim_ladder.py), 45 resistors; the head resistance is 0.27 um of body at
  every corner, so the ratios hold: steps 6.443-6.458 mV at tt, 6.422-6.446 at ss_cold,
  6.445-6.485 at ff_hot (a scratch run of regulator and ladder with a 20 kOhm load, all 32 codes;
  not kept in the project). The ratios now rest on length alone, not on identical units: their
  matching is to be looked at again when the ladder is drawn.
- **Phase margin 11 deg at tt on the first try**: C_c = 0.15 pF put the crossover at 17 MHz, on the
  output pole. Fix: C_c about 1 pF.
- **Phase margin 57 deg at ss_cold**: the mux path (n 1u / p 2u at L = 0.13 um) was 184 kOhm at 1.08 V
  and -40 C, a pole near 6 MHz with about 0.15 pF on FB. Fix: gates n 2u / p 4u at L = 0.3 um (lower
  VT): 50 kOhm, 65 deg.
- **+7 mV systematic offset on FB and an OTA gain of 23**: the mirror diode's VSD (0.6 V) was far from
  the pass device's VSG (0.36 V). Fix: 4u/4u inputs and a wide 16u/2u mirror in weak inversion
  (offset about +3 mV, trimmed out).
- **Wake 526 ns at ss_cold** (budget 500 ns): the VREG slope is I_tail/C_c, after about 190 ns spent
  taking the pass gate down from VDD. Fix: C_c 0.8 pF with R_z raised to 20 kOhm to win the phase
  margin back (block bench: 420 ns at TRIM 16, 438 ns at TRIM 31).
- **Phase margin 59.6 deg at ff_hot, light load, C_OUT 2 pF**: the output pole is low at light load.
  Fix: C_OUT 1.2 pF (61.7 deg). With 5 pF on VREG it falls below 55 deg: the array's own capacitance
  on VREG counts against it.
- **Line regulation missed** (architecture budget 0.5 mV over VDD 1.08-1.32 V; not a row of the
  specification). First 1.04 mV at 300 uA. Attempts: (1) pass L 0.13/0.2/0.3/0.5 um and W times 2:
  heavy load 1.04 to 0.72 mV, light load worse; (2) mirror width 2/6/10/16/24 um: trades light load
  against heavy with a spread of about 1.1 mV; (3) tail bias from a resistor to VDD, an ideal
  source, and a resistor on the pair's common source (kept, it has no VDD term). Best: 0.46 mV at
  tt and 10/60 uA, 0.6-0.7 mV at 300 uA on the other corners (block bench). Cause: the 5T OTA's
  gain of about 31 dB (this kit's NMOS gm/gds is about 40 at 3 uA); meeting it everywhere needs a
  cascoded or two-stage amplifier, which the specification's 5T OTA is not.
- **0.914 V at TRIM 31 with 600 uA at 1.08 V** (budget: holds 0.92 V): not dropout (VREG moves 1.5 mV
  from 1.32 to 1.08 V) but load regulation (-7 to -11 mV from 10 to 600 uA), from the same loop gain.

## Logic and benches

- **The d_cosim bridge to Icarus passes a port wider than 32 bits as all zeros** (ngspice 45):
  a single 33-bit input vector {CLK, PD, T[31:1]} left the logic in reset in a first converter
  run. Fix: two input ports, ctl[1:0] and t[31:1] (rtl/tiq5_logic_cosim.sv).
- **Icarus runs once a process under d_cosim**: a `reset` (or a second analysis) after the first
  transient gives "This VVP simulation has already run and can not be reused" and the logic's
  ports vanish. Fix: the trim runs in one paused transient; the measurements after it drive TRK
  from a frame pulse with the logic's timing (mode 1) or hold it (mode 2); the ramp trims in a
  process of its own.
- **A DC sweep of a PWL source sweeps nothing** (its waveform overrides the DC value): the ramp's
  static comparison first ran on a constant input. Fix: the input is a swept DC source in series
  with the ramp's PWL source.
- **The converter runs at about 12 s of computing per microsecond** at tt with the first-cut blocks
  (about 1000 MOS and 290 resistors; the trimmed bench at tt did not finish within 10 minutes).
  Replacing the ladder or the level shifters by ideal elements, in a scratch run, cut the time
  by about half each. Attempts: (1) reltol 1e-3: 1.5 times faster; (2) KLU: "timestep too small"
  at the first step; (3) the clock from a digital oscillator (d_osc): slower. The benches now read
  only what a run is judged on (three words a code at least, a narrow bisection window, no offset
  bisection in mismatch samples).
- **The operating point of the running converter is hard**: after a `reset` the sampled plant's
  first transient began with an operating point that fell back to gmin stepping and, at some
  corners, failed ("Transient op failed, timestep too small", trimmed bench at ss_cold, 27 C,
  1.2 V) or did not finish within the run's time (sf, tt at 1.2 V; sign-off run of 2026-12-24
  06:47). Fix: the sampled plant starts in power-down, as the logic plant does, and releases PD
  after 0.3 us; the powered-down circuit's operating point converges at once (the same points
  then gave offsets of 0.18-0.46 LSB, runs of benches/trimmed.py under signoff's headers).
- **A DC sweep of the whole converter falls back to gmin stepping at every point** (30-45 s a
  point at tt; 21 points in 161 s with the logic's bridges, 5 in 218 s without them). Attempts:
  (1) options: itl1/itl2 1000, rshunt 1e10 (op 19 s instead of 37 s, points still slow), gmin
  1e-10, abstol 1e-9/1e-8, vntol 1e-4, reltol 1e-2: no point converged by Newton alone; (2) a
  slow transient ramp with TRK held instead: 'timestep too small' at the input node 0.16 us into
  the ramp; (3) the blocks apart: the array alone sweeps at about 4 ms a point, the array with
  the level shifters needs gmin stepping at every point (2.5 s a point), so the shifters' latches
  with their long-L limiters and stacked pull-downs are the cause. The static transfer (DNL,
  missing codes, mismatch yield, hysteresis) is therefore not built yet (signoff/pending).
- **The ramp at ss_cold stops with 'timestep too small'** 36 us into the ramp (gear, reltol
  1e-4; sign-off run of 2026-12-24 06:47). At 1e-3 the ramp's wake stopped the same way at tt
  (0.41 us), which 1e-4 cured. Open (signoff/pending).
- **The power deck stopped with 'timestep too small' at node vin** 1.6 us in (CI run of
  2026-12-24 07:45, tt), where the sign-off run of 06:47 on the same deck gave 92.2 uW. The input
  steps 200 mV in 1 ns each microsecond through 10 kOhm into the sample switch. Open
  (signoff/pending); next: input edges of a few ns, as a sensor's output has.
- **The array bench's rows had no reason for not using VDD** (CI run of 07:45: "the deck of bench
  array never uses {vdd}"): the array alone runs on VREG from the bench. Fix: the rows say so.
