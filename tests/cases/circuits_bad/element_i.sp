.subckt bad a b vdd vss
Ibias vdd a 10u
.ends
