.subckt bad a b vdd vss
.tran 1p 1n
.ends
