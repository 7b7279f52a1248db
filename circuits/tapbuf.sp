.subckt tapbuf in out vdd vss

* input inverter
* every device is split into separate instances so that their threshold offsets average.
* the nmos side is twice the pmos to put the switching point near vring/2. the rising and
* falling tap edges are sensed at this one fixed level, so duty at the lane load moves by
* about 0.07% for every mV that vring moves (tt, 65 ps tap edges).
Nin1 mid in vss vss nmos_rvt l=20n nfin=2 $ 2:1 against the pmos centres the threshold on the tap swing
Nin2 mid in vss vss nmos_rvt l=20n nfin=2 $ averaging instance
Nin3 mid in vss vss nmos_rvt l=20n nfin=2 $ averaging instance
Nin4 mid in vss vss nmos_rvt l=20n nfin=2 $ averaging instance
Nip1 mid in vdd vdd pmos_rvt l=20n nfin=1 $ one fin each keeps the tap load small
Nip2 mid in vdd vdd pmos_rvt l=20n nfin=1 $ averaging instance
Nip3 mid in vdd vdd pmos_rvt l=20n nfin=1 $ averaging instance
Nip4 mid in vdd vdd pmos_rvt l=20n nfin=1 $ averaging instance

* output inverter
Non1 out mid vss vss nmos_rvt l=20n nfin=4 $ drives four combiner gates of three fins and the wire
Nop1 out mid vdd vdd pmos_rvt l=20n nfin=4 $ equal to the nmos for matched edges on a full swing

Cmid mid vss {0.15f*cscale*wscale}
.ends
