.subckt bad a b vdd vss
Nn a b
.ends
