.subckt bad a b vdd vss
Eamp a 0 b 0 10
.ends
