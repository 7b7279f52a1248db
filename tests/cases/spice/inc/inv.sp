.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=2
.ends
