giro-cross powerdown: channel and logic with EN low and the calibration clock running
.include ../circuits/channel.sp
.include ../build/rtl/giro_cal_gates.sp

* SUPPLIES
* With every branch open the operating point is nearly singular when cold, so
* the supplies ramp up from zero with EN held low, as at power-on. The APD's
* leakage starts at zero too and reaches 5 nA with the supplies, well before
* the window from 2 us: 5 nA forced into the unpowered channel left the
* operating point at slow_cold to ngspice's transient fallback.
Vdda VDDA 0 pwl(0 0 1u {vdd})
Vddd VDDD 0 pwl(0 0 1u {vdd})

* CONTROLS
* Each input has 0.5 pF of pad and wiring.
Ven EN_S 0 0
Ren EN_S EN 50
Cen EN 0 0.5p
Vclk CLK_S 0 pulse(0 {vdd} 1.05u 2n 2n 48n 100n)
Rclk CLK_S CLK 50
Cclk CLK 0 0.5p
Varm ARM_S 0 0
Rarm ARM_S ARM 50
Carm ARM 0 0.5p
Vstop STOP_S 0 pulse(0 {vdd} 2u 0.5n 0.5n 19.5n 40n 100)
Rstop STOP_S STOP 50
Cstop STOP 0 0.5p

* APD
Cdet IN 0 20p
Ileak IN 0 pwl(0 0 1u 5n)

* TEST PULSE INPUT, IDLE
* TP sits at its idle level, the 15 fC step's height, from the supply ramp on.
Vtp TP_S 0 pwl(0 0 1u 0.3)
Rtp TP_S TP 50

* CHANNEL AND LOGIC AT TRANSISTOR LEVEL
Xch VDDA 0 VDDD 0 EN IN TP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT channel
Xcal VDDD 0 CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY giro_cal_gates

.control
set num_threads=1
save i(vdda) i(vddd)
tran 5n 4u
* The window holds 20 clock cycles and 50 STOP cycles. The current still
* falls slowly through it (1.59 uA over 2 to 4 us against 1.50 uA over 4 to
* 6 us at fast_hot), so this window reads a little high.
meas tran idda_avg avg i(vdda) from=2u to=4u
meas tran iddd_avg avg i(vddd) from=2u to=4u
let idd_ua = -1e6 * (idda_avg + iddd_avg)
print idd_ua
.endc
.end
