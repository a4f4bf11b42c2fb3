* ------------------------------------------------------------------------------------------------
* powerup.sp -- bench `powerup`: the logic's supply switch at power-down release
* ------------------------------------------------------------------------------------------------
* The whole macro with the routed logic on its switched rail. PD falls at 0.3 us, between CLK
* edges; VDDL rises through the header while PDL still holds the logic's reset. Frame 0 is then
* captured at the tenth CLK rising edge after PD falls (1.5 us), and its code is compared with the
* comparators' outputs just before that edge.
.include $ROOT/cells/tiq5_core.spice
.include $ROOT/cells/tiq5_adc.spice
* VDD and the pins tied to it ramp up in 10 ns: the deck starts from 0 V on every node (uic)
VDD vdd 0 pwl(0 0 10n {vdd})
VREF vref 0 dc {vref}
VCLK clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
* TRIM at its reset value 16 (10000)
VT0 trim0 0 dc 0
VT1 trim1 0 dc 0
VT2 trim2 0 dc 0
VT3 trim3 0 dc 0
VT4 trim4 0 pwl(0 0 10n {vdd})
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
VPD pd 0 pwl(0 0 10n {vdd} 0.3u {vdd} 0.301u 0)
* mid-scale input, near code 15
VIN vsrc 0 dc 0.455
* the power deck's settings (Design failures, Logic supply switch)
.option reltol=2e-5 klu
.control
save v(vdd) v(pd) v(xadc.vddl) v(xadc.pdl) v(trk) v(dout) v(sync) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7)
+ v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)
+ v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22)
+ v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29)
+ v(xadc.t30) v(xadc.t31)
* Every node starts at 0 V (uic), as at power-on with PD high, and settles in the 0.3 us before
* the release: the operating point with the logic unpowered does not converge at ss_cold.
tran 1n 1.6u 0 2n uic
meas tran vdd_on find v(vdd) at=0.2u
let half = vdd_on / 2
let high = vdd_on * 0.9

* release: VDDL against the reset hold
meas tran vddl_low max v(xadc.vddl) from=0.29u to=0.3u
let vddl_start_mv = vddl_low * 1000
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_vddl when v(xadc.vddl)=$&high rise=1 td=0.29u
meas tran t_pdl when v(xadc.pdl)=$&half fall=1 td=0.29u
let vddl_rise_ns = (t_vddl - t_pd) * 1e9
let reset_hold_ns = (t_pdl - t_pd) * 1e9
let hold_margin_ns = (t_pdl - t_vddl) * 1e9

* outputs during the release, before frame 0's hold
meas tran trk_low min v(trk) from=0.29u to=1.2u
meas tran dout_high max v(dout) from=0.29u to=1.45u
meas tran sync_high max v(sync) from=0.29u to=1.45u
let trk_dip_mv = (vdd_on - trk_low) * 1000
let dout_glitch_mv = dout_high * 1000
let sync_glitch_mv = sync_high * 1000

* frame 0: hold phase and capture
meas tran t_hold when v(trk)=$&half fall=1 td=0.31u
meas tran t_capture when v(trk)=$&half rise=1 td=0.31u
let hold_start_ns = (t_hold - t_pd) * 1e9
let hold_ns = (t_capture - t_hold) * 1e9
let capture_ns = (t_capture - t_pd) * 1e9

* first code against the comparators just before the capture edge
let t_before = t_capture - 5e-9
let t_after = t_capture + 50e-9
let ones = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran tk find v(xadc.t$k) at=$&t_before
  let ones = ones + (tk gt half)
end
let first_code = 0
let weight = 1
foreach k 0 1 2 3 4
  meas tran ck find v(code$k) at=$&t_after
  let first_code = first_code + weight * (ck gt half)
  let weight = weight * 2
end
let capture_error = abs(first_code - ones)
print vddl_start_mv vddl_rise_ns reset_hold_ns hold_margin_ns trk_dip_mv dout_glitch_mv sync_glitch_mv
print hold_start_ns hold_ns capture_ns ones first_code capture_error
.endc
.end
