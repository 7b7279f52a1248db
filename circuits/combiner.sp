.subckt combiner a0 a1 a2 a3 c0 c1 c2 c3 y vdd vss

* pull-down branches, y low while a_m and c_m are both high
* The a input sits next to y because its rising edge starts the pulse while c is already on,
* so the inner node is at ground and only y has to move.
Nna0 y a0 ny0 vss nmos_rvt l=20n nfin=3 $ three fins give y about 20 ps edges into the driver
Nnc0 ny0 c0 vss vss nmos_rvt l=20n nfin=3 $ same as its partner in the stack
Nna1 y a1 ny1 vss nmos_rvt l=20n nfin=3 $ three fins give y about 20 ps edges into the driver
Nnc1 ny1 c1 vss vss nmos_rvt l=20n nfin=3 $ same as its partner in the stack
Nna2 y a2 ny2 vss nmos_rvt l=20n nfin=3 $ three fins give y about 20 ps edges into the driver
Nnc2 ny2 c2 vss vss nmos_rvt l=20n nfin=3 $ same as its partner in the stack
Nna3 y a3 ny3 vss nmos_rvt l=20n nfin=3 $ three fins give y about 20 ps edges into the driver
Nnc3 ny3 c3 vss vss nmos_rvt l=20n nfin=3 $ same as its partner in the stack

* pull-up branches, y high while c_m and a_(m+1) are both low
* Here c switches last, so it sits next to y.
Npc0 y c0 py0 vdd pmos_rvt l=20n nfin=4 $ a fin more than the nmos, so y rises and falls at the same rate
Npa0 py0 a1 vdd vdd pmos_rvt l=20n nfin=4 $ same as its partner in the stack
Npc1 y c1 py1 vdd pmos_rvt l=20n nfin=4 $ a fin more than the nmos, so y rises and falls at the same rate
Npa1 py1 a2 vdd vdd pmos_rvt l=20n nfin=4 $ same as its partner in the stack
Npc2 y c2 py2 vdd pmos_rvt l=20n nfin=4 $ a fin more than the nmos, so y rises and falls at the same rate
Npa2 py2 a3 vdd vdd pmos_rvt l=20n nfin=4 $ same as its partner in the stack
Npc3 y c3 py3 vdd pmos_rvt l=20n nfin=4 $ a fin more than the nmos, so y rises and falls at the same rate
Npa3 py3 a0 vdd vdd pmos_rvt l=20n nfin=4 $ same as its partner in the stack

Cny0 ny0 vss {0.15f*cscale*wscale}
Cny1 ny1 vss {0.15f*cscale*wscale}
Cny2 ny2 vss {0.15f*cscale*wscale}
Cny3 ny3 vss {0.15f*cscale*wscale}
Cpy0 py0 vss {0.15f*cscale*wscale}
Cpy1 py1 vss {0.15f*cscale*wscale}
Cpy2 py2 vss {0.15f*cscale*wscale}
Cpy3 py3 vss {0.15f*cscale*wscale}
.ends
