* Bench line: regulator line regulation, the array's peak current from VREG, dropout
* ==================================================================================================
* benches/line.sp -- regulator line regulation, array peak current, dropout
* ==================================================================================================
.param tb=1 vh=0.46 iex=0
* TRIM pins at VDD level: they follow the swept supply
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VPD pd 0 dc 0
BT0 tr0 0 v = {tb}*v(vdd)
BT1 tr1 0 v = {tb}*v(vdd)
BT2 tr2 0 v = {tb}*v(vdd)
BT3 tr3 0 v = {tb}*v(vdd)
BT4 tr4 0 v = {tb}*v(vdd)
VH vh 0 dc {vh}
XREG vref fb vreg pd vdd 0 regulator
XLAD vreg fb tr0 tr1 tr2 tr3 tr4 vdd 0 trim_ladder
VMA vreg vrega dc 0
XARR vh vrega 0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31
+ tiq_array
IEX vreg 0 dc {iex}
.option method=gear reltol=1e-4
.control
save v(vreg) v(vh) i(vma)
* array peak current: TRIM 31, VH 0.30-0.62 V, corner VDD
alterparam tb = 1
reset
dc VH 0.30 0.62 0.002
let ia = i(vma)
let vhs = v(vh)
let n = length(ia)
let k = 0
let ipk = ia[0]
let vpk = vhs[0]
while k < n
  if ia[k] > ipk
    let ipk = ia[k]
    let vpk = vhs[k]
  end
  let k = k + 1
end
set ipk_s = "$&ipk"
set vpk_s = "$&vpk"
* array least current: TRIM 0
alterparam tb = 0
reset
dc VH 0.30 0.62 0.002
let ia = i(vma)
let vhs = v(vh)
let n = length(ia)
let k = 0
let imn = ia[0]
let vmn = vhs[0]
while k < n
  if ia[k] < imn
    let imn = ia[k]
    let vmn = vhs[k]
  end
  let k = k + 1
end
set imn_s = "$&imn"
set vmn_s = "$&vmn"
* line, heaviest load: TRIM 31, VH at the peak, VDD 1.08-1.32 V
alterparam tb = 1
alterparam vh = $vpk_s
reset
dc VDD 1.08 1.32 0.01
meas dc vh_max max v(vreg)
meas dc vh_min min v(vreg)
let lh = (vh_max - vh_min) * 1e3
set lh_s = "$&lh"
* line, lightest load: TRIM 0, VH at the least current
alterparam tb = 0
alterparam vh = $vmn_s
reset
dc VDD 1.08 1.32 0.01
meas dc vl_max max v(vreg)
meas dc vl_min min v(vreg)
let ll = (vl_max - vl_min) * 1e3
set ll_s = "$&ll"
* dropout: TRIM 31, array at its peak plus a sink of the peak current (twice the peak)
alterparam tb = 1
alterparam vh = $vpk_s
alterparam iex = $ipk_s
reset
dc VDD 1.08 1.32 0.01
meas dc vd_lo find v(vreg) at=1.08
meas dc vd_hi find v(vreg) at=1.32
let iarr_peak_ua = $ipk_s * 1e6
let vh_peak_v = $vpk_s
let iarr_min_ua = $imn_s * 1e6
let vh_light_v = $vmn_s
let line_heavy_mv = $lh_s
let line_light_mv = $ll_s
let line_mv = line_heavy_mv
if line_light_mv > line_mv
  let line_mv = line_light_mv
end
let vreg_dropout_v = vd_lo
let dropout_mv = abs(vd_hi - vd_lo) * 1e3
print iarr_peak_ua vh_peak_v iarr_min_ua vh_light_v
print line_heavy_mv line_light_mv line_mv
print vreg_dropout_v dropout_mv
.endc
.end
