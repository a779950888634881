giro-cross powerdown: channel and logic with EN low and the calibration clock running
.include ../circuits/channel.sp
.include ../build/rtl/giro_cal_gates.sp

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}

* CONTROLS
Ven EN_S 0 0
Ren EN_S EN 50
Vclk CLK_S 0 pulse(0 {vdd} 0.05u 2n 2n 48n 100n)
Rclk CLK_S CLK 50
Varm ARM_S 0 0
Rarm ARM_S ARM 50
Vstop STOP_S 0 pulse(0 {vdd} 1u 0.5n 0.5n 19.5n 40n 25)
Rstop STOP_S STOP 50

* APD
Cdet IN 0 20p
Ileak IN 0 5n

* CHANNEL AND LOGIC AT TRANSISTOR LEVEL
Xch VDDA 0 VDDD 0 EN IN WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT channel
Xcal VDDD 0 CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY giro_cal_gates

.control
set num_threads=1
save i(vdda) i(vddd)
tran 5n 5u
* The window holds 40 clock cycles and 25 STOP cycles.
meas tran idda_avg avg i(vdda) from=1u to=5u
meas tran iddd_avg avg i(vddd) from=1u to=5u
let idd_ua = -1e6 * (idda_avg + iddd_avg)
print idd_ua
.endc
.end
