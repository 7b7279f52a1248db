.subckt bbclk in clk vdd vss

* input inverter, a second light load on ref_in beside the reference buffer
Nia a in vdd vdd pmos_rvt l=20n nfin=3 $ as the reference buffer's input stage
Nib a in vss vss nmos_rvt l=20n nfin=3 $ as the reference buffer's input stage

* clock driver
Nca clk a vdd vdd pmos_rvt l=20n nfin=8 $ drives the tail and the four precharge gates
Ncb clk a vss vss nmos_rvt l=20n nfin=8 $ drives the tail and the four precharge gates

Ca a vss {0.15f*cscale*wscale}
.ends
