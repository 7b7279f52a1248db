.subckt bad a b vdd vss
Kcouple La Lb 0.9
.ends
