.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 vring vdd vss

* The devices sit in deep triode with at most 100 mV across them, so each acts as a conductance.
* Their gates are switched to vss rather than held at vbp, because full gate drive tracks the
* ring's own devices over process and temperature and keeps vring inside 100 mV of vdd at every
* corner, and because a 15 mV draw moves a device at 0.45 V overdrive by only 3%.
* The drop goes as one over the total conductance, so the gain falls with the code. At tt in
* band 6 it is 0.36 MHz a code below code 512 and 0.05 MHz a code above it.

* fixed path, sets the drop at code 0
Nfix vring vss vdd vdd pmos_rvt nfin=17 l=20n asej=2.07e-14 adej=2.07e-14 psej=1.01e-06 pdej=1.01e-06 $ about 80 mV drop at code 0, tt

* binary weighted conductances
Nd0 vring on0 vdd vdd pmos_rvt nfin=1 l=400n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07 $ long so one fin is a small enough step
Nd1 vring on1 vdd vdd pmos_rvt nfin=2 l=400n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nd2 vring on2 vdd vdd pmos_rvt nfin=4 l=400n asej=4.86e-15 adej=4.86e-15 psej=3.06e-07 pdej=3.06e-07
Nd3 vring on3 vdd vdd pmos_rvt nfin=8 l=400n asej=9.72e-15 adej=9.72e-15 psej=5.22e-07 pdej=5.22e-07
Nd4 vring on4 vdd vdd pmos_rvt nfin=16 l=400n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nd5 vring on5 vdd vdd pmos_rvt nfin=32 l=400n asej=3.89e-14 adej=3.89e-14 psej=1.82e-06 pdej=1.82e-06
Nd6 vring on6 vdd vdd pmos_rvt nfin=64 l=400n asej=7.78e-14 adej=7.78e-14 psej=3.55e-06 pdej=3.55e-06
Nd7 vring on7 vdd vdd pmos_rvt nfin=128 l=400n asej=1.56e-13 adej=1.56e-13 psej=7e-06 pdej=7e-06
Nd8 vring on8 vdd vdd pmos_rvt nfin=256 l=400n asej=3.11e-13 adej=3.11e-13 psej=1.39e-05 pdej=1.39e-05
Nd9 vring on9 vdd vdd pmos_rvt nfin=512 l=400n asej=6.22e-13 adej=6.22e-13 psej=2.77e-05 pdej=2.77e-05

* gate drivers, on when the bit is high
Ngp0 on0 trim0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn0 on0 trim0 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp1 on1 trim1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn1 on1 trim1 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp2 on2 trim2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn2 on2 trim2 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp3 on3 trim3 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn3 on3 trim3 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp4 on4 trim4 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn4 on4 trim4 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp5 on5 trim5 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn5 on5 trim5 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp6 on6 trim6 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn6 on6 trim6 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp7 on7 trim7 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn7 on7 trim7 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp8 on8 trim8 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn8 on8 trim8 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngp9 on9 trim9 vdd vdd pmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Ngn9 on9 trim9 vss vss nmos_rvt nfin=1 l=20n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

* supply decoupling
Cdec vring vss {2p*cscale}

.ends trimdac
