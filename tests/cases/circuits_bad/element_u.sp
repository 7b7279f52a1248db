.subckt bad a b vdd vss
Urc a b 0 urcmod l=1u n=10
.ends
