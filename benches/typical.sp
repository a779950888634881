giro-cross typical: whole channel from power-down, one -15 fC event
.include ../circuits/channel.sp
.include cal_cosim.inc

.param qin=15f
.param tq=12.5u
.param tau_lyso=40n
.param tau_rise=1n
* STOP's first edge after the charge, as in the channel bench
.param t_stop=98n
* Series noise of the front end, an estimate from .noise: en_input is the
* white density, in series with the detector, that gives SLOW the rms noise of
* the typical noise deck at this corner. It is set by the noise sizing script
* and drawn as 2 ns gaussian samples.
.param en_input=2.8n
.param ts_noise=2n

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
Varm ARM_S 0 pwl(0 0 {tq} 0 {tq+60n} 0 {tq+62n} {vdd} {tq+600n} {vdd} {tq+602n} 0)
Rarm ARM_S ARM 50
* 25 MHz system clock, run only around the event, first edge t_stop after it
Vstop STOP_S 0 pulse(0 {vdd} {tq+t_stop} 0.5n 0.5n 19.5n 40n 20)
Rstop STOP_S STOP 50

* APD
Cdet IN NOISE 20p
Vnoise NOISE 0 dc 0 trrandom(1 {ts_noise} {tq-1u} {en_input/sqrt(2*ts_noise)} 0)
Ileak IN 0 5n
Vq QN 0 0
Iq IN QN exp(0 {qin/(tau_lyso-tau_rise)} {tq} {tau_rise} {tq} {tau_lyso})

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
* With the fourth feedback attempt the run stopped at slow_cold with "timestep
* too small" at 11.55 us, a rising clock edge just after the series noise
* source starts, as attempts 2 and 3 once did at tt. A 1 TOhm shunt on every
* node, as in the events bench and the model's front-end deck, lets it through.
option rshunt=1e12
save v(en) v(ready) v(arm) v(zc) v(stop) v(tac_out) v(xch.fast) v(xch.vref_f) i(vq) i(vdda) i(vddd)
tran 5n 13.6u 0 2n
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
