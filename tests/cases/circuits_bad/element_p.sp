.subckt bad a b vdd vss
Pline a b 0 vdd vss 0 pmod
.ends
