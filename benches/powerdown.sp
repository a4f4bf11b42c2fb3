* Bench powerdown: supply current in power-down with CLK running (the pd_current row, DR4).
* The whole macro (tiq5_adc, the logic as the kit's standard-cell transistors), PD = 1 from the
* start, CLK at 8 MHz, input at 560 mV. The current is read from the transient once it has
* settled: the average over 15-20 us, as a positive number, and each block's share.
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
VPD pd 0 dc {vdd}
VIN vsrc 0 dc 0.56
.option method=gear reltol=1e-4
.control
save vdd#branch v.xadc.xcore.vsup_sh#branch v.xadc.xcore.vsup_ls#branch v.xadc.xcore.vsup_reg#branch v.xadc.xcore.vsup_lad#branch v.xadc.vsup_log#branch v(vdd)
tran 1n 20u 0 5n
meas tran iavg avg i(vdd) from=15u to=20u
meas tran i_sh avg i(v.xadc.xcore.vsup_sh) from=15u to=20u
meas tran i_ls avg i(v.xadc.xcore.vsup_ls) from=15u to=20u
meas tran i_reg avg i(v.xadc.xcore.vsup_reg) from=15u to=20u
meas tran i_lad avg i(v.xadc.xcore.vsup_lad) from=15u to=20u
meas tran i_log avg i(v.xadc.vsup_log) from=15u to=20u
let idd_ua = -iavg * 1e6
let sh_ua = i_sh * 1e6
let ls_ua = i_ls * 1e6
let reg_ua = i_reg * 1e6
let ladder_mux_ua = i_lad * 1e6
let logic_ua = i_log * 1e6
meas tran iw2 avg i(vdd) from=2u to=3u
meas tran iw3 avg i(vdd) from=3u to=4u
meas tran iw4 avg i(vdd) from=4u to=5u
meas tran iw5 avg i(vdd) from=5u to=6u
meas tran iw8 avg i(vdd) from=8u to=10u
meas tran iw10 avg i(vdd) from=10u to=12u
meas tran lw2 avg i(v.xadc.vsup_log) from=2u to=3u
meas tran lw4 avg i(v.xadc.vsup_log) from=4u to=5u
meas tran lw10 avg i(v.xadc.vsup_log) from=10u to=12u
let w2_ua = -iw2 * 1e6
let w3_ua = -iw3 * 1e6
let w4_ua = -iw4 * 1e6
let w5_ua = -iw5 * 1e6
let w8_ua = -iw8 * 1e6
let w10_ua = -iw10 * 1e6
let lw2_ua = lw2 * 1e6
let lw4_ua = lw4 * 1e6
let lw10_ua = lw10 * 1e6
print idd_ua sh_ua ls_ua reg_ua ladder_mux_ua logic_ua w2_ua w3_ua w4_ua w5_ua w8_ua w10_ua lw2_ua lw4_ua lw10_ua
.endc
.end
