* Bench power: supply power while converting at 1 MS/s (the specification's supply_power row).
* ==================================================================================================
* benches/power.sp -- supply power while converting at 1 MS/s
* ==================================================================================================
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
* trapezoidal with KLU, reltol 5e-5 and a 2 ns maximum step: looser settings stopped on NaN
* solutions at CLK edges with the routed logic (Design failures, Logic and benches)
.option reltol=5e-5 klu
.control
save vdd#branch v.xadc.xcore.vsup_sh#branch v.xadc.xcore.vsup_ls#branch v.xadc.xcore.vsup_reg#branch v.xadc.xcore.vsup_lad#branch v.xadc.vsup_log#branch v(vdd)
tran 1n 3.5u 0 2n

* two conversions
meas tran iavg avg i(vdd) from=1.5u to=3.5u
meas tran i_sh avg i(v.xadc.xcore.vsup_sh) from=1.5u to=3.5u
meas tran i_ls avg i(v.xadc.xcore.vsup_ls) from=1.5u to=3.5u
meas tran i_reg avg i(v.xadc.xcore.vsup_reg) from=1.5u to=3.5u
meas tran i_lad avg i(v.xadc.xcore.vsup_lad) from=1.5u to=3.5u
meas tran i_log avg i(v.xadc.vsup_log) from=1.5u to=3.5u
let supply_uw = -iavg * v(vdd)[0] * 1e6
let idd_ua = -iavg * 1e6
let sh_ua = i_sh * 1e6
let ls_ua = i_ls * 1e6
let reg_ua = i_reg * 1e6
let ladder_mux_ua = i_lad * 1e6
let logic_ua = i_log * 1e6
let logic_uw = i_log * v(vdd)[0] * 1e6
print supply_uw idd_ua sh_ua ls_ua reg_ua ladder_mux_ua logic_ua logic_uw
.endc
.end
