giro-cross threshold noise: the comparator's input noise from .noise, which sizes the threshold bench's noise source

* SUPPLIES AND CONTROLS
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Ven EN 0 {vdd}
Vmute MUTE 0 0
Varm ARM 0 0
Vtrim5 TRIM5 0 {vdd}
Vtrim4 TRIM4 0 0
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* BLOCKS
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
XLcsa IB_CSA IB_CSA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLsh IB_SH IB_SH VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLtac IB_TAC IB_TAC VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
Vfast FAST VREF_F dc 0 ac 1
Xcomp VDDD 0 EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator

.control
set num_threads=1

* THRESHOLD
* The noise is taken with the second stage balanced, where the search leaves it.
dc vfast -5m 5m 0.05m
meas dc balance when v(xcomp.out2p)=v(xcomp.out2n)
alter vfast dc = $&balance

* INPUT NOISE
* The second stage's output noise over its own bandwidth, divided by the gain to it.
ac lin 1 1k 1k
let gain_dc = mag(v(xcomp.out2p) - v(xcomp.out2n))
set gain_dc = "$&gain_dc"
noise v(xcomp.out2p, xcomp.out2n) vfast dec 20 1k 10g
setplot noise2
let noise_uv = 1e6 * onoise_total / $gain_dc
print noise_uv
.endc
.end
