* Bench noise: input-referred noise of comparator 16, an estimate for the datasheet
* ==================================================================================================
* benches/noise.sp -- input-referred noise of comparator 16, an estimate
* ==================================================================================================
* The TIQ array alone on VREG 0.82 V (mid-code rail), VH held at comparator 16's trip
*   point (found by a DC sweep: A16 through VREG/2); the noise of A16 integrated 1 kHz-10 GHz
*   (the first inverter's own bandwidth bounds it), referred to VH by the low-frequency gain
*   (AC at 1 kHz): an estimate; the sample switch's kT/C on C_H plus the array's input (about
*   10 pF) is 20 uV rms by hand
VR vreg 0 dc 0.82
VH vh 0 dc 0.46 ac 1
XARR vh vreg 0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31
+ tiq_array
CA1 a1 0 6f
CB1 b1 0 6f
CA2 a2 0 6f
CB2 b2 0 6f
CA3 a3 0 6f
CB3 b3 0 6f
CA4 a4 0 6f
CB4 b4 0 6f
CA5 a5 0 6f
CB5 b5 0 6f
CA6 a6 0 6f
CB6 b6 0 6f
CA7 a7 0 6f
CB7 b7 0 6f
CA8 a8 0 6f
CB8 b8 0 6f
CA9 a9 0 6f
CB9 b9 0 6f
CA10 a10 0 6f
CB10 b10 0 6f
CA11 a11 0 6f
CB11 b11 0 6f
CA12 a12 0 6f
CB12 b12 0 6f
CA13 a13 0 6f
CB13 b13 0 6f
CA14 a14 0 6f
CB14 b14 0 6f
CA15 a15 0 6f
CB15 b15 0 6f
CA16 a16 0 6f
CB16 b16 0 6f
CA17 a17 0 6f
CB17 b17 0 6f
CA18 a18 0 6f
CB18 b18 0 6f
CA19 a19 0 6f
CB19 b19 0 6f
CA20 a20 0 6f
CB20 b20 0 6f
CA21 a21 0 6f
CB21 b21 0 6f
CA22 a22 0 6f
CB22 b22 0 6f
CA23 a23 0 6f
CB23 b23 0 6f
CA24 a24 0 6f
CB24 b24 0 6f
CA25 a25 0 6f
CB25 b25 0 6f
CA26 a26 0 6f
CB26 b26 0 6f
CA27 a27 0 6f
CB27 b27 0 6f
CA28 a28 0 6f
CB28 b28 0 6f
CA29 a29 0 6f
CB29 b29 0 6f
CA30 a30 0 6f
CB30 b30 0 6f
CA31 a31 0 6f
CB31 b31 0 6f
* KLU breaks .noise: the sparse solver for this deck
.option method=gear reltol=1e-4 sparse
.control
save v(a16) v(b16)
dc VH 0.40 0.52 0.0001
* the trip point: A16 through VREG/2 (0.41 V); a failed meas voids the alter below
meas dc vtrip when v(a16)=0.41 fall=1
alter VH dc=$&vtrip
save all
let vtrip_mv = vtrip * 1e3
print vtrip_mv
ac lin 1 1k 1k
let gain = mag(v(a16))
noise v(a16) VH dec 20 1k 10g
setplot noise2
let a16_gain = ac1.gain
let vn_out_uv = sqrt(onoise_total) * 1e6
let vn_in_uv = vn_out_uv / a16_gain
print a16_gain vn_out_uv vn_in_uv
.endc
.end
