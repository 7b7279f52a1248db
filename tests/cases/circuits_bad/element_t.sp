.subckt bad a b vdd vss
Tdelay a 0 b 0 z0=50 td=10p
.ends
