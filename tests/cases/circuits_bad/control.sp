.subckt bad a b vdd vss
Nn a b vss vss nmos_rvt l=20n nfin=2
.ends
.control
run
.endc
