giro-cross tac_core: the TAC alone, gain and integral nonlinearity over 2 to 40 ns
.include ../circuits/tac.sp

* BIAS CURRENT
* IB_TAC comes from the bench as the bias block's V/R output would give it: a
* current source in parallel with that output's resistance. The bias forces
* VDDA/6 across 40 kOhm of rppd and its NMOS mirror sinks twice that current
* from IB_TAC, so the source follows the resistor corner and the supply as the
* bias does. The output resistance of IB_TAC in circuits/bias.sp, measured by
* a short transient at tt with IB_TAC held by a source at the tac bench's level
* and moved 25 mV either way (decks b.sp and b2.sp in /work/runs/tac/zout,
* 2026-12-23), is 398 kOhm at 0.606 V and 395 kOhm at 0.599 V, the level once
* RCAS is 28.9 um. Rout returns to the mirror's diode voltage (0.397 V in the
* same runs), where the output copies the V/R current, so it is in parallel with
* the source for small signals. The source is 1.94 times the V/R current, not 2:
* the bias block's amplifier leaves VDIV 3 mV under VDDA/6 and its mirror copies
* 1 % low, so it sinks 10.26 uA at 0.599 V at tt, and the bench 10.24 uA.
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
