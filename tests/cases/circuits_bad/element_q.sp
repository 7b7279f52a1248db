.subckt bad a b vdd vss
Qbjt a b vss qmod
.ends
