* Bench topology: the specification's TIQ comparator as worded, alone, at tt
* ==================================================================================================
* benches/topology.sp -- the specification's TIQ comparator as worded
* ==================================================================================================
* One NMOS size and one PMOS width for all k, L_p 0.13-20 um; groups with 0, 1 and
* 2 diode-connected PMOS in series above the PMOS; minimum second inverter (architecture:
* tiq_array, the revised note; the array departs from this comparator)
* trip point: each comparator closes its own loop, VH = V0 + 2 (VREG/2 - B); V0 = 450, 335 and
*   275 mV by group, plus 0.5, 0.31, 0.21 times (VREG - 0.82 V); one operating point gives
*   every threshold, off by (V0 - T)/(2 x the comparator's gain)
* loop_err_mv: the largest |B - VREG/2| (a loop that did not close reads large)
* span_gG_mv, lo_gG_mv, hi_gG_mv: window of group G over L_p, VREG 0.82 V
* gap_01_mv, gap_12_mv: lower edge of a group less the upper edge of the next lower one
*   (positive: thresholds that no L_p reaches)
* s_min_gG, s_max_gG: dT/dVREG over 0.72-0.92 V
* the run's own rail: VREG from VR, no VDD
VR vreg 0 dc 0.82
* group 0, L_p 0.13 um
BVHg0l0 vhg0l0 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l0))
XMPg0l0 ag0l0 vhg0l0 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l0 ag0l0 vhg0l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l0 bg0l0 ag0l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l0 bg0l0 ag0l0 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l0 ag0l0 0 6f
CBg0l0 bg0l0 0 6f
* group 0, L_p 0.15 um
BVHg0l1 vhg0l1 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l1))
XMPg0l1 ag0l1 vhg0l1 vreg vreg sg13_lv_pmos w=10u l=0.15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l1 ag0l1 vhg0l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l1 bg0l1 ag0l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l1 bg0l1 ag0l1 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l1 ag0l1 0 6f
CBg0l1 bg0l1 0 6f
* group 0, L_p 0.2 um
BVHg0l2 vhg0l2 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l2))
XMPg0l2 ag0l2 vhg0l2 vreg vreg sg13_lv_pmos w=10u l=0.2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l2 ag0l2 vhg0l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l2 bg0l2 ag0l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l2 bg0l2 ag0l2 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l2 ag0l2 0 6f
CBg0l2 bg0l2 0 6f
* group 0, L_p 0.3 um
BVHg0l3 vhg0l3 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l3))
XMPg0l3 ag0l3 vhg0l3 vreg vreg sg13_lv_pmos w=10u l=0.3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l3 ag0l3 vhg0l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l3 bg0l3 ag0l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l3 bg0l3 ag0l3 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l3 ag0l3 0 6f
CBg0l3 bg0l3 0 6f
* group 0, L_p 0.5 um
BVHg0l4 vhg0l4 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l4))
XMPg0l4 ag0l4 vhg0l4 vreg vreg sg13_lv_pmos w=10u l=0.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l4 ag0l4 vhg0l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l4 bg0l4 ag0l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l4 bg0l4 ag0l4 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l4 ag0l4 0 6f
CBg0l4 bg0l4 0 6f
* group 0, L_p 0.7 um
BVHg0l5 vhg0l5 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l5))
XMPg0l5 ag0l5 vhg0l5 vreg vreg sg13_lv_pmos w=10u l=0.7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l5 ag0l5 vhg0l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l5 bg0l5 ag0l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l5 bg0l5 ag0l5 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l5 ag0l5 0 6f
CBg0l5 bg0l5 0 6f
* group 0, L_p 1 um
BVHg0l6 vhg0l6 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l6))
XMPg0l6 ag0l6 vhg0l6 vreg vreg sg13_lv_pmos w=10u l=1u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l6 ag0l6 vhg0l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l6 bg0l6 ag0l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l6 bg0l6 ag0l6 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l6 ag0l6 0 6f
CBg0l6 bg0l6 0 6f
* group 0, L_p 1.5 um
BVHg0l7 vhg0l7 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l7))
XMPg0l7 ag0l7 vhg0l7 vreg vreg sg13_lv_pmos w=10u l=1.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l7 ag0l7 vhg0l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l7 bg0l7 ag0l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l7 bg0l7 ag0l7 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l7 ag0l7 0 6f
CBg0l7 bg0l7 0 6f
* group 0, L_p 2 um
BVHg0l8 vhg0l8 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l8))
XMPg0l8 ag0l8 vhg0l8 vreg vreg sg13_lv_pmos w=10u l=2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l8 ag0l8 vhg0l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l8 bg0l8 ag0l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l8 bg0l8 ag0l8 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l8 ag0l8 0 6f
CBg0l8 bg0l8 0 6f
* group 0, L_p 3 um
BVHg0l9 vhg0l9 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l9))
XMPg0l9 ag0l9 vhg0l9 vreg vreg sg13_lv_pmos w=10u l=3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l9 ag0l9 vhg0l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l9 bg0l9 ag0l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l9 bg0l9 ag0l9 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l9 ag0l9 0 6f
CBg0l9 bg0l9 0 6f
* group 0, L_p 5 um
BVHg0l10 vhg0l10 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l10))
XMPg0l10 ag0l10 vhg0l10 vreg vreg sg13_lv_pmos w=10u l=5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l10 ag0l10 vhg0l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l10 bg0l10 ag0l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l10 bg0l10 ag0l10 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l10 ag0l10 0 6f
CBg0l10 bg0l10 0 6f
* group 0, L_p 7 um
BVHg0l11 vhg0l11 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l11))
XMPg0l11 ag0l11 vhg0l11 vreg vreg sg13_lv_pmos w=10u l=7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l11 ag0l11 vhg0l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l11 bg0l11 ag0l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l11 bg0l11 ag0l11 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l11 ag0l11 0 6f
CBg0l11 bg0l11 0 6f
* group 0, L_p 10 um
BVHg0l12 vhg0l12 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l12))
XMPg0l12 ag0l12 vhg0l12 vreg vreg sg13_lv_pmos w=10u l=10u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l12 ag0l12 vhg0l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l12 bg0l12 ag0l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l12 bg0l12 ag0l12 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l12 ag0l12 0 6f
CBg0l12 bg0l12 0 6f
* group 0, L_p 15 um
BVHg0l13 vhg0l13 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l13))
XMPg0l13 ag0l13 vhg0l13 vreg vreg sg13_lv_pmos w=10u l=15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l13 ag0l13 vhg0l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l13 bg0l13 ag0l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l13 bg0l13 ag0l13 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l13 ag0l13 0 6f
CBg0l13 bg0l13 0 6f
* group 0, L_p 20 um
BVHg0l14 vhg0l14 0 V = 0.45 + 0.5*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg0l14))
XMPg0l14 ag0l14 vhg0l14 vreg vreg sg13_lv_pmos w=10u l=20u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg0l14 ag0l14 vhg0l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g0l14 bg0l14 ag0l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g0l14 bg0l14 ag0l14 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg0l14 ag0l14 0 6f
CBg0l14 bg0l14 0 6f
* group 1, L_p 0.13 um
BVHg1l0 vhg1l0 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l0))
XMD0g1l0 d0g1l0 d0g1l0 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l0 ag1l0 vhg1l0 d0g1l0 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l0 ag1l0 vhg1l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l0 bg1l0 ag1l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l0 bg1l0 ag1l0 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l0 ag1l0 0 6f
CBg1l0 bg1l0 0 6f
* group 1, L_p 0.15 um
BVHg1l1 vhg1l1 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l1))
XMD0g1l1 d0g1l1 d0g1l1 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l1 ag1l1 vhg1l1 d0g1l1 vreg sg13_lv_pmos w=10u l=0.15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l1 ag1l1 vhg1l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l1 bg1l1 ag1l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l1 bg1l1 ag1l1 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l1 ag1l1 0 6f
CBg1l1 bg1l1 0 6f
* group 1, L_p 0.2 um
BVHg1l2 vhg1l2 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l2))
XMD0g1l2 d0g1l2 d0g1l2 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l2 ag1l2 vhg1l2 d0g1l2 vreg sg13_lv_pmos w=10u l=0.2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l2 ag1l2 vhg1l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l2 bg1l2 ag1l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l2 bg1l2 ag1l2 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l2 ag1l2 0 6f
CBg1l2 bg1l2 0 6f
* group 1, L_p 0.3 um
BVHg1l3 vhg1l3 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l3))
XMD0g1l3 d0g1l3 d0g1l3 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l3 ag1l3 vhg1l3 d0g1l3 vreg sg13_lv_pmos w=10u l=0.3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l3 ag1l3 vhg1l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l3 bg1l3 ag1l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l3 bg1l3 ag1l3 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l3 ag1l3 0 6f
CBg1l3 bg1l3 0 6f
* group 1, L_p 0.5 um
BVHg1l4 vhg1l4 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l4))
XMD0g1l4 d0g1l4 d0g1l4 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l4 ag1l4 vhg1l4 d0g1l4 vreg sg13_lv_pmos w=10u l=0.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l4 ag1l4 vhg1l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l4 bg1l4 ag1l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l4 bg1l4 ag1l4 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l4 ag1l4 0 6f
CBg1l4 bg1l4 0 6f
* group 1, L_p 0.7 um
BVHg1l5 vhg1l5 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l5))
XMD0g1l5 d0g1l5 d0g1l5 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l5 ag1l5 vhg1l5 d0g1l5 vreg sg13_lv_pmos w=10u l=0.7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l5 ag1l5 vhg1l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l5 bg1l5 ag1l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l5 bg1l5 ag1l5 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l5 ag1l5 0 6f
CBg1l5 bg1l5 0 6f
* group 1, L_p 1 um
BVHg1l6 vhg1l6 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l6))
XMD0g1l6 d0g1l6 d0g1l6 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l6 ag1l6 vhg1l6 d0g1l6 vreg sg13_lv_pmos w=10u l=1u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l6 ag1l6 vhg1l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l6 bg1l6 ag1l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l6 bg1l6 ag1l6 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l6 ag1l6 0 6f
CBg1l6 bg1l6 0 6f
* group 1, L_p 1.5 um
BVHg1l7 vhg1l7 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l7))
XMD0g1l7 d0g1l7 d0g1l7 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l7 ag1l7 vhg1l7 d0g1l7 vreg sg13_lv_pmos w=10u l=1.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l7 ag1l7 vhg1l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l7 bg1l7 ag1l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l7 bg1l7 ag1l7 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l7 ag1l7 0 6f
CBg1l7 bg1l7 0 6f
* group 1, L_p 2 um
BVHg1l8 vhg1l8 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l8))
XMD0g1l8 d0g1l8 d0g1l8 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l8 ag1l8 vhg1l8 d0g1l8 vreg sg13_lv_pmos w=10u l=2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l8 ag1l8 vhg1l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l8 bg1l8 ag1l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l8 bg1l8 ag1l8 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l8 ag1l8 0 6f
CBg1l8 bg1l8 0 6f
* group 1, L_p 3 um
BVHg1l9 vhg1l9 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l9))
XMD0g1l9 d0g1l9 d0g1l9 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l9 ag1l9 vhg1l9 d0g1l9 vreg sg13_lv_pmos w=10u l=3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l9 ag1l9 vhg1l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l9 bg1l9 ag1l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l9 bg1l9 ag1l9 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l9 ag1l9 0 6f
CBg1l9 bg1l9 0 6f
* group 1, L_p 5 um
BVHg1l10 vhg1l10 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l10))
XMD0g1l10 d0g1l10 d0g1l10 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l10 ag1l10 vhg1l10 d0g1l10 vreg sg13_lv_pmos w=10u l=5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l10 ag1l10 vhg1l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l10 bg1l10 ag1l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l10 bg1l10 ag1l10 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l10 ag1l10 0 6f
CBg1l10 bg1l10 0 6f
* group 1, L_p 7 um
BVHg1l11 vhg1l11 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l11))
XMD0g1l11 d0g1l11 d0g1l11 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l11 ag1l11 vhg1l11 d0g1l11 vreg sg13_lv_pmos w=10u l=7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l11 ag1l11 vhg1l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l11 bg1l11 ag1l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l11 bg1l11 ag1l11 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l11 ag1l11 0 6f
CBg1l11 bg1l11 0 6f
* group 1, L_p 10 um
BVHg1l12 vhg1l12 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l12))
XMD0g1l12 d0g1l12 d0g1l12 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l12 ag1l12 vhg1l12 d0g1l12 vreg sg13_lv_pmos w=10u l=10u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l12 ag1l12 vhg1l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l12 bg1l12 ag1l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l12 bg1l12 ag1l12 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l12 ag1l12 0 6f
CBg1l12 bg1l12 0 6f
* group 1, L_p 15 um
BVHg1l13 vhg1l13 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l13))
XMD0g1l13 d0g1l13 d0g1l13 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l13 ag1l13 vhg1l13 d0g1l13 vreg sg13_lv_pmos w=10u l=15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l13 ag1l13 vhg1l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l13 bg1l13 ag1l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l13 bg1l13 ag1l13 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l13 ag1l13 0 6f
CBg1l13 bg1l13 0 6f
* group 1, L_p 20 um
BVHg1l14 vhg1l14 0 V = 0.335 + 0.31*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg1l14))
XMD0g1l14 d0g1l14 d0g1l14 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg1l14 ag1l14 vhg1l14 d0g1l14 vreg sg13_lv_pmos w=10u l=20u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg1l14 ag1l14 vhg1l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g1l14 bg1l14 ag1l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g1l14 bg1l14 ag1l14 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg1l14 ag1l14 0 6f
CBg1l14 bg1l14 0 6f
* group 2, L_p 0.13 um
BVHg2l0 vhg2l0 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l0))
XMD0g2l0 d0g2l0 d0g2l0 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l0 d1g2l0 d1g2l0 d0g2l0 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l0 ag2l0 vhg2l0 d1g2l0 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l0 ag2l0 vhg2l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l0 bg2l0 ag2l0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l0 bg2l0 ag2l0 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l0 ag2l0 0 6f
CBg2l0 bg2l0 0 6f
* group 2, L_p 0.15 um
BVHg2l1 vhg2l1 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l1))
XMD0g2l1 d0g2l1 d0g2l1 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l1 d1g2l1 d1g2l1 d0g2l1 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l1 ag2l1 vhg2l1 d1g2l1 vreg sg13_lv_pmos w=10u l=0.15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l1 ag2l1 vhg2l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l1 bg2l1 ag2l1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l1 bg2l1 ag2l1 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l1 ag2l1 0 6f
CBg2l1 bg2l1 0 6f
* group 2, L_p 0.2 um
BVHg2l2 vhg2l2 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l2))
XMD0g2l2 d0g2l2 d0g2l2 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l2 d1g2l2 d1g2l2 d0g2l2 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l2 ag2l2 vhg2l2 d1g2l2 vreg sg13_lv_pmos w=10u l=0.2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l2 ag2l2 vhg2l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l2 bg2l2 ag2l2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l2 bg2l2 ag2l2 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l2 ag2l2 0 6f
CBg2l2 bg2l2 0 6f
* group 2, L_p 0.3 um
BVHg2l3 vhg2l3 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l3))
XMD0g2l3 d0g2l3 d0g2l3 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l3 d1g2l3 d1g2l3 d0g2l3 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l3 ag2l3 vhg2l3 d1g2l3 vreg sg13_lv_pmos w=10u l=0.3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l3 ag2l3 vhg2l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l3 bg2l3 ag2l3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l3 bg2l3 ag2l3 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l3 ag2l3 0 6f
CBg2l3 bg2l3 0 6f
* group 2, L_p 0.5 um
BVHg2l4 vhg2l4 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l4))
XMD0g2l4 d0g2l4 d0g2l4 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l4 d1g2l4 d1g2l4 d0g2l4 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l4 ag2l4 vhg2l4 d1g2l4 vreg sg13_lv_pmos w=10u l=0.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l4 ag2l4 vhg2l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l4 bg2l4 ag2l4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l4 bg2l4 ag2l4 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l4 ag2l4 0 6f
CBg2l4 bg2l4 0 6f
* group 2, L_p 0.7 um
BVHg2l5 vhg2l5 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l5))
XMD0g2l5 d0g2l5 d0g2l5 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l5 d1g2l5 d1g2l5 d0g2l5 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l5 ag2l5 vhg2l5 d1g2l5 vreg sg13_lv_pmos w=10u l=0.7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l5 ag2l5 vhg2l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l5 bg2l5 ag2l5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l5 bg2l5 ag2l5 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l5 ag2l5 0 6f
CBg2l5 bg2l5 0 6f
* group 2, L_p 1 um
BVHg2l6 vhg2l6 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l6))
XMD0g2l6 d0g2l6 d0g2l6 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l6 d1g2l6 d1g2l6 d0g2l6 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l6 ag2l6 vhg2l6 d1g2l6 vreg sg13_lv_pmos w=10u l=1u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l6 ag2l6 vhg2l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l6 bg2l6 ag2l6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l6 bg2l6 ag2l6 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l6 ag2l6 0 6f
CBg2l6 bg2l6 0 6f
* group 2, L_p 1.5 um
BVHg2l7 vhg2l7 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l7))
XMD0g2l7 d0g2l7 d0g2l7 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l7 d1g2l7 d1g2l7 d0g2l7 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l7 ag2l7 vhg2l7 d1g2l7 vreg sg13_lv_pmos w=10u l=1.5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l7 ag2l7 vhg2l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l7 bg2l7 ag2l7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l7 bg2l7 ag2l7 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l7 ag2l7 0 6f
CBg2l7 bg2l7 0 6f
* group 2, L_p 2 um
BVHg2l8 vhg2l8 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l8))
XMD0g2l8 d0g2l8 d0g2l8 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l8 d1g2l8 d1g2l8 d0g2l8 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l8 ag2l8 vhg2l8 d1g2l8 vreg sg13_lv_pmos w=10u l=2u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l8 ag2l8 vhg2l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l8 bg2l8 ag2l8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l8 bg2l8 ag2l8 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l8 ag2l8 0 6f
CBg2l8 bg2l8 0 6f
* group 2, L_p 3 um
BVHg2l9 vhg2l9 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l9))
XMD0g2l9 d0g2l9 d0g2l9 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l9 d1g2l9 d1g2l9 d0g2l9 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l9 ag2l9 vhg2l9 d1g2l9 vreg sg13_lv_pmos w=10u l=3u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l9 ag2l9 vhg2l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l9 bg2l9 ag2l9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l9 bg2l9 ag2l9 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l9 ag2l9 0 6f
CBg2l9 bg2l9 0 6f
* group 2, L_p 5 um
BVHg2l10 vhg2l10 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l10))
XMD0g2l10 d0g2l10 d0g2l10 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l10 d1g2l10 d1g2l10 d0g2l10 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l10 ag2l10 vhg2l10 d1g2l10 vreg sg13_lv_pmos w=10u l=5u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l10 ag2l10 vhg2l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l10 bg2l10 ag2l10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l10 bg2l10 ag2l10 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l10 ag2l10 0 6f
CBg2l10 bg2l10 0 6f
* group 2, L_p 7 um
BVHg2l11 vhg2l11 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l11))
XMD0g2l11 d0g2l11 d0g2l11 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l11 d1g2l11 d1g2l11 d0g2l11 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l11 ag2l11 vhg2l11 d1g2l11 vreg sg13_lv_pmos w=10u l=7u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l11 ag2l11 vhg2l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l11 bg2l11 ag2l11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l11 bg2l11 ag2l11 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l11 ag2l11 0 6f
CBg2l11 bg2l11 0 6f
* group 2, L_p 10 um
BVHg2l12 vhg2l12 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l12))
XMD0g2l12 d0g2l12 d0g2l12 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l12 d1g2l12 d1g2l12 d0g2l12 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l12 ag2l12 vhg2l12 d1g2l12 vreg sg13_lv_pmos w=10u l=10u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l12 ag2l12 vhg2l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l12 bg2l12 ag2l12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l12 bg2l12 ag2l12 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l12 ag2l12 0 6f
CBg2l12 bg2l12 0 6f
* group 2, L_p 15 um
BVHg2l13 vhg2l13 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l13))
XMD0g2l13 d0g2l13 d0g2l13 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l13 d1g2l13 d1g2l13 d0g2l13 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l13 ag2l13 vhg2l13 d1g2l13 vreg sg13_lv_pmos w=10u l=15u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l13 ag2l13 vhg2l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l13 bg2l13 ag2l13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l13 bg2l13 ag2l13 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l13 ag2l13 0 6f
CBg2l13 bg2l13 0 6f
* group 2, L_p 20 um
BVHg2l14 vhg2l14 0 V = 0.275 + 0.21*(v(vreg) - 0.82) + 2*(v(vreg)/2 - v(bg2l14))
XMD0g2l14 d0g2l14 d0g2l14 vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMD1g2l14 d1g2l14 d1g2l14 d0g2l14 vreg sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; diode-connected compensation, the PMOS width at minimum L
XMPg2l14 ag2l14 vhg2l14 d1g2l14 vreg sg13_lv_pmos w=10u l=20u ng=2 m=1 ; one PMOS width for all k; L_p sets T_k
XMNg2l14 ag2l14 vhg2l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; one NMOS size for all k: minimum, high VT, so the plain group reaches the upper codes
XMN2g2l14 bg2l14 ag2l14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; second inverter, minimum size
XMP2g2l14 bg2l14 ag2l14 vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second inverter
CAg2l14 ag2l14 0 6f
CBg2l14 bg2l14 0 6f
.option method=gear reltol=1e-4
.control
alter VR dc=0.72
op
alter VR dc=0.82
op
alter VR dc=0.92
op
setplot op3
let t0v72 = vector(15)
let t0v72[0] = 1000*op1.v(vhg0l0)
let t0v72[1] = 1000*op1.v(vhg0l1)
let t0v72[2] = 1000*op1.v(vhg0l2)
let t0v72[3] = 1000*op1.v(vhg0l3)
let t0v72[4] = 1000*op1.v(vhg0l4)
let t0v72[5] = 1000*op1.v(vhg0l5)
let t0v72[6] = 1000*op1.v(vhg0l6)
let t0v72[7] = 1000*op1.v(vhg0l7)
let t0v72[8] = 1000*op1.v(vhg0l8)
let t0v72[9] = 1000*op1.v(vhg0l9)
let t0v72[10] = 1000*op1.v(vhg0l10)
let t0v72[11] = 1000*op1.v(vhg0l11)
let t0v72[12] = 1000*op1.v(vhg0l12)
let t0v72[13] = 1000*op1.v(vhg0l13)
let t0v72[14] = 1000*op1.v(vhg0l14)
let t1v72 = vector(15)
let t1v72[0] = 1000*op1.v(vhg1l0)
let t1v72[1] = 1000*op1.v(vhg1l1)
let t1v72[2] = 1000*op1.v(vhg1l2)
let t1v72[3] = 1000*op1.v(vhg1l3)
let t1v72[4] = 1000*op1.v(vhg1l4)
let t1v72[5] = 1000*op1.v(vhg1l5)
let t1v72[6] = 1000*op1.v(vhg1l6)
let t1v72[7] = 1000*op1.v(vhg1l7)
let t1v72[8] = 1000*op1.v(vhg1l8)
let t1v72[9] = 1000*op1.v(vhg1l9)
let t1v72[10] = 1000*op1.v(vhg1l10)
let t1v72[11] = 1000*op1.v(vhg1l11)
let t1v72[12] = 1000*op1.v(vhg1l12)
let t1v72[13] = 1000*op1.v(vhg1l13)
let t1v72[14] = 1000*op1.v(vhg1l14)
let t2v72 = vector(15)
let t2v72[0] = 1000*op1.v(vhg2l0)
let t2v72[1] = 1000*op1.v(vhg2l1)
let t2v72[2] = 1000*op1.v(vhg2l2)
let t2v72[3] = 1000*op1.v(vhg2l3)
let t2v72[4] = 1000*op1.v(vhg2l4)
let t2v72[5] = 1000*op1.v(vhg2l5)
let t2v72[6] = 1000*op1.v(vhg2l6)
let t2v72[7] = 1000*op1.v(vhg2l7)
let t2v72[8] = 1000*op1.v(vhg2l8)
let t2v72[9] = 1000*op1.v(vhg2l9)
let t2v72[10] = 1000*op1.v(vhg2l10)
let t2v72[11] = 1000*op1.v(vhg2l11)
let t2v72[12] = 1000*op1.v(vhg2l12)
let t2v72[13] = 1000*op1.v(vhg2l13)
let t2v72[14] = 1000*op1.v(vhg2l14)
let t0v82 = vector(15)
let t0v82[0] = 1000*op2.v(vhg0l0)
let t0v82[1] = 1000*op2.v(vhg0l1)
let t0v82[2] = 1000*op2.v(vhg0l2)
let t0v82[3] = 1000*op2.v(vhg0l3)
let t0v82[4] = 1000*op2.v(vhg0l4)
let t0v82[5] = 1000*op2.v(vhg0l5)
let t0v82[6] = 1000*op2.v(vhg0l6)
let t0v82[7] = 1000*op2.v(vhg0l7)
let t0v82[8] = 1000*op2.v(vhg0l8)
let t0v82[9] = 1000*op2.v(vhg0l9)
let t0v82[10] = 1000*op2.v(vhg0l10)
let t0v82[11] = 1000*op2.v(vhg0l11)
let t0v82[12] = 1000*op2.v(vhg0l12)
let t0v82[13] = 1000*op2.v(vhg0l13)
let t0v82[14] = 1000*op2.v(vhg0l14)
let t1v82 = vector(15)
let t1v82[0] = 1000*op2.v(vhg1l0)
let t1v82[1] = 1000*op2.v(vhg1l1)
let t1v82[2] = 1000*op2.v(vhg1l2)
let t1v82[3] = 1000*op2.v(vhg1l3)
let t1v82[4] = 1000*op2.v(vhg1l4)
let t1v82[5] = 1000*op2.v(vhg1l5)
let t1v82[6] = 1000*op2.v(vhg1l6)
let t1v82[7] = 1000*op2.v(vhg1l7)
let t1v82[8] = 1000*op2.v(vhg1l8)
let t1v82[9] = 1000*op2.v(vhg1l9)
let t1v82[10] = 1000*op2.v(vhg1l10)
let t1v82[11] = 1000*op2.v(vhg1l11)
let t1v82[12] = 1000*op2.v(vhg1l12)
let t1v82[13] = 1000*op2.v(vhg1l13)
let t1v82[14] = 1000*op2.v(vhg1l14)
let t2v82 = vector(15)
let t2v82[0] = 1000*op2.v(vhg2l0)
let t2v82[1] = 1000*op2.v(vhg2l1)
let t2v82[2] = 1000*op2.v(vhg2l2)
let t2v82[3] = 1000*op2.v(vhg2l3)
let t2v82[4] = 1000*op2.v(vhg2l4)
let t2v82[5] = 1000*op2.v(vhg2l5)
let t2v82[6] = 1000*op2.v(vhg2l6)
let t2v82[7] = 1000*op2.v(vhg2l7)
let t2v82[8] = 1000*op2.v(vhg2l8)
let t2v82[9] = 1000*op2.v(vhg2l9)
let t2v82[10] = 1000*op2.v(vhg2l10)
let t2v82[11] = 1000*op2.v(vhg2l11)
let t2v82[12] = 1000*op2.v(vhg2l12)
let t2v82[13] = 1000*op2.v(vhg2l13)
let t2v82[14] = 1000*op2.v(vhg2l14)
let t0v92 = vector(15)
let t0v92[0] = 1000*op3.v(vhg0l0)
let t0v92[1] = 1000*op3.v(vhg0l1)
let t0v92[2] = 1000*op3.v(vhg0l2)
let t0v92[3] = 1000*op3.v(vhg0l3)
let t0v92[4] = 1000*op3.v(vhg0l4)
let t0v92[5] = 1000*op3.v(vhg0l5)
let t0v92[6] = 1000*op3.v(vhg0l6)
let t0v92[7] = 1000*op3.v(vhg0l7)
let t0v92[8] = 1000*op3.v(vhg0l8)
let t0v92[9] = 1000*op3.v(vhg0l9)
let t0v92[10] = 1000*op3.v(vhg0l10)
let t0v92[11] = 1000*op3.v(vhg0l11)
let t0v92[12] = 1000*op3.v(vhg0l12)
let t0v92[13] = 1000*op3.v(vhg0l13)
let t0v92[14] = 1000*op3.v(vhg0l14)
let t1v92 = vector(15)
let t1v92[0] = 1000*op3.v(vhg1l0)
let t1v92[1] = 1000*op3.v(vhg1l1)
let t1v92[2] = 1000*op3.v(vhg1l2)
let t1v92[3] = 1000*op3.v(vhg1l3)
let t1v92[4] = 1000*op3.v(vhg1l4)
let t1v92[5] = 1000*op3.v(vhg1l5)
let t1v92[6] = 1000*op3.v(vhg1l6)
let t1v92[7] = 1000*op3.v(vhg1l7)
let t1v92[8] = 1000*op3.v(vhg1l8)
let t1v92[9] = 1000*op3.v(vhg1l9)
let t1v92[10] = 1000*op3.v(vhg1l10)
let t1v92[11] = 1000*op3.v(vhg1l11)
let t1v92[12] = 1000*op3.v(vhg1l12)
let t1v92[13] = 1000*op3.v(vhg1l13)
let t1v92[14] = 1000*op3.v(vhg1l14)
let t2v92 = vector(15)
let t2v92[0] = 1000*op3.v(vhg2l0)
let t2v92[1] = 1000*op3.v(vhg2l1)
let t2v92[2] = 1000*op3.v(vhg2l2)
let t2v92[3] = 1000*op3.v(vhg2l3)
let t2v92[4] = 1000*op3.v(vhg2l4)
let t2v92[5] = 1000*op3.v(vhg2l5)
let t2v92[6] = 1000*op3.v(vhg2l6)
let t2v92[7] = 1000*op3.v(vhg2l7)
let t2v92[8] = 1000*op3.v(vhg2l8)
let t2v92[9] = 1000*op3.v(vhg2l9)
let t2v92[10] = 1000*op3.v(vhg2l10)
let t2v92[11] = 1000*op3.v(vhg2l11)
let t2v92[12] = 1000*op3.v(vhg2l12)
let t2v92[13] = 1000*op3.v(vhg2l13)
let t2v92[14] = 1000*op3.v(vhg2l14)
let e01 = vector(15)
let e01[0] = 1000*abs(op1.v(bg0l0) - op1.v(vreg)/2)
let e01[1] = 1000*abs(op1.v(bg0l1) - op1.v(vreg)/2)
let e01[2] = 1000*abs(op1.v(bg0l2) - op1.v(vreg)/2)
let e01[3] = 1000*abs(op1.v(bg0l3) - op1.v(vreg)/2)
let e01[4] = 1000*abs(op1.v(bg0l4) - op1.v(vreg)/2)
let e01[5] = 1000*abs(op1.v(bg0l5) - op1.v(vreg)/2)
let e01[6] = 1000*abs(op1.v(bg0l6) - op1.v(vreg)/2)
let e01[7] = 1000*abs(op1.v(bg0l7) - op1.v(vreg)/2)
let e01[8] = 1000*abs(op1.v(bg0l8) - op1.v(vreg)/2)
let e01[9] = 1000*abs(op1.v(bg0l9) - op1.v(vreg)/2)
let e01[10] = 1000*abs(op1.v(bg0l10) - op1.v(vreg)/2)
let e01[11] = 1000*abs(op1.v(bg0l11) - op1.v(vreg)/2)
let e01[12] = 1000*abs(op1.v(bg0l12) - op1.v(vreg)/2)
let e01[13] = 1000*abs(op1.v(bg0l13) - op1.v(vreg)/2)
let e01[14] = 1000*abs(op1.v(bg0l14) - op1.v(vreg)/2)
let e11 = vector(15)
let e11[0] = 1000*abs(op1.v(bg1l0) - op1.v(vreg)/2)
let e11[1] = 1000*abs(op1.v(bg1l1) - op1.v(vreg)/2)
let e11[2] = 1000*abs(op1.v(bg1l2) - op1.v(vreg)/2)
let e11[3] = 1000*abs(op1.v(bg1l3) - op1.v(vreg)/2)
let e11[4] = 1000*abs(op1.v(bg1l4) - op1.v(vreg)/2)
let e11[5] = 1000*abs(op1.v(bg1l5) - op1.v(vreg)/2)
let e11[6] = 1000*abs(op1.v(bg1l6) - op1.v(vreg)/2)
let e11[7] = 1000*abs(op1.v(bg1l7) - op1.v(vreg)/2)
let e11[8] = 1000*abs(op1.v(bg1l8) - op1.v(vreg)/2)
let e11[9] = 1000*abs(op1.v(bg1l9) - op1.v(vreg)/2)
let e11[10] = 1000*abs(op1.v(bg1l10) - op1.v(vreg)/2)
let e11[11] = 1000*abs(op1.v(bg1l11) - op1.v(vreg)/2)
let e11[12] = 1000*abs(op1.v(bg1l12) - op1.v(vreg)/2)
let e11[13] = 1000*abs(op1.v(bg1l13) - op1.v(vreg)/2)
let e11[14] = 1000*abs(op1.v(bg1l14) - op1.v(vreg)/2)
let e21 = vector(15)
let e21[0] = 1000*abs(op1.v(bg2l0) - op1.v(vreg)/2)
let e21[1] = 1000*abs(op1.v(bg2l1) - op1.v(vreg)/2)
let e21[2] = 1000*abs(op1.v(bg2l2) - op1.v(vreg)/2)
let e21[3] = 1000*abs(op1.v(bg2l3) - op1.v(vreg)/2)
let e21[4] = 1000*abs(op1.v(bg2l4) - op1.v(vreg)/2)
let e21[5] = 1000*abs(op1.v(bg2l5) - op1.v(vreg)/2)
let e21[6] = 1000*abs(op1.v(bg2l6) - op1.v(vreg)/2)
let e21[7] = 1000*abs(op1.v(bg2l7) - op1.v(vreg)/2)
let e21[8] = 1000*abs(op1.v(bg2l8) - op1.v(vreg)/2)
let e21[9] = 1000*abs(op1.v(bg2l9) - op1.v(vreg)/2)
let e21[10] = 1000*abs(op1.v(bg2l10) - op1.v(vreg)/2)
let e21[11] = 1000*abs(op1.v(bg2l11) - op1.v(vreg)/2)
let e21[12] = 1000*abs(op1.v(bg2l12) - op1.v(vreg)/2)
let e21[13] = 1000*abs(op1.v(bg2l13) - op1.v(vreg)/2)
let e21[14] = 1000*abs(op1.v(bg2l14) - op1.v(vreg)/2)
let e02 = vector(15)
let e02[0] = 1000*abs(op2.v(bg0l0) - op2.v(vreg)/2)
let e02[1] = 1000*abs(op2.v(bg0l1) - op2.v(vreg)/2)
let e02[2] = 1000*abs(op2.v(bg0l2) - op2.v(vreg)/2)
let e02[3] = 1000*abs(op2.v(bg0l3) - op2.v(vreg)/2)
let e02[4] = 1000*abs(op2.v(bg0l4) - op2.v(vreg)/2)
let e02[5] = 1000*abs(op2.v(bg0l5) - op2.v(vreg)/2)
let e02[6] = 1000*abs(op2.v(bg0l6) - op2.v(vreg)/2)
let e02[7] = 1000*abs(op2.v(bg0l7) - op2.v(vreg)/2)
let e02[8] = 1000*abs(op2.v(bg0l8) - op2.v(vreg)/2)
let e02[9] = 1000*abs(op2.v(bg0l9) - op2.v(vreg)/2)
let e02[10] = 1000*abs(op2.v(bg0l10) - op2.v(vreg)/2)
let e02[11] = 1000*abs(op2.v(bg0l11) - op2.v(vreg)/2)
let e02[12] = 1000*abs(op2.v(bg0l12) - op2.v(vreg)/2)
let e02[13] = 1000*abs(op2.v(bg0l13) - op2.v(vreg)/2)
let e02[14] = 1000*abs(op2.v(bg0l14) - op2.v(vreg)/2)
let e12 = vector(15)
let e12[0] = 1000*abs(op2.v(bg1l0) - op2.v(vreg)/2)
let e12[1] = 1000*abs(op2.v(bg1l1) - op2.v(vreg)/2)
let e12[2] = 1000*abs(op2.v(bg1l2) - op2.v(vreg)/2)
let e12[3] = 1000*abs(op2.v(bg1l3) - op2.v(vreg)/2)
let e12[4] = 1000*abs(op2.v(bg1l4) - op2.v(vreg)/2)
let e12[5] = 1000*abs(op2.v(bg1l5) - op2.v(vreg)/2)
let e12[6] = 1000*abs(op2.v(bg1l6) - op2.v(vreg)/2)
let e12[7] = 1000*abs(op2.v(bg1l7) - op2.v(vreg)/2)
let e12[8] = 1000*abs(op2.v(bg1l8) - op2.v(vreg)/2)
let e12[9] = 1000*abs(op2.v(bg1l9) - op2.v(vreg)/2)
let e12[10] = 1000*abs(op2.v(bg1l10) - op2.v(vreg)/2)
let e12[11] = 1000*abs(op2.v(bg1l11) - op2.v(vreg)/2)
let e12[12] = 1000*abs(op2.v(bg1l12) - op2.v(vreg)/2)
let e12[13] = 1000*abs(op2.v(bg1l13) - op2.v(vreg)/2)
let e12[14] = 1000*abs(op2.v(bg1l14) - op2.v(vreg)/2)
let e22 = vector(15)
let e22[0] = 1000*abs(op2.v(bg2l0) - op2.v(vreg)/2)
let e22[1] = 1000*abs(op2.v(bg2l1) - op2.v(vreg)/2)
let e22[2] = 1000*abs(op2.v(bg2l2) - op2.v(vreg)/2)
let e22[3] = 1000*abs(op2.v(bg2l3) - op2.v(vreg)/2)
let e22[4] = 1000*abs(op2.v(bg2l4) - op2.v(vreg)/2)
let e22[5] = 1000*abs(op2.v(bg2l5) - op2.v(vreg)/2)
let e22[6] = 1000*abs(op2.v(bg2l6) - op2.v(vreg)/2)
let e22[7] = 1000*abs(op2.v(bg2l7) - op2.v(vreg)/2)
let e22[8] = 1000*abs(op2.v(bg2l8) - op2.v(vreg)/2)
let e22[9] = 1000*abs(op2.v(bg2l9) - op2.v(vreg)/2)
let e22[10] = 1000*abs(op2.v(bg2l10) - op2.v(vreg)/2)
let e22[11] = 1000*abs(op2.v(bg2l11) - op2.v(vreg)/2)
let e22[12] = 1000*abs(op2.v(bg2l12) - op2.v(vreg)/2)
let e22[13] = 1000*abs(op2.v(bg2l13) - op2.v(vreg)/2)
let e22[14] = 1000*abs(op2.v(bg2l14) - op2.v(vreg)/2)
let e03 = vector(15)
let e03[0] = 1000*abs(op3.v(bg0l0) - op3.v(vreg)/2)
let e03[1] = 1000*abs(op3.v(bg0l1) - op3.v(vreg)/2)
let e03[2] = 1000*abs(op3.v(bg0l2) - op3.v(vreg)/2)
let e03[3] = 1000*abs(op3.v(bg0l3) - op3.v(vreg)/2)
let e03[4] = 1000*abs(op3.v(bg0l4) - op3.v(vreg)/2)
let e03[5] = 1000*abs(op3.v(bg0l5) - op3.v(vreg)/2)
let e03[6] = 1000*abs(op3.v(bg0l6) - op3.v(vreg)/2)
let e03[7] = 1000*abs(op3.v(bg0l7) - op3.v(vreg)/2)
let e03[8] = 1000*abs(op3.v(bg0l8) - op3.v(vreg)/2)
let e03[9] = 1000*abs(op3.v(bg0l9) - op3.v(vreg)/2)
let e03[10] = 1000*abs(op3.v(bg0l10) - op3.v(vreg)/2)
let e03[11] = 1000*abs(op3.v(bg0l11) - op3.v(vreg)/2)
let e03[12] = 1000*abs(op3.v(bg0l12) - op3.v(vreg)/2)
let e03[13] = 1000*abs(op3.v(bg0l13) - op3.v(vreg)/2)
let e03[14] = 1000*abs(op3.v(bg0l14) - op3.v(vreg)/2)
let e13 = vector(15)
let e13[0] = 1000*abs(op3.v(bg1l0) - op3.v(vreg)/2)
let e13[1] = 1000*abs(op3.v(bg1l1) - op3.v(vreg)/2)
let e13[2] = 1000*abs(op3.v(bg1l2) - op3.v(vreg)/2)
let e13[3] = 1000*abs(op3.v(bg1l3) - op3.v(vreg)/2)
let e13[4] = 1000*abs(op3.v(bg1l4) - op3.v(vreg)/2)
let e13[5] = 1000*abs(op3.v(bg1l5) - op3.v(vreg)/2)
let e13[6] = 1000*abs(op3.v(bg1l6) - op3.v(vreg)/2)
let e13[7] = 1000*abs(op3.v(bg1l7) - op3.v(vreg)/2)
let e13[8] = 1000*abs(op3.v(bg1l8) - op3.v(vreg)/2)
let e13[9] = 1000*abs(op3.v(bg1l9) - op3.v(vreg)/2)
let e13[10] = 1000*abs(op3.v(bg1l10) - op3.v(vreg)/2)
let e13[11] = 1000*abs(op3.v(bg1l11) - op3.v(vreg)/2)
let e13[12] = 1000*abs(op3.v(bg1l12) - op3.v(vreg)/2)
let e13[13] = 1000*abs(op3.v(bg1l13) - op3.v(vreg)/2)
let e13[14] = 1000*abs(op3.v(bg1l14) - op3.v(vreg)/2)
let e23 = vector(15)
let e23[0] = 1000*abs(op3.v(bg2l0) - op3.v(vreg)/2)
let e23[1] = 1000*abs(op3.v(bg2l1) - op3.v(vreg)/2)
let e23[2] = 1000*abs(op3.v(bg2l2) - op3.v(vreg)/2)
let e23[3] = 1000*abs(op3.v(bg2l3) - op3.v(vreg)/2)
let e23[4] = 1000*abs(op3.v(bg2l4) - op3.v(vreg)/2)
let e23[5] = 1000*abs(op3.v(bg2l5) - op3.v(vreg)/2)
let e23[6] = 1000*abs(op3.v(bg2l6) - op3.v(vreg)/2)
let e23[7] = 1000*abs(op3.v(bg2l7) - op3.v(vreg)/2)
let e23[8] = 1000*abs(op3.v(bg2l8) - op3.v(vreg)/2)
let e23[9] = 1000*abs(op3.v(bg2l9) - op3.v(vreg)/2)
let e23[10] = 1000*abs(op3.v(bg2l10) - op3.v(vreg)/2)
let e23[11] = 1000*abs(op3.v(bg2l11) - op3.v(vreg)/2)
let e23[12] = 1000*abs(op3.v(bg2l12) - op3.v(vreg)/2)
let e23[13] = 1000*abs(op3.v(bg2l13) - op3.v(vreg)/2)
let e23[14] = 1000*abs(op3.v(bg2l14) - op3.v(vreg)/2)
let loop_err_mv = vecmax(e01)
let m_ = vecmax(e11)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e21)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e02)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e12)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e22)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e03)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e13)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
let m_ = vecmax(e23)
let loop_err_mv = (loop_err_mv + m_ + abs(loop_err_mv - m_))/2
print loop_err_mv
let lo_g0_mv = vecmin(t0v82)
let hi_g0_mv = vecmax(t0v82)
let span_g0_mv = hi_g0_mv - lo_g0_mv
let sg0 = (t0v92 - t0v72)/200
let s_min_g0 = vecmin(sg0)
let s_max_g0 = vecmax(sg0)
print lo_g0_mv hi_g0_mv span_g0_mv s_min_g0 s_max_g0
let lo_g1_mv = vecmin(t1v82)
let hi_g1_mv = vecmax(t1v82)
let span_g1_mv = hi_g1_mv - lo_g1_mv
let sg1 = (t1v92 - t1v72)/200
let s_min_g1 = vecmin(sg1)
let s_max_g1 = vecmax(sg1)
print lo_g1_mv hi_g1_mv span_g1_mv s_min_g1 s_max_g1
let lo_g2_mv = vecmin(t2v82)
let hi_g2_mv = vecmax(t2v82)
let span_g2_mv = hi_g2_mv - lo_g2_mv
let sg2 = (t2v92 - t2v72)/200
let s_min_g2 = vecmin(sg2)
let s_max_g2 = vecmax(sg2)
print lo_g2_mv hi_g2_mv span_g2_mv s_min_g2 s_max_g2
let gap_01_mv = lo_g0_mv - hi_g1_mv
let gap_12_mv = lo_g1_mv - hi_g2_mv
print gap_01_mv gap_12_mv
.endc
.end
