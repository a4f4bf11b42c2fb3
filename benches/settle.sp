* Bench settle: the sample switch settles from the sensor's 10 kOhm within the track phase
* ==================================================================================================
* benches/settle.sp -- sample switch settling within the track phase
* ==================================================================================================
* (design review DR8). The whole core, TRK and TRKB from the logic's RTL (d_cosim); the input
* steps full scale, 300 -> 620 mV at the start of one track phase (2.5 us) and 620 -> 300 mV at
* the start of the next (3.5 us). PD falls at 0.3 us, so the logic captures at 1.5, 2.5, 3.5 us
* ... and the track ends at 1.25, 2.25, 3.25, 4.25 us. The error is |VH - VIN| as TRKB (from its
* standard-cell driver, one inverter ahead of TRK) leaves the rail, 10 mV rising: settling alone,
* before the gate edge couples any charge onto VH (the pedestal); in mV, a positive number.
* (At 0.1 V the PMOS's gate edge had already moved VH by about +0.8 mV: docs/failures.md.) Each
* edge is the first after 3.0 and 4.0 us, late in the track phases, so no small ripple of TRKB
* earlier on can shift a count.
.include $ROOT/cells/tiq5_core.spice
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VCLK clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
XCORE vdd 0 vin vref pd trk trkb trim0 trim1 trim2 trim3 trim4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tiq5_core
* TRIM at its reset value 16 (10000): a deck does not trim
VT0 trim0 0 dc 0
VT1 trim1 0 dc 0
VT2 trim2 0 dc 0
VT3 trim3 0 dc 0
VT4 trim4 0 dc {vdd}
VPD pd 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
VIN vsrc 0 pwl(0 0.3 2.5u 0.3 2.501u 0.62 3.5u 0.62 3.501u 0.3)
RSRC vsrc vin 10k
* The logic's RTL through d_cosim (Icarus): inputs {CLK, PD}, T[31:1]; outputs TRK, TRKB,
* CODE[4:0], DOUT, SYNC as 0/1 levels, scaled to VDD where they drive the core.
AIN [clk pd t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1] [clk_d pd_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] tobits
.model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
ALOGIC [clk_d pd_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] [trk_d trkb_d c4_d c3_d c2_d c1_d c0_d dout_d sync_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tiq5_logic_cosim.vvp"]
AOUT [trk_d trkb_d c4_d c3_d c2_d c1_d c0_d dout_d sync_d] [trk01 trkb01 c401 c301 c201 c101 c001 dout01 sync01] tolevels
.model tolevels dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10
* TRKB is a flip-flop's Q in the logic and TRK its sg13g2_inv_1: the kit's standard-cell drivers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BTRKBI trkbi 0 v = v(trkb01) * v(vdd)
XDTRKB trkb trkbi vdd 0 sg13g2_buf_1
XDTRK trk trkb vdd 0 sg13g2_inv_1
* each T_k drives a standard-cell input of the logic
XL1 tl1 t1 vdd 0 sg13g2_inv_1
XL2 tl2 t2 vdd 0 sg13g2_inv_1
XL3 tl3 t3 vdd 0 sg13g2_inv_1
XL4 tl4 t4 vdd 0 sg13g2_inv_1
XL5 tl5 t5 vdd 0 sg13g2_inv_1
XL6 tl6 t6 vdd 0 sg13g2_inv_1
XL7 tl7 t7 vdd 0 sg13g2_inv_1
XL8 tl8 t8 vdd 0 sg13g2_inv_1
XL9 tl9 t9 vdd 0 sg13g2_inv_1
XL10 tl10 t10 vdd 0 sg13g2_inv_1
XL11 tl11 t11 vdd 0 sg13g2_inv_1
XL12 tl12 t12 vdd 0 sg13g2_inv_1
XL13 tl13 t13 vdd 0 sg13g2_inv_1
XL14 tl14 t14 vdd 0 sg13g2_inv_1
XL15 tl15 t15 vdd 0 sg13g2_inv_1
XL16 tl16 t16 vdd 0 sg13g2_inv_1
XL17 tl17 t17 vdd 0 sg13g2_inv_1
XL18 tl18 t18 vdd 0 sg13g2_inv_1
XL19 tl19 t19 vdd 0 sg13g2_inv_1
XL20 tl20 t20 vdd 0 sg13g2_inv_1
XL21 tl21 t21 vdd 0 sg13g2_inv_1
XL22 tl22 t22 vdd 0 sg13g2_inv_1
XL23 tl23 t23 vdd 0 sg13g2_inv_1
XL24 tl24 t24 vdd 0 sg13g2_inv_1
XL25 tl25 t25 vdd 0 sg13g2_inv_1
XL26 tl26 t26 vdd 0 sg13g2_inv_1
XL27 tl27 t27 vdd 0 sg13g2_inv_1
XL28 tl28 t28 vdd 0 sg13g2_inv_1
XL29 tl29 t29 vdd 0 sg13g2_inv_1
XL30 tl30 t30 vdd 0 sg13g2_inv_1
XL31 tl31 t31 vdd 0 sg13g2_inv_1
BCODE code 0 v = v(c001) + 2*v(c101) + 4*v(c201) + 8*v(c301) + 16*v(c401)
.option method=gear reltol=1e-4
.control
save v(xcore.vh) v(trkb) v(vin)
tran 0.5n 4.4u 0 2n
meas tran vh_up find v(xcore.vh) when v(trkb)=0.01 rise=1 from=3.0u
meas tran vh_dn find v(xcore.vh) when v(trkb)=0.01 rise=1 from=4.0u
meas tran t_up when v(trkb)=0.01 rise=1 from=3.0u
meas tran t_dn when v(trkb)=0.01 rise=1 from=4.0u
let settle_err_up_mv = abs(vh_up - 0.62) * 1000
let settle_err_dn_mv = abs(vh_dn - 0.30) * 1000
let track_end_up_us = t_up * 1e6
let track_end_dn_us = t_dn * 1e6
print settle_err_up_mv settle_err_dn_mv track_end_up_us track_end_dn_us
.endc
.end
