.subckt bad a b vdd vss
C1 a vss
.ends
