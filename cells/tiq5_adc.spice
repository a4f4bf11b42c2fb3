* =================================================================================================
* tiq5_adc.spice -- the whole macro: core, logic and its supply switch
* =================================================================================================
* The logic runs on VDDL, switched off by a header while PD is high. The header takes VDD through
* VSUP_LOG and the always-on cells through VSUP_AON, so the power benches can print both shares.
* The always-on cells are the kit's standard cells, by their subckt names in sg13g2_stdcell.spice.
.subckt tiq5_adc VDD VSS VIN VREF CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CODE0 CODE1 CODE2 CODE3 CODE4 DOUT SYNC
VSUP_LOG VDD VDD_LOG dc 0
VSUP_AON VDD VDD_AON dc 0

* ------------------------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------------------------
XCORE VDD VSS VIN VREF PD TRK TRKB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
+ tiq5_core

* ------------------------------------------------------------------------------------------------
* Logic supply switch
* ------------------------------------------------------------------------------------------------
XHEAD VDDL PD VDD_LOG VDD_LOG sg13_lv_pmos w=2.5u l=0.13u ng=1 m=32 ; 80 um: 35 mV drop at the ss_cold capture edge, 0.27 uA off at ff_hot; m, not ng: ng=32 had no operating point

* ------------------------------------------------------------------------------------------------
* Reset hold
* ------------------------------------------------------------------------------------------------
* PDL rises with PD and falls six delay cells after it, so the logic's asynchronous reset is
* still asserted when VDDL has risen and every flip-flop powers up in its reset state.
XHOLD1 PDD1 PD VDD_AON VSS sg13g2_dlygate4sd3_1 ; slowest delay cell of the kit: six outlast VDDL's rise at ff_hot
XHOLD2 PDD2 PDD1 VDD_AON VSS sg13g2_dlygate4sd3_1
XHOLD3 PDD3 PDD2 VDD_AON VSS sg13g2_dlygate4sd3_1
XHOLD4 PDD4 PDD3 VDD_AON VSS sg13g2_dlygate4sd3_1
XHOLD5 PDD5 PDD4 VDD_AON VSS sg13g2_dlygate4sd3_1
XHOLD6 PDD6 PDD5 VDD_AON VSS sg13g2_dlygate4sd3_1
XPDL PDL PD PDD6 VDD_AON VSS sg13g2_or2_1 ; PDL rises with PD at once
XPDLB PDLB PDL VDD_AON VSS sg13g2_inv_1 ; drive 1: eight clamp inputs

* ------------------------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------------------------
XLOG CLK PDL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ T31
+ TRK_L TRKB_L CODE0_L CODE1_L CODE2_L CODE3_L CODE4_L DOUT_L SYNC_L VDDL VSS tiq5_logic

* ------------------------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------------------------
* The control input (PDL or PDLB) is the series device of each gate's first stage, so an input
* left floating by the unpowered logic draws no current. The clamps release with PDL, after the
* reset has set the logic's outputs to the same levels.
XCTRK TRK TRK_L PDL VDD_AON VSS sg13g2_or2_1 ; drive 1, as the logic's own TRK inverter
XCTRKB TRKB TRKB_L PDLB VDD_AON VSS sg13g2_and2_1 ; drive 1, as the logic's TRKB flip-flop
XCCODE0 CODE0 CODE0_L PDLB VDD_AON VSS sg13g2_and2_1 ; drive 1: a pin's 5 fF
XCCODE1 CODE1 CODE1_L PDLB VDD_AON VSS sg13g2_and2_1
XCCODE2 CODE2 CODE2_L PDLB VDD_AON VSS sg13g2_and2_1
XCCODE3 CODE3 CODE3_L PDLB VDD_AON VSS sg13g2_and2_1
XCCODE4 CODE4 CODE4_L PDLB VDD_AON VSS sg13g2_and2_1
XCDOUT DOUT DOUT_L PDLB VDD_AON VSS sg13g2_and2_1
XCSYNC SYNC SYNC_L PDLB VDD_AON VSS sg13g2_and2_1
.ends tiq5_adc
