.subckt bad a b vdd vss
Fmirror a 0 Vsense 1
.ends
