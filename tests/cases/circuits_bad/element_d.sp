.subckt bad a b vdd vss
Dclamp a b dmod
.ends
