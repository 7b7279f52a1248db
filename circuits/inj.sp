.subckt inj refp refn en tp tn vss

* true side, pulls tap 0 low while refp is high
* the enable sits at the tap, so a disabled pair keeps the reference gate's kickback off the tap
Nenp tp en xp vss nmos_rvt l=20n nfin=6 $ same as the switch below so the enable costs half the drive
Nrefp xp refp vss vss nmos_rvt l=20n nfin=6 $ injection strength, first guess against a 4 to 16 fin ring nmos

* complement side, pulls tap 8 low while refn is high
Nenn tn en xn vss nmos_rvt l=20n nfin=6 $ matches nenp
Nrefn xn refn vss vss nmos_rvt l=20n nfin=6 $ matches nrefp

Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
.ends
