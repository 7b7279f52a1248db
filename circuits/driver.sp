.subckt driver y oe ph vdd vss

* input inverter
Ndn1 d1 y vss vss nmos_rvt l=20n nfin=1 $ light load on the combiner output
Ndn2 d1 y vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndn3 d1 y vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndn4 d1 y vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndp1 d1 y vdd vdd pmos_rvt l=20n nfin=1 $ five pmos fins against four nmos centre the pulse width
Ndp2 d1 y vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndp3 d1 y vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndp4 d1 y vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ndp5 d1 y vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

* late clock for the enable master
Nen2 d2 d1 vss vss nmos_rvt l=20n nfin=1 $ only drives one gate
Nep2 d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ only drives one gate

* enable master, transparent while y is low
* its pmos side opens on d2, two gates after y falls, so the slave has closed before new
* data can reach it and the enable never moves inside a pulse.
Nmp1 ms1 oe vdd vdd pmos_rvt l=20n nfin=1 $ enable path, speed not needed
Nmp2 ma d2 ms1 vdd pmos_rvt l=20n nfin=1 $ opens late, see above
Nmn1 ma d1 ms2 vss nmos_rvt l=20n nfin=1 $ opens one gate after y falls
Nmn2 ms2 oe vss vss nmos_rvt l=20n nfin=1 $ enable path, speed not needed
Nmxn xa ma vss vss nmos_rvt l=20n nfin=1 $ keeper inverter
Nmxp xa ma vdd vdd pmos_rvt l=20n nfin=1 $ keeper inverter
Nmkp1 mk1 xa vdd vdd pmos_rvt l=20n nfin=1 $ holds ma while y is high
Nmkp2 ma d1 mk1 vdd pmos_rvt l=20n nfin=1 $ on while y is high
Nmkn1 ma y mk2 vss nmos_rvt l=20n nfin=1 $ on while y is high
Nmkn2 mk2 xa vss vss nmos_rvt l=20n nfin=1 $ holds ma while y is high

* enable slave, transparent while y is high and ph is low
* gating it with ph as well keeps it shut until the pulse has ended at the output.
Nsp1 ss1 ma vdd vdd pmos_rvt l=20n nfin=1 $ enable path, speed not needed
Nsp2 ss2 ph ss1 vdd pmos_rvt l=20n nfin=1 $ shut while ph is high
Nsp3 mb d1 ss2 vdd pmos_rvt l=20n nfin=1 $ shut while y is low
Nsn1 mb y ss3 vss nmos_rvt l=20n nfin=1 $ shut while y is low
Nsn2 ss3 p3 ss4 vss nmos_rvt l=20n nfin=1 $ shut while ph is high
Nsn3 ss4 ma vss vss nmos_rvt l=20n nfin=1 $ enable path, speed not needed
Nsxn xb mb vss vss nmos_rvt l=20n nfin=1 $ keeper inverter
Nsxp xb mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper inverter
Nskp1 sk1 xb vdd vdd pmos_rvt l=20n nfin=1 $ holds mb while the slave is shut
Nskp2 mb y sk1 vdd pmos_rvt l=20n nfin=1 $ on while y is low
Nskp3 mb p3 sk1 vdd pmos_rvt l=20n nfin=1 $ on while ph is high
Nskn1 mb d1 sk2 vss nmos_rvt l=20n nfin=1 $ on while y is low
Nskn2 mb ph sk2 vss nmos_rvt l=20n nfin=1 $ on while ph is high
Nskn3 sk2 xb vss vss nmos_rvt l=20n nfin=1 $ holds mb while the slave is shut

* gate, pre low while the pulse runs and mb is high
Ngd1 pre d1 gs vss nmos_rvt l=20n nfin=1 $ stacked, so twice the pmos
Ngd2 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd3 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd4 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd5 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd6 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd7 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngd8 pre d1 gs vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngm1 gs mb vss vss nmos_rvt l=20n nfin=4 $ on whenever the phase runs
Ngm2 gs mb vss vss nmos_rvt l=20n nfin=4 $ second instance, averages with the first
Ngp1 pre d1 vdd vdd pmos_rvt l=20n nfin=1 $ fanout of two into p2
Ngp2 pre d1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngp3 pre d1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngp4 pre d1 vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Ngh pre mb vdd vdd pmos_rvt l=20n nfin=1 $ holds pre high while disabled

* taper into the output stage
Np2n1 p2 pre vss vss nmos_rvt l=20n nfin=4 $ fanout of two
Np2n2 p2 pre vss vss nmos_rvt l=20n nfin=4 $ second instance, averages with the first
Np2p1 p2 pre vdd vdd pmos_rvt l=20n nfin=4 $ equal to the nmos for matched edges
Np2p2 p2 pre vdd vdd pmos_rvt l=20n nfin=4 $ second instance, averages with the first
Np3n1 p3 p2 vss vss nmos_rvt l=20n nfin=6 $ fanout of two
Np3n2 p3 p2 vss vss nmos_rvt l=20n nfin=6 $ second instance, averages with the first
Np3n3 p3 p2 vss vss nmos_rvt l=20n nfin=6 $ third instance, averages with the others
Np3p1 p3 p2 vdd vdd pmos_rvt l=20n nfin=6 $ equal to the nmos for matched edges
Np3p2 p3 p2 vdd vdd pmos_rvt l=20n nfin=6 $ second instance, averages with the first
Np3p3 p3 p2 vdd vdd pmos_rvt l=20n nfin=6 $ third instance, averages with the others

* output stage into 200 ohm and the 30 fF lane load
Non1 ph p3 vss vss nmos_rvt l=20n nfin=6 $ six of six fins give about 20 ps edges at the lane load
Non2 ph p3 vss vss nmos_rvt l=20n nfin=6 $ second instance, averages with the others
Non3 ph p3 vss vss nmos_rvt l=20n nfin=6 $ third instance, averages with the others
Non4 ph p3 vss vss nmos_rvt l=20n nfin=6 $ fourth instance, averages with the others
Non5 ph p3 vss vss nmos_rvt l=20n nfin=6 $ fifth instance, averages with the others
Non6 ph p3 vss vss nmos_rvt l=20n nfin=6 $ sixth instance, averages with the others
Nop1 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ equal to the nmos for matched edges
Nop2 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ second instance, averages with the others
Nop3 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ third instance, averages with the others
Nop4 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ fourth instance, averages with the others
Nop5 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ fifth instance, averages with the others
Nop6 ph p3 vdd vdd pmos_rvt l=20n nfin=6 $ sixth instance, averages with the others

Cd1 d1 vss {0.15f*cscale*wscale}
Cd2 d2 vss {0.15f*cscale*wscale}
Cms1 ms1 vss {0.15f*cscale*wscale}
Cms2 ms2 vss {0.15f*cscale*wscale}
Cma ma vss {0.15f*cscale*wscale}
Cxa xa vss {0.15f*cscale*wscale}
Cmk1 mk1 vss {0.15f*cscale*wscale}
Cmk2 mk2 vss {0.15f*cscale*wscale}
Css1 ss1 vss {0.15f*cscale*wscale}
Css2 ss2 vss {0.15f*cscale*wscale}
Css3 ss3 vss {0.15f*cscale*wscale}
Css4 ss4 vss {0.15f*cscale*wscale}
Cmb mb vss {0.15f*cscale*wscale}
Cxb xb vss {0.15f*cscale*wscale}
Csk1 sk1 vss {0.15f*cscale*wscale}
Csk2 sk2 vss {0.15f*cscale*wscale}
Cgs gs vss {0.15f*cscale*wscale}
Cpre pre vss {0.15f*cscale*wscale}
Cp2 p2 vss {0.15f*cscale*wscale}
Cp3 p3 vss {0.15f*cscale*wscale}
.ends
