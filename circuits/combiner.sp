.subckt combiner a0 a1 a2 a3 c0 c1 c2 c3 y vdd vss

* pull-down branches, y low while a_m and c_m are both high
* the a input sits next to y because its rising edge starts the pulse while c is already on,
* so the inner node is at ground and only y has to move.
Nna0a y a0 ny0 vss nmos_rvt l=20n nfin=1 $ three fins give y about 20 ps edges into the driver
Nna0b y a0 ny0 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna0c y a0 ny0 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc0a ny0 c0 vss vss nmos_rvt l=20n nfin=1 $ same as its partner in the stack
Nnc0b ny0 c0 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc0c ny0 c0 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna1a y a1 ny1 vss nmos_rvt l=20n nfin=1 $ three fins give y about 20 ps edges into the driver
Nna1b y a1 ny1 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna1c y a1 ny1 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc1a ny1 c1 vss vss nmos_rvt l=20n nfin=1 $ same as its partner in the stack
Nnc1b ny1 c1 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc1c ny1 c1 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna2a y a2 ny2 vss nmos_rvt l=20n nfin=1 $ three fins give y about 20 ps edges into the driver
Nna2b y a2 ny2 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna2c y a2 ny2 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc2a ny2 c2 vss vss nmos_rvt l=20n nfin=1 $ same as its partner in the stack
Nnc2b ny2 c2 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc2c ny2 c2 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna3a y a3 ny3 vss nmos_rvt l=20n nfin=1 $ three fins give y about 20 ps edges into the driver
Nna3b y a3 ny3 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna3c y a3 ny3 vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc3a ny3 c3 vss vss nmos_rvt l=20n nfin=1 $ same as its partner in the stack
Nnc3b ny3 c3 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnc3c ny3 c3 vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

* pull-up branches, y high while c_m and a_(m+1) are both low
* here c switches last, so it sits next to y.
Npc0a y c0 py0 vdd pmos_rvt l=20n nfin=1 $ a fin more than the nmos, so y rises and falls at the same rate
Npc0b y c0 py0 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc0c y c0 py0 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc0d y c0 py0 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa0a py0 a1 vdd vdd pmos_rvt l=20n nfin=1 $ same as its partner in the stack
Npa0b py0 a1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa0c py0 a1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa0d py0 a1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc1a y c1 py1 vdd pmos_rvt l=20n nfin=1 $ a fin more than the nmos, so y rises and falls at the same rate
Npc1b y c1 py1 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc1c y c1 py1 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc1d y c1 py1 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa1a py1 a2 vdd vdd pmos_rvt l=20n nfin=1 $ same as its partner in the stack
Npa1b py1 a2 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa1c py1 a2 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa1d py1 a2 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc2a y c2 py2 vdd pmos_rvt l=20n nfin=1 $ a fin more than the nmos, so y rises and falls at the same rate
Npc2b y c2 py2 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc2c y c2 py2 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc2d y c2 py2 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa2a py2 a3 vdd vdd pmos_rvt l=20n nfin=1 $ same as its partner in the stack
Npa2b py2 a3 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa2c py2 a3 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa2d py2 a3 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc3a y c3 py3 vdd pmos_rvt l=20n nfin=1 $ a fin more than the nmos, so y rises and falls at the same rate
Npc3b y c3 py3 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc3c y c3 py3 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npc3d y c3 py3 vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa3a py3 a0 vdd vdd pmos_rvt l=20n nfin=1 $ same as its partner in the stack
Npa3b py3 a0 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa3c py3 a0 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa3d py3 a0 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

Cny0 ny0 vss {0.15f*cscale*wscale}
Cny1 ny1 vss {0.15f*cscale*wscale}
Cny2 ny2 vss {0.15f*cscale*wscale}
Cny3 ny3 vss {0.15f*cscale*wscale}
Cpy0 py0 vss {0.15f*cscale*wscale}
Cpy1 py1 vss {0.15f*cscale*wscale}
Cpy2 py2 vss {0.15f*cscale*wscale}
Cpy3 py3 vss {0.15f*cscale*wscale}
.ends
