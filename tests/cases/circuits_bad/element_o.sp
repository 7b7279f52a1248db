.subckt bad a b vdd vss
Oline a 0 b 0 lossy
.ends
