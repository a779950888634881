giro-cross typical noise: SLOW's noise from .noise and the gain to SLOW from a source in series with the detector

* SUPPLIES AND CONTROLS
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Ven EN 0 {vdd}
Vwake WAKE 0 0
Vmute MUTE 0 0
Varm ARM 0 0
Vtrim5 TRIM5 0 {vdd}
Vtrim4 TRIM4 0 0
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* APD
* The leakage's shot noise (2qI) comes from Rshot, set after the operating
* point to 2kT/(qI) at the simulated temperature, since ideal sources are silent.
Cdet IN SERIES 20p
Vseries SERIES 0 dc 0 ac 1
Ileak IN 0 5n
Rshot IN SHOT 1e12
Cshot SHOT 0 1u

* TEST PULSE INPUT, IDLE
Vtp TP_S 0 0.3
Rtp TP_S TP 50

* FRONT END WITH ITS LOADS
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
Xcsa VDDA 0 EN WAKE IN OUT VREF_CSA IB_CSA TP csa
Xsh VDDA 0 EN OUT SLOW VREF_SH VREF_CSA IB_SH shaper
Xdiff VDDA 0 SLOW FAST VREF_F MUTE differentiator
Xcmp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
XLtac IB_TAC IB_TAC VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
Cw_out OUT 0 10f
Cw_slow SLOW 0 10f

.control
set num_threads=1
op
let t_kelvin = @rshot[temp] + 273.15
let r_shot = 2*1.380649e-23*t_kelvin/(1.602177e-19*5e-9)
alter rshot = $&r_shot

* NOISE AT SLOW
noise v(slow) vseries dec 20 100 1g
setplot noise2
let slow_noise_uv = 1e6 * onoise_total
print slow_noise_uv

* GAIN FROM THE SERIES SOURCE
ac dec 20 100 1g
let gain_squared = mag(v(slow))^2
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gain.txt gain_squared
.endc
.end
