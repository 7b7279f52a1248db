.subckt bad a b vdd vss
Htrans a 0 Vsense 1k
.ends
