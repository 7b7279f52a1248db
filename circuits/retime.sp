.subckt retime d clk q vdd vss

* local clock phases
Nca ckb clk vdd vdd pmos_rvt l=20n nfin=2 $ one small gate on the clk4 net
Ncb ckb clk vss vss nmos_rvt l=20n nfin=2 $ one small gate on the clk4 net
Ncc ck ckb vdd vdd pmos_rvt l=20n nfin=2 $ drives four pass gates
Ncd ck ckb vss vss nmos_rvt l=20n nfin=2 $ drives four pass gates

* master, transparent while clk is high
Nm1a m1 ckb d vdd pmos_rvt l=20n nfin=1 $ minimum, light load on the latch output
Nm1b m1 ck d vss nmos_rvt l=20n nfin=1 $ minimum
Nm2a m2 m1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nm2b m2 m1 vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nm3a mf m2 vdd vdd pmos_rvt l=40n nfin=1 $ long and weak so d can overwrite it
Nm3b mf m2 vss vss nmos_rvt l=40n nfin=1 $ long and weak so d can overwrite it
Nm4a m1 ck mf vdd pmos_rvt l=20n nfin=1 $ closes the loop while clk is low
Nm4b m1 ckb mf vss nmos_rvt l=20n nfin=1 $ closes the loop while clk is low

* slave, transparent while clk is low
Ns1a s1 ck m2 vdd pmos_rvt l=20n nfin=1 $ minimum
Ns1b s1 ckb m2 vss nmos_rvt l=20n nfin=1 $ minimum
Ns2a q s1 vdd vdd pmos_rvt l=20n nfin=3 $ drives the logic input and wire
Ns2b q s1 vss vss nmos_rvt l=20n nfin=3 $ drives the logic input and wire
Ns3a sf q vdd vdd pmos_rvt l=40n nfin=1 $ long and weak so the master can overwrite it
Ns3b sf q vss vss nmos_rvt l=40n nfin=1 $ long and weak so the master can overwrite it
Ns4a s1 ckb sf vdd pmos_rvt l=20n nfin=1 $ closes the loop while clk is high
Ns4b s1 ck sf vss nmos_rvt l=20n nfin=1 $ closes the loop while clk is high

Cckb ckb vss {0.15f*cscale*wscale}
Cck ck vss {0.15f*cscale*wscale}
Cm1 m1 vss {0.15f*cscale*wscale}
Cm2 m2 vss {0.15f*cscale*wscale}
Cmf mf vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
Csf sf vss {0.15f*cscale*wscale}
.ends
