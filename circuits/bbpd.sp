.subckt bbpd tp tn clk q vdd vss

* tail
Nt1 tail clk vss vss nmos_rvt l=20n nfin=12 $ wide so the integration ends a few ps after the clock edge
Nt2 tail clk vss vss nmos_rvt l=20n nfin=12 $ second half of the tail

* input pair, split four ways a side so the 15 mV draws average
Nip1 xp tp tail vss nmos_slvt l=20n nfin=1 $ slvt for the tap crossing near vring/2; one fin, because the clocked inputs pull the pair like a second injection
Nip2 xp tp tail vss nmos_slvt l=20n nfin=1 $ one of four
Nip3 xp tp tail vss nmos_slvt l=20n nfin=1 $ one of four
Nip4 xp tp tail vss nmos_slvt l=20n nfin=1 $ one of four
Nin1 xn tn tail vss nmos_slvt l=20n nfin=1 $ matches nip1
Nin2 xn tn tail vss nmos_slvt l=20n nfin=1 $ one of four
Nin3 xn tn tail vss nmos_slvt l=20n nfin=1 $ one of four
Nin4 xn tn tail vss nmos_slvt l=20n nfin=1 $ one of four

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
* xp and xn are precharged too. Left to float below vdd, they stopped every closed-loop run with
* a timestep too small as the clock rose, at the cost of a sampling instant about 6 ps later.
Nrs sb clk vdd vdd pmos_rvt l=20n nfin=1 $ precharges the output within half a cycle
Nrr rb clk vdd vdd pmos_rvt l=20n nfin=1 $ matches nrs
Nrp xp clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the integration node needs only a level
Nrn xn clk vdd vdd pmos_rvt l=20n nfin=1 $ matches nrp

* output inverters keep the latch off sb and rb. With a nand latch there, the gate whose output
* was about to flip fed its edge back onto its own input and held the last decision against 5 mV.
Nsa s sb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, a light and equal load on sb
Nsb s sb vss vss nmos_rvt l=20n nfin=1 $ minimum, a light and equal load on sb
Nra r rb vdd vdd pmos_rvt l=20n nfin=1 $ matches nsa
Nrb r rb vss vss nmos_rvt l=20n nfin=1 $ matches nsb

* nor latch holds q while the comparator resets
Nqa sq r vdd vdd pmos_rvt l=20n nfin=2 $ stacked pull-up, two fins for the retime input
Nqb q qb sq vdd pmos_rvt l=20n nfin=2 $ stacked pull-up, two fins for the retime input
Nqc q r vss vss nmos_rvt l=20n nfin=1 $ resets q
Nqd q qb vss vss nmos_rvt l=20n nfin=1 $ holds q low
Nba sqb s vdd vdd pmos_rvt l=20n nfin=2 $ mirrors the q gate
Nbb qb q sqb vdd pmos_rvt l=20n nfin=2 $ mirrors the q gate
Nbc qb s vss vss nmos_rvt l=20n nfin=1 $ mirrors the q gate
Nbd qb q vss vss nmos_rvt l=20n nfin=1 $ mirrors the q gate

* sense node capacitance
* Gate capacitors, not ideal ones, hold each sense node near 0.5 fF. An ideal capacitor moves 20% with
* the corner while the clock path's delay does not, which spread the sampling instant by 6 ps
* between ss and ff. At 0.15 fF alone the regeneration stalled ngspice with a timestep too small.
Nctail vss tail vss vss nmos_rvt l=20n nfin=6 $ about 0.35 fF in inversion at tt, as on the other sense nodes
Ncxp vss xp vss vss nmos_rvt l=20n nfin=6 $ about 0.35 fF in inversion at tt, sized with the one-fin inputs for the integration time
Ncxn vss xn vss vss nmos_rvt l=20n nfin=6 $ matches ncxp
Ncsb vss sb vss vss nmos_rvt l=20n nfin=6 $ as ncxp, keeps the regeneration within the step
Ncrb vss rb vss vss nmos_rvt l=20n nfin=6 $ matches ncsb
Ctail tail vss {0.15f*cscale*wscale}
Cxp xp vss {0.15f*cscale*wscale}
Cxn xn vss {0.15f*cscale*wscale}
Csb sb vss {0.15f*cscale*wscale}
Crb rb vss {0.15f*cscale*wscale}
Cs s vss {0.15f*cscale*wscale}
Cr r vss {0.15f*cscale*wscale}
Cqb qb vss {0.15f*cscale*wscale}
Csq sq vss {0.15f*cscale*wscale}
Csqb sqb vss {0.15f*cscale*wscale}
.ends
