giro-cross channel: whole channel from power-down, events of -5, -10, -20, -50 and -5 fC
.include ../circuits/channel.sp
.include cal_cosim.inc

.param tq=12.5u
.param gap=4u
.param tau_lyso=40n
.param tau_rise=1n
* STOP's first edge after each charge. The TAC's rate is read over the middle
* half of a conversion, so ZC must come some ns ahead of an edge. At 85 ns an
* edge fell at 365 ns, where ZC lies at slow_cold with Rd on rppd (361 to 365
* ns); from 98 ns every ZC of the channel, typical and events benches comes at
* least 6 ns ahead of an edge at every corner in the runs made.
.param t_stop=98n

* SUPPLIES
* The supplies ramp up with EN low, as at power-on. The powered-down channel
* then starts from an operating point that converges at every corner.
Vdda VDDA_S 0 pwl(0 0 0.3u {vdd})
Rdda VDDA_S VDDA 0.5
Cdda VDDA 0 1n
Vddd VDDD_S 0 pwl(0 0 0.3u {vdd})
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n

* CONTROLS
Ven EN_S 0 pwl(0 0 0.5u 0 0.502u {vdd})
Ren EN_S EN 50
Vclk CLK_S 0 pulse(0 {vdd} 0.05u 2n 2n 48n 100n)
Rclk CLK_S CLK 50
* ARM is the amplitude window. It opens 60 ns after the charge, inside FAST's
* first lobe, and closes at 600 ns, before FAST's tail returns to VREF_F.
* Its corner at each charge's arrival puts a time point there, where the event's
* start is measured, because the charge's exp source sets no breakpoint.
Varm ARM_S 0 pwl(0 0 {tq} 0 {tq+60n} 0 {tq+62n} {vdd} {tq+600n} {vdd} {tq+602n} 0
+ {tq+gap} 0 {tq+gap+60n} 0 {tq+gap+62n} {vdd} {tq+gap+600n} {vdd} {tq+gap+602n} 0
+ {tq+2*gap} 0 {tq+2*gap+60n} 0 {tq+2*gap+62n} {vdd} {tq+2*gap+600n} {vdd} {tq+2*gap+602n} 0
+ {tq+3*gap} 0 {tq+3*gap+60n} 0 {tq+3*gap+62n} {vdd} {tq+3*gap+600n} {vdd} {tq+3*gap+602n} 0
+ {tq+4*gap} 0 {tq+4*gap+60n} 0 {tq+4*gap+62n} {vdd} {tq+4*gap+600n} {vdd} {tq+4*gap+602n} 0)
Rarm ARM_S ARM 50
* 25 MHz system clock, run only around the event, first edge t_stop after it
Vstop1 STOP_S 0 pulse(0 {vdd} {tq+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop2 STOP_S2 STOP_S pulse(0 {vdd} {tq+gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop3 STOP_S3 STOP_S2 pulse(0 {vdd} {tq+2*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop4 STOP_S4 STOP_S3 pulse(0 {vdd} {tq+3*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop5 STOP_S5 STOP_S4 pulse(0 {vdd} {tq+4*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Rstop STOP_S5 STOP 50

* APD
* The smallest charge comes first and last, so that charge and time since
* READY are not in the same order.
Cdet IN 0 20p
Ileak IN 0 5n
Vq QN 0 0
Iq1 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {tq} {tau_rise} {tq} {tau_lyso})
Iq2 IN QN exp(0 {10f/(tau_lyso-tau_rise)} {tq+gap} {tau_rise} {tq+gap} {tau_lyso})
Iq3 IN QN exp(0 {20f/(tau_lyso-tau_rise)} {tq+2*gap} {tau_rise} {tq+2*gap} {tau_lyso})
Iq4 IN QN exp(0 {50f/(tau_lyso-tau_rise)} {tq+3*gap} {tau_rise} {tq+3*gap} {tau_lyso})
Iq5 IN QN exp(0 {5f/(tau_lyso-tau_rise)} {tq+4*gap} {tau_rise} {tq+4*gap} {tau_lyso})

* TEST PULSE INPUT, IDLE
* TP sits at its idle level, the 15 fC step's height, from the supply ramp on.
Vtp TP_S 0 pwl(0 0 0.3u 0.3)
Rtp TP_S TP 50

* CHANNEL AND LOGIC
Xch VDDA 0 VDDD 0 EN IN TP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT channel
Xcal VDDD 0 CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY cal_logic
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

.control
set num_threads=1
save v(en) v(ready) v(arm) v(zc) v(stop) v(tac_out) v(xch.fast) v(xch.vref_f) i(vq) i(vdda) i(vddd)
tran 5n 29.6u 0 2n
let en = v(en)
let ready = v(ready)
let arm = v(arm)
let zc = v(zc)
let stop = v(stop)
let tac_out = v(tac_out)
let fast = v(xch.fast)
let vref_f = v(xch.vref_f)
let i_charge = i(vq)
let i_vdda = i(vdda)
let i_vddd = i(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt en ready arm zc stop tac_out fast vref_f i_charge i_vdda i_vddd
.endc
.end
