giro-cross stability: loop gains of the CSA in both modes, its cascode boost and the shaper
.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/differentiator.sp
.include ../circuits/comparator.sp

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
Cdet IN 0 20p
Ileak IN 0 5n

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

* PROBES
* Margins are taken at the last unity crossing as 180 degrees less the wrapped phase lag, so
* an unwrapping offset at low frequency cannot shift them.
* Each loop closes inside its cell. The CSA loop is opened by a Tian probe across the
* 55 mOhm series resistor inside the kit model of Cf, the branch that carries the loop at
* crossover. The shaper (R_sh beside C_sh) and the boost loop have no single series branch,
* so a test current is driven beside their gain device and the return ratio is found from
* that device's transadmittance, measured on a replica held at the same terminal voltages.
* The VREF_F follower is probed the same way at its feedback device XMba.
* The replicas must keep the sizes of Xin_a in the shaper, Xboost in the CSA
* and XMba in the bias.
Vprobe_csa xcsa.xcf.1 OUT dc 0 ac 0
Iprobe_csa 0 xcsa.xcf.1 dc 0 ac 0
Iprobe_sh xsh.d1 xsh.tail dc 0 ac 0
Iprobe_boost xcsa.boost xcsa.sink_s dc 0 ac 0
Xreplica_sh replica_sh_d replica_sh_g replica_sh_s 0 sg13_lv_nmos w=10u l=0.5u ng=2
Vreplica_sh_d replica_sh_d 0 dc 0
Vreplica_sh_g replica_sh_g 0 dc 0 ac 0
Vreplica_sh_s replica_sh_s 0 dc 0
Xreplica_boost replica_boost_d replica_boost_g replica_boost_s 0 sg13_lv_nmos w=5u l=1u ng=1
Vreplica_boost_d replica_boost_d 0 dc 0
Vreplica_boost_g replica_boost_g 0 dc 0 ac 0
Vreplica_boost_s replica_boost_s 0 dc 0
Iprobe_follower xbias.bd xbias.bt dc 0 ac 0
Xreplica_follower replica_follower_d replica_follower_g replica_follower_s 0 sg13_lv_nmos w=20u l=1u ng=4
Vreplica_follower_d replica_follower_d 0 dc 0
Vreplica_follower_g replica_follower_g 0 dc 0 ac 0
Vreplica_follower_s replica_follower_s 0 dc 0

.control
set num_threads=1
op
let vdd_value = v(vdda)
set vdd_value = "$&vdd_value"
let bias_value = v(xsh.d1)
alter vreplica_sh_d dc = $&bias_value
let bias_value = v(xsh.sum)
alter vreplica_sh_g dc = $&bias_value
let bias_value = v(xsh.tail)
alter vreplica_sh_s dc = $&bias_value
let bias_value = v(xcsa.boost)
alter vreplica_boost_d dc = $&bias_value
let bias_value = v(xcsa.x)
alter vreplica_boost_g dc = $&bias_value
let bias_value = v(xcsa.sink_s)
alter vreplica_boost_s dc = $&bias_value

* CSA, WAKE LOW
alter vprobe_csa acmag=1
ac dec 40 10k 2g
alter vprobe_csa acmag=0
alter iprobe_csa acmag=1
ac dec 40 10k 2g
alter iprobe_csa acmag=0
let t_v = -ac1.v(out)/ac1.v(xcsa.xcf.1)
let i_return = -i(vprobe_csa)
let t_i = -i_return/(i_return + 1)
let loop = (t_v*t_i - 1)/(2 + t_v + t_i)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_csa_normal when loop_mag=1 cross=last
meas ac ph_csa_normal find loop_ph at=f_csa_normal
let pm_csa_normal = 180 - abs(ph_csa_normal - 360*floor(ph_csa_normal/360 + 0.5))
set pm_csa_normal = "$&pm_csa_normal"
echo CSA with WAKE low: crossover $&f_csa_normal Hz, margin $&pm_csa_normal deg

* SHAPER
* With i the test current and v the device's gate-source voltage, v/i = H/(1 - y*H) and the
* return ratio is -y*H.
alter vreplica_sh_g acmag=1
alter iprobe_sh acmag=1
ac dec 40 10k 2g
alter vreplica_sh_g acmag=0
alter iprobe_sh acmag=0
let y_device = -i(vreplica_sh_d)
let z_closed = (v(xsh.sum) - v(xsh.tail))
let loop = -y_device*z_closed/(1 + y_device*z_closed)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_shaper when loop_mag=1 cross=last
meas ac ph_shaper find loop_ph at=f_shaper
let shaper_pm = 180 - abs(ph_shaper - 360*floor(ph_shaper/360 + 0.5))
set shaper_pm = "$&shaper_pm"
echo shaper: crossover $&f_shaper Hz

* CASCODE BOOST
alter vreplica_boost_g acmag=1
alter iprobe_boost acmag=1
ac dec 40 10k 2g
alter vreplica_boost_g acmag=0
alter iprobe_boost acmag=0
let y_device = -i(vreplica_boost_d)
let z_closed = v(xcsa.x) - v(xcsa.sink_s)
let loop = -y_device*z_closed/(1 + y_device*z_closed)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_boost when loop_mag=1 cross=last
meas ac ph_boost find loop_ph at=f_boost
let boost_pm = 180 - abs(ph_boost - 360*floor(ph_boost/360 + 0.5))
set boost_pm = "$&boost_pm"
echo boost loop: crossover $&f_boost Hz

* CSA, WAKE HIGH
alter vwake dc = $vdd_value
op
alter vprobe_csa acmag=1
ac dec 40 10k 2g
alter vprobe_csa acmag=0
alter iprobe_csa acmag=1
ac dec 40 10k 2g
let t_v = -ac5.v(out)/ac5.v(xcsa.xcf.1)
let i_return = -i(vprobe_csa)
let t_i = -i_return/(i_return + 1)
let loop = (t_v*t_i - 1)/(2 + t_v + t_i)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_csa_wake when loop_mag=1 cross=last
meas ac ph_csa_wake find loop_ph at=f_csa_wake
let pm_csa_wake = 180 - abs(ph_csa_wake - 360*floor(ph_csa_wake/360 + 0.5))
echo CSA with WAKE high: crossover $&f_csa_wake Hz, margin $&pm_csa_wake deg

* FIGURES
let csa_pm_deg = $pm_csa_normal
if pm_csa_wake < csa_pm_deg
  let csa_pm_deg = pm_csa_wake
end
let boost_pm_deg = $boost_pm
let shaper_pm_deg = $shaper_pm
print csa_pm_deg
print boost_pm_deg
print shaper_pm_deg

* VREF_F FOLLOWER, MUTE LOW
alter iprobe_csa acmag=0
alter vwake dc = 0
op
let bias_value = v(xbias.bd)
alter vreplica_follower_d dc = $&bias_value
let bias_value = v(xbias.vo)
alter vreplica_follower_g dc = $&bias_value
let bias_value = v(xbias.bt)
alter vreplica_follower_s dc = $&bias_value
alter vreplica_follower_g acmag=1
alter iprobe_follower acmag=1
ac dec 40 10k 2g
let y_device = -i(vreplica_follower_d)
let z_closed = v(xbias.vo) - v(xbias.bt)
let loop = -y_device*z_closed/(1 + y_device*z_closed)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_follower when loop_mag=1 cross=last
meas ac ph_follower find loop_ph at=f_follower
let follower_pm = 180 - abs(ph_follower - 360*floor(ph_follower/360 + 0.5))
set follower_pm = "$&follower_pm"
echo VREF_F follower with MUTE low: crossover $&f_follower Hz, margin $&follower_pm deg

* VREF_F FOLLOWER, MUTE HIGH
* The MUTE gate then hangs Cd from the low-impedance SLOW on VREF_F, the
* follower's heaviest load.
alter vmute dc = $vdd_value
op
let bias_value = v(xbias.bd)
alter vreplica_follower_d dc = $&bias_value
let bias_value = v(xbias.vo)
alter vreplica_follower_g dc = $&bias_value
let bias_value = v(xbias.bt)
alter vreplica_follower_s dc = $&bias_value
alter vreplica_follower_g acmag=1
alter iprobe_follower acmag=1
ac dec 40 10k 2g
let y_device = -i(vreplica_follower_d)
let z_closed = v(xbias.vo) - v(xbias.bt)
let loop = -y_device*z_closed/(1 + y_device*z_closed)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_follower_mute when loop_mag=1 cross=last
meas ac ph_follower_mute find loop_ph at=f_follower_mute
let pm_follower_mute = 180 - abs(ph_follower_mute - 360*floor(ph_follower_mute/360 + 0.5))
echo VREF_F follower with MUTE high: crossover $&f_follower_mute Hz, margin $&pm_follower_mute deg

let follower_pm_deg = $follower_pm
if pm_follower_mute < follower_pm_deg
  let follower_pm_deg = pm_follower_mute
end
print follower_pm_deg
.endc
.end
