* The cells of bench core
* comparator, extracted by Magic
.subckt comparator A
.ends
