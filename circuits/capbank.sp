.subckt capbank node band0 band1 band2 band3 band4 band5 band6 vss

* band b switches in capacitors 0 to b-1. Each capacitor is sized so that the total tap load,
* device capacitance included, grows by the same ratio at every band step. The switch fins
* follow the capacitor so that every leg has the same time constant, well under the stage delay.

C0 node x0 {1.2f*cscale}
Ns0 x0 band0 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C1 node x1 {1.34f*cscale}
Ns1 x1 band1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C2 node x2 {1.54f*cscale}
Ns2 x2 band2 vss vss nmos_rvt nfin=2 l=20n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
C3 node x3 {1.77f*cscale}
Ns3 x3 band3 vss vss nmos_rvt nfin=2 l=20n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
C4 node x4 {2f*cscale}
Ns4 x4 band4 vss vss nmos_rvt nfin=2 l=20n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
C5 node x5 {2.3f*cscale}
Ns5 x5 band5 vss vss nmos_rvt nfin=2 l=20n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
C6 node x6 {2.66f*cscale}
Ns6 x6 band6 vss vss nmos_rvt nfin=3 l=20n asej=3.64e-15 adej=3.64e-15 psej=2.52e-07 pdej=2.52e-07

.ends capbank
