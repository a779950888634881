giro-cross test-pulse walk: whole channel from power-down, test pulses of 5, 10, 20, 5 and 50 fC on TP
.include ../circuits/channel.sp
.include cal_cosim.inc

.param tq=12.5u
.param gap=10u
.param tp_idle=1.0
* STOP's first edge after each pulse, as in the channel bench
.param t_stop=98n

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
Vclk CLK_S 0 pulse(0 {vdd} 0.05u 2n 2n 48n 100n)
Rclk CLK_S CLK 50
* ARM opens 60 ns after each pulse and closes at 600 ns, as in the channel bench
Varm ARM_S 0 pwl(0 0 {tq} 0 {tq+60n} 0 {tq+62n} {vdd} {tq+600n} {vdd} {tq+602n} 0
+ {tq+gap} 0 {tq+gap+60n} 0 {tq+gap+62n} {vdd} {tq+gap+600n} {vdd} {tq+gap+602n} 0
+ {tq+2*gap} 0 {tq+2*gap+60n} 0 {tq+2*gap+62n} {vdd} {tq+2*gap+600n} {vdd} {tq+2*gap+602n} 0
+ {tq+3*gap} 0 {tq+3*gap+60n} 0 {tq+3*gap+62n} {vdd} {tq+3*gap+600n} {vdd} {tq+3*gap+602n} 0
+ {tq+4*gap} 0 {tq+4*gap+60n} 0 {tq+4*gap+62n} {vdd} {tq+4*gap+600n} {vdd} {tq+4*gap+602n} 0)
Rarm ARM_S ARM 50
* STOP bursts, first edge t_stop after each pulse
Vstop1 STOP_S 0 pulse(0 {vdd} {tq+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop2 STOP_S2 STOP_S pulse(0 {vdd} {tq+gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop3 STOP_S3 STOP_S2 pulse(0 {vdd} {tq+2*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop4 STOP_S4 STOP_S3 pulse(0 {vdd} {tq+3*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Vstop5 STOP_S5 STOP_S4 pulse(0 {vdd} {tq+4*gap+t_stop} 0.5n 0.5n 19.5n 40n 20)
Rstop STOP_S5 STOP 50

* APD WITHOUT CHARGE
Cdet IN 0 20p
Ileak IN 0 5n

* TEST PULSES
* TP idles at 1 V, the 50 fC step's height, and every pulse falls from there
* in 1 ns by 20 mV a fC. It ramps back over 6 us from 1 us after the fall,
* outside every ARM window, and rests 3 us before the next pulse. The return
* of a 1 V step puts 8 nA into IN, so OUT moves about 25 mV while it lasts and
* needs the rest to settle. The 50 fC pulse comes last for the same reason.
Vtp TP_S 0 pwl(0 0 0.3u {tp_idle}
+ {tq} {tp_idle} {tq+1n} {tp_idle-0.1} {tq+1u} {tp_idle-0.1} {tq+7u} {tp_idle}
+ {tq+gap} {tp_idle} {tq+gap+1n} {tp_idle-0.2} {tq+gap+1u} {tp_idle-0.2} {tq+gap+7u} {tp_idle}
+ {tq+2*gap} {tp_idle} {tq+2*gap+1n} {tp_idle-0.4} {tq+2*gap+1u} {tp_idle-0.4} {tq+2*gap+7u} {tp_idle}
+ {tq+3*gap} {tp_idle} {tq+3*gap+1n} {tp_idle-0.1} {tq+3*gap+1u} {tp_idle-0.1} {tq+3*gap+7u} {tp_idle}
+ {tq+4*gap} {tp_idle} {tq+4*gap+1n} {tp_idle-1.0})
Rtp TP_S TP 50

* CHANNEL AND LOGIC
Xch VDDA 0 VDDD 0 EN IN TP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT channel
Xcal VDDD 0 CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY cal_logic
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

.control
set num_threads=1
save v(en) v(ready) v(arm) v(zc) v(stop) v(tac_out) v(tp) v(xch.fast) v(xch.vref_f)
tran 5n 53.2u 0 2n
let en = v(en)
let ready = v(ready)
let arm = v(arm)
let zc = v(zc)
let stop = v(stop)
let tac_out = v(tac_out)
let tp = v(tp)
let fast = v(xch.fast)
let vref_f = v(xch.vref_f)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt en ready arm zc stop tac_out tp fast vref_f
.endc
.end
