.subckt bad a b vdd vss
Agate [a] [b] buffer
.ends
