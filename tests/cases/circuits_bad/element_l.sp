.subckt bad a b vdd vss
Lchoke a b 1n
.ends
