* The cells of bench tac
* bias
.subckt bias A
.ends
* tac
.subckt tac A
.ends
