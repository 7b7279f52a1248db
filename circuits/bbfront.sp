.subckt bbfront tp tn clk vdd vss

* The detector's front end alone, clocked in antiphase on the detector's own pair. Its input
* devices integrate while the comparator's precharge, so the pair carries one integrating and
* one precharged input at every instant, and its load no longer steps at the comparator's clock
* edges, which come at the pair's crossings. Without it the clocked comparator slowed the injected
* stage by about 5 ps a period at tt.

* tail
Nt1 tail clk vss vss nmos_rvt l=20n nfin=12 $ as the comparator's tail, so the two switch states together
Nt2 tail clk vss vss nmos_rvt l=20n nfin=12 $ second half of the tail

* input pair, as in the comparator
Nip1 xp tp tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nip2 xp tp tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nip3 xp tp tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nip4 xp tp tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nin1 xn tn tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nin2 xn tn tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nin3 xn tn tail vss nmos_slvt l=20n nfin=1 $ as bbpd
Nin4 xn tn tail vss nmos_slvt l=20n nfin=1 $ as bbpd

* precharge and sense-node loads, as in the comparator
Nrp xp clk vdd vdd pmos_rvt l=20n nfin=1 $ as bbpd
Nrn xn clk vdd vdd pmos_rvt l=20n nfin=1 $ as bbpd
Nctail vss tail vss vss nmos_rvt l=20n nfin=6 $ as bbpd
Ncxp vss xp vss vss nmos_rvt l=20n nfin=6 $ as bbpd
Ncxn vss xn vss vss nmos_rvt l=20n nfin=6 $ as bbpd
Ctail tail vss {0.15f*cscale*wscale}
Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
.ends
