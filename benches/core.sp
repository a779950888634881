giro-cross core: comparator alone, delay from FAST's crossing of its static threshold to COMP, 5 to 50 fC

.param tev=1u
.param gap=1.5u
.param tau_lyso=40n
.param tau_rise=1n
.param gain_sh=18.3    ; first lobe of FAST 24 mV at 5 fC

* SUPPLIES
Vdda VDDA 0 {vdd}
Vhalf HALF 0 {vdd/2}
Vddd VDDD_S 0 {vdd}
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n

* V/R CURRENT
* The bias block forces VDDA/6 across 40 kOhm of rppd and mirrors twice that
* into IB_CMP, so the comparator's drops stay resistor ratios at every corner.
Evr vr 0 VDDA 0 {1/6}
Vsense vr vr_1 0
Xvr1 vr_1 vr_2 0 rppd w=1u l=38.5u b=0
Xvr2 vr_2 vr_3 0 rppd w=1u l=38.5u b=0
Xvr3 vr_3 vr_4 0 rppd w=1u l=38.5u b=0
Xvr4 vr_4 0 0 rppd w=1u l=38.5u b=0
Fbias IB_CMP 0 Vsense 2

* CONTROLS
Ven EN_S 0 {vdd}
Ren EN_S EN 50
Vmute MUTE_S 0 0
Rmute MUTE_S MUTE 50
Vt0 TRIM0_S 0 0
Vt1 TRIM1_S 0 0
Vt2 TRIM2_S 0 0
Vt3 TRIM3_S 0 0
Vt4 TRIM4_S 0 0
Vt5 TRIM5_S 0 {vdd}
Rt0 TRIM0_S TRIM0 50
Rt1 TRIM1_S TRIM1 50
Rt2 TRIM2_S TRIM2 50
Rt3 TRIM3_S TRIM3 50
Rt4 TRIM4_S TRIM4 50
Rt5 TRIM5_S TRIM5 50
* ARM opens 60 ns after each charge and closes at 600 ns, as in the channel
Varm ARM_S 0 pwl(0 0 {tev+60n} 0 {tev+62n} {vdd} {tev+600n} {vdd} {tev+602n} 0
+ {tev+gap+60n} 0 {tev+gap+62n} {vdd} {tev+gap+600n} {vdd} {tev+gap+602n} 0
+ {tev+2*gap+60n} 0 {tev+2*gap+62n} {vdd} {tev+2*gap+600n} {vdd} {tev+2*gap+602n} 0
+ {tev+3*gap+60n} 0 {tev+3*gap+62n} {vdd} {tev+3*gap+600n} {vdd} {tev+3*gap+602n} 0)
Rarm ARM_S ARM 50

* SHAPED PULSE
* SLOW is made outside the IP by buffered kit RC sections, so its time
* constants follow the passives' corner as the shaper's do.
Iq1 0 q exp(0 {5f/(tau_lyso-tau_rise)} {tev} {tau_rise} {tev} {tau_lyso})
Iq2 0 q exp(0 {10f/(tau_lyso-tau_rise)} {tev+gap} {tau_rise} {tev+gap} {tau_lyso})
Iq3 0 q exp(0 {20f/(tau_lyso-tau_rise)} {tev+2*gap} {tau_rise} {tev+2*gap} {tau_lyso})
Iq4 0 q exp(0 {50f/(tau_lyso-tau_rise)} {tev+3*gap} {tau_rise} {tev+3*gap} {tau_lyso})
Xcfb q 0 cap_cmim w=18.2u l=18.2u    ; Cf, 0.5 pF
Rq q 0 1G
Ecsa csa_s 0 q 0 1
Rcsa csa_s csa 20k    ; 20 ns rise
Ccsa csa 0 1p
Epz pz_s 0 csa 0 1
Xcpz pz_s pz cap_cmim w=36.5u l=36.5u    ; C_pz, 2 pF
Xrs pz 0 0 rppd w=1u l=192u    ; R_s, 50 kOhm
Esh sh_s 0 pz 0 1
Xrsh sh_s sh 0 rppd w=0.5u l=1475u    ; R_sh, 758 kOhm
Xcsh sh 0 cap_cmim w=9.38u l=9.38u    ; C_sh, 132 fF
Eslow SLOW_S 0 VREF_SH sh {gain_sh}
Vsh VREF_SH 0 {2*vdd/3}
Rslow SLOW_S SLOW 100

* DIFFERENTIATOR AND VREF_F
XCd SLOW FAST cap_cmim w=51.6u l=51.6u    ; 4 pF
XRd FAST VREF_F 0 rhigh w=0.5u l=9.0u b=0    ; 28.7 kOhm
Cwire FAST 0 5f
XRf1 VDDA VREF_F 0 rhigh w=1u l=42.6u b=0
XRf2 VREF_F 0 0 rhigh w=1u l=42.6u b=0
Xcref VREF_F 0 cap_cmim w=115u l=115u    ; 20 pF
* About 35 nA through Rd moves FAST by 1 mV
Isweep 0 FAST dc 0

* COMPARATOR AND ITS LOADS
Xcomp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xstart started started_b ZC VDDD ARM VDDD 0 sg13g2_dfrbp_1
Xlogic comp_logic COMP VDDD 0 sg13g2_buf_1
Cwc COMP 0 5f
Cwz ZC 0 5f

.control
set num_threads=1

* STATIC THRESHOLD
* A coarse sweep of 0.06 mV steps, then a fine one around its crossing
dc Isweep -350n 350n 2n
let offset = v(fast) - v(vref_f)
let coarse = 1
meas dc coarse find offset when v(comp)=v(half) rise=1
if coarse = 1
  echo "core: no static threshold in the sweep"
  quit 1
end
let rd = (offset[length(offset)-1] - offset[0]) / 700n
let low = coarse / rd - 4n
let high = coarse / rd + 4n
dc Isweep $&low $&high 0.05n
let offset = v(fast) - v(vref_f)
let vth = 1
meas dc vth find offset when v(comp)=v(half) rise=1
if vth = 1
  echo "core: no static threshold in the sweep"
  quit 1
end
let threshold_mv = 1000 * vth
print threshold_mv
set threshold = $&vth

* EVENTS
save v(fast) v(vref_f) v(comp) v(half) i(vddd)
tran 0.2n 7u 0 0.5n
let offset = v(fast) - v(vref_f)
let half = v(half)[0]
meas tran quiet avg i(vddd) from=0.5u to=0.9u
let current_ua = -1e6 * quiet

* Events of 5, 10, 20 and 50 fC at tev + k * gap
let delays = vector(4)
let k = 0
while k < 4
  let start = 1u + k * 1.5u + 60n
  let stop = start + 700n
  let tcross = 0
  let tcomp = 0
  meas tran tcross when offset=$threshold rise=1 from=$&start to=$&stop
  let from = tcross - 5n
  meas tran tcomp when v(comp)=$&half rise=1 from=$&from to=$&stop
  if tcross = 0 | tcomp = 0
    echo "core: no crossing or no COMP edge in event" $&k
    quit 1
  end
  let delays[k] = 1e9 * (tcomp - tcross)
  meas tran lobe min offset from=$&start to=$&tcross
  let early = tcross - 5n
  let late = tcross + 5n
  meas tran before find offset at=$&early
  meas tran after find offset at=$&late
  if k = 0
    let lobe_5fc_mv = -1000 * lobe
    let slope_5fc_mv_ns = 1e-6 * (after - before) / 10n
  end
  let k = k + 1
end
let delay_5fc_ns = delays[0]
let delay_10fc_ns = delays[1]
let delay_20fc_ns = delays[2]
let delay_50fc_ns = delays[3]
let walk_ns = vecmax(delays) - vecmin(delays)
print lobe_5fc_mv slope_5fc_mv_ns current_ua
print delay_5fc_ns delay_10fc_ns delay_20fc_ns delay_50fc_ns walk_ns
.endc
.end
