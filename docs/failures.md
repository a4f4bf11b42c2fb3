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

- **With TRK and TRKB from standard-cell drivers the settle bench read the pedestal** (settle
  bench, tt, `signoff sim ... settle --corner tt --schematic`, 2026-12-24 16:33): 2.35 mV after
  the rising step and 1.95 mV after the falling one (the first-cut array gave 2.51 and 1.92 mV in
  the same run, so it is not the array). TRKB now comes from a sg13g2_buf_1 and TRK from the
  sg13g2_inv_1 that it drives, one gate delay later, where the first cut's ideal sources moved
  both at once: the bench read VH as TRK crossed 0.6 V, after the PMOS half had opened and while
  the NMOS half was injecting its charge. Fix in the bench: VH is read as TRKB reaches 0.1 V,
  just before the switch begins to open (settling alone). Then 0.626 mV rising (limit 0.625 mV)
  and 0.595 mV falling (16:55). The rising step settles slower than before (0.16 mV in the first
  cut) because revision 2 of the array raised its input capacitance (6.3 pF at tt against
  5.8 pF); the pedestal of the staggered edges is common to all codes and lands in the trim.
- **The rising step's 0.74-0.77 mV (row settle_up, missed at four corners) was the gate edge, not
  settling** (scratch copy of the settle deck at tt, 2026-12-25 03:12): VH less VIN read -0.10 mV
  at the end of track (3.25 us) and -0.04 mV as TRKB left the rail (10 mV rising), then +0.76 mV
  as TRKB reached 0.1 V: the PMOS switch's gate edge couples charge onto VH through its channel
  before the switch opens (it is the pedestal, common to all codes). Attempt: C_H cut to 4.06 pF
  (52 um square) made it worse, 0.90 mV at tt and 0.93 at ff_hot (signoff sim on a scratch copy,
  03:00-03:04), as a charge error would. Fix in the bench: VH is read as TRKB leaves the rail
  (10 mV); C_H kept at 4.7 pF. Then 0.04-0.22 mV rising and 0.11-0.27 mV falling at every corner
  (`signoff sim signoff/tiq5.toml settle --corner tt,ff_hot,sf,fs,ss_cold`, 2026-12-25 03:16-03:24).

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
- **Decision time at ss_cold after revision 2** (design review DR12; scratch transient of single
  comparators, ss, -40 C, VREG 0.82 V, input stepped from 300 mV to T_k + 3.125 mV, B_k through
  VREG/2; 2026-12-24 16:25; not kept in the project): k = 1 212 ns, 8 212, 16 381, 20 541, 24 1050,
  26 1480, 28 2150 ns, k = 30-31 not within 3 us; on the sizes before revision 2 185, 209, 345,
  512, 925, 1290, 1830, 2590 ns and k = 31 not within 3 us: 10-15% slower (the wider NMOS of the
  narrow fingers load A). Cause: at half an LSB of overdrive the net current is about a fifth of
  the trip current, 13 nA at k = 31 at ss, -40 C (0.40 uA at tt); the hold phase needs about 20
  times more, which at |VGS| = 0.27 V for the top PMOS costs tens of um2 of gate a comparator
  against the input-capacitance budget. Open (row first_code_after_step at ss_cold).
- **Decision time with the level shifters** (row decision_time, limit 500 ns; bench `decision`:
  the extracted array split into its 31 comparators, each on its own input source, with the level
  shifters, 8 fF on every A_k and B_k and VREG from the rail; `signoff sim signoff/tiq5.toml
  decision --corner CORNER`). Before any change (2026-12-25 22:07-22:28, VREG at TRIM 16) the
  largest time was 354.7 ns at tt, 94.6 at ff_hot, 360.6 at sf and 352.8 at fs, and 5272 ns at
  ss_cold (k = 31, rising step), where every code takes 244-5272 ns and codes 14 and 16-31 miss.
  The first inverter's output A must swing about VREG/2 on gm times 3.125 mV. C at A and its parts
  (scratch AC at 10 MHz with A held at VREG/2, ss, -40 C, VREG 0.82 V, 22:10): 32.1 fF at k = 31,
  of which the PMOS 11.7, the NMOS stack 1.2, the booster 3.9, the wire estimate 8.0 and the
  shifter's A input (a 0.8/1 um gate) 10.7 fF; 37.5 fF at k = 16 and 32.5 fF at k = 1. Attempts:
  (1) the shifter's A input at 0.3/1 um (about 6.7 fF off A): 4509.6 ns at ss_cold (bench,
  22:23-22:27), every code 7-14% faster (k = 1 268 ns; codes 18-31 over 500 ns). Hysteresis of
  one comparator and its shifter from DC sweeps up and down in 0.01 mV steps (scratch, k = 1, 16,
  31, 22:30-22:31): 0.10 mV at ss, -40 C, VREG 0.72 V (0.06-0.09 mV before) and 0.03-0.07 mV at
  fs and sf, 27 C, VREG 0.72 V, 1.32 V (none before), none at tt and ff_hot. Not kept: with it
  the power deck stopped at 0.876 us, node vin (Logic supply switch, the power deck's runs).
  (2) A shorter PMOS at the top code, W solved again for T31 at tt: k = 31 at 16.17/0.25 um in
  place of 20.675/0.505 um, 4092 ns rising and 3608 falling against 4325 and 3863 with the same
  shifter (scratch single comparator with its shifter, ss_cold, 22:20), 5% faster, with 4.0 um2
  of gate in place of 10.4. The shorter PMOS has a higher |VT|, so most of the width comes back.
  Not kept: the top codes' lengths set their rail and temperature tracking (array rows), which a
  new grading would move for 5%.
  (3) More trip current at the top code: k = 31 with both devices twice and four times as wide (the
  finger count scaled too, so the finger width and its VT stay; W_p solved again): 606 and
  1086 nA at tt (366 before), 3396 and 2927 ns rising at ss_cold (scratch, 22:22), while the
  comparator's own input capacitance at tt grew from 149 to 293 and 581 fF. Not kept: the
  PMOS's drain grows with the current, so four times the current buys 1.5 times the speed, and
  the array's input capacitance is already over its budget.
  Cause: the top PMOS runs at |VGS| = VREG - T31 = 0.30 V at ss, -40 C, deep in weak inversion
  (13 nA), so half an LSB moves about 1.5 nA. Even with the wire and the shifter off A (13-17 fF
  left) k = 31 would take about 2.2-2.8 us; 500 ns needs about ten times the current at the same
  capacitance. With VREG at each part's own trim code (bench as kept, 2026-12-25 23:00-23:09) the
  largest time with attempt (1) is 4509.6 ns at ss_cold (TRIM 16), 300.7 at tt (16), 81.2 at
  ff_hot (15), 214.6 at fs (23) and 509.0 ns at sf (TRIM 8, VREG 0.774 V; k = 31 falling, the
  only code over 500 ns), and 572.6 ns at sf with the shifter as it is (23:09-23:11). At sf the
  low trim leaves the top PMOS at |VGS| = 0.22 V. Open (signoff/pending), with none of the three
  attempts kept.
- **Kinks between codes**: 2.4 mV codes at ss_cold (code 20; array bench, `signoff sim
  signoff/tiq5.toml array --corner ss_cold`, 2026-12-24 15:58, on the sizes before revision 2) and 3.75 mV at
  ff_hot (code 2). Causes: the finger count followed the width (ng = W/5 um rounded up), and this
  kit's VT moves with the finger width: at k = 21 the NMOS went from two 3.1 um fingers to one of
  4.75 um; at k = 15 the PMOS from seven fingers to four. And the lengths stepped unevenly (0.01
  and 0.02 um in turn), which left wide and narrow codes alternating at -40 and 85 C. Fix
  (revision 2): four fingers on every first-inverter device and equal steps (Ln 0.01 um a code,
  Lp 0.005 um a code); the unit counts and trip currents of the first cut kept, the widths solved
  again. Narrowest code 4.47 mV at ss_cold, 4.83 at ff_hot, 5.50 at tt, 5.21 at sf (array bench,
  15:55-16:11). Attempts at the last 0.03 mV (scratch fits with the same loop as `make array-mc`,
  all five processes at -40, 27, 85 C and VREG 0.72-0.92 V; not kept in the project):
  (1) Lp 0.13 um for all lower codes, graded only above k = 16: upper codes wider at cold, but
  s16 0.57 at tt and 0.61 at ff, 85 C; (2) Lp rising fast above k = 16 (0.004 (k-16)^2 um, 1.18 um
  at k = 31): 4.41 mV, no current gained at ss, -40 C for the top codes, PMOS of 41 um2 at k = 31;
  (3) Ln graded 0.20 -> 0.13 um in 0.005 um steps (to spread the cold compression evenly):
  4.24 mV and s ratio 0.81 for the low codes; (4) fewer NMOS units (6.3 um2 each): 7% less gate
  area, 4.40 mV. Kept: Lp = 0.13 + 0.005 (k-1) + 0.001 (k-16)^2 um above k = 16. Open
  (signoff/pending): the upper half is made of W/L steps, which shrink with absolute temperature;
  the VT steps of the lower half do not.
- **s16 0.566 at ff_hot** (array bench, before revision 2; limit 0.50-0.56). The NMOS runs nearer
  its VT than the PMOS at T16, so it is the more strongly inverted of the two. Fix: the narrow
  NMOS fingers of revision 2 raise VTN: s16 0.511 (ss_cold) to 0.553 (ff_hot).
- **Rail and temperature tracking by code** (design review DR11; array bench rows). dT_k/dVREG of
  the top codes is 1.23 (tt) to 1.33 (ff_hot) times code 16's: their NMOS stacks run near strong
  inversion against a PMOS at |VGS| = 0.27 V. dT_k/dTemp runs from 0.02 to 0.5 mV/K up the codes
  (0.15 mV/K at code 16): the W/L part of each threshold grows with absolute temperature, so
  within 10% of code 16's is not reachable with steps made of size ratios; the span growth from
  27 to 85 C (13.7-14.8%) and the cold compression are the consequence. Open.
- **Input capacitance** (design review DR12) 6.3 pF at tt and 7.7 pF at ff_hot at 1 MHz (largest
  over VH 300-620 mV; 3.9 pF at ss_cold) after revision 2, 5.8 and 6.3 pF before: the narrow
  NMOS fingers need wider devices for the same trip current (gate area 476 um2, was 392). Budget
  4.3 pF beside the 4.7 pF hold capacitor. Open: less area costs matching (sigma(T) is 0.84-1.15
  mV before revision 2, `make array-mc`).
- **The trip-point loop of the Monte Carlo did not converge for some samples.** Each comparator
  closes its own loop, VH_k = T_k,ideal + g (VREG/2 - B_k), so one operating point gives all 31
  thresholds; at g = 20 (and 5 for one sample in 200) the operating point failed with NaN. Fix:
  retries at g = 10, 2 and 1, and a check that B_k sits within 50 mV of VREG/2 (the systematic
  residual is the same in every sample and leaves sigma alone).
- **The specification's comparator** (bench `topology`, `signoff sim signoff/tiq5.toml topology
  --corner tt`, 2026-12-24 15:36): one NMOS 0.15/0.13 um, one PMOS width 10 um, L_p 0.13-20 um;
  plain 411-493 mV (s 0.39-0.60 over L_p), one diode 316-355 mV (s 0.31), two diodes 262-289 mV
  (s 0.21); 56 and 27 mV that no L_p reaches between the groups. Kept as the own rows
  topology_gap_upper, topology_gap_lower, topology_sensitivity (pending).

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
- **Revision 2's four fingers on every device did not fit the drawing** (`make layout`,
  2026-12-24 16:39: "too many tracks for the finger width"). Cause: a stack's fingers were drawn as
  mirrored copies of its chain in one row, which needs a Metal2 track for each inner node over the
  finger's width: k = 31 has 38 inner nodes over 0.385 um fingers (and 156 gates in the row). Fix:
  where the tracks do not fit or the row would be longer than the longest fold, the chain is folded
  and each fold drawn once for each finger, one finger a row, the rows' columns joined in Metal1
  (no tracks); the fold length is chosen for the least area (13 gates; 8729 um2, pitch 10.00 um).
- **Via1 width (V1.a, 56 places), Via1 end enclosure (V1.c1, 14) and Metal1 area (M1.d, 168)** in
  the right dummy (`signoff run signoff/tiq_array.toml`, 16:44-16:49). Cause: a 0.385 um finger puts
  a row's centre on a 2.5 nm point, and a via square snapped edge by edge came out 0.185 or 0.195 um;
  the dummies' rows were not joined, which left 0.16 x 0.385 um Metal1 columns. Fix: a via's centre
  is snapped to the 5 nm grid first; the dummies' rows are joined as the comparators' are (DRC clean
  in `--only drc,lvs,pex`, 16:50).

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
- **The A input's gate loads the comparator's slow node** (bench `decision`, ss_cold): the 0.8/1 um
  A pull-down is 10.7 of the 32.1 fF on A at k = 31. Tried: 0.3/1 um, 7-14% faster decisions, with
  hysteresis still within 0.1 mV (TIQ array, decision time with the level shifters). Not kept,
  because the power deck did not run through with it. Open.

- **The core stopped with 'timestep too small' at the first shifter flip** (issue: a core that
  simulates). A quasi-static ramp of tiq5_core alone (TRK held, TRIM 16, no logic, 300 -> 620 ->
  300 mV at 1 mV/us, gear, reltol 1e-4, time step up to 200 ns) stopped at 78.7 us at tt (after
  16 s of computing) and at 69.3 us at ss_cold, each at the first comparator flip, the message
  naming node vin. Scratch runs of 2026-12-24 (one ngspice each, not kept in the project):
  without the level shifters the same ramp ran through (tt, 330 us in 14 s); with 10 fF on every
  node of the first cut's shifters it still stopped (tt, 104 us), and with 10 fF on every node of
  shifters and array it ran at tt but stopped at ss_cold (101 us); 1 or 2 fF on every node changed
  nothing; a time step of at most 20 ns got through at tt (173 s for 330 us) but not at ss_cold
  (69 us). The gate current of the kit's PSP model takes part: with it switched off in a copy of
  the model cards (never used by the project) the ramp ran through at tt. Cause in the design:
  the first cut's pull-ups were series stacks of 20 um limiters (outside the model's 0.13-10 um
  range) and small switches, whose middle nodes carry almost no charge of their own. Fix: a plain
  DCVSL (cells/gen_level_shifters.py): one B and one A pull-down, cross-coupled PMOS of 0.15/4 um
  and 0.15/6 um, the power-down pull-ups and the output inverter, eight devices a cell (was 12),
  no series node, every length within the model's range. Checked by DC up/down sweeps of one
  comparator with its shifter at k = 1, 16, 24, 31, at ss -40 C (1.08 and 1.32 V, VREG 0.72 and
  0.92 V), tt, ff 85 C, sf and fs: hysteresis at most 0.1 mV (the sweep's step). The converter's
  sampled runs went from 66 s to 43 s for 2.4 us of the settle deck at tt (the 372 shifter devices
  are now 248).
- **The plain DCVSL still stopped some quasi-static ramps with gear** (scratch runs of the whole
  core, 2026-12-24): tt stopped at 437 us (falling half), ss_cold at 75 us; a variant with weaker
  PMOS (0.15/8 and 0.15/10 um) ran through both, which shows how marginal gear-2 is at a latch's
  flip here. Backward Euler (gear with maxord 1) ran the same ramps through: tt 650 us in 257 s,
  ss_cold in 345 s at 1 mV/us and 355 s at 2 mV/us. Fix in the benches: the static transfer runs
  with gear and, where its transient stops, once more from a new transient with backward Euler
  (benches/trimmed.py prints ramp_backward_euler); sampled runs keep gear (backward Euler made
  the settle deck four times slower: 165 s against 43 s for 2.4 us). No shunt or gmin option.
- **The static transfer's rising and falling thresholds are apart by the comparators' lag**
  (scratch ramps of the core at ss_cold, first-cut array, backward Euler). Rising less falling:
  1.0 to 6.6 mV (k = 1 to 31) at 1 mV/us, 1.6 to 10.0 mV at 2 mV/us. It grows with the rate, so
  it is the comparators' lag (the top codes run on about 13 nA at ss_cold), not hysteresis,
  which the DC sweeps of one comparator and shifter put at 0.1 mV or less. The mean of the rising
  and the falling threshold moved by 0.09 mV at most (k = 31) when the rate was halved. The
  trimmed bench therefore takes T16 (for the offset's bracket) as that mean where both halves
  ran; its hysteresis figure is rising less falling, an upper bound that holds the lag as well.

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
- **Phase margin 57.6 deg at ss_cold, under the 60 deg design target** (loop bench, `signoff sim
  signoff/tiq5.toml loop`, five corners, 2026-12-24 15:17: tt 61.6, ss_cold 57.6, ff_hot 66.3, sf
  60.2, fs 63.6 deg). The least is at light load: TRIM 31 with the input at 0.30 V (array 0.1 uA,
  ladder 15.5 uA at ss_cold); at TRIM 0 the array draws under 0.3 uA at every input there. Cause:
  the crossover (3.9-5 MHz) sat on the excess phase of the mux, pass-gate and mirror poles (loop
  phase -132 deg at 5 MHz, -173 deg at 10 MHz, TRIM 31, 0.30 V). Scratch sweeps (ngspice on the
  loop deck as signoff wrote it, sizes changed, 15:25-15:36; ss_cold and ff_hot, TRIM 0/31, input
  0.30/0.62 V): C_c 1.2 pF alone 73.7 deg but VREG's wake at ss_cold
  0.45 -> 0.51 us; R_z 31 kOhm alone 62.8; C_OUT 1.9 pF 55.4 (0.6 pF 59.4); tail current +27%
  alone 54.5. Fix: C_c 0.8 -> 1.0 pF, R_z 20 -> 26 kOhm and the tail 6 -> 8 uA (keeps the wake
  slope I_tail/C_c): 72.7 tt, 68.4 ss_cold, 77.4 ff_hot, 71.3 sf, 74.8 fs (loop bench, 15:52-15:58);
  at the lightest load (TRIM 0, input at either end) 69.1-79.8 deg. OTA and ladder draw 7.9 +
  16.9 = 24.8 uA at tt, TRIM 31 (budget 25 uA). The ladder still draws 12.1 uA at ss_cold, TRIM 0,
  under the 15 uA minimum load of the plan: with this OTA, 15 uA there would make OTA and ladder
  about 27 uA at TRIM 31; left open, the margin being met without it.
- **Line regulation on the line bench** (`signoff sim signoff/tiq5.toml line`, five corners,
  15:47): VREG's range over VDD 1.08-1.32 V is 0.39 (ss_cold) to 1.28 mV (ff_hot, heaviest load,
  577 uA); tt 0.65 mV at the lightest load (TRIM 0, input 0.62 V), 0.25 mV at the heaviest
  (151 uA). The first-cut regulator on the same bench at tt: 0.56 mV light, 0.36 mV heavy (the
  8 uA tail costs 0.09 mV at light load). Further attempts on this bench (scratch copies, tt and
  ff_hot): pass 300 um (m = 60): heavy load 0.04 mV at tt, ff_hot 0.88 mV, light load worse
  (0.73 mV at tt); pass 300 um at L = 0.5 um: light 0.72 mV, ff_hot 1.10 mV. Neither longer nor
  wider pass devices help the light load, so the error there is the OTA's (5T, about 31 dB, see the
  entry above); open (signoff/pending).
- **Dropout: twice the array's peak current at VDD 1.08 V** (line bench, 15:47). The array's peak
  from VREG at TRIM 31 is 577 uA at ff_hot (input 0.50 V), 151 uA at tt, 10.7 uA at ss_cold. With
  twice it, VREG moves 2.72 mV from VDD 1.32 to 1.08 V at ff_hot (0.9142 -> 0.9115 V), 0.71 mV at
  tt, 0.17 mV at ss_cold (row dropout, held to the line budget of 0.5 mV). Attempts: (1) the
  8 uA tail of this cut against the first cut's 6 uA: tt 0.83 -> 0.71 mV; (2) pass 300 um (m = 60):
  ff_hot 1.77 mV, tt 0.41 mV, but the light-load line error grows (0.73 mV at tt) and the pass
  gate's capacitance by half; (3) pass 300 um at L = 0.5 um: ff_hot 2.57 mV. Not adopted; open
  (signoff/pending). Not isolated yet: the pass device near triode at VSD 0.17 V or the OTA's
  output swing at 1.2 mA.
- **First valid code 2.2 us after wake at ss_cold** (stretch row wake, limit 2 us; wake bench,
  `signoff sim signoff/tiq5.toml wake --corner ss_cold`, 2026-12-24 16:06-16:16, 10 min). The
  bench wakes three times (inputs 0.41, 0.46, 0.545 V, TRIM 16 untrimmed). At 0.46 V the first
  capture gave code 18 and every later one 17: the held input was 460.45 mV in frame 0 against
  459.72 mV once settled (T18 lies between), while VREG was already within 0.01 mV of its settled
  value (its last exit from the 2 mV band 0.455 us after PD fell). The 0.41 and 0.545 V wakes gave
  1.2 us; tt gave 1.2 us at all three inputs (`signoff sim ... wake --corner tt`, 16:17-16:22, 4 min 44 s).
  Likely cause, not isolated: the array's input charge changes while VREG rises, and the 10 kOhm
  source has not taken that disturbance off C_H by frame 0's hold (as in the settle_down miss).
  Open; not attempted in this cut.

## Logic and benches

- **The decision bench's first runs held VREG at TRIM 16 at every corner** (2026-12-25 22:07-22:40),
  but the parts trim to 16 at tt and ss_cold only (15 at ff_hot, 8 at sf and 23 at fs in the CI run
  of 2026-12-25 19:41), so VREG was off by up to 50 mV at sf and fs. Fix: the bench runs the trim
  procedure's search itself on the comparators and their rail at 27 C and 1.2 V (23 at fs, as in
  CI) and takes VREG at that code at the corner. Its operating points at some codes pass through
  a singular-matrix warning before they converge, which the bench no longer takes as a failure.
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
- **CPU time of the converter's runs, before and after the core that simulates.** Before (first
  cut): the trimmed bench at tt did not finish within its 10 minutes with a trim through the logic
  and a bisection alone (no static transfer); the ramp bench at tt did not finish within its 30
  minutes in the CI run of commit 5299048, and at ss_cold it stopped with 'timestep too small'
  36 us into the ramp (sign-off run of 2026-12-24 06:47). After (the CI run of 2026-12-24 17:05 on
  commit 3cbce52, eight runs at a time on 8 cores): a trimmed run at 27 C (static trim, sampled
  check, static transfer, sampled bisection) took 11.5 min at tt and 12.2 min at ss_cold at
  1.08 V (both halves of the ramp), 9.4 and 16.0 min at 1.2 V (rising half, and at 1.2 V the
  offset before trim as well); the ramp bench (static trim, 205 sampled conversions) took about
  5 s of computing a conversion there (tt and ss_cold: see the CI run); in a quieter run the ramp
  at tt took 13.5 min (`signoff sim ... ramp --corner tt`, 16:36-16:50).
- **The offsets at 1.2 V read -25.59 LSB** (CI run of 17:05): after the rising-only static ramp the
  input's integrator stayed at the top, so every sampled conversion saw 320 mV more and the
  bisection ran to 300 mV. Fix: the ramp returns to the bottom, the integrator's value is read
  back, and later inputs are set net of it (tt, 27 C, 1.2 V then gave 0.41 LSB, 17:28-17:39).
- **The power deck stopped again with 'timestep too small'** 3.94 us into its 11.5 us at tt (CI run
  of 2026-12-24 17:05), with input steps of 5 ns (the review asked for edges of a few ns) and the
  new level shifters; the measures over the part it ran (52.9 uA, 63.5 uW) void with the run.
  Open (signoff/pending): the deck runs the logic as the kit's standard-cell transistors, which
  none of the benches that now run through do; next: the same fallback to backward Euler as the
  static transfer, which a plain deck cannot make, so a command bench.

- **The static transfer by DC sweeps, now that the core simulates** (the plan's method, in place
  of the 2 mV/us ramp whose rising-less-falling gap held the comparators' lag). The sweep that
  fell back to gmin stepping at every point with the first cut's shifters now converges by
  Newton: 300 -> 620 mV in 0.1 mV steps took 98 s at tt, 1.08 V (3201 points), and gave the same
  transitions as the ramp's mean within 0.03 mV (T16 463.05 against 463.03 mV). The falling sweep
  took 294 s: each falling flip costs 15-19 s of Newton iterations where a rising one costs under
  one (scratch runs, 2026-12-24 21:10-21:25; itl2 400 and reltol 1e-3 did not change it), so it
  runs only where the hysteresis row is judged (27 C, 1.08 and 1.32 V). Rising and falling
  transitions agree to the sweep's step there: the hysteresis row reads 0 LSB (`signoff sim ...
  trimmed --corner tt --at vdd=1.08 --at temp=27`, 21:30-21:39, 520 s for the whole run against
  11.5 min in the CI run of 17:05).
- **A transient that starts from the operating point with PD low fails at -40 C** ("Transient op
  failed, timestep too small", trimmed bench at ss_cold, -40 C, 1.08 V, after its DC sweep,
  21:45). Starting from that operating point saves the 2 us wake (about 25 s at tt), so the trim
  and the sampled bisection try it first and fall back to a wake from power-down where it fails
  (the same point then ran through, 21:50-21:58). signoff voids a run whose output carries
  ngspice's error words, so the fallback prints a plain line and leaves ngspice's words in the
  session's log.
- **The serial trim of bench trimcheck stalled at tt** (CI run of 2026-12-24 18:14: 18.7 us into
  its transient, then past its 30 minutes): after the serial search the session was reset to run
  the static search, with the co-simulation ended ("This VVP simulation has already run"), and
  the next transient's operating point hung. At ss_cold the same sequence ran. Fix: the static
  search runs in a second process on the core deck (the corner's models hold no mismatch draw,
  so both processes simulate the same part); tt then gave 16 and 16 in 258 s (`signoff sim ...
  trimcheck --corner tt`, 21:46-21:50).
- **The array's planted fault was not caught in the CI run of 18:14**: its build regenerated the
  array's netlist but not the extraction that the converter's benches simulate, so every run of
  the array bench stopped on the schematic no longer matching the extraction. Fix: the fault's
  build also redraws and extracts the array (`make -B layout`, 6 s); the array bench at tt on
  the faulty copy then read 6 transitions out of order (row array_code_order, 21:59).
- **The logic's flow: hold buffers on T pushed the logic to 224 cells** (`sh flow/orfs.sh
  build/orfs`, 2026-12-24 21:33, hold margin 0.1 ns, port budgets from the CLK port): the flow put
  26 delay cells on the T -> capture paths, because T's budget was counted from the CLK port
  while the capture registers sit about 0.3 ns down the clock gate and tree at the fast corner.
  Attempt 2, margin 0.03 ns (21:37): 17 hold buffers, 215 cells. Fix (21:42): port budgets from
  the registers' mean clock arrival and the SDC read again after the tree (T changes only after
  TRK rises, launched from the same tree): no hold buffer, 198 cells, hold slack 0.068 ns (fast).
- **The flow's detailed router stalled at 55% utilisation** (a scratch copy with DOUT and SYNC from
  flops, 21:54): one violation through 16 iterations, 261 s of routing. Fix: 45% utilisation and
  placement density 0.65: 4 iterations, 78 s.
- **The routed logic went over its 200 cells with the serial register** (`signoff sim
  signoff/tiq5.toml flow`, 2026-12-24 22:27: 203 cells, of which 41 port buffers and 12 of the
  clock tree; the RTL gives 128 cells). Fix: no port buffers (DONT_BUFFER_PORTS): the T inputs
  come from the level shifters' output inverters beside the logic and the outputs stay inside
  the macro, with drive and load set in the SDC; 162 cells, every slack still positive (22:30).
- **The architecture's serial timing cannot be kept with one capture register**: DOUT from a flop
  carrying bit 0 in cycle 0 would need bit 0 registered from the comparators at the capture
  edge, a second capture register. Fix: the serial register loads at the end of cycle 0, so the
  word comes in cycles 1-5 and SYNC in cycle 1 (the datasheet's timing); the old combinational
  DOUT switched twice in one time step at gate level (logic bench on a scratch copy, 21:36).
- **Icarus 13's $isunknown gives a wrong answer as a task argument** (the gate-level test's
  first cut failed on known outputs). Fix: the test uses (^{...}) !== 1'bx.
- **The power deck still stops with 'timestep too small', at a falling CLK edge** (three attempts,
  tt). (1) Input edges of 5 ns (CI run of 2026-12-24 17:05): stopped at 3.9378 us. (2) Backward
  Euler (maxord 1) on the same deck, scratch run 21:25: 0.49 us in 5 minutes, abandoned. (3) The
  inputs at code centres (372.5 and 555.5 mV, so that no comparator sits at its threshold in a
  hold; scratch copy of the CI run's deck, 22:04-22:33): ran past 3.94 us and stopped at
  6.1878 us, over 4.7 conversions 55.7 uA, 66.9 uW (array and regulator 50.6 uA, logic 3.9,
  level shifters 1.2). Both stops sit on falling CLK edges (3.9375 and 6.1875 us), and the logic
  netlist alone as transistors stops at a falling CLK edge too (at 1.69 and 2.56 us; with a
  maximum step of 0.2 ns it runs through 10 us: the logic's helper's scratch decks, 22:00), so the
  cause is in the logic as the kit's standard-cell transistors, not the input; a 0.2 ns step
  over the whole macro's 11.5 us is beyond CI's time. Open: supply_power stays unmeasured with
  that best figure (signoff/pending); the committed deck is unchanged.
- **The power deck's stops are NaN solutions, not one cell's node** (the power helper's scratch
  decks, 2026-12-25 02:45-04:05, the logic alone as transistors: T a new thermometer level each
  microsecond, CLK 8 MHz, 11.5 us). With `set ngdebug` ngspice reports "node xl.n45 is nan" at
  each retry of the failing point: the whole solution is NaN, and the node named is always the
  first free node of the deck (n45 here, the kit buffer's net1 when one leads CLK). Every stop
  falls 0.3-0.5 ns into a ramp of the ideal CLK source, right after its breakpoint, and the retries
  stay NaN down to a 2.5e-21 s step. The kit's cells all carry drawn diffusion (every
  sg13_lv_nmos/pmos line of the used cells has ad and as); the PSP model has no voltage limiting;
  its induced-gate-noise node is not it (swign 0 in a scratch copy of the model card stopped at
  the same 3.81296 us). Attempts: (1) CLK through the kit's sg13g2_buf_2 on a rail of its own,
  gear: stopped at 3.3753 us, inside the buffer's input ramp (206 s). (2) Trapezoidal, Sparse:
  stopped at 3.81296 us (154 s); gear stopped at 9.4378 us (502 s). (3) KLU in place of Sparse:
  trapezoidal ran through 11.5 us, its NaN retries recovered (ngspice prints ten at most; 413 s,
  60289 iterations, 14510 points; logic 5.91 uW from 1.5 to 11.5 us); gear with KLU stopped at
  7.50027 us (369 s). The
  logic costs about 7 ms an iteration (1252 PSP transistors, 95% of the time in the model's load),
  136 points a clock cycle at a 2 ns maximum step, so its 11.5 us alone take about 7 minutes.
  The whole macro with trapezoidal and KLU (maximum step 5 ns) ran through its ten conversions:
  65.1 uW (54.2 uA: regulator with the array on VREG 48.1, logic 5.10 uA = 6.12 uW, level shifters
  1.07) in 2074 s, 22525 points, 165493 iterations (`ngspice -b` on the deck that `signoff sim
  ... power --corner tt` composes, scratch copy, 03:28-04:03, the other core busy); ngspice warned
  once "singular matrix: check node xadc.t17". The committed deck takes those settings and prints
  logic_uw; the bench's minutes go to 70 (twice its run time). Open: the NaN's device is not
  found, and the run time is three times the 12 minutes asked (1252 PSP transistors at 8 MHz on
  one thread: about 7 ms an iteration for the logic alone).

- **A windowed DC sweep did not shorten the static transfer** (an attempt at CI time; scratch runs
  on the core deck at tt, 1.2 V, 2026-12-25 02:50-03:05, not kept): a 1 mV sweep to find each
  comparator's step, then one sweep through 0.1 mV windows over those steps (the input from a
  B source stepping through windows). The 1 mV sweep took 37.5 s for 321 points (each flip costs
  Newton iterations that a 0.1 mV step does not), the windows 41 s for 496 points (the jumps
  between them cost as much), against 65 s for the plain 3201-point sweep. Matrix load is 95% of
  the time (about 4.7 ms an iteration, PSP); KLU in place of Sparse, reltol 1e-3 and device
  bypass each changed a sampled microsecond by 0-28%. Kept: the plain 0.1 mV sweep.

- **A falling DC sweep costs four rising ones: Sparse's factoring, not the model's load**
  (scratch runs on the core deck that the trimmed bench composes, CI run's cells, tt, 1.08 V,
  TRIM 16, 2026-12-25 08:10-08:40, `rusage all`). Rising 300 -> 620 mV: 46 s, 10207 iterations,
  factoring 9 s. Falling 620 -> 300 mV: 204 s, 10658 iterations, factoring 109 s: at 7 of the 31
  falling flips Newton fails from the last point and ngspice falls back to gmin stepping, and the
  ordering that Sparse keeps after it factors ten times as slowly. Attempts: (1) KLU: the rising
  sweep alone had not ended after 12 minutes (stopped). (2) itl2 300: falling 264 s, rising 68 s, more
  iterations. (3) pivrel 1e-5: falling 159 s; pivrel 0.1: rising 86 s. (4) the
  falling sweep right after the rising one with no reset: 272 s, factoring 142 s. pivrel 0.1's
  falling sweep had not ended after 30 minutes (stopped). (5) One sweep
  there and back (a 0 V source's triangle added to the input): 190 s for both halves in a scratch
  run, the same crossings to 0.001 mV, but in the bench (`signoff sim signoff/tiq5.toml trimmed
  --corner tt --at vdd=1.08`, 09:11) it stopped in the falling half at 456.7 mV ('timestep too
  small' in the operating-point retry) and the bench fell back to its ramp: reverted, not
  committed. Kept: the two plain sweeps. Rising and falling crossings agree to the 0.1 mV step
  at every point measured so far (hysteresis_static_lsb 0-0.016). At -40 C it is worse: the
  trimmed bench at tt, -40 C, 1.08 V spent about 25 minutes in its falling sweep, with gmin
  stepping at most flips (`signoff sim ... trimmed --corner tt --at temp=-40,85`, 09:24-09:53,
  six runs sharing the machine).
- **The power deck's run time: no option shortens it safely** (scratch copies of the deck that
  `signoff sim ... power --corner tt` composes, cut to 2 us, one thread each, 2026-12-25
  08:35-09:20). As committed (trapezoidal, KLU, reltol 1e-4, maximum step 5 ns): 424 s, 35901
  iterations, 2927 points accepted and 1183 rejected; 54.80 uA from 1 to 2 us. reltol 1e-3:
  'timestep too small' at 1 ns (vin). Gear with KLU: 'timestep too small' at 1.06 us (trkb).
  Gear, KLU, reltol 1e-3: 225 s for the 2 us, but the whole 11.5 us stopped at 3.94 us ('timestep
  too small', trkb). No maximum step: aborted at 0.94 us. trtol 20: 340 s, but the logic's current
  moved from 4.52 to 4.97 uA (10%). itl4 40 and 100: the same iterations and points to the last
  one (the rejections are the truncation error's, not Newton's). Kept as it is: 37-43 minutes.
- **A conversion after a full-scale step costs about 23 s a microsecond** (scratch, core deck, tt,
  ten conversions alternating 300/620 mV and near T1, T16, T31, 09:04-09:08): 230 s, 5935 points
  and 2466 rejected; a conversion on the ramp costs 3-5 s. Every comparator and shifter flips in
  the track phase; the steps bench (12 of its 24 conversions follow a step of half the scale or more) takes
  10-14 minutes a run in CI.
- **The ramp with the logic in its transient took 14.0 minutes at tt** (`signoff sim
  signoff/tiq5.toml ramp --corner tt`, 2026-12-25 17:40-17:54, other runs sharing the machine):
  132 conversions at about 5 s each. ngspice prints "Reducing trtol to 1 for xspice 'A'
  devices": in a deck with any XSPICE device it cuts trtol from 7 to 1, so the converter stepped
  seven times more finely than the core deck (a trtol option has no effect there). Six-frame
  scratch runs of the converter deck at tt (ramp from 455 mV, 17:46-18:20) gave 231 points a
  frame, about 85 at each TRK edge and 40 at the 25 ns maximum step. Attempts: (1) reltol 1e-3:
  117 points a frame and the same 132 codes at tt (7.7 minutes, 17:55-18:03), but at ss_cold the
  transient stopped with 'timestep too small' at 22.40 us, in a hold (17:55-17:58). (2) reltol
  3e-4: about 4.7 s a conversion at ss_cold (stopped). (3) Trapezoidal at reltol 1e-3 stopped at
  0.53 us at ss_cold, and KLU fell back to gmin stepping in the operating point (stopped after
  2.5 minutes). (4) A 100 ns maximum step with a 110 ns d_cosim delay stopped with 'timestep too
  small' at 6.36 us at tt. (5) 1 ns edges on the bridge of TRKB gave 144 points a frame against
  128 (no gain). Fix: `set xtrtol=7` in the ramp's session (ngspice's default trtol, as in the
  core deck), reltol 1e-4 kept: 128 points a frame; tt 8.5 minutes (18:08-18:16), ss_cold 9.4
  minutes (18:08-18:17), the 132 codes at tt equal to those of the 14-minute run and the held
  inputs within 0.27 mV. The settle and wake decks and bench trimcheck still run at trtol 1.
- **An analog CLK costs the ramp 2.5 times the points** (six-frame scratch runs at tt, trtol 7,
  18:18-18:20): a pulse source through a B source gave 317 points a frame (5.1 s), each edge's
  breakpoints cutting the step, against 128 (3.1 s) with CLK from a d_source, whose edges reach
  only the logic. Fix: CLK is an event source in the ramp.
- **d_cosim's default output delay (1 ns) let Icarus go back in time** (the same scratch deck,
  18:18): "Error: time reversal (8.624999e-06->8.623051954e-06) in Icarus Shim VPI!" at 8.62 us.
  An output made inside an analog step longer than the delay cuts a step whose time the logic has
  already passed. The shim prints this to the process's stderr, not through ngspice, and the run
  went on. Fix: the delay is 30 ns, above the 25 ns maximum step, so TRK and TRKB move 30 ns after
  their CLK edge and the hold lasts 220 ns; the bench copies its stderr from a file and any error
  line there voids both figures (cosim_errors).

- **The trimmed bench at every point and sample: run times once CI runs them all** (the bench of
  commit 05c2c8a, `signoff sim signoff/tiq5.toml trimmed --corner C --at temp=T --at vdd=V -j 1
  --samples 0`, two runs at a time, 2026-12-25). The slowest point before, ss_cold at -40 C and
  1.08 V, took 16 min 6 s. It now takes 403 s (17:40-17:47): trim and sampled check 56 s, rising
  DC sweep 157 s, offset bisection 128 s (the awake start fails at -40 C, so the part wakes from
  power-down) and the rail's sweep 58 s. The slowest point is now ss_cold at 27 C and 1.32 V, with
  828 s (17:40-17:54), of which 733 s are the static transfer and nearly all of that its falling
  sweep. A second run there took 793 s (18:43-18:56), so the bench's 40 minutes are over twice
  the slowest run. tt at 27 C and 1.2 V, with the offset before trim and the rail's sweep, takes 211 s
  (17:48-17:52). The own points of ff_hot, sf and fs take 215, 240 and 232 s (18:02-18:11). A
  mismatch sample on the comparators and their rail takes 62 and 70 s (samples 1 and 2 of
  `--corner ss_cold --at temp=-40 --at vdd=1.08 --samples 2`, 18:00-18:05), against about 4
  minutes for a sample of the whole core. The other points run (18:12-18:39) took 402 and 298 s
  at tt, 27 C, 1.08 and 1.32 V, 346 s at ss_cold, 27 C, 1.08 V, 215 and 201 s at ff_hot, 27 C,
  1.08 and 1.32 V, 279 and 152 s at ss_cold, 1.32 V, -40 and 85 C, and 140 and 121 s at sf,
  1.08 V, -40 and 85 C. From these, and the unmeasured points taken like their neighbours, the
  45 points add up to about 170 core-minutes and the 40 samples to about 44, some 210 in all at
  two runs to the machine (CI runs eight at a time, which stretches each run).
- **The offset bisection without a conversion at an end of the range (trimmed bench)**. The
  sampled T16 used to be searched after one conversion at 300 mV, within 2 mV either side of the
  static T16, in six steps. A conversion after a full-scale step costs several times one near the
  last input, so the search now starts with no such conversion, 0.5 mV either side of the static
  T16 less 0.4 mV (the sampled shift at tt), in four steps. A result on an edge of that bracket
  widens it to 2 mV in six steps, then to the whole range. Every bracket ends at 0.0625 mV. At tt,
  27 C and 1.2 V both ways were run on the same part. The new way gave 0.4029 LSB (sampled shift
  -0.431 mV, 23 s for the bisection, the bench of commit 05c2c8a, 17:48-17:52). The old way gave
  0.4069 LSB (shift -0.406 mV, about 71 s, the bench of commit 18f0035 in a worktree of its own,
  `signoff sim signoff/tiq5.toml trimmed --corner tt --at temp=27 --at vdd=1.2 -j 1 --samples
  0`, 17:53-17:58). They differ by 0.004 LSB (0.025 mV), under the last step. The offset before
  trim read 0.4050 LSB both ways, and at sf and fs it read 4.7407 and -3.8937 LSB (18:05-18:11)
  where the CI run of 2026-12-25 04:53 gave 4.74 and -3.89.
- **The comparators and their rail against the whole core (row rail_agreement)**. At each
  corner's own point the largest gap is 0.0146 LSB at tt, 0.0076 at ss_cold, 0.0400 at ff_hot,
  0.0092 at sf and 0.0205 at fs (limit 0.05, the runs of the note above). At ff_hot every rail
  transition lies 0.02-0.25 mV above the core's. The first inverters' outputs A_k cross VREG/2
  within 0.047 mV of the core's transitions at that point and TRIM 15 (a scratch sweep of the rail
  deck with A_k saved, 18:10), so the trip points and the rail are the same in both circuits and
  no load is missing. The gap comes from the read, B_k against VREG/2, because the second
  inverter's gain is low at ff and 85 C and its trip point lies off VREG/2. Read at A_k, ss_cold
  gave 0.095 mV against 0.047 mV at B_k (scratch, 18:11), and the mismatch samples are judged at
  ss_cold, so the read stays at B_k. Note that the core's transitions carry about 0.05 mV of
  their own, since T_k swings fully within one 0.1 mV step.
- **A falling DC sweep in pieces cost more, not less** (an attempt at the run time of ss_cold at
  27 C and 1.32 V, scratch, 17:55-18:03, not kept). The falling sweep was cut halfway between the
  rising transitions, each piece a DC analysis of its own, so that Sparse would order the matrix
  afresh after each gmin fallback. Each piece then starts from an operating point of its own, and
  the core's is hard to find: 4 of the 31 pieces took about 350 s (two went to source stepping,
  one to the transient operating point), where the whole falling sweep in one analysis takes
  about 625 s. Kept: the one falling analysis, with the point at 828 s, under the 15 minutes a
  run.
- **The power-down window: 4-5 us reads what 15-20 us read** (the long deck with shorter windows
  measured beside, `signoff sim signoff/tiq5.toml powerdown --corner ff_hot`, 2026-12-25
  17:51-18:10, 1144 s, 5 ns maximum step, the routed logic). Over 15-20 us 2.0693 uA (logic
  1.8291); over 2-3 us 2.0771, 3-4 us 2.0788, 4-5 us 2.0723 (logic 1.832), 5-6 us 2.0737, 8-10 us
  2.0723 and 10-12 us 2.0702. From 4 us on every window reads 2.07 uA, within 0.15% of the long
  one. A scratch copy of that deck cut to 5 us with a 20 ns maximum step (18:24-18:29, 245 s) read
  2.069298 uA over 4-5 us (logic 1.829036), the long window's 2.069317 to four digits. Kept: 5 us
  at 20 ns, 272 s at ff_hot (`signoff sim ... powerdown --corner ff_hot`, 18:30-18:35, 2.069298
  uA). The larger step saves little (245 s against about 286 s for 5 us of the 5 ns run), because
  CLK's edges set most points. pd_current stays missed at 2.069 uA (signoff/pending).
- **The power deck stops on NaN solutions again with the routed logic** (154 cells with the clock
  tree's five buf_2 and a hold delay cell, and the extracted capacitance of 187 nets). As
  committed before (trapezoidal, KLU, reltol 1e-4, 5 ns maximum step, 11.5 us): 'timestep too
  small' at 1.376 us, node vin, the end of a rising CLK ramp (`signoff sim signoff/tiq5.toml
  power --corner tt`, 2026-12-25 17:51-17:57, 330 s). Attempts, on copies of the deck that
  signoff composed, cut to the two conversions from 1.5 to 3.5 us unless said: (1) a 1 TOhm
  shunt on every node (rshunt), 11.5 us: stopped at 2.00041 us, 0.4 ns into a rising ramp
  (18:24-18:32). (2) CLK from a smooth source (the tanh of a sine, about 1.1 ns from 10 to 90%,
  no breakpoints), 3.5 and 11.5 us: both stopped at 0.687133 us, node xadc.trk, in a falling edge
  (18:35-18:40), so the source's corners are not the cause. (3) trtol 1: stopped at 63.5 ns
  (18:45-18:46). (4) a 2 ns maximum step: stopped at 3.251 us, node vin, after 563 s
  (`signoff sim ... power --corner tt`, 18:45-18:54). (5) 1 ns: stopped at 2.1885 us
  (18:53-19:00). (6) gear with KLU at 2 ns: ran through, 67.21 uW
  (logic 8.05 uW) in 812 s (19:01-19:15). (7) trapezoidal, KLU, reltol 5e-5 at 2 ns: ran through,
  67.22 uW (56.02 uA: regulator with the array 48.07, logic 6.71 uA = 8.05 uW, level shifters
  1.23) in 776 s (19:01-19:14). Kept: (7). (8) The kept settings over ten conversions (to
  11.5 us, `ngspice -b` on a copy of the deck of (7), 19:16-19:33): 'timestep too small' at
  4.50034 us, node vin, after a singular matrix at node xadc.xcore.a22. Its window of 1.5-4.5 us
  holds three conversions, two input steps one way and one the other, and read 52.28 uA against
  56.02 uA over the two conversions of (7), so it does not stand in for the ten. Open: the NaN's
  device is not found, and the two conversions are not yet compared with ten on this netlist
  (signoff/pending, power-window).

- **The settle and wake decks at ngspice's default trtol, tried and not kept** (`signoff sim
  signoff/tiq5.toml wake --corner tt`, then `settle`, in two scratch clones side by side,
  2026-12-25 19:21-19:28). With `set xtrtol=7` before `tran`, wake took 3.3 minutes against 4.4
  and read the same figures (first valid code 1.2, 1.2 and 2.2 us, VREG settled 0.442 us), and
  settle took 1.7 minutes against 2.6, but settle_up moved from 0.0436 to 0.0348 mV and
  settle_down from 0.1406 to 0.1440 mV. Both decks keep trtol 1: the settling figures are read
  to 0.01 mV and the saving is about 1.5 minutes of a CI run.

- **The steps bench's inputs missed the part's own codes** (design review R3-6). Aimed at the ideal
  code centres, its top inputs lay in other codes at ss_cold, where T31 is 526 mV: 544.4 mV read
  31 settled, not 29. The bench now takes a rising static transfer in the same run (DC, 0.2 mV)
  and puts each input half an LSB inside codes 0, 1, 2, 15, 16, 29, 30 and 31 from their own
  transitions, each after a conversion at the far end of 300-620 mV. Run before any circuit
  change (`signoff sim signoff/tiq5.toml steps --corner C --at half=1,2`, 16 inputs a corner,
  2026-12-25 22:01-22:56): no first code wrong at tt, ff_hot, sf and fs; at ss_cold 9 of 16, all
  after the held input had settled: codes 15 and 16 (451.15 and 456.45 mV, falling from 620 mV)
  read one high, and codes 29, 30 and 31 (519.1, 523.8, 529.4 mV, rising from 300 mV) read 26,
  27 and 27, and still 28, 28 and 29 in the second conversion. The fs miss of the earlier bench
  (code 31 read 29, then 30) was an input 0.45 mV above fs's own T30 (556.43 mV), not a slow decision. The
  runs took 9-18 minutes on a loaded machine, so the codes are split over two runs by the row's
  parameter `group`, and a code no more than 0.5 mV wider than an LSB gets one input at its
  middle (group 1 at ss_cold: 694 s, group 2: 800 s, 22:57-23:11).
- **The wake bench woke only into mid-range inputs** (design review R3-7). It is now a command
  bench that trims the part, finds its T1, T2, T30 and T31 by DC, and adds four wakes half an LSB
  either side of T1 and T31 to the three mid-range ones (0.41, 0.46, 0.545 V), in one transient
  with the logic's RTL (`signoff sim signoff/tiq5.toml wake --corner C`, 2026-12-25 22:57-23:20).
  At ss_cold the wake into code 30 (523.8 mV, 2.4 mV under T31) read 31, 31, then 30: first valid
  code 3.2 us. The others read 1.2 us at every corner, but 0.545 V (0.8 mV under T29 at tt) reads
  2.2 us at tt and sf. Two failures on the way: an `alter` of PD mid-transient, a step with no
  edge, stopped ff_hot with 'timestep too small' at 10.05 us (PD and the input are now PWL sources
  with 2 and 5 ns edges, as in the deck before); and windows that began above a transition gave
  that transition as the window's first point (sf, untrimmed, T2 read 480 mV). Fix: only
  transitions above the window's first code count (tiq5.transfer, transitions_inside), and the
  part is trimmed first.

- **A CI run past 120 minutes, with the same figures as one of 79** (ci-time; the landing of
  commit 1613842 was refused: its CI did not finish within 7200 s). The CI runs of 2026-12-26
  15:07 and 16:59 took 102 and 116 minutes, and every one of their 300 figures equalled that of
  the run of 00:39, which took 79. Their runs added up to 692 and 808 core-minutes against 555,
  so each run went slower on the machine; eight ngspice runs side by side go as fast as one
  (a 1001-point DC sweep of the core deck, 33-40 s alone and eight at a time, 21:05-21:10). Of
  the 808 core-minutes (run of 16:59, each run from its first file to its last): trimmed 375,
  steps 127, ramp 69, wake 63, model 35, settle 24, decision 22, power 19, arraymc 16,
  trimcheck 15 and the rest 43. Work done twice or more, found there: (1) every command bench
  trimmed its part itself, and a corner's part is the same in every run: 70 trims of five parts,
  about 84 s each; (2) the trimmed bench ran a sixth run at each corner's own point for
  rail_agreement alone, which repeated an at-point's whole work (33 core-minutes); (3) the
  falling sweep of the hysteresis row, 620 -> 300 mV whole, took 206-1156 s of the ten runs that
  make one (rising and falling: 1156 s at ss_cold, 27 C, 1.32 V, the CI run's longest run).
  Fixes (scratch runs of 2026-12-26 21:25-22:05, `signoff sim signoff/tiq5.toml trimmed --corner
  tt,ss_cold --samples 0` and `--corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.08,1.32`,
  eight at a time): (1) a corner's part is trimmed once in a sign-off run, by the first run to
  reach it; the others wait for its record and read it (tiq5/part.py, shared_trim, keyed by the
  deck, the netlist and the trim's sources); a run that reads it spent 2-8 s on its trim against
  65-98 s. (2) rail_agreement is three rows at the trimmed bench's points (tt, sf, fs at 27 C and
  1.2 V; ss_cold at -40 C and 1.08 V; ff_hot at 85 C and 1.32 V), each corner at its own point
  as before, so the bench has no run of its own there. (3) the falling sweep goes along a path:
  the 0.1 mV grid within 1 mV of each rising transition, 0.02 mV steps within 0.2 mV of it, and
  one step across each stretch between; its crossings are read on the 0.1 mV grid alone. At
  tt, 27 C, 1.08 V a falling sweep took 76 s against 397 s for the whole one (a scratch deck,
  21:50-21:52), and 254 s with 0.1 mV windows alone, whose flips still fell back to gmin
  stepping. The static transfer (both halves) took 150-240 s at tt, ss_cold and ff_hot at 27 C,
  1.08 and 1.32 V, against 206-565 s in the CI run of 16:59, but 699 s at ss_cold, 1.32 V
  (against 1156 s; 455 s with windows alone): there eleven flips still fell back, two of them
  as far as the transient operating point. The 20 trimmed runs that ended gave every figure of
  that CI run to the printed digit, but the hysteresis at ss_cold, 27 C, 1.32 V: 0.0003 LSB
  against 0.0002 (0.0000 with windows alone). (4) The wake bench runs at ngspice's default
  trtol, as the ramp does (`set xtrtol=7`): at tt its transient took 293 s against 513 s, with
  the same codes at every capture and VREG settled in 0.441 us against 0.442 (`signoff sim
  signoff/tiq5.toml wake steps --corner tt,ss_cold --at group=2`, 22:02-22:10); in the CI run of
  22:10 below every corner read the same first valid codes as before, and VREG settled 0.001 to
  0.007 us sooner (0.401-0.469 us against 0.404-0.470). Not kept: KLU. A rising sweep at tt, -40 C, 1.08 V took 122 s against 309 s with Sparse, and a falling
  one at ss_cold, 27 C, 1.32 V 135 s against over ten minutes, with the same crossings to 0.0001
  mV; but the falling sweep at tt, 27 C, 1.08 V had not ended after ten minutes with KLU, where
  Sparse took 397 s (stopped; 21:17-21:32). `option klu` and `reset` in a running session keep
  Sparse: the solver is chosen when a deck is read. Result, the CI run of 2026-12-26 22:10 (clean
  clone of 4a3be19, 8 cores, exit 0): 102 minutes, of which 86 for the specification's benches
  (682 core-minutes: trimmed 260 against 375, wake 38 against 63, steps 123 against 127, the
  others as before) and 15 for the faults (882 s against 688: the array fault's five array runs
  one after another, 880 s). Every figure as in the run of 00:39 but the hysteresis at ss_cold,
  27 C, 1.32 V (0.0003 LSB). Still over the 80 minutes: eight runs went side by side from start
  to end, so the time is the work's (682 core-minutes over 8 cores), not the order; arraymc's one
  run of 19 minutes started 61 minutes in, behind the steps bench's ten, and the own rows now
  start with the longest runs (arraymc, steps, trimcheck, decision) so that none starts last.

- **The landing of 34e50ee was refused again: its CI passed 7200 s** (ci-time). Here the same
  code had taken 102 and 117 minutes (CI runs of 2026-12-26 22:10 and 23:53), so the landing's
  machine ran slower still. Cuts (scratch runs of 2026-12-27 03:58-05:15, `signoff sim` on a
  clone with each change, eight to thirteen runs side by side on eight cores): (1) bench `array`
  with KLU in place of Sparse (its factoring took 16.3 of 93 s of analysis at tt, 4.9 s with
  KLU), its 0.82 V rail read from the sweep at the corner's own temperature, which is the same
  circuit, in place of a second sweep, and windows that hold T1 to T31 of every corner with
  30 mV to spare (6520 points against 9680): the same figures to the printed digit at all five
  corners, and the planted swap of codes 16 and 17 still read 6 out of order at each. (2) Bench
  `loop` with `noopiter`: each of its operating points fell back to gmin stepping, which starts
  from zero, so Newton's try before it was wasted; 125 s against 190 s at tt, side by side, with
  the same figures (phase margins equal to 1e-5 degrees). (3) trimcheck's serial search at
  ngspice's default trtol (`set xtrtol=7`, as ramp and wake): the same picks at tt and ss_cold,
  5.4 and 7.4 minutes against 7.1 and 11.2. (4) KLU for the model bench's sweeps of the array
  alone: the same figures and the same model data at all five corners. (5) The rising sweep at
  a corner's own point is made once in a sign-off run (`tiq5/part.py`, shared_rising): the
  trimmed bench's run there makes it and the steps, wake and model benches read it, where each
  swept it or windows of it at 0.2 mV itself (about 30 core-minutes in the run of 22:10); their
  inputs now sit on transitions read on the 0.1 mV grid (T1 at tt 368.955 mV against 368.906).
  (6) The falling path crosses its two long ends (620 mV down to the top window, the bottom
  window down to 300 mV) in 1 mV steps: the one jump of 60-90 mV there had made Newton fall back
  at ss_cold, 27 C, 1.32 V and Sparse factor slowly for the rest of the path; that path took
  282 s against over 630 s (stopped), and tt at 1.08 V 151 s against 125 s (thirteen runs side
  by side), with falling transitions within 0.0022 mV of the CI run's. The trimmed bench at the
  ten points of the hysteresis row (`--at temp=27 --at vdd=1.08,1.32`, 04:50-05:03) gave every
  figure of the CI run of 22:10 but the hysteresis at ss_cold, 1.32 V, 0.0000 LSB against
  0.0003, and took 497 s there for its static transfer against 789 s. Not kept: (a) the
  offset's transient started with the input held mid-code 15 in place of 460 mV, so that no
  comparator sits at its trip point in the operating point: at ss_cold, -40 C that operating
  point still failed at 1.08 and 1.32 V, and the offsets moved (next entry). (b) The steps bench
  starting from an operating point at its first far input in place of a wake: no operating point
  with PD low at ss_cold. (c) Bench settle at the default trtol: its errors moved by up to
  0.009 mV (tt, rising, 0.035 against 0.044 mV). (d) KLU in bench loop: at ff_hot, TRIM 31,
  0.56 V the operating point fell through to ngspice's transient op and the loop gain crossed
  0 dB nowhere. Result, the CI run of 2026-12-27 05:13 (clean clone of e4fb825, 8 cores, exit 0,
  SIGNOFF OPEN): 105 minutes, of which 94 for the specification's benches (748 core-minutes) and
  9 for the faults (559 s against 882: the loop fault's five runs one after another, 9.2
  minutes, now the longest). Every figure as in the CI run of 22:10 but the hysteresis at
  ss_cold, 27 C, 1.32 V (0.0000 LSB against 0.0003) and the wake bench's T1, T2, T30 and T31
  (within 0.05 mV, the same first valid codes). The benches whose code did not change took up to
  1.3 times as long as in the run of 22:10 (the mismatch samples' rising sweeps 66 core-minutes
  against 50, ramp 85 against 65, power 24 against 19) and a few less (settle 26 against 30), so
  the machine's speed within and between runs moves the whole more than these cuts do; the
  array bench took 6 core-minutes against 13 and trimcheck 14 against 18.
- **At ss_cold, -40 C the sampled T16 depends on the input held before the first conversion**
  (open, signoff/pending sampled-memory). The trimmed bench at ss_cold, -40 C, 1.08, 1.2 and
  1.32 V with the input held at 450.7 mV (mid code 15) before the offset's conversions, where the
  deck holds 460 mV, read offsets of -0.951, -0.967 and -0.983 LSB against -1.061, -1.077 and
  -1.093 (CI run of 2026-12-26 22:10): the sampled T16 0.006 mV above the static one against
  0.681 mV below it, the same part and the same four conversions after (`signoff sim
  signoff/tiq5.toml trimmed --corner ss_cold --at temp=-40 --at vdd=1.08,1.2,1.32`, scratch
  clone, 04:26-04:39). At 1.08 and 1.32 V both transients started in power-down, at 1.2 V from
  an operating point, so the state that the comparator (or its level shifter) carries across
  frames at -40 C moves its sampled threshold by about 0.11 LSB. No verdict moves (offset_temp
  allows 4 LSB), but the offset figure at -40 C holds the bench's history, as the wake bench's
  ss_cold row does. Cause (scratch runs of the core deck at ss, -40 C, 1.32 V, TRIM 16, six
  conversions of 453.5 mV, 0.35 mV under the static T16, after 460 or 450.7 mV held,
  2026-12-27 07:04-07:08): comparator 16's second inverter settles over several frames. After
  460 mV its output B16 read 0.823, 0.721, 0.543, 0.420, 0.273 and 0.150 V at the six captures
  (codes 16, 16, 16, 15, 15, 15), after 450.7 mV 0.000 to 0.026 V (code 15 each time), with
  VREG 825.52 mV and VH 454.0 mV alike in both. It is the slow decision at small overdrive that
  the decision_time row misses at ss_cold (5272 ns), not a rail or a latch: the bisection's
  reads within a mV of T16 come before the comparator has settled.

## Logic supply switch (attempt at pd_current_margin, not kept)

- **pd_current missed on the routed logic, because its cells leak while PD only gates the clock**.
  2.0693 uA at ff_hot, of which the logic 1.829, the ladder and mux 0.096, the regulator 0.089 and
  the level shifters 0.055 uA (`signoff sim signoff/tiq5.toml powerdown --corner ff_hot`,
  2026-12-25 22:07-22:11, 242 s, the same as the CI run of 19:41). Fix: the logic runs on a
  switched rail VDDL behind a PMOS header with its gate on PD. Its PD pin is fed from a reset hold
  (PDL is PD OR PD delayed by six sg13g2_dlygate4sd3_1), and always-on clamps (sg13g2_or2_1 on TRK,
  sg13g2_and2_1 on the other eight outputs) hold the power-down levels while PDL is high. Then
  0.6418 uA, of which the logic 0.4015 (the header's off current 0.2736, the always-on cells
  0.1279), the ladder and mux 0.096, the regulator 0.089, the level shifters 0.055 (same command,
  23:11-23:13, 116 s): rows pd_current, pd_current_margin (1.5 uA) and pd_logic_share met there.
  With four delay cells it read 0.6178 uA (22:22-22:24).
- **Header width** (scratch decks of the routed logic alone on VDDL, CLK 8 MHz, sixteen inputs
  stepped at 1.2 us, 0.25 ns maximum step, not kept, 2026-12-25 22:07-22:22). The drop at the
  largest clock edge was 149 mV at tt with 10 um (peak 0.67 mA, 393 s), 57 mV at ss_cold with
  40 um and 35 mV at ss_cold with 80 um (peak 1.09 mA, 168 s). 40 um at tt read 74 mV (peak
  1.42 mA). The header's off current at ff, 85 C and 1.32 V is 146 nA for 40 um (a DC operating
  point). Kept: 80 um. Every word captured in these decks was right (codes 24 and 8).
- **One 80 um device with 32 fingers (ng=32) gave no operating point at ss_cold** ('timestep too
  small' at the initial point, node vddl, 22:18). Fix: 32 copies of a 2.5 um finger (m=32).
- **With the header on, the power deck stops at CLK's falling edges** (open). At its former
  settings (trapezoidal, KLU, reltol 5e-5) it stopped at 0.81295 us, node vin (`signoff sim ...
  power --corner tt`, 22:23-22:25), and the powerup deck at ff_hot at 1.31292 us (22:25-22:29).
  Scratch decks of the logic alone with a 40 um header stopped at 0.688, 0.813 and 0.938 us (node
  vddl) with the trapezoidal rule at reltol 5e-5 (also with abstol 1e-10) and with gear at reltol
  1e-4, while a 40 Ohm resistor in the header's place ran through. They ran through with the
  trapezoidal rule at reltol 1e-5 (108 s) and 2e-5 (106 s) and with gear at reltol 5e-5 (120 s)
  (22:27-22:58). The header sits at a Vds of microvolts with some 25 mS of conductance. In the
  power deck, reltol 1e-5 was still running after 15.5 minutes (22:39-22:54, stopped), over the
  15 minutes allowed for a run, and gear at reltol 5e-5 stopped at 1.56281 us, node vin, a
  falling CLK edge (22:59-23:09, 603 s). The trapezoidal rule at reltol 2e-5 was still running after 24
  minutes (23:11-23:35, stopped). supply_power and logic_power are not measured with the header.
- **No operating point at ss_cold with the logic unpowered** (the powerup deck at reltol 1e-5,
  22:32-22:34: gmin stepping, source stepping and the transient operating point all failed). The
  macro before the change converged at the same point and settings in 8 s, and so did the macro
  with the header's gate held low. A .nodeset on VDDL, reltol 5e-5 and a small NMOS holding VDDL at
  VSS in power-down did not help (22:35-22:39), and starting with PD low left the flip-flops
  without a state and failed too. Fix in the powerup deck only: every node starts at 0 V (uic)
  with VDD ramped up in 10 ns, as at power-on with PD high, and settles for 0.3 us before the
  release. At reltol 1e-5 the deck was still running at ss_cold after 24 minutes (22:39-23:03,
  stopped); with gear at reltol 5e-5 it stopped at the release itself, 0.3 us (23:04-23:08);
  at reltol 2e-5 it was still running at ff_hot after 21 minutes (23:14-23:35, stopped). No run
  of the deck with six delay cells has finished.
- **The release at ff_hot, four delay cells** (the powerup deck before its power-on start, at
  trapezoidal, reltol 5e-5, `signoff sim ... powerup --corner ff_hot`, 22:25-22:29, stopped at
  1.31292 us). PD crossed VDD/2 at 300.50 ns, VDDL reached 90% of VDD 0.22 ns later and PDL fell
  through VDD/2 1.45 ns after PD, a margin of 1.23 ns. DOUT and SYNC stayed below 0.32 mV up to
  the stop. The hold now has six cells.

- **Not kept: the power deck does not run through with the switch, nor with the narrowed
  level-shifter input** (`ngspice -b` on copies of the deck that `signoff sim ... power --corner tt`
  composed, 2026-12-25 23:40-00:40). Every setting stopped with 'timestep too small' at node vin
  at a CLK edge: the trapezoidal rule at reltol 5e-5 (0.75 us; with 1.35 and 5.4 pF on VDDL,
  0.75 and 0.875 us; with 200 fF on vin, 1.44 us; with vntol 1e-5 and 5e-5, 1.56 and 2.44 us;
  with itl4 100, 0.375 us; with xmu 0.4, 1 ns; with a 1 ns maximum step, 0.81 us), at reltol
  1e-4 (0.69 us, 1.0 us with vntol 1e-5), 3e-4 and 1e-3 (0.30 us); gear at reltol 1e-4 (1.19 us,
  1.0 us with vntol 5e-5), 5e-5 with 1 pF on vin (1.0 us) and 1e-3 (0.375 us); gear at first
  order ran at a seventh of the speed and stopped too with vntol 1e-5. A 40 Ohm resistor in the
  header's place stopped at 63.5 ns, and so did the switch with its clamps bypassed (62.5 ns).
  At reltol 2e-5 and 1e-5 runs went past 15 and 24 minutes without reaching 3.5 us, and so did
  the committed deck's setting of reltol 5e-5 with vntol 5e-5 (stopped after 22 minutes). The
  macro before the switch but with the narrowed level-shifter input stopped at 0.876 us, node
  vin, at the settings that ran through in the CI run of 2026-12-25 19:41 (`signoff sim ... power
  --corner tt` on a scratch clone, 00:15-00:19). The deck is fragile at node vin on any change of
  the netlist, and no setting was found that runs the switch through in a run's time. Both
  changes are withdrawn: the macro is again the one of that CI run, pd_current is missed at 2.069
  uA and pd_current_margin is pending with this one attempt. Next: find the cause at node vin (the
  sample switch in track at a drain-source voltage near zero) before the switch is tried again.

## Real-number model (rtl/tiq5_model.sv, bench `model`)

- **The model bench's DC sweeps stopped at once: 'Voltage source ... named "VH" is not in the
  circuit'** (first scratch run, tt). ngspice 45 looks up a DC sweep's source by its name as
  written, and the deck's names are stored in lower case. Fix: `dc vh ...`, `dc vcode ...` in
  lower case (`alter` takes either).
- **Icarus 13 would not read the data file** (scratch runs): `$fscanf` into an element of a
  two-dimensional real array fails ("argument is not assignable"), a `case` on a string variable
  and a string declared inside an `initial` block fail at run time, and a fixed real array passed
  to a function's open-array argument stops the compiler (an assertion). Fix: read into a scalar
  and assign, `if` chains on the keyword, strings at module level, one search function a table.
- **VREG at 32 codes x 17 inputs took 14 s a sweep** (scratch run, tt): each 20 mV step of VH
  flips comparators and each TRIM step flips the mux, and ngspice fell back to gmin stepping at
  most points (over 6 minutes for 26 of 32 codes; stopped). Fix: the rail at every code with the
  input held at 460 mV (one DC sweep of a code source driving TRIM[4:0] through B sources), and
  the load's term from one fine sweep of VH (1 mV steps) at TRIM 16, the same for every code:
  VREG = V(TRIM) + dV_load(VH). The load's term spans 2.3 mV of VREG at tt, so it is kept.
- **The first model run was voided by its own check** (signoff sim, tt, 2026-12-24 22:10-22:18): the bench looked
  for `done` in the last two lines of the run's output, where Icarus prints its `$finish` line
  last. Fix: `done` anywhere in the output, and no line with `error`.
- **Bench `model` took 11-12 minutes at tt and 25 at ss_cold** (CI run of 2026-12-25 00:41;
  8.7 and 20.4 minutes in `signoff sim` runs of 2026-12-25 03:07, two runs side by side), against
  a CI of 40 minutes on 8 cores. Parts at tt / ss_cold: array alone 221 / 365 s, regulator and
  ladder 133 / 485 s, switch 44 / 86 s, model 43 / 27 s, transistors 75 / 254 s. Causes: the
  DC sweep of the TRIM code fell back to gmin stepping at 31 of 32 codes (each step moves VREG
  6.4 mV while a comparator sits at its trip point at 460 mV; with VH at 0.2 V, 6 of 32). TRIM
  bits that change smoothly with the code did not help (the mux's own inverters still switch it
  at once: 3 gmin steppings in two codes at 0.05 steps, 14 in 31 codes at 0.1 steps), nor did
  Gray order (28 of 32). The array alone ran 14 sweeps of 2241 points, the falling ones giving
  the rising thresholds to 0.0000 mV. Fix: VREG at each code from one transient through the
  codes, 2 us a code, read settled (it equals the DC sweep's table to 0.1 uV at tt, scratch run;
  the bench voids a code that moved over 10 uV in its last 0.5 us); the array's rising sweeps
  only, over a window of 0.36-0.78 VREG, and one falling sweep at 0.82 V as a check; the
  switch's transient at 10 ns steps at most (tau within 0.5%, pedestal within 3 uV of 2 ns).
  After (`signoff sim`, 2026-12-25 03:52, two runs side by side): tt 4.6 minutes (array 95 s,
  rail 41 s, switch 27 s, model 31 s, transistors 77 s), ss_cold 9.0 minutes (array 155 s, rail
  64 s, switch 44 s, model 29 s, transistors 245 s); agreement 0.0253 and 0.0249 LSB, INL 0.110 and
  1.495 LSB, the same as before. ss_cold is still over the 8 minutes aimed at (CI time: signoff/pending,
  ci-time).
