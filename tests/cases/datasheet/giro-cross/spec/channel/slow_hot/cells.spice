* The cells of bench x
* comparator, extracted by Magic
.subckt comparator A
.ends
* bias
.subckt bias A
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
