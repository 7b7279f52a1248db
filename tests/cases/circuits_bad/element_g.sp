.subckt bad a b vdd vss
Gm a 0 b 0 1m
.ends
