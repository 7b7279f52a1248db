.subckt bias ibias vbp vbn vdd vss

* input diode, the chip's 10 uA sink pulls its current from ibias
* The diode is the trim DAC's own device, so the DAC and the fixed ring current are ratioed by fins alone.
Nd0 ibias ibias vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07 $ long for output resistance at the small ss headroom
Nd1 ibias ibias vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nd2 ibias ibias vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nd3 ibias ibias vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07

* vbp filter, no dc current flows through it
Rf ibias vbp {20k*rscale}
Cf vbp vdd {1p*cscale}

* nmos bias, mirrored 1:1
Nm0 vbn vbp vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nm1 vbn vbp vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nm2 vbn vbp vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nm3 vbn vbp vdd vdd pmos_rvt nfin=16 l=800n asej=1.94e-14 adej=1.94e-14 psej=9.54e-07 pdej=9.54e-07
Nn0 vbn vbn vss vss nmos_rvt nfin=2 l=100n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nn1 vbn vbn vss vss nmos_rvt nfin=2 l=100n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nn2 vbn vbn vss vss nmos_rvt nfin=2 l=100n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nn3 vbn vbn vss vss nmos_rvt nfin=2 l=100n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Cn vbn vss {1p*cscale}
Cibias ibias vss {0.15f*cscale*wscale}

.ends bias
