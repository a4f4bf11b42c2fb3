* ==================================================================================================
* cells/tiq5_rail.spice -- the core's comparators and their rail, no level shifters
* ==================================================================================================
* Instances only, with the core's wire loads. A comparator's state is B_k against VREG/2.
.subckt tiq5_rail VDD VSS VIN VREF PD TRK TRKB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREG
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10
+ B11 B12 B13 B14 B15 B16 B17 B18 B19 B20
+ B21 B22 B23 B24 B25 B26 B27 B28 B29 B30
+ B31
XSH VIN VH TRK TRKB VDD VSS sample_hold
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
XREG VREF FB VREG PD VDD VSS regulator
XLAD VREG FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim_ladder
* wire loads as in the core
CWVH VH VSS 20f
CWVREG VREG VSS 60f
CWFB FB VSS 10f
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
CWA31 A31 VSS 8f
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
CWB31 B31 VSS 8f
.ends tiq5_rail
