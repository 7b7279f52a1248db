.subckt refbuf in refp refn vdd vss

* input inverter
Nia a in vdd vdd pmos_rvt l=20n nfin=3 $ light load on the 100 ohm source
Nib a in vss vss nmos_rvt l=20n nfin=3 $ equal fins keep the threshold near vdd/2

* true path, three inversions
Np1a p1 a vdd vdd pmos_rvt l=20n nfin=3 $ same as the input stage
Np1b p1 a vss vss nmos_rvt l=20n nfin=3 $ same as the input stage
Np2a p2 p1 vdd vdd pmos_rvt l=20n nfin=6 $ fanout of about two
Np2b p2 p1 vss vss nmos_rvt l=20n nfin=6 $ fanout of about two
Np3a refp p2 vdd vdd pmos_rvt l=20n nfin=13 $ one fin over the nmos so the rising refp meets the falling refn
Np3b refp p2 vss vss nmos_rvt l=20n nfin=12 $ drives the injection pair and the divider clock

* complement path, the pass gate stands in for one inversion
Ntga n1 vss a vdd pmos_rvt l=20n nfin=3 $ delay close to that of np1
Ntgb n1 vdd a vss nmos_rvt l=20n nfin=3 $ delay close to that of np1
Nn2a n2 n1 vdd vdd pmos_rvt l=20n nfin=6 $ matches np2
Nn2b n2 n1 vss vss nmos_rvt l=20n nfin=6 $ matches np2
Nn3a refn n2 vdd vdd pmos_rvt l=20n nfin=13 $ matches np3a
Nn3b refn n2 vss vss nmos_rvt l=20n nfin=12 $ matches np3b

* cross-coupled pairs pull the two paths into line
Nx1a n1 p1 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx1b n1 p1 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2a p1 n1 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2b p1 n1 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx3a refn refp vdd vdd pmos_rvt l=20n nfin=4 $ a third of the driver
Nx3b refn refp vss vss nmos_rvt l=20n nfin=4 $ a third of the driver
Nx4a refp refn vdd vdd pmos_rvt l=20n nfin=4 $ a third of the driver
Nx4b refp refn vss vss nmos_rvt l=20n nfin=4 $ a third of the driver

* dummy of the ring divider's clock buffer on refn, matching tspc_div4 on refp
* keep it balanced. A 26-fin nmos against a 4-fin pmos here stopped ngspice with a timestep
* too small at falling refn edges.
Nda dummy refn vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's first clock inverter
Ndb dummy refn vss vss nmos_rvt l=20n nfin=2 $ as the divider's first clock inverter
Ndc dummyb dummy vdd vdd pmos_rvt l=20n nfin=4 $ as the divider's second clock inverter
Ndd dummyb dummy vss vss nmos_rvt l=20n nfin=4 $ as the divider's second clock inverter

Ca a vss {0.15f*cscale*wscale}
Cp1 p1 vss {0.15f*cscale*wscale}
Cp2 p2 vss {0.15f*cscale*wscale}
Cn1 n1 vss {0.15f*cscale*wscale}
Cn2 n2 vss {0.15f*cscale*wscale}
Cdummy dummy vss {0.15f*cscale*wscale}
Cdummyb dummyb vss {0.15f*cscale*wscale}
.ends
