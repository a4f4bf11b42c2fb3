* Bench array: the TIQ array alone, its input swept by DC, on rails set by the bench
* ==================================================================================================
* benches/array.sp -- the TIQ array alone, DC sweeps on set rails
* ==================================================================================================
* Own rows of the array (design review DR1, DR2, DR5, DR9-DR12)
* at the corner's temperature: VH swept in 0.25 mV steps at VREG 0.72 and 0.92 V (TRIM 0 and
*   TRIM 31) -> array_0.72.txt, array_0.92.txt
* the same process at VREG 0.82 V (mid-code) and -40, 27, 85 C -> array_t-40.txt, array_t27.txt,
*   array_t85.txt; the one at the corner's temperature is also the 0.82 V rail's
* each window holds T1 to T31 of every corner with 30 mV or more to spare
* input capacitance: small signal at 1 MHz, VH 300-620 mV in 40 mV steps, VREG 0.82 V, the
*   corner's temperature -> cin_300.txt .. cin_620.txt
* transition k: VH where B_k (second inverter) rises through VREG/2; benches/array_post.py
*   turns the files into figures
VR vreg 0 dc 0.82
VH vh 0 dc 0.46 ac 1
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
* KLU: Sparse factors the extracted array's network about three times as slowly
.option method=gear reltol=1e-4 klu
.control
save v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) i(vr) i(vh)
alter VR dc=0.72
dc VH 0.255 0.56 0.00025
wrdata array_0.72.txt i(vr) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
alter VR dc=0.92
dc VH 0.35 0.71 0.00025
wrdata array_0.92.txt i(vr) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
alter VR dc=0.82
alter VH dc=0.30
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_300.txt cin_pf
alter VH dc=0.34
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_340.txt cin_pf
alter VH dc=0.38
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_380.txt cin_pf
alter VH dc=0.42
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_420.txt cin_pf
alter VH dc=0.46
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_460.txt cin_pf
alter VH dc=0.50
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_500.txt cin_pf
alter VH dc=0.54
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_540.txt cin_pf
alter VH dc=0.58
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_580.txt cin_pf
alter VH dc=0.62
ac lin 1 1e6 1e6
let cin_pf = abs(imag(i(vh)))/(2*pi*1e6)*1e12
wrdata cin_620.txt cin_pf
option temp=-40
dc VH 0.30 0.645 0.00025
wrdata array_t-40.txt i(vr) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
option temp=27
dc VH 0.30 0.645 0.00025
wrdata array_t27.txt i(vr) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
option temp=85
dc VH 0.30 0.645 0.00025
wrdata array_t85.txt i(vr) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
.endc
.end
