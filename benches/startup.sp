giro-cross bias start-up
.include ../circuits/bias.sp

* ENABLE AFTER THE SUPPLY
Vsup1 SUP1 0 pwl(0 0 1u {vdd})
Rsup1 SUP1 VDD1 1
Ven1 ENS1 0 pwl(0 0 3u 0 3.002u {vdd})
Ren1 ENS1 EN1 50
Xb1 VDD1 0 EN1 A1 B1 C1 D1 R1 S1 F1 bias
Vma1 VDD1 MA1 0
Vmc1 VDD1 MC1 0
XLa1 A1 A1 MA1 MA1 sg13_lv_pmos w=4u l=1u ng=1
XLb1 B1 B1 VDD1 VDD1 sg13_lv_pmos w=4u l=1u ng=1
XLc1 C1 C1 MC1 MC1 sg13_lv_pmos w=4u l=1u ng=1
XLd1 D1 D1 VDD1 VDD1 sg13_lv_pmos w=4u l=1u ng=1

* ENABLE TIED TO A SLOW SUPPLY RAMP
Vsup2 SUP2 0 pwl(0 0 5u {vdd})
Rsup2 SUP2 VDD2 1
Ren2 VDD2 EN2 1k
Cen2 EN2 0 1p
Xb2 VDD2 0 EN2 A2 B2 C2 D2 R2 S2 F2 bias
Vma2 VDD2 MA2 0
Vmc2 VDD2 MC2 0
XLa2 A2 A2 MA2 MA2 sg13_lv_pmos w=4u l=1u ng=1
XLb2 B2 B2 VDD2 VDD2 sg13_lv_pmos w=4u l=1u ng=1
XLc2 C2 C2 MC2 MC2 sg13_lv_pmos w=4u l=1u ng=1
XLd2 D2 D2 VDD2 VDD2 sg13_lv_pmos w=4u l=1u ng=1

.control
set num_threads=1
save i(vma1) i(vmc1) i(vma2) i(vmc2)
tran 2n 12u

* FINAL CURRENTS
meas tran gm1_final avg i(vma1) from=11u to=12u
meas tran vr1_final avg i(vmc1) from=11u to=12u
meas tran gm2_final avg i(vma2) from=11u to=12u
meas tran vr2_final avg i(vmc2) from=11u to=12u

* LAST TIME OUTSIDE 1 %
let gm1_error = abs(i(vma1)/gm1_final - 1)
let vr1_error = abs(i(vmc1)/vr1_final - 1)
let gm2_error = abs(i(vma2)/gm2_final - 1)
let vr2_error = abs(i(vmc2)/vr2_final - 1)
meas tran gm1_settled when gm1_error=0.01 cross=last
meas tran vr1_settled when vr1_error=0.01 cross=last
meas tran gm2_settled when gm2_error=0.01 cross=last
meas tran vr2_settled when vr2_error=0.01 cross=last

* Each case counts from its own enable: 3 us, or the end of the supply ramp.
let settle_us = 1e6 * max(vecmax(gm1_settled - 3.001u) , max(vr1_settled - 3.001u, max(gm2_settled - 5u, vr2_settled - 5u)))
print settle_us
.endc
.end
