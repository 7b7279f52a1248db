.subckt bad a b vdd vss
.end
.ends
