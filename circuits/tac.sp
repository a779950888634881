.subckt tac VDDD VSSD EN ZC STOP ARM TAC_OUT IB_TAC

* ENABLE AND RESET
XENB enable_b EN VDDD VSSD sg13g2_inv_1
XDIS discharge ARM EN VDDD VSSD sg13g2_nand2_1
XARMED armed discharge VDDD VSSD sg13g2_inv_1
XSWR tac_rail enable_b VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XOFFR tac_rail enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1    ; defines the mirror in power-down

* CURRENT SOURCE
* The reference current also flows through RCAS, so the cascode gate sits
* VDDD/16 below the mirror gate. That keeps the source device just in
* saturation and leaves the rest of the headroom to the ramp. Note that
* IB_TAC is therefore the foot of RCAS, about 75 mV below the diode.
* VDDD/16 rather than VDDD/18 gives the source 10 mV more and centres the
* gain on the 10.5 to 19.5 mV/ns that the channel's works allows.
* The source and its diode-connected reference are one array of equal unit
* fingers, w=2.65u l=2u each, 10 for the source and 6 for the reference (5:3),
* drawn in common centroid between dummies. 5:3 is 1.5 times the reference,
* plus 11 % for the source's lower source-drain voltage and the 50 fF load.
XPD mirror_gate mirror_gate tac_rail VDDD sg13_lv_pmos w=15.9u l=2u ng=6    ; 6 units
XRCAS mirror_gate IB_TAC VSSD rppd w=1u l=28.9u    ; 3/16 of the V/R resistor at twice its current
XPS source_top mirror_gate tac_rail VDDD sg13_lv_pmos w=26.5u l=2u ng=10    ; 10 units
XPC steer IB_TAC source_top source_top sg13_lv_pmos w=24u l=1u ng=3    ; own well, no body effect

* STEERING
* The steering node rests near the switch threshold until TAC_OUT passes it.
* Keep its capacitance small, since the charge it takes then bends the ramp.
XSC TAC_OUT charge_b steer VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XSD VSSD charge steer VDDD sg13_lv_pmos w=2u l=0.13u ng=1

* HOLD CAPACITOR
XCT TAC_OUT VSSD cap_cmim w=25.8u l=25.8u    ; 1 pF
XCLR TAC_OUT discharge VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1

* START AND STOP LATCHES
XSTART started started_b ZC VDDD armed VDDD VSSD sg13g2_dfrbp_1
XSTOP stopped stopped_b STOP started armed VDDD VSSD sg13g2_dfrbp_1
XCHB charge_b started stopped_b VDDD VSSD sg13g2_nand2_1
XCH charge charge_b VDDD VSSD sg13g2_inv_1

.ends tac
