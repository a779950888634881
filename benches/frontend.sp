giro-cross frontend: saturation margins of the charge amplifier's sink and cascode
.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/differentiator.sp
.include ../circuits/comparator.sp

.param q_event=80f
.param t_event=4u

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

* APD WITH A 40 NS LYSO CHARGE
Cdet IN 0 20p
Ileak IN 0 5n
Vq_return QRET 0 0
Iq_lyso IN QRET exp(0 {q_event/(40n-1n)} {t_event} 1n {t_event} 40n)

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

.control
set num_threads=1

* OPERATING POINTS IN TRANSIENT
* The margins come from the model's own vds and vdss along a transient, because a failed
* operating point would silently become the start of the run.
save v(out)
save @n.xcsa.xsink.nsg13_lv_nmos[vds] @n.xcsa.xsink.nsg13_lv_nmos[vdss]
save @n.xcsa.xcasc.nsg13_lv_nmos[vds] @n.xcsa.xcasc.nsg13_lv_nmos[vdss]
save @n.xcsa.xin.nsg13_lv_pmos[vds] @n.xcsa.xin.nsg13_lv_pmos[vdss]
save @n.xcsa.xboost_load.nsg13_lv_pmos[vds] @n.xcsa.xboost_load.nsg13_lv_pmos[vdss]
tran 2n 4.6u

let sink_margin = @n.xcsa.xsink.nsg13_lv_nmos[vds] - @n.xcsa.xsink.nsg13_lv_nmos[vdss]
let cascode_margin = @n.xcsa.xcasc.nsg13_lv_nmos[vds] - @n.xcsa.xcasc.nsg13_lv_nmos[vdss]
let input_margin = abs(@n.xcsa.xin.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xin.nsg13_lv_pmos[vdss])
let boost_load_margin = abs(@n.xcsa.xboost_load.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xboost_load.nsg13_lv_pmos[vdss])

* QUIET LEVEL
meas tran out_quiet avg v(out) from=3.5u to=3.95u
meas tran sink_quiet find sink_margin at=3.95u
meas tran cascode_quiet find cascode_margin at=3.95u
meas tran input_quiet find input_margin at=3.95u
meas tran boost_load_quiet find boost_load_margin at=3.95u

* OUT 100 MV ABOVE ITS QUIET LEVEL
let out_high = out_quiet + 0.1
meas tran t_high when v(out)=out_high rise=1 from=4u
meas tran cascode_high find cascode_margin at=t_high
meas tran sink_high find sink_margin at=t_high

* A failed measurement keeps an old value, so the crossing is checked.
if t_high < 4u
  echo ERROR: OUT never rose 100 mV above its quiet level
  quit 1
end

* FIGURES
let sink_margin_mv = 1000*sink_quiet
if sink_high < sink_quiet
  let sink_margin_mv = 1000*sink_high
end
let cascode_margin_mv = 1000*cascode_high
let cascode_quiet_margin_mv = 1000*cascode_quiet
let input_margin_mv = 1000*input_quiet
let boost_load_margin_mv = 1000*boost_load_quiet
print sink_margin_mv
print cascode_margin_mv
print cascode_quiet_margin_mv
print input_margin_mv
print boost_load_margin_mv
.endc
.end
