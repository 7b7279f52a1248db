.subckt bbclk in clk clkb vdd vss

* clock driver on the reference tree's root
Nca clk in vdd vdd pmos_rvt l=20n nfin=4 $ leads the pulse centre by the comparator's integration time
Ncb clk in vss vss nmos_rvt l=20n nfin=4 $ matches nca

* antiphase clock for the front end beside the comparator, one inversion later
Nia a in vdd vdd pmos_rvt l=20n nfin=2 $ half the driver, a light load on the root
Nib a in vss vss nmos_rvt l=20n nfin=2 $ matches nia
Nba clkb a vdd vdd pmos_rvt l=20n nfin=4 $ as nca
Nbb clkb a vss vss nmos_rvt l=20n nfin=4 $ as ncb
Ca a vss {0.15f*cscale*wscale}
.ends
