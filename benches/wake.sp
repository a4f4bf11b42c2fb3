* Bench wake (stretch row): the first valid code after power-down release. PD falls at
* t0 = 2.3 us (the core has been in power-down, VREG at VSS, C_H following the input). The logic
* captures on the tenth CLK rising edge after PD falls (3.5 us) and every microsecond after; the
* code after each capture is read half a microsecond later. The settled code is the ninth
* capture's (11.5 us). first_valid_us = capture time of the first code equal to it, less t0.
* Also printed: the time for VREG first to come within 2 mV of its settled value, less t0.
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
VPD pd 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
VIN vsrc 0 dc 0.41
RSRC vsrc vin 10k
* The logic's RTL through d_cosim (Icarus): inputs {CLK, PD}, T[31:1]; outputs TRK, TRKB,
* CODE[4:0], DOUT, SYNC as 0/1 levels, scaled to VDD where they drive the core.
AIN [clk pd t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1] [clk_d pd_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] tobits
.model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
ALOGIC [clk_d pd_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] [trk_d trkb_d c4_d c3_d c2_d c1_d c0_d dout_d sync_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tiq5_logic_cosim.vvp"]
AOUT [trk_d trkb_d c4_d c3_d c2_d c1_d c0_d dout_d sync_d] [trk01 trkb01 c401 c301 c201 c101 c001 dout01 sync01] tolevels
.model tolevels dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10
BTRK trk 0 v = v(trk01) * v(vdd)
BTRKB trkb 0 v = v(trkb01) * v(vdd)
BCODE code 0 v = v(c001) + 2*v(c101) + 4*v(c201) + 8*v(c301) + 16*v(c401)
.option method=gear reltol=1e-4
.control
save v(code) v(xcore.vreg)
tran 0.5n 12.2u 0 2n
meas tran vreg_end find v(xcore.vreg) at=12u
meas tran code_end find v(code) at=12u
let t0 = 2.3e-6
let first_valid_us = -1
let m = 0
while m < 9
  let tcap = 3.5e-6 + m * 1e-6
  let tread = tcap + 0.5e-6
  meas tran cm find v(code) at=$&tread
  if abs(cm - code_end) < 0.5
    if first_valid_us < 0
      let first_valid_us = (tcap - t0) * 1e6
    end
  else
    let first_valid_us = -1
  end
  let m = m + 1
end
let lo = vreg_end - 0.002
meas tran t_in when v(xcore.vreg)=$&lo rise=1
let vreg_settle_us = (t_in - t0) * 1e6
print first_valid_us vreg_settle_us code_end vreg_end
.endc
.end
