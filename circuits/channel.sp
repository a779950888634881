.subckt channel VDDA VSSA VDDD VSSD EN IN TP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ARM STOP COMP ZC TAC_OUT

Xbias VDDA VSSA EN IB_CSA IB_SH IB_CMP IB_TAC VREF_CSA VREF_SH VREF_F bias
Xcsa VDDA VSSA EN WAKE IN OUT VREF_CSA IB_CSA TP csa
Xshaper VDDA VSSA EN OUT SLOW VREF_SH VREF_CSA IB_SH shaper
Xdiff VDDA VSSA SLOW FAST VREF_F MUTE differentiator
Xcomp VDDD VSSD EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP comparator
Xtac VDDD VSSD EN ZC STOP ARM TAC_OUT IB_TAC tac

* WIRE ESTIMATES
Cw_out OUT VSSA 10f
Cw_slow SLOW VSSA 10f
Cw_vref VREF_F VSSA 20f
Cw_zc ZC VSSD 5f

.ends channel
