.subckt bbclk in clk vdd vss

* input inverter, a second light load on ref_in beside the reference buffer
Nia a in vdd vdd pmos_rvt l=20n nfin=2 $ one fin under the reference buffer's input, to set how far it runs ahead of refp
Nib a in vss vss nmos_rvt l=20n nfin=2 $ matches nia

* clock driver
* its advance over refp is two gate delays less the detector's integration time, and sets the
* sampling instant. Larger drivers move it early, 4 fins by about 3 ps at tt.
Nca clk a vdd vdd pmos_rvt l=20n nfin=2 $ sets how far it runs ahead of refp, see above
Ncb clk a vss vss nmos_rvt l=20n nfin=2 $ matches nca

Nla vss a vss vss nmos_rvt l=20n nfin=3 $ gate load that trims the advance, each fin moves the sampling instant about 0.5 ps later
Ca a vss {0.15f*cscale*wscale}
.ends
