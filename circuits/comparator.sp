.subckt comparator VDDD VSSD EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP

* POWER-DOWN SWITCHES
* Both rails are pulled to VSSD while EN is low. Left floating they stop the
* operating point from converging at slow_cold.
XENB enable_b EN VDDD VSSD sg13g2_inv_1
XSWL load_rail enable_b VDDD VDDD sg13_lv_pmos w=30u l=0.13u ng=6    ; 200 uA at about 16 mV
XSWM mirror_rail enable_b VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1    ; 18 uA at 9 mV
XOFFL load_rail enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFM mirror_rail enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFN nbias enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFK sink_bias enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFD dac_bias enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFX out4 enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFFC decision enable_b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1

* BIAS MIRRORS
XPD IB_CMP IB_CMP mirror_rail VDDD sg13_lv_pmos w=8u l=2u ng=4    ; 2 um fingers, 2.5 uA each
XPN nbias IB_CMP mirror_rail VDDD sg13_lv_pmos w=4u l=2u ng=2    ; 5 uA
XPDAC dac_bias IB_CMP mirror_rail VDDD sg13_lv_pmos w=2u l=2u ng=1    ; 2.5 uA
XPK sink_bias IB_CMP mirror_rail VDDD sg13_lv_pmos w=8u l=2u ng=4    ; 10 uA
XNK sink_bias sink_bias VSSD VSSD sg13_lv_nmos w=1u l=0.5u ng=1    ; short, for a small sink at the decision node
XND nbias nbias VSSD VSSD sg13_lv_nmos w=8u l=2u ng=1    ; tail unit, 5 uA
XNDAC dac_bias dac_bias VSSD VSSD sg13_lv_nmos w=0.5u l=16u ng=1 m=40    ; 62 nA per DAC unit

* STAGE 1
XM1A out1n FAST tail1 VSSD sg13_lv_nmos w=50u l=1u ng=10    ; 50 um2, kept small for its 0.2 pF at FAST
XM1B out1p VREF_F tail1 VSSD sg13_lv_nmos w=50u l=1u ng=10
XT1 tail1 nbias VSSD VSSD sg13_lv_nmos w=128u l=2u ng=16    ; 80 uA
XRL1A load_rail out1n VSSD rppd w=2u l=57.4u    ; drop 0.26 VDDD, gain about 5, wide for matching
XRL1B load_rail out1p VSSD rppd w=2u l=57.4u

* TRIM DAC
* Bit k is 2^k repeated units. Each group is steered by NMOS to out1p while
* its bit is set and by PMOS to out1n while it is clear. The LSB referred to
* FAST is the unit current over the first pair's gm, which runs in weak
* inversion, so it grows with temperature from 0.15 mV at slow_cold to 0.20 mV
* at fast_hot. The unit is sized for the range at slow_cold.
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
XM3A out3n out2p tail3 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XM3B out3p out2n tail3 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XT3 tail3 nbias VSSD VSSD sg13_lv_nmos w=32u l=2u ng=4    ; 20 uA
XRL3A load_rail out3n VSSD rppd w=0.5u l=81.4u    ; two stage 2 loads long, same drop
XRL3B load_rail out3p VSSD rppd w=0.5u l=81.4u

* STAGE 4
* The mirror makes the stage single-ended, and out4 balances exactly at the
* mirror's gate level. The resistor between them limits the swing to about
* 0.3 V each way, so the stage leaves the first lobe quickly.
XM4A out4 out3n tail4 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XM4B mirror4 out3p tail4 VSSD sg13_lv_nmos w=4u l=0.5u ng=2
XT4 tail4 nbias VSSD VSSD sg13_lv_nmos w=48u l=2u ng=6    ; 30 uA
XP4A out4 mirror4 load_rail VDDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XP4B mirror4 mirror4 load_rail VDDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XR4 out4 mirror4 VSSD rppd w=0.5u l=95u    ; 50 kOhm

* DECISION STAGE
* XP5 is two units of the mirror's PMOS and its sink carries the fourth tail's
* current, so the stage trips where stage 4 balances. The trip then follows
* VDDD exactly and no longer depends on an inverter's ratio.
XP5 decision out4 load_rail VDDD sg13_lv_pmos w=2.4u l=0.3u ng=2
XT5 decision sink_bias VSSD VSSD sg13_lv_nmos w=3u l=0.5u ng=3    ; 30 uA
XIP2 decision_b decision VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XIN2 decision_b decision VSSD VSSD sg13_lv_nmos w=0.6u l=0.13u ng=1

* OUTPUTS
XCOMP COMP decision_b EN VDDD VSSD sg13g2_and2_1
XZC ZC ARM COMP VDDD VSSD sg13g2_and2_1

.ends comparator
