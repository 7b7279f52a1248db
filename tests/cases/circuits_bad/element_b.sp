.subckt bad a b vdd vss
Bsrc a 0 v={v(b)*2}
.ends
