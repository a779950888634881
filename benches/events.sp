giro-cross events: pile-up, overload and test-pulse events on the whole channel, trim at mid-code
.include ../circuits/channel.sp

.param tau_lyso=40n
.param tau_rise=1n
* Charge arrivals. Each pile-up or overload group starts at least 6 us after
* the last large charge, and the lone 5 fC event is the reference for all.
.param t_lone=12.5u
.param t_early=16.5u
.param t_late=23u
.param t_double=30u
.param t_det=37.5u
.param t_tp=41u
.param t_over=48.5u
* STOP's first edge after each charge, as in the channel bench
.param t_stop=98n
* The logic's wake sequence from EN at 0.5 us, as in the model's front-end
* deck: WAKE falls at 5.151 us, MUTE rises at 0.751 us and falls at 11.151 us.
* Every row compares events of this one run, so the search is skipped and the
* trim stays at mid-code.
.param t_wake=5.151u
.param t_mute_on=0.751u
.param t_mute_off=11.151u

* SUPPLIES
Vdda VDDA_S 0 pwl(0 0 0.3u {vdd})
Rdda VDDA_S VDDA 0.5
Cdda VDDA 0 1n
Vddd VDDD_S 0 pwl(0 0 0.3u {vdd})
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n

* CONTROLS
Ven EN_S 0 pwl(0 0 0.5u 0 0.502u {vdd})
Ren EN_S EN 50
Vwake WAKE_L 0 pwl(0 0 0.3u {vdd} {t_wake} {vdd} {t_wake+0.1n} 0)
Vmute MUTE_L 0 pwl(0 0 {t_mute_on} 0 {t_mute_on+0.1n} {vdd} {t_mute_off} {vdd} {t_mute_off+0.1n} 0)
Vtrim5 TRIM5_L 0 pwl(0 0 0.3u {vdd})
Vtrim0 TRIM0_L 0 0
Vtrim1 TRIM1_L 0 0
Vtrim2 TRIM2_L 0 0
Vtrim3 TRIM3_L 0 0
Vtrim4 TRIM4_L 0 0

* LOGIC OUTPUT BUFFERS
xwake WAKE WAKE_L VDDD 0 sg13g2_buf_1
xmute MUTE MUTE_L VDDD 0 sg13g2_buf_1
xtrim0 TRIM0 TRIM0_L VDDD 0 sg13g2_buf_1
xtrim1 TRIM1 TRIM1_L VDDD 0 sg13g2_buf_1
xtrim2 TRIM2 TRIM2_L VDDD 0 sg13g2_buf_1
xtrim3 TRIM3 TRIM3_L VDDD 0 sg13g2_buf_1
xtrim4 TRIM4 TRIM4_L VDDD 0 sg13g2_buf_1
xtrim5 TRIM5 TRIM5_L VDDD 0 sg13g2_buf_1

* ARM WINDOWS
* One window for each arrival, the test pulse's and the overload's included,
* open from 60 ns to 600 ns as in the channel bench.
Varm ARM_S 0 pwl(0 0 {t_lone} 0 {t_lone+60n} 0 {t_lone+62n} {vdd} {t_lone+600n} {vdd} {t_lone+602n} 0
+ {t_early} 0 {t_early+60n} 0 {t_early+62n} {vdd} {t_early+600n} {vdd} {t_early+602n} 0
+ {t_early+1.5u} 0 {t_early+1.5u+60n} 0 {t_early+1.5u+62n} {vdd} {t_early+1.5u+600n} {vdd} {t_early+1.5u+602n} 0
+ {t_late} 0 {t_late+60n} 0 {t_late+62n} {vdd} {t_late+600n} {vdd} {t_late+602n} 0
+ {t_late+2.5u} 0 {t_late+2.5u+60n} 0 {t_late+2.5u+62n} {vdd} {t_late+2.5u+600n} {vdd} {t_late+2.5u+602n} 0
+ {t_double} 0 {t_double+60n} 0 {t_double+62n} {vdd} {t_double+600n} {vdd} {t_double+602n} 0
+ {t_double+1.5u} 0 {t_double+1.5u+60n} 0 {t_double+1.5u+62n} {vdd} {t_double+1.5u+600n} {vdd} {t_double+1.5u+602n} 0
+ {t_double+3u} 0 {t_double+3u+60n} 0 {t_double+3u+62n} {vdd} {t_double+3u+600n} {vdd} {t_double+3u+602n} 0
+ {t_det} 0 {t_det+60n} 0 {t_det+62n} {vdd} {t_det+600n} {vdd} {t_det+602n} 0
+ {t_tp} 0 {t_tp+60n} 0 {t_tp+62n} {vdd} {t_tp+600n} {vdd} {t_tp+602n} 0
+ {t_over} 0 {t_over+60n} 0 {t_over+62n} {vdd} {t_over+600n} {vdd} {t_over+602n} 0
+ {t_over+5u} 0 {t_over+5u+60n} 0 {t_over+5u+62n} {vdd} {t_over+5u+600n} {vdd} {t_over+5u+602n} 0)
Rarm ARM_S ARM 50

* STOP BURSTS
* Each burst's first edge comes t_stop after its charge.
Vstop1 STOP_S1 0 pulse(0 {vdd} {t_lone+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop2 STOP_S2 STOP_S1 pulse(0 {vdd} {t_early+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop3 STOP_S3 STOP_S2 pulse(0 {vdd} {t_early+1.5u+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop4 STOP_S4 STOP_S3 pulse(0 {vdd} {t_late+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop5 STOP_S5 STOP_S4 pulse(0 {vdd} {t_late+2.5u+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop6 STOP_S6 STOP_S5 pulse(0 {vdd} {t_double+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop7 STOP_S7 STOP_S6 pulse(0 {vdd} {t_double+1.5u+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop8 STOP_S8 STOP_S7 pulse(0 {vdd} {t_double+3u+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop9 STOP_S9 STOP_S8 pulse(0 {vdd} {t_det+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop10 STOP_S10 STOP_S9 pulse(0 {vdd} {t_tp+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop11 STOP_S11 STOP_S10 pulse(0 {vdd} {t_over+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop12 STOP_S12 STOP_S11 pulse(0 {vdd} {t_over+5u+t_stop} 0.5n 0.5n 19.5n 40n 20)
Rstop STOP_S12 STOP 50

* APD
Cdet IN 0 20p
Ileak IN 0 5n
Vq QN 0 0
Iq_lone IN QN exp(0 {5f/(tau_lyso-tau_rise)} {t_lone} {tau_rise} {t_lone} {tau_lyso})
Iq_early IN QN exp(0 {50f/(tau_lyso-tau_rise)} {t_early} {tau_rise} {t_early} {tau_lyso})
Iq_early_5 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {t_early+1.5u} {tau_rise} {t_early+1.5u} {tau_lyso})
Iq_late IN QN exp(0 {50f/(tau_lyso-tau_rise)} {t_late} {tau_rise} {t_late} {tau_lyso})
Iq_late_5 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {t_late+2.5u} {tau_rise} {t_late+2.5u} {tau_lyso})
Iq_double_1 IN QN exp(0 {50f/(tau_lyso-tau_rise)} {t_double} {tau_rise} {t_double} {tau_lyso})
Iq_double_2 IN QN exp(0 {50f/(tau_lyso-tau_rise)} {t_double+1.5u} {tau_rise} {t_double+1.5u} {tau_lyso})
Iq_double_5 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {t_double+3u} {tau_rise} {t_double+3u} {tau_lyso})
Iq_over IN QN exp(0 {500f/(tau_lyso-tau_rise)} {t_over} {tau_rise} {t_over} {tau_lyso})
Iq_over_5 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {t_over+5u} {tau_rise} {t_over+5u} {tau_lyso})
* The test pulse's reference, 15 fC as a 1 ns current
Iq_det IN QN pulse(0 {15f/1n} {t_det} 0.25n 0.25n 0.75n 1)

* TEST PULSE
* TP idles at the 15 fC step's height, falls in 1 ns to inject the charge,
* and ramps back over 5 us from 1 us after the fall, after its ARM window.
Vtp TP_S 0 pwl(0 0 0.3u 0.3 {t_tp} 0.3 {t_tp+1n} 0 {t_tp+1u} 0 {t_tp+6u} 0.3)
Rtp TP_S TP 50

* CHANNEL
Xch VDDA 0 VDDD 0 EN IN TP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT channel
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

* STEP CONTROL
* As in the model's front-end deck, two dummy RC loads carry a 30 MHz
* quadrature pair from 10 ns before each arrival to 600 ns after it, so the
* truncation error holds the step under 2 ns where crossings are read. The 20 ns
* maximum applies in the quiet stretches between events.
Vwin WIN 0 pwl(0 0 {t_lone-10n} 0 {t_lone-9n} 1 {t_lone+600n} 1 {t_lone+601n} 0
+ {t_early-10n} 0 {t_early-9n} 1 {t_early+600n} 1 {t_early+601n} 0
+ {t_early+1.5u-10n} 0 {t_early+1.5u-9n} 1 {t_early+1.5u+600n} 1 {t_early+1.5u+601n} 0
+ {t_late-10n} 0 {t_late-9n} 1 {t_late+600n} 1 {t_late+601n} 0
+ {t_late+2.5u-10n} 0 {t_late+2.5u-9n} 1 {t_late+2.5u+600n} 1 {t_late+2.5u+601n} 0
+ {t_double-10n} 0 {t_double-9n} 1 {t_double+600n} 1 {t_double+601n} 0
+ {t_double+1.5u-10n} 0 {t_double+1.5u-9n} 1 {t_double+1.5u+600n} 1 {t_double+1.5u+601n} 0
+ {t_double+3u-10n} 0 {t_double+3u-9n} 1 {t_double+3u+600n} 1 {t_double+3u+601n} 0
+ {t_det-10n} 0 {t_det-9n} 1 {t_det+600n} 1 {t_det+601n} 0
+ {t_tp-10n} 0 {t_tp-9n} 1 {t_tp+600n} 1 {t_tp+601n} 0
+ {t_over-10n} 0 {t_over-9n} 1 {t_over+600n} 1 {t_over+601n} 0
+ {t_over+5u-10n} 0 {t_over+5u-9n} 1 {t_over+5u+600n} 1 {t_over+5u+601n} 0)
Bstep_s STEP_S 0 V = v(win) * sin(6.2831853 * 30e6 * time)
Bstep_c STEP_C 0 V = v(win) * cos(6.2831853 * 30e6 * time)
Rstep_s STEP_S STEP_SL 1k
Cstep_s STEP_SL 0 1p
Rstep_c STEP_C STEP_CL 1k
Cstep_c STEP_CL 0 1p

.control
set num_threads=1
* FAST's tail crosses VREF_F slowly about 1.7 us after each 50 fC event, with
* ARM low, and the comparator hunts there. With the fourth feedback attempt the run
* stopped at tt with "timestep too small" at that crossing. A 1 TOhm shunt on
* every node, as in the model's front-end deck, lets it through.
option rshunt=1e12
save v(arm) v(zc) v(stop) v(tac_out) v(tp) v(xch.fast) v(xch.vref_f) v(xch.out) v(xch.slow) i(vq)
tran 5n 54.2u 0 20n
let arm = v(arm)
let zc = v(zc)
let stop = v(stop)
let tac_out = v(tac_out)
let tp = v(tp)
let fast = v(xch.fast)
let vref_f = v(xch.vref_f)
let out = v(xch.out)
let slow = v(xch.slow)
let i_charge = i(vq)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt arm zc stop tac_out tp fast vref_f out slow i_charge
.endc
.end
