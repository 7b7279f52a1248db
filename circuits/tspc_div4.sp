.subckt tspc_div4 clk q vdd vss

* clock buffer
Nka ckb clk vdd vdd pmos_rvt l=20n nfin=2 $ one small gate on the tap buffer or refp
Nkb ckb clk vss vss nmos_rvt l=20n nfin=2 $ one small gate on the tap buffer or refp
Nkc ck ckb vdd vdd pmos_rvt l=20n nfin=4 $ drives eight clock gates
Nkd ck ckb vss vss nmos_rvt l=20n nfin=4 $ drives eight clock gates

* flop a samples b and holds its complement
Na1 a1 b vdd vdd pmos_rvt l=20n nfin=2 $ stacked pull-up of the input stage
Na2 ax ck a1 vdd pmos_rvt l=20n nfin=2 $ stacked pull-up of the input stage
Na3 ax b vss vss nmos_rvt l=20n nfin=1 $ single device against the two stacked pmos
Na4 ay ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Na5 ay ax a2 vss nmos_rvt l=20n nfin=2 $ stacked evaluate
Na6 a2 ck vss vss nmos_rvt l=20n nfin=2 $ stacked evaluate
Na7 a ay vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Na8 a ck a3 vss nmos_rvt l=20n nfin=2 $ stacked output pull-down
Na9 a3 ay vss vss nmos_rvt l=20n nfin=2 $ stacked output pull-down

* inverter between the flops makes a two-bit johnson counter, which has no dead state
Nia an a vdd vdd pmos_rvt l=20n nfin=1 $ drives one flop input
Nib an a vss vss nmos_rvt l=20n nfin=1 $ drives one flop input

* flop b samples the complement of a and holds a
Nb1 b1 an vdd vdd pmos_rvt l=20n nfin=2 $ matches na1
Nb2 bx ck b1 vdd pmos_rvt l=20n nfin=2 $ matches na2
Nb3 bx an vss vss nmos_rvt l=20n nfin=1 $ matches na3
Nb4 by ck vdd vdd pmos_rvt l=20n nfin=1 $ matches na4
Nb5 by bx b2 vss nmos_rvt l=20n nfin=2 $ matches na5
Nb6 b2 ck vss vss nmos_rvt l=20n nfin=2 $ matches na6
Nb7 b by vdd vdd pmos_rvt l=20n nfin=2 $ matches na7
Nb8 b ck b3 vss nmos_rvt l=20n nfin=2 $ matches na8
Nb9 b3 by vss vss nmos_rvt l=20n nfin=2 $ matches na9

* output buffer
Noa qb b vdd vdd pmos_rvt l=20n nfin=2 $ light load on the dynamic output of flop b
Nob qb b vss vss nmos_rvt l=20n nfin=2 $ light load on the dynamic output of flop b
Noc q qb vdd vdd pmos_rvt l=20n nfin=6 $ drives the logic clock input or retime
Nod q qb vss vss nmos_rvt l=20n nfin=6 $ drives the logic clock input or retime

Cckb ckb vss {0.15f*cscale*wscale}
Cck ck vss {0.15f*cscale*wscale}
Ca1 a1 vss {0.15f*cscale*wscale}
Cax ax vss {0.15f*cscale*wscale}
Cay ay vss {0.15f*cscale*wscale}
Ca2 a2 vss {0.15f*cscale*wscale}
Ca3 a3 vss {0.15f*cscale*wscale}
Ca a vss {0.15f*cscale*wscale}
Can an vss {0.15f*cscale*wscale}
Cb1 b1 vss {0.15f*cscale*wscale}
Cbx bx vss {0.15f*cscale*wscale}
Cby by vss {0.15f*cscale*wscale}
Cb2 b2 vss {0.15f*cscale*wscale}
Cb3 b3 vss {0.15f*cscale*wscale}
Cb b vss {0.15f*cscale*wscale}
Cqb qb vss {0.15f*cscale*wscale}
.ends
