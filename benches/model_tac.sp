giro-cross model TAC: conversions of 1 to 45 ns, the model records' whole range
.include ../circuits/bias.sp
.include ../circuits/tac.sp

* SUPPLIES
Vdda VDDA_S 0 pwl(0 0 0.3u {vdd})
Rdda VDDA_S VDDA 0.5
Cdda VDDA 0 1n
Vddd VDDD_S 0 pwl(0 0 0.3u {vdd})
Rddd VDDD_S VDDD 0.5
Cddd VDDD 0 1n

* BIAS
Ven EN_S 0 pwl(0 0 0.5u 0 0.501u {vdd})
Ren EN_S EN 50
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
XLcsa IB_CSA IB_CSA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLsh IB_SH IB_SH VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLcmp IB_CMP IB_CMP VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1

* CONVERSIONS
* One conversion every 200 ns from 3 us: ARM rises, a STOP edge 10 ns later
* finds the TAC idle, ZC rises at 40 ns and STOP rises T after ZC, for
* T = 1, 2, 4, 8, 12, 16, 20, 25, 30, 35, 40 and 45 ns.
Varm ARM_S 0 pwl(
+ 0 0
+ 3000n 0 3001n {vdd} 3150n {vdd} 3151n 0
+ 3200n 0 3201n {vdd} 3350n {vdd} 3351n 0
+ 3400n 0 3401n {vdd} 3550n {vdd} 3551n 0
+ 3600n 0 3601n {vdd} 3750n {vdd} 3751n 0
+ 3800n 0 3801n {vdd} 3950n {vdd} 3951n 0
+ 4000n 0 4001n {vdd} 4150n {vdd} 4151n 0
+ 4200n 0 4201n {vdd} 4350n {vdd} 4351n 0
+ 4400n 0 4401n {vdd} 4550n {vdd} 4551n 0
+ 4600n 0 4601n {vdd} 4750n {vdd} 4751n 0
+ 4800n 0 4801n {vdd} 4950n {vdd} 4951n 0
+ 5000n 0 5001n {vdd} 5150n {vdd} 5151n 0
+ 5200n 0 5201n {vdd} 5350n {vdd} 5351n 0
+ )
Rarm ARM_S ARM 50
Vzc ZC_S 0 pwl(
+ 0 0
+ 3040n 0 3040.3n {vdd} 3090n {vdd} 3090.3n 0
+ 3240n 0 3240.3n {vdd} 3290n {vdd} 3290.3n 0
+ 3440n 0 3440.3n {vdd} 3490n {vdd} 3490.3n 0
+ 3640n 0 3640.3n {vdd} 3690n {vdd} 3690.3n 0
+ 3840n 0 3840.3n {vdd} 3890n {vdd} 3890.3n 0
+ 4040n 0 4040.3n {vdd} 4090n {vdd} 4090.3n 0
+ 4240n 0 4240.3n {vdd} 4290n {vdd} 4290.3n 0
+ 4440n 0 4440.3n {vdd} 4490n {vdd} 4490.3n 0
+ 4640n 0 4640.3n {vdd} 4690n {vdd} 4690.3n 0
+ 4840n 0 4840.3n {vdd} 4890n {vdd} 4890.3n 0
+ 5040n 0 5040.3n {vdd} 5090n {vdd} 5090.3n 0
+ 5240n 0 5240.3n {vdd} 5290n {vdd} 5290.3n 0
+ )
Rzc ZC_S ZC 50
Vstop STOP_S 0 pwl(
+ 0 0
+ 3010n 0 3010.5n {vdd} 3030n {vdd} 3030.5n 0
+ 3041n 0 3041.5n {vdd} 3061n {vdd} 3061.5n 0
+ 3210n 0 3210.5n {vdd} 3230n {vdd} 3230.5n 0
+ 3242n 0 3242.5n {vdd} 3262n {vdd} 3262.5n 0
+ 3410n 0 3410.5n {vdd} 3430n {vdd} 3430.5n 0
+ 3444n 0 3444.5n {vdd} 3464n {vdd} 3464.5n 0
+ 3610n 0 3610.5n {vdd} 3630n {vdd} 3630.5n 0
+ 3648n 0 3648.5n {vdd} 3668n {vdd} 3668.5n 0
+ 3810n 0 3810.5n {vdd} 3830n {vdd} 3830.5n 0
+ 3852n 0 3852.5n {vdd} 3872n {vdd} 3872.5n 0
+ 4010n 0 4010.5n {vdd} 4030n {vdd} 4030.5n 0
+ 4056n 0 4056.5n {vdd} 4076n {vdd} 4076.5n 0
+ 4210n 0 4210.5n {vdd} 4230n {vdd} 4230.5n 0
+ 4260n 0 4260.5n {vdd} 4280n {vdd} 4280.5n 0
+ 4410n 0 4410.5n {vdd} 4430n {vdd} 4430.5n 0
+ 4465n 0 4465.5n {vdd} 4485n {vdd} 4485.5n 0
+ 4610n 0 4610.5n {vdd} 4630n {vdd} 4630.5n 0
+ 4670n 0 4670.5n {vdd} 4690n {vdd} 4690.5n 0
+ 4810n 0 4810.5n {vdd} 4830n {vdd} 4830.5n 0
+ 4875n 0 4875.5n {vdd} 4895n {vdd} 4895.5n 0
+ 5010n 0 5010.5n {vdd} 5030n {vdd} 5030.5n 0
+ 5080n 0 5080.5n {vdd} 5100n {vdd} 5100.5n 0
+ 5210n 0 5210.5n {vdd} 5230n {vdd} 5230.5n 0
+ 5285n 0 5285.5n {vdd} 5305n {vdd} 5305.5n 0
+ )
Rstop STOP_S STOP 50
Xtac VDDD 0 EN ZC STOP ARM TAC_OUT IB_TAC tac
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

.control
set num_threads=1
save v(arm) v(zc) v(stop) v(tac_out)
* The step is held to 0.25 ns, as in the tac bench.
tran 0.5n 5400n 0 0.25n
let arm = v(arm)
let zc = v(zc)
let stop = v(stop)
let tac_out = v(tac_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tac.txt arm zc stop tac_out
.endc
.end
