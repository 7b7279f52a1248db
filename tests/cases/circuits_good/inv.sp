.SUBCKT inv a y vdd vss
.param nfin_n=2
* pull-down and pull-up
Nn y a vss vss nmos_rvt l=20n nfin={nfin_n} $ M1 of the old sketch, m=2 there is two instances here
np y a vdd vdd pmos_lvt L = 20n nfin=2 ; the V source that fed it is gone

Cy y vss {0.15f * cscale * wscale}
.ends inv
