.subckt ring_stage inp inn outp outn vring vss

* Every device is split into parallel instances so that the threshold draws average. The count
* per group (4 here) is the knob for matching and must stay equal across the four groups.
* The stage is lvt because the trim current source leaves vring under 0.45 V at ss, where an
* rvt ring reached only 1.03 GHz in band 0.

* main inverters
Nmp_outn0 outn inp vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outn1 outn inp vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outn2 outn inp vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outn3 outn inp vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outn0 outn inp vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outn1 outn inp vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outn2 outn inp vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outn3 outn inp vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outp0 outp inn vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outp1 outp inn vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outp2 outp inn vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmp_outp3 outp inn vring vring pmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outp0 outp inn vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outp1 outp inn vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outp2 outp inn vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07
Nmn_outp3 outp inn vss vss nmos_lvt nfin=2 l=40n asej=2.43e-15 adej=2.43e-15 psej=1.98e-07 pdej=1.98e-07

* cross-coupled pair, one fin against two so that the stage never holds
Nxp_outn0 outn outp vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outn1 outn outp vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outn2 outn outp vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outn3 outn outp vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outn0 outn outp vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outn1 outn outp vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outn2 outn outp vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outn3 outn outp vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outp0 outp outn vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outp1 outp outn vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outp2 outp outn vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxp_outp3 outp outn vring vring pmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outp0 outp outn vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outp1 outp outn vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outp2 outp outn vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07
Nxn_outp3 outp outn vss vss nmos_lvt nfin=1 l=40n asej=1.22e-15 adej=1.22e-15 psej=1.44e-07 pdej=1.44e-07

.ends ring_stage
