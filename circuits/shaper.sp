.subckt shaper VDDA VSSA EN IN SLOW VREF_SH VREF_CSA IB_SH

* ENABLE
Xen_p enb EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xen_n enb EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* BIAS MIRRORS
Xbias_diode IB_SH IB_SH VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2       ; 10 uA
Xbias_off IB_SH EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xpb_r IB_SH pb VSSA rppd w=0.5u l=192u                              ; 100 kOhm
Xpb_c pb VDDA cap_cmim w=36.5u l=36.5u                              ; 2 pF
Xpb_off pb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
Xref_p ref_n pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1               ; 5 uA
Xref_diode ref_n ref_n ref_s VSSA sg13_lv_nmos w=2u l=1u ng=1
Xref_sw ref_s EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
Xref_off ref_n enb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* REFERENCE FILTERS
* VREF_SH reaches SLOW with the noise gain of the shaper, and the differentiator's current
* moves the divider that feeds it. Both are cut here with a 0.5 us corner, fast enough to
* settle before the search. VREF_CSA gets the same filter for the replica.
Xsh_r VREF_SH sh_quiet VSSA rppd w=0.5u l=96u                       ; 50 kOhm
Xsh_c sh_quiet VSSA cap_cmim w=82u l=82u                            ; 10 pF
Xcsa_r VREF_CSA csa_quiet VSSA rppd w=0.5u l=96u
Xcsa_c csa_quiet VSSA cap_cmim w=82u l=82u

* POLE-ZERO INPUT
Xc_pz IN mid cap_cmim w=36.75u l=36.75u                             ; 2.03 pF, 1.4 % over 36.5 um square, where the replica stopped over-cancelling
Xr_s mid sum VSSA rppd w=1u l=192u                                  ; 50 kOhm, R_s*C_pz = 100 ns

* FEEDBACK
Xr_sh SLOW sum VSSA rppd w=0.5u l=1475u                             ; 758 kOhm
Xc_sh SLOW sum cap_cmim w=9.38u l=9.38u                             ; 132 fF, peak gain 4.5 with the CSA's load

* FIRST STAGE
Xin_a d1 sum tail VSSA sg13_lv_nmos w=10u l=0.5u ng=2
Xin_b o1 sh_quiet tail VSSA sg13_lv_nmos w=10u l=0.5u ng=2
Xld_a d1 d1 VDDA VDDA sg13_lv_pmos w=16u l=1u ng=2                  ; wide for the input pair's headroom
Xld_b o1 d1 VDDA VDDA sg13_lv_pmos w=16u l=1u ng=2
Xtail tail ref_n tail_s VSSA sg13_lv_nmos w=12u l=1u ng=2           ; 33 uA
Xtail_sw tail_s EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* SECOND STAGE
Xout SLOW o1 VDDA VDDA sg13_lv_pmos w=64u l=1u ng=8
Xsink SLOW sink_g sink_s VSSA sg13_lv_nmos w=20u l=1u ng=4          ; 62 uA
Xsink_rf ref_n sink_g VSSA rhigh w=0.5u l=178u b=0                   ; 500 kOhm, keeps the bias noise off SLOW
Xsink_cf sink_g VSSA cap_cmim w=36.5u l=36.5u                       ; 2 pF
Xsink_sw sink_s EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
Xr_z o1 cz VSSA rppd w=1u l=3.2u
Xc_c cz SLOW cap_cmim w=20u l=20u                                   ; 0.6 pF, SLOW's small overshoot then offsets the chain's tail by 1.5 us

* POLE-ZERO REPLICA OF THE CSA FEEDBACK
* The same element and overload path as the CSA's, so R_pz*C_pz tracks R_eff*Cf. With four
* output units of each, C_pz/Cf, the replica's current follows the CSA's feedback current,
* overload included, and the CSA's slow settling after WAKE stays off SLOW.
Xfb_ref_p fb_n pb VDDA VDDA sg13_lv_pmos w=4.8u l=4u ng=8           ; eight 0.6 um units, about 3 uA
Xfb_ref fb_n fb_n fb_ref_s VSSA sg13_lv_nmos w=16u l=8u ng=8
Xfb_ref_sw fb_ref_s EN VSSA VSSA sg13_lv_nmos w=3.2u l=0.13u ng=2
Xfb_tail_a fb_sa fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10    ; ten units, 3.75 uA
Xfb_tail_b fb_sb fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10
Xfb_tail_sw fb_tail EN VSSA VSSA sg13_lv_nmos w=12u l=0.13u ng=4
Xfb_a fb_da IN fb_sa VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_b fb_db csa_quiet fb_sb VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_r fb_sa fb_sb VSSA rppd w=0.5u l=144u                           ; 75 kOhm
Xfb_load_a fb_da fb_da VDDA VDDA sg13_lv_pmos w=6u l=1u ng=6
Xfb_cp fb_da pb VDDA VDDA sg13_lv_pmos w=5.4u l=4u ng=9             ; nine units off the diode
Xfb_load_b fb_db fb_db VDDA VDDA sg13_lv_pmos w=6u l=1u ng=6

* REPLICA STANDING COPY
Xfb_tail_q fb_sq fb_n fb_tail VSSA sg13_lv_nmos w=20u l=8u ng=10
Xfb_q fb_dq csa_quiet fb_sq VSSA sg13_lv_nmos w=20u l=1u ng=10
Xfb_load_q fb_dq fb_dq VDDA VDDA sg13_lv_pmos w=90u l=1u ng=90

* REPLICA OUTPUTS INTO MID, FOUR CSA UNITS
Xfb_src_sw fb_src_s enb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xfb_src1 mid fb_da fb_src_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src2 mid fb_da fb_src_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src3 mid fb_da fb_src_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src4 mid fb_da fb_src_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_src_dw VDDA fb_da VDDA VDDA sg13_lv_pmos w=3u l=2u ng=1         ; the CSA's wake unit's gate load
Xfb_snk_sw fb_snk_s enb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Xfb_snk_p1 fb_nc fb_dq fb_snk_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_snk_p2 fb_nc fb_dq fb_snk_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_snk_p3 fb_nc fb_dq fb_snk_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_snk_p4 fb_nc fb_dq fb_snk_s VDDA sg13_lv_pmos w=1.8u l=12u ng=1
Xfb_nc fb_nc fb_nc fb_nm VSSA sg13_lv_nmos w=4u l=4u ng=4
Xfb_nm fb_nm fb_nm VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4
Xfb_snk_c mid fb_nc fb_snk_d VSSA sg13_lv_nmos w=4u l=4u ng=4
Xfb_snk fb_snk_d fb_nm VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4

* REPLICA OVERLOAD PATH, FOUR CSA UNITS
Xov_ref ov_g ov_g VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1
Xov_ref_n ov_g fb_n fb_tail VSSA sg13_lv_nmos w=1u l=4u ng=1
Xov_det ov_c ov_g IN VDDA sg13_lv_pmos w=3u l=1u ng=3
Xov_n ov_c fb_n fb_tail VSSA sg13_lv_nmos w=1u l=24u ng=1
Xov_inv ov_on ov_c fb_tail VSSA sg13_lv_nmos w=0.3u l=1u ng=1
Xov_up ov_on pb VDDA VDDA sg13_lv_pmos w=0.3u l=8u ng=1
Xov_src1 ov_s1 pb VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1
Xov_src2 ov_s2 pb VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1
Xov_src3 ov_s3 pb VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1
Xov_src4 ov_s4 pb VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1
Xov_sw1 mid ov_on ov_s1 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
Xov_sw2 mid ov_on ov_s2 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
Xov_sw3 mid ov_on ov_s3 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
Xov_sw4 mid ov_on ov_s4 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1

.ends shaper
