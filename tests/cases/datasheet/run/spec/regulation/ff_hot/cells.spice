* The cells of bench regulation
* bias
.subckt bias vdd vss
.ends
* core, extracted by Magic
.subckt core a b
.ends
