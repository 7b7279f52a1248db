.subckt inj pulse tp tn vss

* A switch across the pair, not a pair of pull-downs to vss. It moves charge only from one tap to
* the other, so it draws nothing from vring, and it does no net work when the taps cross at the
* centre of the pulse, however their edges differ. The taps cross near vring/2, about 0.2 V, where
* an nmos has 0.5 V of drive and a pmos almost none, so the switch is nmos alone.
Nsw tp pulse tn vss nmos_lvt l=30n nfin=1 $ sets the injection strength; the pulse corrects only while the pair switches, so the lock range stays near 1% of fref
.ends
