* tiq5_core: the analog core of tiq5, instances only (sample switch, TIQ array, level shifters,
* regulator, trim ladder). Each block takes VDD through a 0 V source of its own, so that the
* power and power-down benches can print each block's share of the supply current
* (i(v.x<core>.vsup_sh) and so on); they add no element to the circuit.
.subckt tiq5_core VDD VSS VIN VREF PD TRK TRKB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
VSUP_SH VDD VDD_SH dc 0
VSUP_LS VDD VDD_LS dc 0
VSUP_REG VDD VDD_REG dc 0
VSUP_LAD VDD VDD_LAD dc 0
XSH VIN VH TRK TRKB VDD_SH VSS sample_hold
XARR VH VREG VSS
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10
+ A11 A12 A13 A14 A15 A16 A17 A18 A19 A20
+ A21 A22 A23 A24 A25 A26 A27 A28 A29 A30
+ A31
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10
+ B11 B12 B13 B14 B15 B16 B17 B18 B19 B20
+ B21 B22 B23 B24 B25 B26 B27 B28 B29 B30
+ B31
+ tiq_array
XLS A1 A2 A3 A4 A5 A6 A7 A8 A9 A10
+ A11 A12 A13 A14 A15 A16 A17 A18 A19 A20
+ A21 A22 A23 A24 A25 A26 A27 A28 A29 A30
+ A31
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10
+ B11 B12 B13 B14 B15 B16 B17 B18 B19 B20
+ B21 B22 B23 B24 B25 B26 B27 B28 B29 B30
+ B31
+ PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
+ VDD_LS VSS level_shifters
XREG VREF FB VREG PD VDD_REG VSS regulator
XLAD VREG FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD_LAD VSS trim_ladder
.ends tiq5_core
