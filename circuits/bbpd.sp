.subckt bbpd tp tn sample clk q vdd vss

* sampling switches
* The taps are held on hp and hn as sample falls, and the comparator resolves the held difference once
* clk falls, so the sampling instant is the switches' turn-off and not the comparator's integration,
* which moves with the corner and the tap level unlike the tree.
Nsp hp sample tp vss nmos_lvt l=20n nfin=2 $ lvt for drive at the tap level near vring/2; 2 fins against the comparator inputs keep the track time constant near 1 ps
Nsn hn sample tn vss nmos_lvt l=20n nfin=2 $ matches nsp
Chp hp vss {0.15f*cscale*wscale}
Chn hn vss {0.15f*cscale*wscale}

* tail, on while clk is low
Nt1 tail clk vdd vdd pmos_rvt l=20n nfin=12 $ wide so the comparator resolves well inside the hold
Nt2 tail clk vdd vdd pmos_rvt l=20n nfin=12 $ second half of the tail

* input pair, split four ways a side so the 15 mV draws average
* pmos inputs, because the held level near vring/2 leaves an nmos pair almost off and it did
* not resolve 130 mV within 90 ps at tt
Nip1 xp hp tail vdd pmos_slvt l=20n nfin=1 $ slvt for drive at the held level; one fin keeps the hold capacitance small
Nip2 xp hp tail vdd pmos_slvt l=20n nfin=1 $ one of four
Nip3 xp hp tail vdd pmos_slvt l=20n nfin=1 $ one of four
Nip4 xp hp tail vdd pmos_slvt l=20n nfin=1 $ one of four
Nin1 xn hn tail vdd pmos_slvt l=20n nfin=1 $ matches nip1
Nin2 xn hn tail vdd pmos_slvt l=20n nfin=1 $ one of four
Nin3 xn hn tail vdd pmos_slvt l=20n nfin=1 $ one of four
Nin4 xn hn tail vdd pmos_slvt l=20n nfin=1 $ one of four

* regenerative pair, rb rises when tp wins
Nlp1 sb rb xp vdd pmos_lvt l=20n nfin=2 $ lvt for fast regeneration at ss
Nlp2 sb rb xp vdd pmos_lvt l=20n nfin=2 $ split in two to average
Nln1 rb sb xn vdd pmos_lvt l=20n nfin=2 $ matches nlp1
Nln2 rb sb xn vdd pmos_lvt l=20n nfin=2 $ split in two to average
Nup1 sb rb vss vss nmos_lvt l=20n nfin=1 $ restores the losing side
Nup2 sb rb vss vss nmos_lvt l=20n nfin=1 $ split in two to average
Nun1 rb sb vss vss nmos_lvt l=20n nfin=1 $ matches nup1
Nun2 rb sb vss vss nmos_lvt l=20n nfin=1 $ split in two to average

* reset while clk is high
* xp and xn are discharged too, so that no sense node floats between decisions.
Nrs sb clk vss vss nmos_rvt l=20n nfin=1 $ discharges the output within half a cycle
Nrr rb clk vss vss nmos_rvt l=20n nfin=1 $ matches nrs
Nrp xp clk vss vss nmos_rvt l=20n nfin=1 $ minimum, the integration node needs only a level
Nrn xn clk vss vss nmos_rvt l=20n nfin=1 $ matches nrp

* output inverters keep the latch off sb and rb. With a nand latch there, the gate whose output
* was about to flip fed its edge back onto its own input and held the last decision against 5 mV.
Nsa s sb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, a light and equal load on sb
Nsb s sb vss vss nmos_rvt l=20n nfin=1 $ minimum, a light and equal load on sb
Nra r rb vdd vdd pmos_rvt l=20n nfin=1 $ matches nsa
Nrb r rb vss vss nmos_rvt l=20n nfin=1 $ matches nsb

* nand latch holds q while the comparator resets, q rises when r falls
Nqa q r vdd vdd pmos_rvt l=20n nfin=1 $ sets q
Nqb q qb vdd vdd pmos_rvt l=20n nfin=1 $ holds q high
Nqc q r sq vss nmos_rvt l=20n nfin=2 $ stacked pull-down, two fins for the retime input
Nqd sq qb vss vss nmos_rvt l=20n nfin=2 $ stacked pull-down, two fins for the retime input
Nba qb s vdd vdd pmos_rvt l=20n nfin=1 $ mirrors the q gate
Nbb qb q vdd vdd pmos_rvt l=20n nfin=1 $ mirrors the q gate
Nbc qb s sqb vss nmos_rvt l=20n nfin=2 $ mirrors the q gate
Nbd sqb q vss vss nmos_rvt l=20n nfin=2 $ mirrors the q gate

* sense node capacitance
* Gate capacitors, not ideal ones, hold each sense node near 0.5 fF. An ideal capacitor moves 20% with
* the corner while the transistors do not. At 0.15 fF alone the regeneration stalled ngspice with a
* timestep too small.
Nctail vdd tail vdd vdd pmos_rvt l=20n nfin=6 $ about 0.35 fF in inversion at tt, as on the other sense nodes
Ncxp vdd xp vdd vdd pmos_rvt l=20n nfin=6 $ about 0.35 fF in inversion at tt
Ncxn vdd xn vdd vdd pmos_rvt l=20n nfin=6 $ matches ncxp
Ncsb vdd sb vdd vdd pmos_rvt l=20n nfin=6 $ as ncxp, keeps the regeneration within the step
Ncrb vdd rb vdd vdd pmos_rvt l=20n nfin=6 $ matches ncsb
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
