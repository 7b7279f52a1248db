.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 vbp vring vdd vss

* fixed current
Nfix0 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06 $ sets the ring's current at code 0, its draw only shifts the band
Nfix1 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix2 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix3 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix4 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix5 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix6 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06
Nfix7 vring vbp vdd vdd pmos_rvt nfin=35 l=800n asej=4.25e-14 adej=4.25e-14 psej=1.98e-06 pdej=1.98e-06

* bit inverters
Nip0 nb0 trim0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin0 nb0 trim0 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip1 nb1 trim1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin1 nb1 trim1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip2 nb2 trim2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin2 nb2 trim2 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip3 nb3 trim3 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin3 nb3 trim3 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip4 nb4 trim4 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin4 nb4 trim4 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip5 nb5 trim5 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin5 nb5 trim5 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nip9 nb9 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nin9 nb9 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* bits 0 to 2, one long device each
Nb0u0 b0d vbp vdd vdd pmos_rvt nfin=1 l=6400n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07 $ eight times the unit length for an eighth of its current
Nsw0 vring nb0 b0d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb1u0 b1d vbp vdd vdd pmos_rvt nfin=1 l=3200n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsw1 vring nb1 b1d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb2u0 b2d vbp vdd vdd pmos_rvt nfin=1 l=1600n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsw2 vring nb2 b2d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* bits 3 to 5, binary groups of units
Nb3u0 b3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsw3 vring nb3 b3d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb4u0 b4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb4u1 b4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsw4 vring nb4 b4d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb5u0 b5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb5u1 b5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb5u2 b5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nb5u3 b5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsw5 vring nb5 b5d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* thermometer of trim6 to trim8
* Each node between two devices of a stack is tied to the gate output through 1 GOhm. Left
* bare it has no dc path when both are off, and the operating point failed on some draws.
Nu1p0 u1_p0 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru1p0 u1_p0 ny1 {1g*rscale}
Nu1p1 u1_p1 trim7 u1_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru1p1 u1_p1 ny1 {1g*rscale}
Nu1p2 ny1 trim6 u1_p1 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu1n0 ny1 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu1n1 ny1 trim7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu1n2 ny1 trim6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu2p0 u2_p0 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru2p0 u2_p0 ny2 {1g*rscale}
Nu2p1 ny2 trim7 u2_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu2n0 ny2 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu2n1 ny2 trim7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3an0 u3a_n0 trim7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru3an0 u3a_n0 nbc {1g*rscale}
Nu3an1 nbc trim6 u3a_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3ap0 nbc trim7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3ap1 nbc trim6 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3bp bc nbc vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3bn bc nbc vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3p0 u3_p0 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru3p0 u3_p0 ny3 {1g*rscale}
Nu3p1 ny3 bc u3_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3n0 ny3 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3n1 ny3 bc vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5ap0 u5a_p0 trim7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru5ap0 u5a_p0 nborc {1g*rscale}
Nu5ap1 nborc trim6 u5a_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5an0 nborc trim7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5an1 nborc trim6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5bp borc nborc vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5bn borc nborc vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5n0 u5_n0 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru5n0 u5_n0 ny5 {1g*rscale}
Nu5n1 ny5 borc u5_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5p0 ny5 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5p1 ny5 borc vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu6n0 u6_n0 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru6n0 u6_n0 ny6 {1g*rscale}
Nu6n1 ny6 trim7 u6_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu6p0 ny6 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu6p1 ny6 trim7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7n0 u7_n0 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru7n0 u7_n0 ny7 {1g*rscale}
Nu7n1 u7_n1 trim7 u7_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ru7n1 u7_n1 ny7 {1g*rscale}
Nu7n2 ny7 trim6 u7_n1 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7p0 ny7 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7p1 ny7 trim7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7p2 ny7 trim6 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* cell enables, low for an active cell
Nu1tp y1 ny1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu1tn y1 ny1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu2tp y2 ny2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu2tn y2 ny2 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3tp y3 ny3 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu3tn y3 ny3 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5tp y5 ny5 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu5tn y5 ny5 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu6tp y6 ny6 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu6tn y6 ny6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7tp y7 ny7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nu7tn y7 ny7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne1p0 e1_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re1p0 e1_p0 en1 {1g*rscale}
Ne1p1 en1 y1 e1_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne1n0 en1 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne1n1 en1 y1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne2p0 e2_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re2p0 e2_p0 en2 {1g*rscale}
Ne2p1 en2 y2 e2_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne2n0 en2 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne2n1 en2 y2 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne3p0 e3_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re3p0 e3_p0 en3 {1g*rscale}
Ne3p1 en3 y3 e3_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne3n0 en3 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne3n1 en3 y3 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne4p0 e4_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re4p0 e4_p0 en4 {1g*rscale}
Ne4p1 en4 trim8 e4_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne4n0 en4 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne4n1 en4 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne5p0 e5_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re5p0 e5_p0 en5 {1g*rscale}
Ne5p1 en5 y5 e5_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne5n0 en5 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne5n1 en5 y5 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne6p0 e6_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re6p0 e6_p0 en6 {1g*rscale}
Ne6p1 en6 y6 e6_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne6n0 en6 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne6n1 en6 y6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne7p0 e7_p0 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re7p0 e7_p0 en7 {1g*rscale}
Ne7p1 en7 y7 e7_p0 vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne7n0 en7 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne7n1 en7 y7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne9n0 e9_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re9n0 e9_n0 en9 {1g*rscale}
Ne9n1 en9 y1 e9_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne9p0 en9 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne9p1 en9 y1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne10n0 e10_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re10n0 e10_n0 en10 {1g*rscale}
Ne10n1 en10 y2 e10_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne10p0 en10 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne10p1 en10 y2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne11n0 e11_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re11n0 e11_n0 en11 {1g*rscale}
Ne11n1 en11 y3 e11_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne11p0 en11 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne11p1 en11 y3 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne12n0 e12_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re12n0 e12_n0 en12 {1g*rscale}
Ne12n1 en12 trim8 e12_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne12p0 en12 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne12p1 en12 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne13n0 e13_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re13n0 e13_n0 en13 {1g*rscale}
Ne13n1 en13 y5 e13_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne13p0 en13 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne13p1 en13 y5 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne14n0 e14_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re14n0 e14_n0 en14 {1g*rscale}
Ne14n1 en14 y6 e14_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne14p0 en14 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne14p1 en14 y6 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne15n0 e15_n0 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Re15n0 e15_n0 en15 {1g*rscale}
Ne15n1 en15 y7 e15_n0 vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne15p0 en15 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ne15p1 en15 y7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* thermometer cells of 8 units
Nc1u0 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07 $ separate instances so the draws average
Nc1u1 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u2 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u3 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u4 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u5 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u6 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc1u7 c1d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc1 vring en1 c1d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u0 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u1 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u2 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u3 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u4 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u5 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u6 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc2u7 c2d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc2 vring en2 c2d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u0 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u1 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u2 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u3 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u4 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u5 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u6 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc3u7 c3d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc3 vring en3 c3d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u0 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u1 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u2 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u3 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u4 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u5 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u6 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc4u7 c4d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc4 vring en4 c4d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u0 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u1 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u2 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u3 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u4 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u5 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u6 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc5u7 c5d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc5 vring en5 c5d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u0 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u1 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u2 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u3 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u4 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u5 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u6 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc6u7 c6d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc6 vring en6 c6d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u0 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u1 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u2 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u3 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u4 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u5 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u6 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc7u7 c7d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc7 vring en7 c7d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u0 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u1 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u2 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u3 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u4 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u5 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u6 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc8u7 c8d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc8 vring nb9 c8d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u0 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u1 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u2 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u3 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u4 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u5 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u6 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc9u7 c9d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc9 vring en9 c9d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u0 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u1 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u2 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u3 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u4 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u5 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u6 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc10u7 c10d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc10 vring en10 c10d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u0 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u1 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u2 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u3 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u4 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u5 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u6 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc11u7 c11d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc11 vring en11 c11d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u0 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u1 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u2 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u3 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u4 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u5 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u6 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc12u7 c12d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc12 vring en12 c12d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u0 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u1 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u2 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u3 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u4 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u5 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u6 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc13u7 c13d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc13 vring en13 c13d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u0 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u1 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u2 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u3 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u4 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u5 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u6 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc14u7 c14d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc14 vring en14 c14d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u0 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u1 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u2 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u3 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u4 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u5 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u6 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nc15u7 c15d vbp vdd vdd pmos_rvt nfin=1 l=800n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nsc15 vring en15 c15d vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* supply decoupling
Cdec vring vss {0.5p*cscale}

* local wire loads
Cw_nb0 nb0 vss {0.15f*cscale*wscale}
Cw_nb1 nb1 vss {0.15f*cscale*wscale}
Cw_nb2 nb2 vss {0.15f*cscale*wscale}
Cw_nb3 nb3 vss {0.15f*cscale*wscale}
Cw_nb4 nb4 vss {0.15f*cscale*wscale}
Cw_nb5 nb5 vss {0.15f*cscale*wscale}
Cw_nb9 nb9 vss {0.15f*cscale*wscale}
Cw_b0d b0d vss {0.15f*cscale*wscale}
Cw_b1d b1d vss {0.15f*cscale*wscale}
Cw_b2d b2d vss {0.15f*cscale*wscale}
Cw_b3d b3d vss {0.15f*cscale*wscale}
Cw_b4d b4d vss {0.15f*cscale*wscale}
Cw_b5d b5d vss {0.15f*cscale*wscale}
Cw_u1_p0 u1_p0 vss {0.15f*cscale*wscale}
Cw_u1_p1 u1_p1 vss {0.15f*cscale*wscale}
Cw_ny1 ny1 vss {0.15f*cscale*wscale}
Cw_u2_p0 u2_p0 vss {0.15f*cscale*wscale}
Cw_ny2 ny2 vss {0.15f*cscale*wscale}
Cw_u3a_n0 u3a_n0 vss {0.15f*cscale*wscale}
Cw_nbc nbc vss {0.15f*cscale*wscale}
Cw_bc bc vss {0.15f*cscale*wscale}
Cw_u3_p0 u3_p0 vss {0.15f*cscale*wscale}
Cw_ny3 ny3 vss {0.15f*cscale*wscale}
Cw_u5a_p0 u5a_p0 vss {0.15f*cscale*wscale}
Cw_nborc nborc vss {0.15f*cscale*wscale}
Cw_borc borc vss {0.15f*cscale*wscale}
Cw_u5_n0 u5_n0 vss {0.15f*cscale*wscale}
Cw_ny5 ny5 vss {0.15f*cscale*wscale}
Cw_u6_n0 u6_n0 vss {0.15f*cscale*wscale}
Cw_ny6 ny6 vss {0.15f*cscale*wscale}
Cw_u7_n0 u7_n0 vss {0.15f*cscale*wscale}
Cw_u7_n1 u7_n1 vss {0.15f*cscale*wscale}
Cw_ny7 ny7 vss {0.15f*cscale*wscale}
Cw_y1 y1 vss {0.15f*cscale*wscale}
Cw_y2 y2 vss {0.15f*cscale*wscale}
Cw_y3 y3 vss {0.15f*cscale*wscale}
Cw_y5 y5 vss {0.15f*cscale*wscale}
Cw_y6 y6 vss {0.15f*cscale*wscale}
Cw_y7 y7 vss {0.15f*cscale*wscale}
Cw_e1_p0 e1_p0 vss {0.15f*cscale*wscale}
Cw_en1 en1 vss {0.15f*cscale*wscale}
Cw_e2_p0 e2_p0 vss {0.15f*cscale*wscale}
Cw_en2 en2 vss {0.15f*cscale*wscale}
Cw_e3_p0 e3_p0 vss {0.15f*cscale*wscale}
Cw_en3 en3 vss {0.15f*cscale*wscale}
Cw_e4_p0 e4_p0 vss {0.15f*cscale*wscale}
Cw_en4 en4 vss {0.15f*cscale*wscale}
Cw_e5_p0 e5_p0 vss {0.15f*cscale*wscale}
Cw_en5 en5 vss {0.15f*cscale*wscale}
Cw_e6_p0 e6_p0 vss {0.15f*cscale*wscale}
Cw_en6 en6 vss {0.15f*cscale*wscale}
Cw_e7_p0 e7_p0 vss {0.15f*cscale*wscale}
Cw_en7 en7 vss {0.15f*cscale*wscale}
Cw_e9_n0 e9_n0 vss {0.15f*cscale*wscale}
Cw_en9 en9 vss {0.15f*cscale*wscale}
Cw_e10_n0 e10_n0 vss {0.15f*cscale*wscale}
Cw_en10 en10 vss {0.15f*cscale*wscale}
Cw_e11_n0 e11_n0 vss {0.15f*cscale*wscale}
Cw_en11 en11 vss {0.15f*cscale*wscale}
Cw_e12_n0 e12_n0 vss {0.15f*cscale*wscale}
Cw_en12 en12 vss {0.15f*cscale*wscale}
Cw_e13_n0 e13_n0 vss {0.15f*cscale*wscale}
Cw_en13 en13 vss {0.15f*cscale*wscale}
Cw_e14_n0 e14_n0 vss {0.15f*cscale*wscale}
Cw_en14 en14 vss {0.15f*cscale*wscale}
Cw_e15_n0 e15_n0 vss {0.15f*cscale*wscale}
Cw_en15 en15 vss {0.15f*cscale*wscale}
Cw_c1d c1d vss {0.15f*cscale*wscale}
Cw_c2d c2d vss {0.15f*cscale*wscale}
Cw_c3d c3d vss {0.15f*cscale*wscale}
Cw_c4d c4d vss {0.15f*cscale*wscale}
Cw_c5d c5d vss {0.15f*cscale*wscale}
Cw_c6d c6d vss {0.15f*cscale*wscale}
Cw_c7d c7d vss {0.15f*cscale*wscale}
Cw_c8d c8d vss {0.15f*cscale*wscale}
Cw_c9d c9d vss {0.15f*cscale*wscale}
Cw_c10d c10d vss {0.15f*cscale*wscale}
Cw_c11d c11d vss {0.15f*cscale*wscale}
Cw_c12d c12d vss {0.15f*cscale*wscale}
Cw_c13d c13d vss {0.15f*cscale*wscale}
Cw_c14d c14d vss {0.15f*cscale*wscale}
Cw_c15d c15d vss {0.15f*cscale*wscale}

.ends trimdac
