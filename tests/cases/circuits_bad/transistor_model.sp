.subckt bad a b vdd vss
Nn a b vss vss nch l=20n nfin=2
.ends
