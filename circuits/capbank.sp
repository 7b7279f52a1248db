.subckt capbank node band0 band1 band2 band3 band4 band5 band6 vss

* band b switches in capacitors 0 to b-1. Each capacitor is about 10% of the tap load below it,
* device capacitance included, so every band step is the same ratio. Fitted from ring runs at ss
* and ff with the ring fed by the trim current, where the tap carries about 5 fF of devices.

C0 node x0 {0.5f*cscale}
Ns0 x0 band0 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07 $ one fin keeps the off-state drain small against the capacitor
C1 node x1 {0.55f*cscale}
Ns1 x1 band1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C2 node x2 {0.61f*cscale}
Ns2 x2 band2 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C3 node x3 {0.67f*cscale}
Ns3 x3 band3 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C4 node x4 {0.74f*cscale}
Ns4 x4 band4 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C5 node x5 {0.82f*cscale}
Ns5 x5 band5 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
C6 node x6 {0.9f*cscale}
Ns6 x6 band6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

.ends capbank
