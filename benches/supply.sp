giro-cross supply: shift of the comparator's threshold for a 20 mV step of VDDD with VDDA held

.param step=0

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD_S 0 {vdd+step}
Rddd VDDD_S VDDD 0.5
Vhalf HALF 0 {vdd/2}

* V/R CURRENT
Evr vr 0 VDDA 0 {1/6}
Vsense vr vr_1 0
Xvr1 vr_1 vr_2 0 rppd w=1u l=38.5u b=0
Xvr2 vr_2 vr_3 0 rppd w=1u l=38.5u b=0
Xvr3 vr_3 vr_4 0 rppd w=1u l=38.5u b=0
Xvr4 vr_4 0 0 rppd w=1u l=38.5u b=0
Fbias IB_CMP 0 Vsense 2

* CONTROLS
Ven EN 0 {vdd}
Vmute MUTE 0 0
Varm ARM 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vt4 TRIM4 0 0
Vt5 TRIM5 0 {vdd+step}

* VREF_F AND FAST
* A servo outside the comparator holds COMP at mid-supply through Rd, so the
* operating point lands on the threshold itself.
XRf1 VDDA VREF_F 0 rhigh w=1u l=42.6u b=0
XRf2 VREF_F 0 0 rhigh w=1u l=42.6u b=0
Eservo drive 0 value={V(VREF_F) - 0.1*(V(COMP) - V(HALF))}
XRd drive FAST 0 rhigh w=0.5u l=9.0u b=0

* COMPARATOR AND ITS LOADS
Xcomp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xstart started started_b ZC VDDD ARM VDDD 0 sg13g2_dfrbp_1
Xlogic comp_logic COMP VDDD 0 sg13g2_buf_1

.control
set num_threads=1

op
let threshold = 1000 * (v(fast) - v(vref_f))
set before = $&threshold

alterparam step=20m
reset
op
let threshold = 1000 * (v(fast) - v(vref_f))
let step_shift_mv = threshold - $before
print step_shift_mv
.endc
.end
