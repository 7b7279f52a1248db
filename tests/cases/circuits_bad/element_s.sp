.subckt bad a b vdd vss
Sswitch a b vdd 0 swmod
.ends
