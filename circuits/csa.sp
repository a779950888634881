.subckt csa VDDA VSSA EN WAKE IN OUT VREF_CSA IB_CSA TP

* ENABLE AND WAKE GATING
Xen_p enb EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xen_n enb EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
Xwk_p1 wake_n EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xwk_p2 wake_n WAKE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xwk_n1 wake_n EN wake_mid VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
Xwk_n2 wake_mid WAKE VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
Xwk_inv_p wake_on wake_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xwk_inv_n wake_on wake_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* BIAS MIRRORS
* The PMOS gate line and the sink gate are RC filtered, because the mirrors would otherwise
* copy the bias block's noise into OUT and x. WAKE shorts the filters so they start with the bias.
Xbias_diode IB_CSA IB_CSA VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2    ; 10 uA, unit of every PMOS mirror
Xbias_off IB_CSA EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xpb_r IB_CSA pb VSSA rhigh w=0.5u l=710u b=0                         ; 2 MOhm
Xpb_c pb VDDA cap_cmim w=36.5u l=36.5u                              ; 2 pF
Xpb_bypass IB_CSA wake_n pb VDDA sg13_lv_pmos w=1u l=0.13u ng=1
Xpb_off pb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xref_p ref_n pb VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
Xref_diode ref_n ref_n ref_s VSSA sg13_lv_nmos w=8u l=1u ng=2
Xref_r ref_s ref_sw VSSA rppd w=1u l=73u                            ; 19.5 kOhm, 40 times the sink's
Xref_sw ref_sw EN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
Xsink_rf ref_n sink_g VSSA rhigh w=0.5u l=1420u b=0                  ; 4 MOhm
Xsink_cf sink_g VSSA cap_cmim w=58u l=58u                           ; 5 pF
Xsink_bypass ref_n wake_on sink_g VSSA sg13_lv_nmos w=1u l=0.13u ng=1
Xsink_off sink_g enb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* INPUT DEVICE AND FOLDED CASCODE
* The input device is cascoded because the booster's noise at x otherwise reached IN
* through the input device's drain capacitance and output conductance.
Xin in_d IN VDDA VDDA sg13_lv_pmos w=100u l=0.25u ng=20 m=20        ; 2000 um, gm 8.4 mS at 370 uA, ss and 70 C
Xin_casc x in_cg in_d VDDA sg13_lv_pmos w=400u l=0.25u ng=40
Xsink x sink_g sink_s VSSA sg13_lv_nmos w=320u l=1u ng=40           ; 420 uA, wide for a low Vdsat
Xsink_r sink_s sink_sw VSSA rppd w=12u l=22.5u                      ; 0.2 V of degeneration cuts the sink's noise
Xsink_sw sink_sw EN VSSA VSSA sg13_lv_nmos w=40u l=0.13u ng=8
Xcasc OUT boost x VSSA sg13_lv_nmos w=80u l=0.5u ng=16
Xload OUT pb VDDA VDDA sg13_lv_pmos w=24u l=2u ng=6                 ; 30 uA, also the wake charging current
Xcf OUT IN cap_cmim w=18.26u l=18.26u                               ; 0.5 pF

* TEST PULSE
* TP idles at the step's height and injects on its falling edge, 0.1 V for 5 fC.
Xinj TP IN cap_cmim w=5.74u l=5.74u                                 ; 50 fF, a tenth of Cf

* INPUT CASCODE BIAS
* A replica of the cascode at its current density, 0.25 V below VDDA, holds the input
* device's drain about 0.25 V below its source at every corner. Its gate line is filtered
* like the bias lines.
Xin_cg_r VDDA in_cg_s VSSA rppd w=1u l=376u b=0                     ; 100 kOhm
Xin_cg_d in_cg_s in_cg_raw in_cg_raw VDDA sg13_lv_pmos w=2u l=0.25u ng=1
Xin_cg_n in_cg_raw sink_g in_cg_ns VSSA sg13_lv_nmos w=2u l=1u ng=1 ; 2.5 uA
Xin_cg_nr1 in_cg_ns in_cg_nm VSSA rppd w=1u l=75u b=0
Xin_cg_nr2 in_cg_nm in_cg_nm2 VSSA rppd w=1u l=75u b=0
Xin_cg_nr3 in_cg_nm2 in_cg_nm3 VSSA rppd w=1u l=75u b=0
Xin_cg_nr4 in_cg_nm3 in_cg_nb VSSA rppd w=1u l=75u b=0
Xin_cg_sw in_cg_nb EN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
Xin_cg_rf in_cg_raw in_cg VSSA rhigh w=0.5u l=1420u b=0              ; 4 MOhm
Xin_cg_cf in_cg VDDA cap_cmim w=36.5u l=36.5u                       ; 2 pF
Xin_cg_bypass_n in_cg_raw wake_on in_cg VSSA sg13_lv_nmos w=1u l=0.13u ng=1
Xin_cg_bypass_p in_cg_raw wake_n in_cg VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* CASCODE BOOST
* The booster's source is the sink's source, so x sits one gate-source voltage above the
* degeneration and follows its drop, which grows with the constant-gm current at ff and 70 C.
* Its Vgs at 3 uA leaves at least 50 mV of margin on the sink and on the cascode.
Xboost_load boost pb VDDA VDDA sg13_lv_pmos w=2.4u l=2u ng=1        ; 3 uA
Xboost boost x sink_s VSSA sg13_lv_nmos w=5u l=1u ng=1
Xboost_c boost VSSA cap_cmim w=12u l=12u                            ; 0.2 pF, boost loop margin

* FEEDBACK TRANSCONDUCTOR
* R_eff = N / Gm, with Gm set by the pair and Xfb_r and N (about 31) by the output units
* below, about 3.4 MOhm at tt. The pair runs at 3.75 uA a side on 75 kOhm (3.2 to 7.1 uA
* over the corners), so it stays linear well past the 180 mV that OUT reaches in range.
* Every current of the element is a count of unit fingers of one reference: eight PMOS
* units from pb into the NMOS diode, ten NMOS units in each tail, and nine PMOS units that
* Xfb_cp takes off the a side's diode. The diode keeps about a tenth of its tail at rest,
* where the loop sets it to N times the sink's and the leakage's current, and still
* follows the a side's signal up to the pair's limit. The PMOS and NMOS units do not keep
* their ratio over the corners, so OUT rests 6 to 62 mV below VREF_CSA, well inside the
* pair's range.
Xvref_r VREF_CSA vref_quiet VSSA rppd w=0.5u l=960u                 ; 500 kOhm
Xvref_c vref_quiet VSSA cap_cmim w=26u l=26u
Xvref_bypass_n VREF_CSA wake_on vref_quiet VSSA sg13_lv_nmos w=1u l=0.13u ng=1
Xvref_bypass_p VREF_CSA wake_n vref_quiet VDDA sg13_lv_pmos w=2u l=0.13u ng=1
Xfb_ref_p fb_n pb VDDA VDDA sg13_lv_pmos w=4.8u l=4u ng=8           ; eight 0.6 um units, about 3 uA
Xfb_ref fb_n fb_n fb_ref_s VSSA sg13_lv_nmos w=16u l=8u ng=8        ; eight 2 um units
Xfb_ref_sw fb_ref_s EN VSSA VSSA sg13_lv_nmos w=3.2u l=0.13u ng=2   ; same density as the tail switch
Xfb_tail_a fb_sa fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10    ; ten units, 3.75 uA
Xfb_tail_b fb_sb fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10
Xfb_tail_sw fb_tail EN VSSA VSSA sg13_lv_nmos w=12u l=0.13u ng=4    ; thirty tail units and the detector
Xfb_a fb_da OUT fb_sa VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_b fb_db vref_quiet fb_sb VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_r fb_sa fb_sb VSSA rppd w=0.5u l=144u                           ; 75 kOhm, 280 mV of linear range
Xfb_load_a fb_da fb_da VDDA VDDA sg13_lv_pmos w=6u l=1u ng=6
Xfb_cp fb_da pb VDDA VDDA sg13_lv_pmos w=5.4u l=4u ng=9             ; nine 0.6 um units, 3.4 uA
Xfb_load_b fb_db fb_db VDDA VDDA sg13_lv_pmos w=6u l=1u ng=6

* STANDING COPY
* A ten-unit copy of the a side at rest, on a diode fifteen times the a side's, sets the
* sink. The sink takes a fifteenth of its current, about 7 nA, which does not follow the
* signal, and its tail's noise reaches IN fifteen times weaker. The source then carries the
* sink's current and the leakage's.
Xfb_tail_q fb_sq fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10    ; ten units, 3.75 uA
Xfb_q fb_dq vref_quiet fb_sq VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_load_q fb_dq fb_dq VDDA VDDA sg13_lv_pmos w=90u l=1u ng=90      ; fifteen a-side diodes, same 1 um fingers

* SCALED OUTPUTS INTO IN
* The standing current of these mirrors is shot noise at IN, so they carry about 7 nA at
* rest, and the source the leakage's current besides. The dummies give fb_da the same gate
* load as in the shaper's four-unit replica. The sink mirror is cascoded because a plain
* weak-inversion NMOS mirror gains 40 % between the diode's drain voltage and IN's.
Xfb_src_sw fb_src_s enb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xfb_src IN fb_da fb_src_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1       ; one unit, N about 31
Xfb_src_d1 VDDA fb_da VDDA VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src_d2 VDDA fb_da VDDA VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src_d3 VDDA fb_da VDDA VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_snk_sw fb_snk_s enb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xfb_snk_p fb_nc fb_dq fb_snk_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_nc fb_nc fb_nc fb_nm VSSA sg13_lv_nmos w=1u l=4u ng=1
Xfb_nm fb_nm fb_nm VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1
Xfb_snk_c IN fb_nc fb_snk_d VSSA sg13_lv_nmos w=1u l=4u ng=1
Xfb_snk fb_snk_d fb_nm VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1

* OVERLOAD PATH
* Xov_det conducts from OUT once OUT is 325 to 400 mV above VREF_CSA, past the pair's range.
* Its current against Xov_n raises ov_c, which switches 0.5 uA from pb into IN.
Xov_ref ov_g ov_g VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1
Xov_ref_n ov_g fb_n fb_tail VSSA sg13_lv_nmos w=1u l=4u ng=1
Xov_det ov_c ov_g OUT VDDA sg13_lv_pmos w=3u l=1u ng=3
Xov_n ov_c fb_n fb_tail VSSA sg13_lv_nmos w=1u l=24u ng=1
Xov_inv ov_on ov_c fb_tail VSSA sg13_lv_nmos w=0.3u l=1u ng=1
Xov_up ov_on pb VDDA VDDA sg13_lv_pmos w=0.3u l=8u ng=1
Xov_src ov_s pb VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1             ; 0.5 uA
Xov_sw IN ov_on ov_s VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1

* WAKE FEEDBACK
* While WAKE is high, ten more source units and forty more sink units make the feedback
* strong in both directions. The sink alone does not follow the signal, so without the
* extra units OUT would climb back from the wake-up's undershoot at only the standing
* sink's and the leakage's current, about 24 mV/us. With them OUT ends the wake-up a
* few tens of millivolts above its resting level, from where the source brings it down
* at the normal feedback's rate and the shaper's replica cancels that settling.
Xfb_src_wsw fb_srcw_s wake_n VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1
Xfb_src_w IN fb_da fb_srcw_s VDDA sg13_lv_pmos w=3u l=2u ng=1       ; ten units by W/L
Xfb_snk_wsw fb_snkw_s wake_n VDDA VDDA sg13_lv_pmos w=2.4u l=1u ng=1
Xfb_snk_pw fb_nc fb_dq fb_snkw_s VDDA sg13_lv_pmos w=12u l=2u ng=4  ; forty units by W/L

* WAKE PATH
* The wake diode conducts from OUT into IN only while OUT is above IN. It charges the
* detector with the load current (30 uA) and carries almost nothing once the loop has
* settled, so it adds no gain to the settled loop in either mode.
Xwk_sw wake_s wake_n OUT wake_s sg13_lv_pmos w=20u l=0.13u ng=4
Xwk_diode IN IN wake_s wake_s sg13_lv_pmos w=80u l=0.25u ng=16      ; wide for a small drop, so the load still charges IN at ss and -25 C

* POWER-DOWN CLAMP
Xclamp IN enb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1            ; narrow, it leaks into IN at 70 C

.ends csa
