.subckt bias VDDA VSSA EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F

* ENABLE
XMen_p ENB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMen_n ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* CONSTANT-GM CORE, 5 UA A BRANCH
XM1 NB NB S1 VSSA sg13_lv_nmos w=2u l=2u ng=1                ; reference for the gm outputs
XM2 PB NB S2 VSSA sg13_lv_nmos w=8u l=2u ng=4                ; K = 4 against M1
XRS S2 S2R VSSA rppd w=1u l=76u b=0                          ; gm of M1 about 1/RS
XMs1 S1 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1          ; power-down switch
XMs2 S2R EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1         ; power-down switch
XM3 NB PB P3 VDDA sg13_lv_pmos w=4u l=2u ng=2                ; 1:1 top mirror
XM4 PB PB P4 VDDA sg13_lv_pmos w=4u l=2u ng=2
XMs3 P3 ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1         ; power-down switch
XMs4 P4 ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1         ; power-down switch
XMoffp PB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1      ; holds the mirror off in power-down
XMoffn NB ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* START-UP
* VST sits two gate drops up at about 50 nA. MST conducts only while NB is
* near VSSA, so once the core runs its gate-source voltage is about 0.1 V.
XMsu PSU ENB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1      ; power-down switch
XMsu1 VST VSSA PSU VDDA sg13_lv_pmos w=0.15u l=20u ng=1      ; weak pull-up, tens of nA
XMd1 VST VST D1 VSSA sg13_lv_nmos w=0.5u l=1u ng=1
XMd2 D1 D1 VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1
XMst PB VST NB VSSA sg13_lv_nmos w=0.5u l=1u ng=1            ; kick, off once NB rises

* GM OUTPUTS, 10 UA
XMo1 IB_CSA NB SO1 VSSA sg13_lv_nmos w=4u l=2u ng=2          ; 2x M1
XMso1 SO1 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XMo2 IB_SH NB SO2 VSSA sg13_lv_nmos w=4u l=2u ng=2           ; 2x M1
XMso2 SO2 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* V/R SOURCE
* The amplifier forces VDIV = VDDA/6 across RVR (40 kOhm), so IVR = 5 uA and
* the 10 uA outputs equal (VDDA/6)/20 kOhm of rppd w=1u.
XMt VT PB PT VDDA sg13_lv_pmos w=4u l=2u ng=2                ; tail, 5 uA
XMst_t PT ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMa DA VDIV VT VDDA sg13_lv_pmos w=1u l=1u ng=1              ; small W/L keeps Vsg above Vgs of MVR
XMb G X VT VDDA sg13_lv_pmos w=1u l=1u ng=1
XMla DA DA VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1
XMlb G DA VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1
XCc G VSSA cap_cmim w=14u l=14u                              ; dominant pole, 0.3 pF
XMgoff G ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMvr PV G X VSSA sg13_lv_nmos w=8u l=1u ng=2                 ; wide, low Vgs for headroom
XRvr1 X R1 VSSA rppd w=1u l=38.5u b=0                        ; four 10 kOhm segments
XRvr2 R1 R2 VSSA rppd w=1u l=38.5u b=0
XRvr3 R2 R3 VSSA rppd w=1u l=38.5u b=0
XRvr4 R3 RB VSSA rppd w=1u l=38.5u b=0
XMsvr RB EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XMpv PV PV PP1 VDDA sg13_lv_pmos w=4u l=2u ng=2
XMpv2 NBV PV PP2 VDDA sg13_lv_pmos w=4u l=2u ng=2
XMspv1 PP1 ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMspv2 PP2 ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMpvoff PV EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMnbv NBV NBV SNV VSSA sg13_lv_nmos w=2u l=2u ng=1
XMsnbv SNV EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XMnbvoff NBV ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* V/R OUTPUTS, 10 UA
XMo3 IB_CMP NBV SO3 VSSA sg13_lv_nmos w=4u l=2u ng=2
XMso3 SO3 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XMo4 IB_TAC NBV SO4 VSSA sg13_lv_nmos w=4u l=2u ng=2
XMso4 SO4 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* REFERENCE DIVIDER
* 24 units of 5 kOhm rhigh, 10 uA. Taps count from the bottom: VDIV 4,
* VREF_CSA 15 and VREF_SH 16. The low impedance lets the shaper's 10 pF reference
* filters settle within a few microseconds of EN. The end switches are scaled with the
* current, so VDIV keeps its ratio of VDDA and the V/R currents do not move.
XMdt T24 ENB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMdb T0 EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XRd1 T1 T0 VSSA rhigh w=2u l=7.1u b=0
XRd2 T2 T1 VSSA rhigh w=2u l=7.1u b=0
XRd3 T3 T2 VSSA rhigh w=2u l=7.1u b=0
XRd4 VDIV T3 VSSA rhigh w=2u l=7.1u b=0
XRd5 T5 VDIV VSSA rhigh w=2u l=7.1u b=0
XRd6 T6 T5 VSSA rhigh w=2u l=7.1u b=0
XRd7 T7 T6 VSSA rhigh w=2u l=7.1u b=0
XRd8 T8 T7 VSSA rhigh w=2u l=7.1u b=0
XRd9 T9 T8 VSSA rhigh w=2u l=7.1u b=0
XRd10 T10 T9 VSSA rhigh w=2u l=7.1u b=0
XRd11 T11 T10 VSSA rhigh w=2u l=7.1u b=0
XRd12 T12 T11 VSSA rhigh w=2u l=7.1u b=0
XRd13 T13 T12 VSSA rhigh w=2u l=7.1u b=0
XRd14 T14 T13 VSSA rhigh w=2u l=7.1u b=0
XRd15 VREF_CSA T14 VSSA rhigh w=2u l=7.1u b=0
XRd16 VREF_SH VREF_CSA VSSA rhigh w=2u l=7.1u b=0
XRd17 T17 VREF_SH VSSA rhigh w=2u l=7.1u b=0
XRd18 T18 T17 VSSA rhigh w=2u l=7.1u b=0
XRd19 T19 T18 VSSA rhigh w=2u l=7.1u b=0
XRd20 T20 T19 VSSA rhigh w=2u l=7.1u b=0
XRd21 T21 T20 VSSA rhigh w=2u l=7.1u b=0
XRd22 T22 T21 VSSA rhigh w=2u l=7.1u b=0
XRd23 T23 T22 VSSA rhigh w=2u l=7.1u b=0
XRd24 T24 T23 VSSA rhigh w=2u l=7.1u b=0
XCdiv VDIV VSSA cap_cmim w=14u l=14u                         ; 0.3 pF
XCcsa VREF_CSA VSSA cap_cmim w=26u l=26u                     ; 1 pF
XCsh VREF_SH VSSA cap_cmim w=26u l=26u                       ; 1 pF
XMrc VREF_CSA ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1   ; references to VSSA in power-down
XMrs VREF_SH ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* VREF_F
* Rd returns FAST's current here, about 1.6 pC out and back at 50 fC, and
* FAST - VREF_F keeps a tail into the next event unless the return leaves the
* differentiator's slow pole where Cd Rd puts it. A resistance in the return
* lengthens that pole by R Cd, and the follower's output, inductive within its
* bandwidth (L = Cc / (gm1 gm2), 50 to 100 uH over the corners), shortens it by
* L / Rd. RS_F balances the two.
XMft F2 ENB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMfb F0 EN VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
XRf1 F2 VDIV_F VSSA rhigh w=1u l=83.5u b=0                   ; 120 kOhm, 5 uA
XRf2 VDIV_F F0 VSSA rhigh w=1u l=83.5u b=0
XCfd VDIV_F VSSA cap_cmim w=57.7u l=57.7u                    ; 5 pF, divider noise below 0.5 MHz
XMrfd VDIV_F ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* VREF_F FOLLOWER
XMbt BT NB BS VSSA sg13_lv_nmos w=2u l=2u ng=1               ; as M1, 5 uA
XMbs BS EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1          ; power-down switch
XMba BD VO BT VSSA sg13_lv_nmos w=20u l=1u ng=4              ; weak inversion for gm1
XMbb BO VDIV_F BT VSSA sg13_lv_nmos w=20u l=1u ng=4
XMbla BD BD VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XMblb BO BD VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XMbo VO BO VDDA VDDA sg13_lv_pmos w=24u l=0.5u ng=12         ; weak inversion for gm2
XMbk VO NB BK VSSA sg13_lv_nmos w=8u l=2u ng=4               ; 4x M1, 20 uA
XMbks BK EN VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2         ; power-down switch
XMboff BO EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1      ; holds the output device off in power-down
XRzf BO BZ VSSA rppd w=1u l=7.7u b=0                         ; 2 kOhm, about 1/gm2
XCcf BZ VO cap_cmim w=30.5u l=30.5u                          ; 1.4 pF
XRs_f VO VREF_F VSSA rppd w=2u l=2.1u b=0                    ; RS_F, 300 Ohm
XCf VREF_F VSSA cap_cmim w=36.5u l=36.5u                     ; 2 pF, holds the comparator's kickback
XMrf VREF_F ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends bias
