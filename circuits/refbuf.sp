.subckt refbuf in en refp refn a pulse vdd vss

* input inverter, the root of the reference tree
* refp and refn, the injection pulse and the detector clock all start at node a and run through
* inverters of one size, so that their delays from a track over the corners
Nia a in vdd vdd pmos_rvt l=20n nfin=4 $ drives the three branches and the detector clock input
Nib a in vss vss nmos_rvt l=20n nfin=4 $ equal fins keep the threshold near vdd/2

* true path, seven inversions
Np1a p1 a vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter, as in every branch
Np1b p1 a vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np2a p2 p1 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Np2b p2 p1 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np3a p3 p2 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Np3b p3 p2 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np4a p4 p3 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Np4b p4 p3 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np5a p5 p4 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Np5b p5 p4 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np6a p6 p5 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Np6b p6 p5 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Np7a refp p6 vdd vdd pmos_rvt l=20n nfin=4 $ drives the divider clock and the cross-coupled pair
Np7b refp p6 vss vss nmos_rvt l=20n nfin=4 $ matches np7a

* complement path, the pass gate stands in for one inversion
Ntga n1 vss a vdd pmos_rvt l=20n nfin=3 $ delay close to that of np1
Ntgb n1 vdd a vss nmos_rvt l=20n nfin=3 $ delay close to that of np1
Nn2a n2 n1 vdd vdd pmos_rvt l=20n nfin=3 $ matches np2
Nn2b n2 n1 vss vss nmos_rvt l=20n nfin=3 $ matches np2
Nn3a n3 n2 vdd vdd pmos_rvt l=20n nfin=3 $ matches np3
Nn3b n3 n2 vss vss nmos_rvt l=20n nfin=3 $ matches np3
Nn4a n4 n3 vdd vdd pmos_rvt l=20n nfin=3 $ matches np4
Nn4b n4 n3 vss vss nmos_rvt l=20n nfin=3 $ matches np4
Nn5a n5 n4 vdd vdd pmos_rvt l=20n nfin=3 $ matches np5
Nn5b n5 n4 vss vss nmos_rvt l=20n nfin=3 $ matches np5
Nn6a n6 n5 vdd vdd pmos_rvt l=20n nfin=3 $ matches np6
Nn6b n6 n5 vss vss nmos_rvt l=20n nfin=3 $ matches np6
Nn7a refn n6 vdd vdd pmos_rvt l=20n nfin=4 $ matches np7a
Nn7b refn n6 vss vss nmos_rvt l=20n nfin=4 $ matches np7b

* cross-coupled pairs pull the two paths into line
Nx1a n2 p2 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx1b n2 p2 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2a p2 n2 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2b p2 n2 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx3a refn refp vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx3b refn refp vss vss nmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx4a refp refn vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx4b refp refn vss vss nmos_rvt l=20n nfin=1 $ a quarter of the driver

* dummy of the ring divider's clock buffer on refn, matching tspc_div4 on refp
Nda dummy refn vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's first clock inverter
Ndb dummy refn vss vss nmos_rvt l=20n nfin=2 $ as the divider's first clock inverter
Ndc dummyb dummy vdd vdd pmos_rvt l=20n nfin=4 $ as the divider's second clock inverter
Ndd dummyb dummy vss vss nmos_rvt l=20n nfin=4 $ as the divider's second clock inverter

* pulse leading edge, four tree inverters
Ne1a e1 a vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ne1b e1 a vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ne2a e2 e1 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ne2b e2 e1 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ne3a e3 e2 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ne3b e3 e2 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ne4a e4 e3 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ne4b e4 e3 vss vss nmos_rvt l=20n nfin=3 $ tree inverter

* pulse trailing edge, six tree inverters and a nand with the enable
Ny1a y1 a vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny1b y1 a vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ny2a y2 y1 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny2b y2 y1 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ny3a y3 y2 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny3b y3 y2 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ny4a y4 y3 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny4b y4 y3 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ny5a y5 y4 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny5b y5 y4 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ny6a y6 y5 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ny6b y6 y5 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
* a low enable holds yb high, so the nor below never pulses
Nyba yb y6 vdd vdd pmos_rvt l=20n nfin=3 $ as a tree inverter
Nybb yb y6 ys vss nmos_rvt l=20n nfin=6 $ two in series act as one tree nmos
Nybc ys en vss vss nmos_rvt l=20n nfin=6 $ series enable, at the foot so the pulse edge sees a charged ys
Nybd yb en vdd vdd pmos_rvt l=20n nfin=1 $ holds yb high when disabled, off while enabled

* pulse, high from the fall of e4 to the rise of yb
* the series pmos make its rise slower than its fall, which the trailing branch's extra inversions allow for
Nga pulse e4 gs vdd pmos_rvt l=20n nfin=6 $ two in series against the gate of the switch
Ngb gs yb vdd vdd pmos_rvt l=20n nfin=6 $ yb at the top keeps gs charged ahead of the edge
Ngc pulse e4 vss vss nmos_rvt l=20n nfin=3 $ as a tree nmos
Ngd pulse yb vss vss nmos_rvt l=20n nfin=3 $ as a tree nmos

Ca a vss {0.15f*cscale*wscale}
Cp1 p1 vss {0.15f*cscale*wscale}
Cp2 p2 vss {0.15f*cscale*wscale}
Cp3 p3 vss {0.15f*cscale*wscale}
Cp4 p4 vss {0.15f*cscale*wscale}
Cp5 p5 vss {0.15f*cscale*wscale}
Cp6 p6 vss {0.15f*cscale*wscale}
Cn1 n1 vss {0.15f*cscale*wscale}
Cn2 n2 vss {0.15f*cscale*wscale}
Cn3 n3 vss {0.15f*cscale*wscale}
Cn4 n4 vss {0.15f*cscale*wscale}
Cn5 n5 vss {0.15f*cscale*wscale}
Cn6 n6 vss {0.15f*cscale*wscale}
Ce1 e1 vss {0.15f*cscale*wscale}
Ce2 e2 vss {0.15f*cscale*wscale}
Ce3 e3 vss {0.15f*cscale*wscale}
Ce4 e4 vss {0.15f*cscale*wscale}
Cy1 y1 vss {0.15f*cscale*wscale}
Cy2 y2 vss {0.15f*cscale*wscale}
Cy3 y3 vss {0.15f*cscale*wscale}
Cy4 y4 vss {0.15f*cscale*wscale}
Cy5 y5 vss {0.15f*cscale*wscale}
Cy6 y6 vss {0.15f*cscale*wscale}
Cyb yb vss {0.15f*cscale*wscale}
Cys ys vss {0.15f*cscale*wscale}
Cgs gs vss {0.15f*cscale*wscale}
Cpulse pulse vss {0.15f*cscale*wscale}
Cdummy dummy vss {0.15f*cscale*wscale}
Cdummyb dummyb vss {0.15f*cscale*wscale}
.ends
