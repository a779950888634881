.subckt comparator VDDD VSSD EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP

* POWER-DOWN SWITCHES
* Both rails are pulled to VSSD while EN is low. Left floating they stop the
* operating point from converging at slow_cold.
XENB enable_b EN VDDD VSSD sg13g2_inv_1
XSWL load_rail enable_b VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4    ; 150 uA at 16 mV
XSWM mirror_rail enable_b VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1    ; 18 uA at 9 mV
XOFFL load_rail enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFM mirror_rail enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFN nbias enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFD dac_bias enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFX out3 enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1

* BIAS MIRRORS
XPD IB_CMP IB_CMP mirror_rail VDDD sg13_lv_pmos w=8u l=2u ng=4    ; 2 um fingers, 2.5 uA each
XPN nbias IB_CMP mirror_rail VDDD sg13_lv_pmos w=4u l=2u ng=2    ; 5 uA
XPDAC dac_bias IB_CMP mirror_rail VDDD sg13_lv_pmos w=2u l=2u ng=1    ; 2.5 uA
XND nbias nbias VSSD VSSD sg13_lv_nmos w=8u l=2u ng=1    ; tail unit, 5 uA
XNDAC dac_bias dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1 m=62    ; 40 nA per DAC unit

* STAGE 1
XM1A out1n FAST tail1 VSSD sg13_lv_nmos w=50u l=1u ng=10    ; 50 um2, 0.2 pF at FAST, offset sigma 0.7 mV
XM1B out1p VREF_F tail1 VSSD sg13_lv_nmos w=50u l=1u ng=10
XT1 tail1 nbias VSSD VSSD sg13_lv_nmos w=128u l=2u ng=16    ; 80 uA
XRL1A load_rail out1n VSSD rppd w=2u l=57.4u    ; drop 0.26 VDDD, gain 4.8, wide for matching
XRL1B load_rail out1p VSSD rppd w=2u l=57.4u

* TRIM DAC
* Bit k is 2^k repeated units. Each group is steered by NMOS to out1p while
* its bit is set and by PMOS to out1n while it is clear. The units sit at the
* outputs' drain voltage, about 10 % above the reference current, which puts
* the LSB near 0.12 mV at FAST.
XU0_0 bit0 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU1_0 bit1 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU1_1 bit1 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU2_0 bit2 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU2_1 bit2 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU2_2 bit2 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU2_3 bit2 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_0 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_1 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_2 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_3 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_4 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_5 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_6 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU3_7 bit3 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_0 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_1 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_2 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_3 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_4 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_5 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_6 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_7 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_8 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_9 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_10 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_11 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_12 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_13 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_14 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU4_15 bit4 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_0 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_1 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_2 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_3 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_4 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_5 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_6 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_7 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_8 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_9 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_10 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_11 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_12 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_13 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_14 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_15 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_16 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_17 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_18 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_19 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_20 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_21 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_22 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_23 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_24 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_25 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_26 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_27 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_28 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_29 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_30 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XU5_31 bit5 dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XSP0 out1p TRIM0 bit0 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN0 out1n TRIM0 bit0 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP1 out1p TRIM1 bit1 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN1 out1n TRIM1 bit1 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP2 out1p TRIM2 bit2 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN2 out1n TRIM2 bit2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP3 out1p TRIM3 bit3 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN3 out1n TRIM3 bit3 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP4 out1p TRIM4 bit4 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN4 out1n TRIM4 bit4 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP5 out1p TRIM5 bit5 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN5 out1n TRIM5 bit5 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* HALF-LSB CELL
* One unit into out1n while MUTE is high lowers the threshold by half an LSB.
XUH half dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1
XSH out1n MUTE half VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XSHD load_rail MUTE half VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* STAGE 2
XM2A out2n out1p tail2 VSSD sg13_lv_nmos w=8u l=1.6u ng=2    ; 12.8 um2, 0.35 mV at FAST
XM2B out2p out1n tail2 VSSD sg13_lv_nmos w=8u l=1.6u ng=2
XT2 tail2 nbias VSSD VSSD sg13_lv_nmos w=64u l=2u ng=8    ; 40 uA
XRL2A load_rail out2n VSSD rppd w=0.5u l=40.7u    ; drop 0.38 VDDD, keeps stage 3 saturated at fast_hot
XRL2B load_rail out2p VSSD rppd w=0.5u l=40.7u

* STAGE 3
XM3A out3 out2n tail3 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XM3B out3b out2p tail3 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XT3 tail3 nbias VSSD VSSD sg13_lv_nmos w=48u l=2u ng=6    ; 30 uA
XRL3A load_rail out3 VSSD rppd w=0.5u l=77.4u    ; out3 at the inverter threshold
XRL3B load_rail out3b VSSD rppd w=0.5u l=77.4u

* INVERTERS AND OUTPUTS
* Once trimmed, out3 rests at the first inverter's threshold, so both
* inverters draw crossover current (10 uA at tt, 50 uA at fast_hot). Minimum
* devices keep it low and keep the Miller load off out3.
XIP inv_out out3 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN inv_out out3 VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u ng=1
XIP2 buf_in inv_out VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN2 buf_in inv_out VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u ng=1
XCOMP COMP buf_in EN VDDD VSSD sg13g2_and2_1
XZC ZC ARM COMP VDDD VSSD sg13g2_and2_1

.ends comparator
