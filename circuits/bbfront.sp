.subckt bbfront tp tn sample clk vdd vss

* The detector's sampler and comparator front end, run in antiphase on the detector's own pair.
* Its switches close as the detector's open, so the pair carries one tracking and one holding
* sampler at every instant, and the gate edges at the crossings couple into the taps in opposite
* directions.

* sampling switches and held nodes, as in bbpd
Nsp hp sample tp vss nmos_lvt l=20n nfin=2 $ as bbpd
Nsn hn sample tn vss nmos_lvt l=20n nfin=2 $ as bbpd
Chp hp vss {0.15f*cscale*wscale}
Chn hn vss {0.15f*cscale*wscale}

* tail, input pair, reset and sense-node loads, as in bbpd
Nt1 tail clk vdd vdd pmos_rvt l=20n nfin=12 $ as bbpd
Nt2 tail clk vdd vdd pmos_rvt l=20n nfin=12 $ as bbpd
Nip1 xp hp tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nip2 xp hp tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nip3 xp hp tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nip4 xp hp tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nin1 xn hn tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nin2 xn hn tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nin3 xn hn tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nin4 xn hn tail vdd pmos_slvt l=20n nfin=1 $ as bbpd
Nrp xp clk vss vss nmos_rvt l=20n nfin=1 $ as bbpd
Nrn xn clk vss vss nmos_rvt l=20n nfin=1 $ as bbpd
Nctail vdd tail vdd vdd pmos_rvt l=20n nfin=6 $ as bbpd
Ncxp vdd xp vdd vdd pmos_rvt l=20n nfin=6 $ as bbpd
Ncxn vdd xn vdd vdd pmos_rvt l=20n nfin=6 $ as bbpd
Ctail tail vss {0.15f*cscale*wscale}
Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
.ends
