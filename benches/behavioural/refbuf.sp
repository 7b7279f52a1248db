* behavioural reference buffer, true and complement

.subckt refbuf_behav in refp refn vdd vss params: cin=2f
Cin in vss {cin}
Bp refp vss V=v(vdd,vss)*0.5*(1+tanh(6*(v(in,vss)/v(vdd,vss)-0.5)))
Bn refn vss V=v(vdd,vss)*0.5*(1-tanh(6*(v(in,vss)/v(vdd,vss)-0.5)))
.ends refbuf_behav
