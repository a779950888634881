* The cells of bench tac_core
* tac, extracted by Magic
.subckt tac A
.ends
