* ------------------------------------------------------------------------------------------------
* wake.sp -- bench `wake` (stretch row): first valid code after power-down release, three inputs
* ------------------------------------------------------------------------------------------------
* Wake w = 0, 1, 2 at input 0.41, 0.46, 0.545 V; PD falls at t0 = 1.3, 7.175, 13.05 us.
* Per wake: captures at t0 + 1.2, 2.2, 3.2, 4.2 us, each read 0.5 us later; the settled code is
* the last one. PD rises at t0 + 4.875 us for 1 us; the input steps at that rise (C_H tracks in PD).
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
* PD: three releases, 47 CLK periods apart (same CLK phase each time)
VPD pd 0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0 6.175u 0 6.177u {vdd} 7.175u {vdd} 7.177u 0
+ 12.05u 0 12.052u {vdd} 13.05u {vdd} 13.052u 0)
* input: 5 ns steps at the PD rises
VIN vsrc 0 pwl(0 0.41 6.175u 0.41 6.18u 0.46 12.05u 0.46 12.055u 0.545)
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
save v(code) v(xcore.vreg) v(xcore.vh)
tran 0.5n 17.8u 0 2n
let first_valid_us = 0
let vreg_settle_us = 0
let fv_041 = 0
let fv_046 = 0
let fv_0545 = 0
let w = 0
while w < 3
  let t0 = 1.3e-6 + w * 5.875e-6
* settled code and VREG: the last capture of this wake
  let tend = t0 + 4.7e-6
  meas tran code_end find v(code) at=$&tend
  meas tran vreg_end find v(xcore.vreg) at=$&tend
* first valid: the first capture from which every code equals the settled one
  let fv = -1
  let m = 0
  while m < 4
    let tcap = t0 + 1.2e-6 + m * 1e-6
    let tread = tcap + 0.5e-6
    let thold = tcap - 5e-9
    meas tran cm find v(code) at=$&tread
    meas tran vh_c find v(xcore.vh) at=$&thold
    meas tran vreg_c find v(xcore.vreg) at=$&thold
    echo "wake $&w capture $&m code $&cm vh $&vh_c vreg $&vreg_c"
    if abs(cm - code_end) < 0.5
      if fv < 0
        let fv = (tcap - t0) * 1e6
      end
    else
      let fv = -1
    end
    let m = m + 1
  end
* VREG: last exit from the band of +-2 mV about its settled value, within this wake
  let dev = abs(v(xcore.vreg) - vreg_end) * (time ge t0) * (time le tend)
  meas tran t_last when dev=0.002 cross=last
  let vs = (t_last - t0) * 1e6
  echo "wake $&w: t0 $&t0 code_end $&code_end first_valid_us $&fv vreg_settle_us $&vs vreg_end $&vreg_end"
  if w = 0
    let fv_041 = fv
  end
  if w = 1
    let fv_046 = fv
  end
  if w = 2
    let fv_0545 = fv
  end
  if fv > first_valid_us
    let first_valid_us = fv
  end
  if vs > vreg_settle_us
    let vreg_settle_us = vs
  end
  let w = w + 1
end
let first_valid_041_us = fv_041
let first_valid_046_us = fv_046
let first_valid_0545_us = fv_0545
print first_valid_us vreg_settle_us
print first_valid_041_us first_valid_046_us first_valid_0545_us
.endc
.end
