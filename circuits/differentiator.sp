.subckt differentiator VDDA VSSA SLOW FAST VREF_F MUTE

* TAU_D = 120 NS AT TT, ABOUT 144 NS AT THE SLOW CORNERS
XCd SLOW FAST cap_cmim w=51.6u l=51.6u                       ; 4 pF, so the comparator's nonlinear input moves the crossing little
XRd FAST VREF_F VSSA rppd w=1u l=116u                         ; 30 kOhm, rppd so that TAU_D does not grow in the cold

* MUTE SWITCH
* The transmission gate is wide, so its resistance is small against Rd and FAST stays at
* VREF_F while SLOW still settles during the search. The charge that it injects when MUTE
* falls, a few tenths of a millivolt, decays through Rd into the VREF_F follower within a
* few hundred ns, before READY.
XMi_p MUTEB MUTE VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMi_n MUTEB MUTE VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMsw_n FAST MUTE VREF_F VSSA sg13_lv_nmos w=8u l=0.13u ng=2
XMsw_p FAST MUTEB VREF_F VDDA sg13_lv_pmos w=16u l=0.13u ng=4
Cw_fast FAST VSSA 5f                                          ; wire estimate to the comparator

.ends differentiator
