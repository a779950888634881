giro-cross model front end: FAST and the comparator's delay at 5, 10, 20, 50 and 15 fC, trim at mid-code
.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/differentiator.sp
.include ../circuits/comparator.sp

.param tq=12.5u
.param gap=4u
.param tau_lyso=40n
.param tau_rise=1n
* The logic's wake sequence from EN at 0.5 us, as its RTL runs it: WAKE falls
* at 5.151 us, MUTE rises at 0.751 us and falls at 11.151 us. These are the
* times at the output buffers' inputs, and the model bench checks them against
* the logic.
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
* ARM opens 60 ns after each charge and closes at 600 ns, as in the channel
Varm ARM_S 0 pwl(0 0 {tq+60n} 0 {tq+62n} {vdd} {tq+600n} {vdd} {tq+602n} 0
+ {tq+gap+60n} 0 {tq+gap+62n} {vdd} {tq+gap+600n} {vdd} {tq+gap+602n} 0
+ {tq+2*gap+60n} 0 {tq+2*gap+62n} {vdd} {tq+2*gap+600n} {vdd} {tq+2*gap+602n} 0
+ {tq+3*gap+60n} 0 {tq+3*gap+62n} {vdd} {tq+3*gap+600n} {vdd} {tq+3*gap+602n} 0
+ {tq+4*gap+60n} 0 {tq+4*gap+62n} {vdd} {tq+4*gap+600n} {vdd} {tq+4*gap+602n} 0)
Rarm ARM_S ARM 50

* APD
* The 15 fC event comes last and is left out of every fit.
Cdet IN 0 20p
Ileak IN 0 5n
Vq QN 0 0
Iq1 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {tq} {tau_rise} {tq} {tau_lyso})
Iq2 IN QN exp(0 {10f/(tau_lyso-tau_rise)} {tq+gap} {tau_rise} {tq+gap} {tau_lyso})
Iq3 IN QN exp(0 {20f/(tau_lyso-tau_rise)} {tq+2*gap} {tau_rise} {tq+2*gap} {tau_lyso})
Iq4 IN QN exp(0 {50f/(tau_lyso-tau_rise)} {tq+3*gap} {tau_rise} {tq+3*gap} {tau_lyso})
Iq5 IN QN exp(0 {15f/(tau_lyso-tau_rise)} {tq+4*gap} {tau_rise} {tq+4*gap} {tau_lyso})

* TEST PULSE INPUT, IDLE
* TP sits at its idle level, the 15 fC step's height, from the supply ramp on.
Vtp TP_S 0 pwl(0 0 0.3u 0.3)
Rtp TP_S TP 50

* FRONT END WITH ITS BIAS, THE COMPARATOR AS ITS LOAD
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
Xcsa VDDA 0 EN WAKE IN OUT VREF_CSA IB_CSA TP csa
Xsh VDDA 0 EN OUT SLOW VREF_SH VREF_CSA IB_SH shaper
Xdiff VDDA 0 SLOW FAST VREF_F MUTE differentiator
Xcmp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xtac_load IB_TAC IB_TAC VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
Cw_out OUT 0 10f
Cw_slow SLOW 0 10f
Cw_vref VREF_F 0 20f
Cw_zc ZC 0 5f

* STEP CONTROL
* ngspice keeps one maximum step for the whole run, and 2 ns everywhere left
* FAST's crossings 0.3 ns off a 1 ns run. Two dummy RC loads carry a 30 MHz
* quadrature pair from 10 ns before each charge to 600 ns after it, where ARM
* closes, and their truncation error holds the step under 2 ns there. ZC comes
* near 380 ns at slow_cold. The 20 ns maximum applies in the quiet stretches.
Vwin WIN 0 pwl(0 0 {tq-10n} 0 {tq-9n} 1 {tq+600n} 1 {tq+601n} 0
+ {tq+gap-10n} 0 {tq+gap-9n} 1 {tq+gap+600n} 1 {tq+gap+601n} 0
+ {tq+2*gap-10n} 0 {tq+2*gap-9n} 1 {tq+2*gap+600n} 1 {tq+2*gap+601n} 0
+ {tq+3*gap-10n} 0 {tq+3*gap-9n} 1 {tq+3*gap+600n} 1 {tq+3*gap+601n} 0
+ {tq+4*gap-10n} 0 {tq+4*gap-9n} 1 {tq+4*gap+600n} 1 {tq+4*gap+601n} 0)
Bstep_s STEP_S 0 V = v(win) * sin(6.2831853 * 30e6 * time)
Bstep_c STEP_C 0 V = v(win) * cos(6.2831853 * 30e6 * time)
Rstep_s STEP_S STEP_SL 1k
Cstep_s STEP_SL 0 1p
Rstep_c STEP_C STEP_CL 1k
Cstep_c STEP_CL 0 1p

.control
set num_threads=1
* At fast_hot the comparator hunts on FAST's tail 2.7 us after the 50 fC
* event, with ARM low, and the run stopped there with "timestep too small".
* A 1 TOhm shunt on every node lets it through, with every ZC time within
* 0.1 ns of runs at a 10 or 5 ns maximum step.
option rshunt=1e12
save v(fast) v(vref_f) v(comp) v(zc)
* The run ends 1.1 us after the last charge, so the datasheet's FAST plot has
* data for its whole microsecond.
tran 5n 29.6u 0 20n
let fast_mv = 1000 * (v(fast) - v(vref_f))
let comp = v(comp)
let zc = v(zc)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frontend.txt fast_mv comp zc
.endc
.end
