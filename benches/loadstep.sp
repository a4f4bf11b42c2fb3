* Bench loadstep: the regulator's answer to the array's load steps
* ==================================================================================================
* benches/loadstep.sp -- regulator response to the array's load steps
* ==================================================================================================
* Design review DR3: the load-step run beside the loop's phase margin
* Regulator, ladder, sample switch and TIQ array as in the converter, the switch held in track:
* the sensor's output steps in 1 ns from 300 to 620 mV at 1 us, back to 300 mV at 3 us and to
* 460 mV (mid-scale) at 5 us, and VH follows through 10 kOhm (tau about 100 ns), so the array's
* current, the regulator's load, moves as fast as it can in the product (a VH step of 1 ns, which
* the product cannot make, throws VREG by up to 210 mV through the array's gate capacitance).
* TRIM 0 (lightest load) and 31 (heaviest).
* For each step: VREG's largest departure from the value it settles to by the end of the step's
* window, and the time from the step to VREG's last exit from +-1 mV of that value (1 mV of rail
* moves a threshold by about 0.53 mV, under 0.1 LSB), 0 where it never leaves that band. Printed:
* the worst of the six steps.
.param tb=0
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VPD pd 0 dc 0
VT0 tr0 0 dc {vdd*tb}
VT1 tr1 0 dc {vdd*tb}
VT2 tr2 0 dc {vdd*tb}
VT3 tr3 0 dc {vdd*tb}
VT4 tr4 0 dc {vdd*tb}
VIN vsrc 0 pwl(0 0.30 1u 0.30 1.001u 0.62 3u 0.62 3.001u 0.30 5u 0.30 5.001u 0.46)
RSRC vsrc vin 10k
VTRK trk 0 dc {vdd}
VTRKB trkb 0 dc 0
XSH vin vh trk trkb vdd 0 sample_hold
XREG vref fb vreg pd vdd 0 regulator
XLAD vreg fb tr0 tr1 tr2 tr3 tr4 vdd 0 trim_ladder
XARR vh vreg 0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31
+ tiq_array
.option method=gear reltol=1e-4
.control
save v(vreg)
let dev_w = 0
let settle_w = 0
foreach tbv 0 1
  alterparam tb = $tbv
  reset
  tran 0.2n 7u 0 2n
  foreach step 1 3 5
    let t0 = $step * 1e-6
    let tend = t0 + 2e-6
    meas tran vreg_end find v(vreg) at=$&tend
    let dev = abs(v(vreg) - vreg_end) * (time ge t0) * (time le tend)
    meas tran dev_max max dev
    if dev_max > 0.001
      meas tran t_last when dev=0.001 cross=last
      let settle = t_last - t0
    else
      let settle = 0
    end
    echo "case trim_bits=$tbv step_at_us=$step"
    print vreg_end dev_max settle
    if dev_max > dev_w
      let dev_w = dev_max
    end
    if settle > settle_w
      let settle_w = settle
    end
  end
end
let vreg_step_mv = dev_w * 1e3
let settle_ns = settle_w * 1e9
print vreg_step_mv settle_ns
.endc
.end
