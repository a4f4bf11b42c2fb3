* Bench loop: the regulator's loop gain with the TIQ array as its load (phase_margin)
* ==================================================================================================
* benches/loop.sp -- regulator loop gain with the TIQ array as load
* ==================================================================================================
* Loop broken at FB: 1 GH closes it at DC, the AC signal enters the OTA's FB input through 1 F,
* the return is read on the ladder's side; Crep copies the OTA input's capacitance (about 0.1 pF).
* Cases: TRIM 0 and 31, array input at 300, 360, 460, 560, 620 mV (its current is the load).
* pm_deg: least of the ten; pm_light_deg: least at TRIM 0 with the input at either end (lightest
* load); pm_heavy_deg: at the case of the largest array current.
.param tb=0 vh=0.46 crep=0.1p
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VPD pd 0 dc 0
VT0 tr0 0 dc {vdd*tb}
VT1 tr1 0 dc {vdd*tb}
VT2 tr2 0 dc {vdd*tb}
VT3 tr3 0 dc {vdd*tb}
VT4 tr4 0 dc {vdd*tb}
VH vh 0 dc {vh}
XREG vref fbo vreg pd vdd 0 regulator
XLAD vreg fbl tr0 tr1 tr2 tr3 tr4 vdd 0 trim_ladder
VMA vreg vrega dc 0
XARR vh vrega 0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 
+ tiq_array
Lbrk fbl fbo 1G
Cinj fbo inj 1
Vinj inj 0 dc 0 ac 1
Crep fbl 0 {crep}
* every operating point here falls back to gmin stepping, which starts from zero, so Newton's
* first try is skipped
.option method=gear reltol=1e-4 noopiter
.control
let pmw = 1000
let ugfw = 0
let dcw = 0
let pml = 1000
let ial = 1
let iah = 0
let pmh = 0
foreach tbv 0 1
  foreach vhv 0.30 0.36 0.46 0.56 0.62
    alterparam tb = $tbv
    alterparam vh = $vhv
    reset
    op
    let iarr = i(vma)
    set ia_s = "$&iarr"
    ac dec 40 1 1g
    let t = -v(fbl)/v(fbo)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0 fall=1
    meas ac ph_at find tph at=ugf
    let pm = 180 + ph_at
    let ia = $ia_s
    echo "case trim_bits=$tbv vh=$vhv"
    print pm ugf ia
    if ia > iah
      let iah = ia
      let pmh = pm
    end
    if $tbv = 0
      if $vhv = 0.30
        if pm < pml
          let pml = pm
        end
        if ia < ial
          let ial = ia
        end
      end
      if $vhv = 0.62
        if pm < pml
          let pml = pm
        end
        if ia < ial
          let ial = ia
        end
      end
    end
    if pm < pmw
      let pmw = pm
      let ugfw = ugf
      let dcw = tdb[0]
    end
  end
end
let pm_deg = pmw
let ugf_hz = ugfw
let dc_gain_db = real(dcw)
let pm_light_deg = pml
let iarr_light_ua = ial * 1e6
let pm_heavy_deg = pmh
let iarr_heavy_ua = iah * 1e6
print pm_deg ugf_hz dc_gain_db
print pm_light_deg iarr_light_ua pm_heavy_deg iarr_heavy_ua
.endc
.end
