.subckt bad a b vdd vss
Zmes a b vss zmod
.ends
