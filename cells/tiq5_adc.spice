* ==================================================================================================
* cells/tiq5_adc.spice -- the whole macro, instances only
* ==================================================================================================
* The analog core and the synthesised logic (tiq5_logic, the kit's standard cells). The logic
* takes VDD through a 0 V source of its own (i(v.x<adc>.vsup_log)) for the power benches' shares.
.subckt tiq5_adc VDD VSS VIN VREF CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CODE0 CODE1 CODE2 CODE3 CODE4 DOUT SYNC
VSUP_LOG VDD VDD_LOG dc 0
XCORE VDD VSS VIN VREF PD TRK TRKB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
+ tiq5_core
XLOG CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
+ TRK TRKB CODE0 CODE1 CODE2 CODE3 CODE4 DOUT SYNC VDD_LOG VSS tiq5_logic
.ends tiq5_adc
