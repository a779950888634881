* SUPPLIES
* The supplies ramp up with EN low, as at power-on. The powered-down channel
* then starts from an operating point that converges at every corner.
Vdda VDDA_S 0 pwl(0 0 0.3u {vdd})
Rdda VDDA_S VDDA 0.5
Cdda VDDA 0 1n
Vddd VDDD_S 0 pwl(0 0 0.3u {vdd})
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n
Vhalf half 0 {vdd/2}

* ENABLE
Ven EN_S 0 pwl(0 0 0.5u 0 0.501u {vdd})
Ren EN_S EN 50

* CONVERSIONS
* One conversion every 200 ns from 3 us: ARM rises, ZC rises 40 ns later and
* STOP rises T after ZC, for T = 2, 4, 8, 12, 16, 20, 25, 30, 35, 40 ns. Up to 35 ns the
* STOP edge one 25 MHz period earlier is also driven, so it lands between ARM
* and ZC and must be ignored.
Varm ARM_S 0 pwl(
+ 0 0 3000n 0 3001n {vdd} 3150n {vdd}
+ 3151n 0 3200n 0 3201n {vdd} 3350n {vdd}
+ 3351n 0 3400n 0 3401n {vdd} 3550n {vdd}
+ 3551n 0 3600n 0 3601n {vdd} 3750n {vdd}
+ 3751n 0 3800n 0 3801n {vdd} 3950n {vdd}
+ 3951n 0 4000n 0 4001n {vdd} 4150n {vdd}
+ 4151n 0 4200n 0 4201n {vdd} 4350n {vdd}
+ 4351n 0 4400n 0 4401n {vdd} 4550n {vdd}
+ 4551n 0 4600n 0 4601n {vdd} 4750n {vdd}
+ 4751n 0 4800n 0 4801n {vdd} 4950n {vdd}
+ 4951n 0
+ )
Rarm ARM_S ARM 50
Vzc ZC_S 0 pwl(
+ 0 0 3040n 0 3040.3n {vdd} 3060n {vdd}
+ 3060.3n 0 3240n 0 3240.3n {vdd} 3260n {vdd}
+ 3260.3n 0 3440n 0 3440.3n {vdd} 3460n {vdd}
+ 3460.3n 0 3640n 0 3640.3n {vdd} 3660n {vdd}
+ 3660.3n 0 3840n 0 3840.3n {vdd} 3860n {vdd}
+ 3860.3n 0 4040n 0 4040.3n {vdd} 4060n {vdd}
+ 4060.3n 0 4240n 0 4240.3n {vdd} 4260n {vdd}
+ 4260.3n 0 4440n 0 4440.3n {vdd} 4460n {vdd}
+ 4460.3n 0 4640n 0 4640.3n {vdd} 4660n {vdd}
+ 4660.3n 0 4840n 0 4840.3n {vdd} 4860n {vdd}
+ 4860.3n 0
+ )
Rzc ZC_S ZC 50
Vstop STOP_S 0 pwl(
+ 0 0 3002n 0 3002.5n {vdd} 3022n {vdd}
+ 3022.5n 0 3042n 0 3042.5n {vdd} 3062n {vdd}
+ 3062.5n 0 3204n 0 3204.5n {vdd} 3224n {vdd}
+ 3224.5n 0 3244n 0 3244.5n {vdd} 3264n {vdd}
+ 3264.5n 0 3408n 0 3408.5n {vdd} 3428n {vdd}
+ 3428.5n 0 3448n 0 3448.5n {vdd} 3468n {vdd}
+ 3468.5n 0 3612n 0 3612.5n {vdd} 3632n {vdd}
+ 3632.5n 0 3652n 0 3652.5n {vdd} 3672n {vdd}
+ 3672.5n 0 3816n 0 3816.5n {vdd} 3836n {vdd}
+ 3836.5n 0 3856n 0 3856.5n {vdd} 3876n {vdd}
+ 3876.5n 0 4020n 0 4020.5n {vdd} 4040n {vdd}
+ 4040.5n 0 4060n 0 4060.5n {vdd} 4080n {vdd}
+ 4080.5n 0 4225n 0 4225.5n {vdd} 4245n {vdd}
+ 4245.5n 0 4265n 0 4265.5n {vdd} 4285n {vdd}
+ 4285.5n 0 4430n 0 4430.5n {vdd} 4450n {vdd}
+ 4450.5n 0 4470n 0 4470.5n {vdd} 4490n {vdd}
+ 4490.5n 0 4635n 0 4635.5n {vdd} 4655n {vdd}
+ 4655.5n 0 4675n 0 4675.5n {vdd} 4695n {vdd}
+ 4695.5n 0 4880n 0 4880.5n {vdd} 4900n {vdd}
+ 4900.5n 0
+ )
Rstop STOP_S STOP 50
Xtac VDDD 0 EN ZC STOP ARM TAC_OUT IB_TAC tac
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

.control
set num_threads=1
save v(zc) v(stop) v(arm) v(tac_out) v(half)
* The step is held to 0.25 ns: with the default of 0.5 ns the solver stalled
* at the ARM edge of the last conversion at slow_hot (doc/failures.md).
tran 0.5n 5000n 0 0.25n

* SAMPLES
* Each sample is read 20 ns after its STOP edge, while the value is held. The
* measures write to /dev/null, so that only the two figures are printed.
let width=vector(10)
let level=vector(10)
compose planned values 2n 4n 8n 12n 16n 20n 25n 30n 35n 40n
let index=0
foreach conversion 1 2 3 4 5 6 7 8 9 10
  meas tran zc_edge when v(zc)=v(half) rise=$conversion > /dev/null
  meas tran stop_edge when v(stop)=v(half) rise=1 td=$&zc_edge > /dev/null
  let read=stop_edge+20n
  meas tran sample find v(tac_out) at=$&read > /dev/null
  let width[index]=stop_edge-zc_edge
  let level[index]=sample
  let index=index+1
end

* BEST-FIT LINE
* INL is the largest distance of a sample from the least-squares line, in
* percent of the line's rise from 2 ns to 40 ns.
let width_mean=mean(width)
let level_mean=mean(level)
let slope=mean((width-width_mean)*(level-level_mean))/mean((width-width_mean)^2)
let offset=level_mean-slope*width_mean
let residual=level-(offset+slope*width)
let inl_pct=100*vecmax(abs(residual))/(slope*38n)
let gain_mv_ns=slope*1e-6

* CHECKS
* A measure that finds nothing keeps an old value, so every width must match
* its planned value and every sample must have charged.
let width_error=vecmax(abs(width-planned))
let lowest=vecmin(level)
if width_error < 1n & lowest > 0
  print inl_pct
  print gain_mv_ns

  * CONVERSIONS TABLE
  * The datasheet's TAC plot draws each conversion and its distance from the
  * line beside the model's record.
  set tranplot=$curplot
  setplot new
  let interval_ns={$tranplot}.width*1e9
  let tac_v={$tranplot}.level
  let inl_pct={$tranplot}.residual*100/({$tranplot}.slope*38n)
  setscale interval_ns
  set wr_singlescale
  set wr_vecnames
  wrdata conversions.txt tac_v inl_pct
else
  echo "ERROR: a conversion was not measured"
end
.endc
