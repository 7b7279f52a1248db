.subckt bad a b vdd vss
.option reltol=1e-4
.ends
