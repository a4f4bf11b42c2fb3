* ==================================================================================================
* cells/regulator.spice -- VREG regulator for the TIQ array
* ==================================================================================================
* IHP SG13G2, sg13_lv devices only
* 5T OTA (NMOS pair, PMOS mirror, resistor tail) -> PMOS pass VDD->VREG, Miller Cc with nulling Rz
* from VREG to the pass gate, C_OUT on VREG. FB (ladder tap) goes to the diode side of the mirror:
* that input is the inverting one of the whole loop, because the PMOS pass stage inverts.
* PD = 1: tail switch off, pass gate pulled to VDD, VREG pulled to VSS (PDB made inside).
.subckt regulator VREF FB VREG PD VDD VSS
* --- power-down logic
XMPD1 PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; PD inverter, static, minimum size
XMPD2 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PD inverter, static, minimum size
* --- OTA
XRT TAIL TS VSS rppd w=0.5u l=56u b=0 m=1 ; tail R ~30 kohm: I_tail = (VREF-VGS)/R ~ 8 uA (tt), no VDD term (line reg); slope I_tail/C_c holds the wake with the larger C_c
XMT TS PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; tail switch, off in PD; Ron ~ 1 kohm << RT
XM1 D1 FB TAIL VSS sg13_lv_nmos w=4u l=4u ng=1 m=1 ; FB input: W/L=1, L=4u -> low VT (0.6 V CM) and gm/I ~ 12 (SR/UGF ratio)
XM2 GP VREF TAIL VSS sg13_lv_nmos w=4u l=4u ng=1 m=1 ; VREF input, same as XM1 (own instance for mismatch)
XM3 D1 D1 VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1 ; mirror diode: wide, VSG ~ 0.45 V ~ mid-load pass VSG -> small systematic offset and line error
XM4 GP D1 VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1 ; mirror output (own instance), drives the pass gate GP
* --- pass device and compensation
XMP VREG GP VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=40 ; pass, 200 um: 615 uA at VSD 0.16 V, gate >= 0.48 V at 1.08 V; L=0.3u: PD leakage 0.08 uA ff_hot
XRZ GP CZ VSS rppd w=1u l=100u b=0 m=1 ; Rz ~ 26 kohm: LHP zero 1/(Cc(Rz-1/gm_p)) ~ 6 MHz, just above the 2-4 MHz crossover, lifts light-load PM
XCC CZ VREG cap_cmim w=26u l=26u m=1 ; Cc ~ 1.0 pF Miller: crossover 2-4 MHz, under the mux and gate poles (0.8 pF: 57.6 deg at ss_cold, light load)
XCO VREG VSS cap_cmim w=28u l=28u m=1 ; C_OUT ~ 1.2 pF local reservoir; kept small so gm_p/C_L at 25 uA stays >> UGF (light-load PM)
* --- power-down clamps
XMPU GP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; PD: pass gate to VDD (pass off)
XMPDN VREG PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; PD: VREG to VSS (discharges C_OUT + array in < 100 ns)
.ends regulator
