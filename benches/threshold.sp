giro-cross threshold: comparator threshold referred to FAST before and after the wake-up trim
.include cal_cosim.inc

* The comparator's input noise, an estimate from .noise of the comparator at
* this corner (threshold noise deck), is set by the noise sizing script and
* drawn as 20 ns gaussian samples in series with its reference input. The
* logic samples COMP 100 ns apart, so its samples still see independent noise.
.param vn_cmp=60u
.param ts_noise=20n
* FAST is swept by a current through Rd (28.7 kOhm): 35 nA is about 1 mV.
.param ipre=280n
.param ipost=50n

* SUPPLIES
Vdda VDDA_S 0 {vdd}
Rdda VDDA_S VDDA 0.5
Cdda VDDA 0 1n
Vddd VDDD_S 0 {vdd}
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n

* CONTROLS
* The analog enable rises first. The logic stays in reset (mid-code, MUTE
* open) through the first sweep, and its own enable rises at 5.5 us.
Ven EN_S 0 pwl(0 0 0.3u 0 0.302u {vdd})
Ren EN_S EN 50
Venl ENL_S 0 pwl(0 0 5.5u 0 5.502u {vdd})
Renl ENL_S ENL 50
* 10 MHz calibration clock, rising through mid-supply at 51 ns and every
* 100 ns after. A pulse would put four breakpoints in every period, each
* followed by short steps. A sine puts none, and the logic's input bridge
* squares it.
Vclk CLK_S 0 sin({vdd/2} {vdd/2} 10meg 0 0 -183.6)
Rclk CLK_S CLK 50
Varm ARM 0 0
Vhalf HALF 0 {vdd/2}

* BLOCKS
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
XLcsa IB_CSA IB_CSA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLsh IB_SH IB_SH VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLtac IB_TAC IB_TAC VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
Vslow SLOW_S 0 {0.75*vdd}
Rslow SLOW_S SLOW 100
Xdiff VDDA 0 SLOW FAST VREF_F MUTE differentiator
Vnoise VREF_F VREF_N dc 0 trrandom(1 {ts_noise} 1u {vn_cmp} 0)
Xcomp VDDD 0 EN FAST VREF_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xcal VDDD 0 CLK ENL COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY cal_logic
Iinj 0 FAST pwl(0 0 1u {-ipre} 5u {ipre} 5.2u 0 17u 0 17.01u {-ipost} 21u {ipost} 21.2u 0)

.control
set num_threads=1
save v(half) v(comp) v(fast) v(vref_f) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 21.2u
let fast_offset = v(fast) - v(vref_f)

* THRESHOLD
* With noise COMP chatters near the threshold. The first and the last rising
* edge of an upward sweep lie about equally far below and above it.
meas tran pre_first find fast_offset when v(comp)=v(half) rise=1 from=1u to=5u
meas tran pre_last find fast_offset when v(comp)=v(half) rise=last from=1u to=5u
meas tran post_first find fast_offset when v(comp)=v(half) rise=1 from=17.01u to=21u
meas tran post_last find fast_offset when v(comp)=v(half) rise=last from=17.01u to=21u
let precal_mv = 500 * (pre_first + pre_last)
let postcal_mv = 500 * (post_first + post_last)
print precal_mv postcal_mv

* TRIM CODE AT THE END
let bits = (v(trim0) gt v(half)) + 2*(v(trim1) gt v(half)) + 4*(v(trim2) gt v(half)) + 8*(v(trim3) gt v(half)) + 16*(v(trim4) gt v(half)) + 32*(v(trim5) gt v(half))
let code = bits[length(bits)-1]
print code
.endc
.end
