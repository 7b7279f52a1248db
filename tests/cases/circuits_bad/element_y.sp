.subckt bad a b vdd vss
Ytx a 0 b 0 txl
.ends
