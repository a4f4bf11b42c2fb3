* ==================================================================================================
* cells/tiq5_core.spice -- the analog core of tiq5, instances only
* ==================================================================================================
* Sample switch, TIQ array, level shifters, regulator and trim ladder. Each block takes VDD through
* a 0 V source of its own, so that the power and power-down benches can print each block's share
* of the supply current (i(v.x<core>.vsup_sh) and so on); they add no element to the circuit.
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
* Estimated wire loads between the blocks (until the core is drawn; the array's own wiring,
* its VH strap among it, comes from its extraction): 0.2 fF/um for a minimum Metal2/Metal3 line
* over the substrate (plate and fringe), 0.4 fF/um for a 2 um wide Metal3 strap.
CWVH VH VSS 20f ; VH from the switch to the array's strap: 100 um of Metal3
CWVREG VREG VSS 60f ; VREG from the pass device to the array and the ladder: 150 um of wide Metal3
CWFB FB VSS 10f ; FB from the ladder's mux to the OTA: 50 um of Metal2
CWA1 A1 VSS 8f
CWA2 A2 VSS 8f
CWA3 A3 VSS 8f
CWA4 A4 VSS 8f
CWA5 A5 VSS 8f
CWA6 A6 VSS 8f
CWA7 A7 VSS 8f
CWA8 A8 VSS 8f
CWA9 A9 VSS 8f
CWA10 A10 VSS 8f
CWA11 A11 VSS 8f
CWA12 A12 VSS 8f
CWA13 A13 VSS 8f
CWA14 A14 VSS 8f
CWA15 A15 VSS 8f
CWA16 A16 VSS 8f
CWA17 A17 VSS 8f
CWA18 A18 VSS 8f
CWA19 A19 VSS 8f
CWA20 A20 VSS 8f
CWA21 A21 VSS 8f
CWA22 A22 VSS 8f
CWA23 A23 VSS 8f
CWA24 A24 VSS 8f
CWA25 A25 VSS 8f
CWA26 A26 VSS 8f
CWA27 A27 VSS 8f
CWA28 A28 VSS 8f
CWA29 A29 VSS 8f
CWA30 A30 VSS 8f
CWA31 A31 VSS 8f ; A_k: 40 um of Metal2 from the array's column to its shifter
CWB1 B1 VSS 8f
CWB2 B2 VSS 8f
CWB3 B3 VSS 8f
CWB4 B4 VSS 8f
CWB5 B5 VSS 8f
CWB6 B6 VSS 8f
CWB7 B7 VSS 8f
CWB8 B8 VSS 8f
CWB9 B9 VSS 8f
CWB10 B10 VSS 8f
CWB11 B11 VSS 8f
CWB12 B12 VSS 8f
CWB13 B13 VSS 8f
CWB14 B14 VSS 8f
CWB15 B15 VSS 8f
CWB16 B16 VSS 8f
CWB17 B17 VSS 8f
CWB18 B18 VSS 8f
CWB19 B19 VSS 8f
CWB20 B20 VSS 8f
CWB21 B21 VSS 8f
CWB22 B22 VSS 8f
CWB23 B23 VSS 8f
CWB24 B24 VSS 8f
CWB25 B25 VSS 8f
CWB26 B26 VSS 8f
CWB27 B27 VSS 8f
CWB28 B28 VSS 8f
CWB29 B29 VSS 8f
CWB30 B30 VSS 8f
CWB31 B31 VSS 8f ; B_k: the same
.ends tiq5_core
