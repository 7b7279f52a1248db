.subckt bad a b vdd vss
Cwire a vss {0.15f*wscale}
.ends
