* Bench power: supply power while converting at 1 MS/s (the specification's supply_power row).
* The whole macro (tiq5_adc: the analog core and the routed logic as the kit's standard-cell
* transistors), CLK at 8 MHz, TRIM 16. PD falls at 0.3 us; the logic captures at 1.5 us and every
* microsecond after. The input alternates 360 / 560 mV, switching at the start of each track
* phase, so every conversion moves the whole array and the shifters. Average VDD current over the
* two conversions from 1.5 to 3.5 us (one after a rising step, one after a falling one), times
* VDD, in uW; each block's share in uA, the logic's in uW too.
.include $ROOT/cells/tiq5_core.spice
.include $ROOT/cells/tiq5_adc.spice
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VCLK clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
* TRIM at its reset value 16 (10000)
VT0 trim0 0 dc 0
VT1 trim1 0 dc 0
VT2 trim2 0 dc 0
VT3 trim3 0 dc 0
VT4 trim4 0 dc {vdd}
RSRC vsrc vin 10k
XADC vdd 0 vin vref clk pd trim0 trim1 trim2 trim3 trim4 code0 code1 code2 code3 code4 dout sync
+ tiq5_adc
* each digital output drives 5 fF (a pin and a short wire to the tag's logic)
CL0 code0 0 5f
CL1 code1 0 5f
CL2 code2 0 5f
CL3 code3 0 5f
CL4 code4 0 5f
CLD dout 0 5f
CLS sync 0 5f
VPD pd 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
VIN vsrc 0 pwl(0 0.36 1.5u 0.36 1.505u 0.56 2.500u 0.56 2.505u 0.36 3.500u 0.36)
* trapezoidal with KLU, reltol 2e-5 and a 2 ns maximum step: looser settings stopped at CLK edges
* with the routed logic and its header (Design failures, Logic and benches; Logic supply switch)
.option reltol=2e-5 klu
.control
save v(code0) v(code1) v(code2) v(code3) v(code4) vdd#branch v.xadc.xcore.vsup_sh#branch v.xadc.xcore.vsup_ls#branch v.xadc.xcore.vsup_reg#branch v.xadc.xcore.vsup_lad#branch v.xadc.vsup_log#branch v.xadc.vsup_aon#branch v(vdd)
+ v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31)
tran 1n 3.5u 0 2n

* two conversions
meas tran iavg avg i(vdd) from=1.5u to=3.5u
meas tran i_sh avg i(v.xadc.xcore.vsup_sh) from=1.5u to=3.5u
meas tran i_ls avg i(v.xadc.xcore.vsup_ls) from=1.5u to=3.5u
meas tran i_reg avg i(v.xadc.xcore.vsup_reg) from=1.5u to=3.5u
meas tran i_lad avg i(v.xadc.xcore.vsup_lad) from=1.5u to=3.5u
meas tran i_sw avg i(v.xadc.vsup_log) from=1.5u to=3.5u
meas tran i_aon avg i(v.xadc.vsup_aon) from=1.5u to=3.5u
let supply_uw = -iavg * v(vdd)[0] * 1e6
let idd_ua = -iavg * 1e6
let sh_ua = i_sh * 1e6
let ls_ua = i_ls * 1e6
let reg_ua = i_reg * 1e6
let ladder_mux_ua = i_lad * 1e6
let logic_sw_ua = i_sw * 1e6
let logic_aon_ua = i_aon * 1e6
let logic_ua = logic_sw_ua + logic_aon_ua
let logic_uw = (i_sw + i_aon) * v(vdd)[0] * 1e6
print supply_uw idd_ua sh_ua ls_ua reg_ua ladder_mux_ua logic_ua logic_sw_ua logic_aon_ua logic_uw

* words on the switched rail: the codes captured at 1.5 and 2.5 us against the comparators' outputs
* 5 ns before each capture edge
let half = v(vdd)[0] / 2
let word_errors = 0
foreach edge 1.5e-6 2.5e-6
  let t_before = $edge - 5e-9
  let t_after = $edge + 50e-9
  let ones = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran tk find v(xadc.t$k) at=$&t_before
    let ones = ones + (tk gt half)
  end
  let code = 0
  let weight = 1
  foreach k 0 1 2 3 4
    meas tran ck find v(code$k) at=$&t_after
    let code = code + weight * (ck gt half)
    let weight = weight * 2
  end
  echo capture at $edge s: code $&code, comparators high $&ones
  let word_errors = word_errors + (code ne ones)
end
print word_errors
.endc
.end
