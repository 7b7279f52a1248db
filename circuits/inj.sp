.subckt inj refp refn en tp tn vss

* true side, pulls tap 0 low while refp is high
Nrefp tp refp xp vss nmos_rvt l=20n nfin=6 $ injection strength, first guess against a 4 to 16 fin ring nmos
Nenp xp en vss vss nmos_rvt l=20n nfin=6 $ same as the switch above so the enable costs half the drive

* complement side, pulls tap 8 low while refn is high
Nrefn tn refn xn vss nmos_rvt l=20n nfin=6 $ matches nrefp
Nenn xn en vss vss nmos_rvt l=20n nfin=6 $ matches nenp

Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
.ends
