.subckt bbpd tp tn clk q vdd vss

* tail
Nt1 tail clk vss vss nmos_rvt l=20n nfin=6 $ keeps the tail drop small so the input pair has headroom
Nt2 tail clk vss vss nmos_rvt l=20n nfin=6 $ second half of the tail

* input pair, split four ways a side so the 15 mV draws average
Nip1 xp tp tail vss nmos_slvt l=20n nfin=2 $ slvt because the taps cross near vring/2, about 0.31 V at ss
Nip2 xp tp tail vss nmos_slvt l=20n nfin=2 $ one of four
Nip3 xp tp tail vss nmos_slvt l=20n nfin=2 $ one of four
Nip4 xp tp tail vss nmos_slvt l=20n nfin=2 $ one of four
Nin1 xn tn tail vss nmos_slvt l=20n nfin=2 $ matches nip1
Nin2 xn tn tail vss nmos_slvt l=20n nfin=2 $ one of four
Nin3 xn tn tail vss nmos_slvt l=20n nfin=2 $ one of four
Nin4 xn tn tail vss nmos_slvt l=20n nfin=2 $ one of four

* regenerative pair, sb falls when tp wins
Nlp1 sb rb xp vss nmos_lvt l=20n nfin=2 $ lvt for fast regeneration at ss
Nlp2 sb rb xp vss nmos_lvt l=20n nfin=2 $ split in two to average
Nln1 rb sb xn vss nmos_lvt l=20n nfin=2 $ matches nlp1
Nln2 rb sb xn vss nmos_lvt l=20n nfin=2 $ split in two to average
Nup1 sb rb vdd vdd pmos_lvt l=20n nfin=1 $ restores the winning side
Nup2 sb rb vdd vdd pmos_lvt l=20n nfin=1 $ split in two to average
Nun1 rb sb vdd vdd pmos_lvt l=20n nfin=1 $ matches nup1
Nun2 rb sb vdd vdd pmos_lvt l=20n nfin=1 $ split in two to average

* reset while clk is low
Nrs sb clk vdd vdd pmos_rvt l=20n nfin=2 $ precharges the output within half a cycle
Nrr rb clk vdd vdd pmos_rvt l=20n nfin=2 $ matches nrs
Nrp xp clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the memory of the last decision
Nrn xn clk vdd vdd pmos_rvt l=20n nfin=1 $ matches nrp

* sr latch holds q while the comparator resets
Nqa q sb vdd vdd pmos_rvt l=20n nfin=2 $ drives the retime input
Nqb q qb vdd vdd pmos_rvt l=20n nfin=2 $ drives the retime input
Nqc q sb sq vss nmos_rvt l=20n nfin=2 $ stacked pull-down
Nqd sq qb vss vss nmos_rvt l=20n nfin=2 $ stacked pull-down
Nba qb rb vdd vdd pmos_rvt l=20n nfin=2 $ mirrors the q gate so sb and rb see equal loads
Nbb qb q vdd vdd pmos_rvt l=20n nfin=2 $ mirrors the q gate
Nbc qb rb sqb vss nmos_rvt l=20n nfin=2 $ mirrors the q gate
Nbd sqb q vss vss nmos_rvt l=20n nfin=2 $ mirrors the q gate

Ctail tail vss {0.15f*cscale*wscale}
Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
Csb sb vss {0.15f*cscale*wscale}
Crb rb vss {0.15f*cscale*wscale}
Cqb qb vss {0.15f*cscale*wscale}
Csq sq vss {0.15f*cscale*wscale}
Csqb sqb vss {0.15f*cscale*wscale}
.ends
