.subckt bad a b vdd vss
R1 a b 100
.ends
