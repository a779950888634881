giro-cross offset: comparator input offset referred to FAST, trim LSB and range

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD_S 0 {vdd}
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
Vt0 TRIM0 0 {b0*vdd}
Vt1 TRIM1 0 {b1*vdd}
Vt2 TRIM2 0 {b2*vdd}
Vt3 TRIM3 0 {b3*vdd}
Vt4 TRIM4 0 {b4*vdd}
Vt5 TRIM5 0 {b5*vdd}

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

* MID-CODE
op
let threshold = 1000 * (v(fast) - v(vref_f))
set mid = $&threshold
set mid_comp = $&v(comp)

* CODE 0
alterparam b5=0
reset
op
let threshold = 1000 * (v(fast) - v(vref_f))
set bottom = $&threshold
set bottom_comp = $&v(comp)

* CODE 63
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let threshold = 1000 * (v(fast) - v(vref_f))
set top = $&threshold
echo comp_mid $mid_comp comp_bottom $bottom_comp comp_top $&v(comp)

let offset_mv = $mid
let top_mv = threshold
let bottom_mv = $bottom
let lsb_mv = (top_mv - bottom_mv) / 63
let range_low_mv = offset_mv - top_mv
let range_high_mv = offset_mv - bottom_mv
print offset_mv lsb_mv range_low_mv range_high_mv
.endc
.end
