.subckt cal_logic VDDD VSSD CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY

* INPUT BRIDGE
* One threshold at mid-supply, so COMP between the rails is never read as unknown.
aread [%vd(CLK VSSD) %vd(EN VSSD) %vd(COMP VSSD)] [clk_d en_d comp_d] cal_read
.model cal_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC IN ICARUS
* Icarus runs once per ngspice process, so a deck may hold one cal_logic and
* one transient. A second instance crashes ngspice, and after a reset the logic
* no longer runs. The delay stands in for the clock-to-output time of the flops.
* make rtl writes the d_cosim model line beside the build. Without the build
* d_cosim only warns and the deck would run on without the logic, so a missing
* include stops it here instead.
alogic [clk_d en_d comp_d] [wake_d mute_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d cal_err_d ready_d] cal_model
.include ../build/rtl/giro_cal_cosim.inc

* OUTPUT BRIDGE
adrive [wake_d mute_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d cal_err_d ready_d]
+ [%vd(wake_a VSSD) %vd(mute_a VSSD) %vd(trim0_a VSSD) %vd(trim1_a VSSD) %vd(trim2_a VSSD)
+ %vd(trim3_a VSSD) %vd(trim4_a VSSD) %vd(trim5_a VSSD) %vd(cal_err_a VSSD) %vd(ready_a VSSD)] cal_drive
.model cal_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xwake WAKE wake_a VDDD VSSD sg13g2_buf_1
xmute MUTE mute_a VDDD VSSD sg13g2_buf_1
xtrim0 TRIM0 trim0_a VDDD VSSD sg13g2_buf_1
xtrim1 TRIM1 trim1_a VDDD VSSD sg13g2_buf_1
xtrim2 TRIM2 trim2_a VDDD VSSD sg13g2_buf_1
xtrim3 TRIM3 trim3_a VDDD VSSD sg13g2_buf_1
xtrim4 TRIM4 trim4_a VDDD VSSD sg13g2_buf_1
xtrim5 TRIM5 trim5_a VDDD VSSD sg13g2_buf_1
xcal_err CAL_ERR cal_err_a VDDD VSSD sg13g2_buf_1
xready READY ready_a VDDD VSSD sg13g2_buf_1

.ends
