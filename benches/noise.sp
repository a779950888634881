giro-cross noise: ENC and timing jitter of the front end, from .noise
.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/differentiator.sp
.include ../circuits/comparator.sp

.param q_event=15f
* The transient starts from the operating point, so the first charge needs no
* settling time ahead of it. The second comes 4 us later, the channel's spacing.
.param t_short=1u
.param t_lyso=5u

* SUPPLIES AND CONTROLS
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Ven EN 0 {vdd}
Vwake WAKE 0 0
Vmute MUTE 0 0
Varm ARM 0 0
Vtrim5 TRIM5 0 {vdd}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vtrim3 TRIM3 0 0
Vtrim4 TRIM4 0 0

* APD
* Ideal sources are noiseless, so the leakage's shot noise (2qI) comes from Rshot, set after
* the operating point to 2kT/(qI) at the simulated temperature. Cshot blocks its DC current.
Cdet IN 0 20p
Ileak IN 0 5n
Rshot IN SHOT 1e12
Cshot SHOT 0 1u
Vq_return QRET 0 0
Iq_short IN QRET pulse(0 {q_event/1n} {t_short} 0.1n 0.1n 0.9n 1)
Iq_lyso IN QRET exp(0 {q_event/(40n-1n)} {t_lyso} 1n {t_lyso} 40n)
Inoise_ref IN 0 dc 0 ac 1

* TEST PULSE INPUT, IDLE
Vtp TP_S 0 0.3
Rtp TP_S TP 50

* FRONT END WITH ITS REAL BIAS AND LOADS
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
Xcsa VDDA 0 EN WAKE IN OUT VREF_CSA IB_CSA TP csa
Xsh VDDA 0 EN OUT SLOW VREF_SH VREF_CSA IB_SH shaper
Xdiff VDDA 0 SLOW FAST VREF_F MUTE differentiator
Xcmp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xtac_load IB_TAC IB_TAC VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
Cw_out OUT 0 10f
Cw_slow SLOW 0 10f

* RPPD NOISE CHECK
Vcheck CHECK_TOP 0 dc 0 ac 0
Xr_check CHECK_TOP CHECK 0 rppd w=1u l=384u
Ccheck CHECK 0 1f

.control
set num_threads=1
op
let t_kelvin = @rshot[temp] + 273.15
set t_kelvin = "$&t_kelvin"
let r_shot = 2*1.380649e-23*t_kelvin/(1.602177e-19*5e-9)
alter rshot = $&r_shot

* NOISE AT SLOW AND AT FAST
noise v(slow) inoise_ref dec 20 100 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata slow_spectrum.txt onoise_spectrum
setplot noise2
let slow_noise = onoise_total
set slow_noise = "$&slow_noise"
noise v(fast, vref_f) inoise_ref dec 20 100 1g
setplot noise4
let fast_noise = onoise_total
set fast_noise = "$&fast_noise"

* RPPD THERMAL NOISE AGAINST 4KTR
noise v(check) vcheck dec 10 1k 10k
setplot noise5
let r_check = 260*384/1.006
let ratio = mean(onoise_spectrum)/sqrt(4*1.380649e-23*$t_kelvin*r_check)
echo rppd noise over the thermal noise of its nominal value: $&ratio

* SIGNAL: 1 NS CHARGE, THEN 40 NS LYSO CHARGE
* The times and charge repeat t_short, t_lyso and q_event above.
save v(slow) v(fast) v(vref_f) v(in)
tran 1n 6u
meas tran slow_base avg v(slow) from=0.5u to=1u
meas tran slow_min min v(slow) from=1u to=2u
let electrons = 15e-15/1.602177e-19
let peak_per_electron = (slow_base - slow_min)/electrons
let fast_rel = v(fast) - v(vref_f)
meas tran fast_min min fast_rel from=5u to=6u
meas tran t_fast_min min_at fast_rel from=5u to=6u
meas tran t_cross when fast_rel=0 rise=1 from=t_fast_min
let fast_derivative = deriv(fast_rel)
meas tran fast_slope find fast_derivative at=t_cross
let slope_ns = fast_slope*1e-9
echo SLOW peak for the 1 ns charge: $&peak_per_electron V per electron
echo FAST crosses $&t_cross s with slope $&slope_ns V per ns

* FIGURES
* The jitter is an estimate from .noise: ngspice devices are silent in transient.
let enc_e = $slow_noise/peak_per_electron
let jitter_ns = 1e9*$fast_noise/fast_slope
print enc_e
print jitter_ns
.endc
.end
