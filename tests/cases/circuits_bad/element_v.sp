.subckt bad a b vdd vss
Vdd vdd 0 0.7
.ends
