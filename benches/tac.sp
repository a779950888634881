giro-cross tac: TAC gain and integral nonlinearity over 2 to 40 ns
.include ../circuits/bias.sp
.include ../circuits/tac.sp

* BIAS
Xbias VDDA 0 EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
XLcsa IB_CSA IB_CSA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLsh IB_SH IB_SH VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1
XLcmp IB_CMP IB_CMP VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1

* SUPPLIES, CONVERSIONS AND MEASURES, shared with tac_core
.include tac_conversions.inc
.end
