* Bench powerdown: supply current in power-down with CLK running (the pd_current row, DR4).
* ==================================================================================================
* benches/powerdown.sp -- supply current in power-down with CLK running
* ==================================================================================================
* The whole macro (tiq5_adc, the routed logic as the kit's standard-cell transistors), PD = 1 from
* the start, CLK at 8 MHz, input at 560 mV. The current is read from the transient once it has
* settled: the average over 4-5 us, as a positive number, and each block's share.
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
* the 4-5 us window at a 20 ns maximum step reads what 15-20 us read at 5 ns (Design failures,
* Logic and benches)
tran 1n 5u 0 20n

* settled window
meas tran iavg avg i(vdd) from=4u to=5u
meas tran i_sh avg i(v.xadc.xcore.vsup_sh) from=4u to=5u
meas tran i_ls avg i(v.xadc.xcore.vsup_ls) from=4u to=5u
meas tran i_reg avg i(v.xadc.xcore.vsup_reg) from=4u to=5u
meas tran i_lad avg i(v.xadc.xcore.vsup_lad) from=4u to=5u
meas tran i_log avg i(v.xadc.vsup_log) from=4u to=5u
let idd_ua = -iavg * 1e6
let sh_ua = i_sh * 1e6
let ls_ua = i_ls * 1e6
let reg_ua = i_reg * 1e6
let ladder_mux_ua = i_lad * 1e6
let logic_ua = i_log * 1e6
print idd_ua sh_ua ls_ua reg_ua ladder_mux_ua logic_ua
.endc
.end
