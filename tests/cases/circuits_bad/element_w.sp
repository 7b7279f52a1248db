.subckt bad a b vdd vss
Wswitch a b Vsense swmod
.ends
