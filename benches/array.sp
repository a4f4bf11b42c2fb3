* Bench array: the TIQ array alone, its input swept by DC (own rows; design review DR1, DR2, DR5).
* VH 200-720 mV in 0.1 mV steps at VREG 0.72, 0.82 and 0.92 V (TRIM 0, mid-code and TRIM 31).
* Transition k = VH where B_k (second inverter) crosses VREG/2, rising. The window is wider than
* the converter's 300-620 mV because at the end rails the end transitions leave it. The sweeps
* are written to array_VREG.txt in the run folder; benches/array_post.py turns them into
* figures: t1_mv..t31_mv (0.82 V), s_t16 = dT16/dVREG, the least and largest ratio of
* dT_k/dVREG to dT16/dVREG, the narrowest and widest code 1..30 over the three rails, and the
* array's current from VREG at VH = 460 mV and 0.82 V (iarray_ua).
VR vreg 0 dc 0.82
VH vh 0 dc 0.46
XARR vh vreg 0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 
+ tiq_array
* each output drives one level-shifter NMOS gate (5 fF) and 1 fF of wiring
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
.option method=gear reltol=1e-4
.control
save v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)  v(vreg) i(vr)
op
let iarray_ua = -i(vr) * 1e6
print iarray_ua
alter VR dc=0.72
dc VH 0.20 0.72 0.0001
wrdata array_0.72.txt v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) 
alter VR dc=0.82
dc VH 0.20 0.72 0.0001
wrdata array_0.82.txt v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) 
alter VR dc=0.92
dc VH 0.20 0.72 0.0001
wrdata array_0.92.txt v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) 
.endc
.end
