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
* One conversion every 200 ns from 1.5 us: ARM rises, a STOP edge 10 ns later
* finds the TAC idle, ZC rises at 40 ns and STOP rises T after ZC, for
* T = 1, 2, 4, 8, 12, 16, 20, 25, 30, 35, 40 and 45 ns.
Varm ARM_S 0 pwl(
+ 0 0
+ 1500n 0 1501n {vdd} 1650n {vdd} 1651n 0
+ 1700n 0 1701n {vdd} 1850n {vdd} 1851n 0
+ 1900n 0 1901n {vdd} 2050n {vdd} 2051n 0
+ 2100n 0 2101n {vdd} 2250n {vdd} 2251n 0
+ 2300n 0 2301n {vdd} 2450n {vdd} 2451n 0
+ 2500n 0 2501n {vdd} 2650n {vdd} 2651n 0
+ 2700n 0 2701n {vdd} 2850n {vdd} 2851n 0
+ 2900n 0 2901n {vdd} 3050n {vdd} 3051n 0
+ 3100n 0 3101n {vdd} 3250n {vdd} 3251n 0
+ 3300n 0 3301n {vdd} 3450n {vdd} 3451n 0
+ 3500n 0 3501n {vdd} 3650n {vdd} 3651n 0
+ 3700n 0 3701n {vdd} 3850n {vdd} 3851n 0
+ )
Rarm ARM_S ARM 50
Vzc ZC_S 0 pwl(
+ 0 0
+ 1540n 0 1540.3n {vdd} 1590n {vdd} 1590.3n 0
+ 1740n 0 1740.3n {vdd} 1790n {vdd} 1790.3n 0
+ 1940n 0 1940.3n {vdd} 1990n {vdd} 1990.3n 0
+ 2140n 0 2140.3n {vdd} 2190n {vdd} 2190.3n 0
+ 2340n 0 2340.3n {vdd} 2390n {vdd} 2390.3n 0
+ 2540n 0 2540.3n {vdd} 2590n {vdd} 2590.3n 0
+ 2740n 0 2740.3n {vdd} 2790n {vdd} 2790.3n 0
+ 2940n 0 2940.3n {vdd} 2990n {vdd} 2990.3n 0
+ 3140n 0 3140.3n {vdd} 3190n {vdd} 3190.3n 0
+ 3340n 0 3340.3n {vdd} 3390n {vdd} 3390.3n 0
+ 3540n 0 3540.3n {vdd} 3590n {vdd} 3590.3n 0
+ 3740n 0 3740.3n {vdd} 3790n {vdd} 3790.3n 0
+ )
Rzc ZC_S ZC 50
Vstop STOP_S 0 pwl(
+ 0 0
+ 1510n 0 1510.5n {vdd} 1530n {vdd} 1530.5n 0
+ 1541n 0 1541.5n {vdd} 1561n {vdd} 1561.5n 0
+ 1710n 0 1710.5n {vdd} 1730n {vdd} 1730.5n 0
+ 1742n 0 1742.5n {vdd} 1762n {vdd} 1762.5n 0
+ 1910n 0 1910.5n {vdd} 1930n {vdd} 1930.5n 0
+ 1944n 0 1944.5n {vdd} 1964n {vdd} 1964.5n 0
+ 2110n 0 2110.5n {vdd} 2130n {vdd} 2130.5n 0
+ 2148n 0 2148.5n {vdd} 2168n {vdd} 2168.5n 0
+ 2310n 0 2310.5n {vdd} 2330n {vdd} 2330.5n 0
+ 2352n 0 2352.5n {vdd} 2372n {vdd} 2372.5n 0
+ 2510n 0 2510.5n {vdd} 2530n {vdd} 2530.5n 0
+ 2556n 0 2556.5n {vdd} 2576n {vdd} 2576.5n 0
+ 2710n 0 2710.5n {vdd} 2730n {vdd} 2730.5n 0
+ 2760n 0 2760.5n {vdd} 2780n {vdd} 2780.5n 0
+ 2910n 0 2910.5n {vdd} 2930n {vdd} 2930.5n 0
+ 2965n 0 2965.5n {vdd} 2985n {vdd} 2985.5n 0
+ 3110n 0 3110.5n {vdd} 3130n {vdd} 3130.5n 0
+ 3170n 0 3170.5n {vdd} 3190n {vdd} 3190.5n 0
+ 3310n 0 3310.5n {vdd} 3330n {vdd} 3330.5n 0
+ 3375n 0 3375.5n {vdd} 3395n {vdd} 3395.5n 0
+ 3510n 0 3510.5n {vdd} 3530n {vdd} 3530.5n 0
+ 3580n 0 3580.5n {vdd} 3600n {vdd} 3600.5n 0
+ 3710n 0 3710.5n {vdd} 3730n {vdd} 3730.5n 0
+ 3785n 0 3785.5n {vdd} 3805n {vdd} 3805.5n 0
+ )
Rstop STOP_S STOP 50
Xtac VDDD 0 EN ZC STOP ARM TAC_OUT IB_TAC tac
* next stage, the eight-channel block's sampler, estimated
Ctac_load TAC_OUT 0 50f

.control
set num_threads=1
save v(arm) v(zc) v(stop) v(tac_out)
* The step is held to 0.25 ns, as in the tac bench.
tran 0.5n 3900n 0 0.25n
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
