.subckt bad a b vdd vss
C1 a vss 1f
.ends
