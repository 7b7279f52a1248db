.subckt bbclk in s sb clk clkb vdd vss

* sampling gates, copies of the refn and refp branches
* s opens the detector's switches and sb closes its twin's at the refp and refn crossing, so the
* sampling instant is an edge of the reference tree and tracks the pulse over the corners
Nsga s1 vss in vdd pmos_rvt l=20n nfin=3 $ as refbuf's pass gate on the refn branch
Nsgb s1 vdd in vss nmos_rvt l=20n nfin=3 $ as refbuf's pass gate on the refn branch
Ns2a s2 s1 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ns2b s2 s1 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ns3a s3 s2 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ns3b s3 s2 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ns4a s4 s3 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ns4b s4 s3 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ns5a s5 s4 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ns5b s5 s4 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ns6a s6 s5 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Ns6b s6 s5 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Ns7a s s6 vdd vdd pmos_rvt l=20n nfin=3 $ three quarters of the refn driver, which places the switches' turn-off on the zero-work instant
Ns7b s s6 vss vss nmos_rvt l=20n nfin=3 $ matches ns7a

Nb1a b1 in vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb1b b1 in vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb2a b2 b1 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb2b b2 b1 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb3a b3 b2 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb3b b3 b2 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb4a b4 b3 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb4b b4 b3 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb5a b5 b4 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb5b b5 b4 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb6a b6 b5 vdd vdd pmos_rvt l=20n nfin=3 $ tree inverter
Nb6b b6 b5 vss vss nmos_rvt l=20n nfin=3 $ tree inverter
Nb7a sb b6 vdd vdd pmos_rvt l=20n nfin=3 $ matches ns7a
Nb7b sb b6 vss vss nmos_rvt l=20n nfin=3 $ matches ns7a

* cross-coupled pairs, as in refbuf
Nx1a s2 b2 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx1b s2 b2 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2a b2 s2 vdd vdd pmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx2b b2 s2 vss vss nmos_rvt l=20n nfin=1 $ weak, aligns without fighting the path
Nx3a s sb vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx3b s sb vss vss nmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx4a sb s vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of the driver
Nx4b sb s vss vss nmos_rvt l=20n nfin=1 $ a quarter of the driver

* comparator clocks, two inversions after the gate that holds their inputs, low to evaluate
* The comparators fire only once their switches are off, so their kickback stays on the held nodes.
Nca ca s vdd vdd pmos_rvt l=20n nfin=2 $ half a driver, a light load on s
Ncb ca s vss vss nmos_rvt l=20n nfin=2 $ matches nca
Ncc clk ca vdd vdd pmos_rvt l=20n nfin=4 $ drives the comparator's tail and reset
Ncd clk ca vss vss nmos_rvt l=20n nfin=4 $ matches ncc
Nda da sb vdd vdd pmos_rvt l=20n nfin=2 $ matches nca
Ndb da sb vss vss nmos_rvt l=20n nfin=2 $ matches ncb
Ndc clkb da vdd vdd pmos_rvt l=20n nfin=4 $ matches ncc
Ndd clkb da vss vss nmos_rvt l=20n nfin=4 $ matches ncd

Cs1 s1 vss {0.15f*cscale*wscale}
Cs2 s2 vss {0.15f*cscale*wscale}
Cs3 s3 vss {0.15f*cscale*wscale}
Cs4 s4 vss {0.15f*cscale*wscale}
Cs5 s5 vss {0.15f*cscale*wscale}
Cs6 s6 vss {0.15f*cscale*wscale}
Cb1 b1 vss {0.15f*cscale*wscale}
Cb2 b2 vss {0.15f*cscale*wscale}
Cb3 b3 vss {0.15f*cscale*wscale}
Cb4 b4 vss {0.15f*cscale*wscale}
Cb5 b5 vss {0.15f*cscale*wscale}
Cb6 b6 vss {0.15f*cscale*wscale}
Cca ca vss {0.15f*cscale*wscale}
Cda da vss {0.15f*cscale*wscale}
.ends
