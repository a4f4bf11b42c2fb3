* ==================================================================================================
* cells/sample_hold.spice -- input sample-and-hold (IHP SG13G2, sg13_lv devices)
* ==================================================================================================
* CMOS transmission gate VIN->VH (on while TRK=1), dummies (0.8x, see below) on the VH side
* clocked on the opposite phases to absorb the switch's channel charge and gate
* feedthrough, and a MIM hold capacitor C_H from VH to VSS. The TIQ array's input
* (about 3.5 pF) adds to C_H at VH.
* Sizing (see bench settle.sp):
*  - R_on <= 2 kOhm over VIN 0.30-0.62 V at ss, 1.08 V, -40 C: the weak point is
*    VIN = 0.6 V, where the NMOS has VGS ~ 0.46 V and the PMOS VSG ~ 0.6 V, both
*    near threshold, so the PMOS is made 3x the NMOS width.
*  - L = 0.3 um: in this kit VT falls with L (reverse short-channel effect), so
*    0.3 um gives a lower R_on per gate area than 0.13 um near threshold.
*  - fingers of 4 um: the PSP model card misbehaves above ~16 um per finger.
*  - C_H 4.7 pF: (10k + R_on)*(C_H + 3.5 pF)*1.1 (cap wcs) gives tau ~ 100 ns,
*    6.24 tau (full-scale step to 0.1 LSB) ~ 620 ns < 750 ns track phase.
.subckt sample_hold VIN VH TRK TRKB VDD VSS
* main switch, NMOS: 8 um / 0.3 um in 2 fingers -- carries the low half of the range
XMN  VIN TRK  VH VSS sg13_lv_nmos w=8u  l=0.3u ng=2 m=1
* main switch, PMOS: 24 um / 0.3 um in 6 fingers -- sets R_on at the top of the range (ss, cold)
XMP  VIN TRKB VH VDD sg13_lv_pmos w=24u l=0.3u ng=6 m=1
* NMOS dummy: 0.8x the switch width (not 0.5x: with 10 kOhm and no cap on VIN more than
*  half the channel charge lands on VH; 0.5x left 0.56 mV pedestal variation at tt),
*  same L, D=S=VH, gate TRKB
XMND VH  TRKB VH VSS sg13_lv_nmos w=6.4u  l=0.3u ng=2 m=1
* PMOS dummy: 0.8x the switch width, same L, D=S=VH, gate TRK (same reason)
XMPD VH  TRK  VH VDD sg13_lv_pmos w=19.2u l=0.3u ng=6 m=1
* hold capacitor C_H: 56 um x 56 um MIM = 4.70 pF typ (1.5 fF/um^2), top plate (Metal3) on VH
XCH  VH VSS cap_cmim w=56u l=56u m=1
.ends sample_hold
