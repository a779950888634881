giro-cross tac_core: the TAC alone, gain and integral nonlinearity over 2 to 40 ns
.include ../circuits/tac.sp

* BIAS CURRENT
* IB_TAC comes from the bench as the bias block's V/R output gives it: a current
* that follows VDDA/6 across 40 kOhm of rppd, in parallel with that output's
* resistance. A short transient of circuits/bias.sp at tt, with IB_TAC held at
* the tac bench's level and moved 25 mV either way, gave 398 kOhm, returning to
* the mirror's diode voltage (0.397 V). The gain is 1.94, not 2, because the
* bias leaves VDIV 3 mV under VDDA/6 and its mirror copies 1 % low, so the
* block sinks 10.26 uA at tt and the bench 10.24 uA.
Evr vr 0 VDDA 0 {1/6}
Vsense vr vr_1 0
Xvr1 vr_1 vr_2 0 rppd w=1u l=38.5u b=0
Xvr2 vr_2 vr_3 0 rppd w=1u l=38.5u b=0
Xvr3 vr_3 vr_4 0 rppd w=1u l=38.5u b=0
Xvr4 vr_4 0 0 rppd w=1u l=38.5u b=0
Fbias IB_TAC 0 Vsense 1.94
Vknee knee 0 0.397
Rout IB_TAC knee 398k

* SUPPLIES, CONVERSIONS AND MEASURES, shared with the tac bench. TAC_OUT is
* loaded with the 50 fF that the channel benches use.
.include tac_conversions.inc
.end
