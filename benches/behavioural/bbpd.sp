* behavioural bang-bang detector and retime flop

* q is high when tp is above tn at clk's rising crossing of vdd/2 (the ring is late)
* The master integrates the input's slope weighted by low and is pulled to the input only while clk
* is fully low, so it holds the input at the middle of clk's edge.
.subckt bbpd_behav tp tn clk q vdd vss
Bramp ramp vss V=min(1,max(0,1.1-1.2*v(clk,vss)/v(vdd,vss)))
Blow low vss V=v(ramp,vss)*v(ramp,vss)*(3-2*v(ramp,vss))
Bmaster vss master I=v(low,vss)*1n*ddt(v(tp,tn))+(v(ramp,vss)>=1 ? 200 : 0)*(v(tp,tn)-v(master,vss))
Cmaster master vss 1n
Rmaster master vss 1e12
Bheld vss held I=(v(ramp,vss)<=0 ? 200 : 0)*(v(master,vss)-v(held,vss))
Cheld held vss 1n
Rheld held vss 1e12
Bq q vss V=v(vdd,vss)*0.5*(1+tanh(v(held,vss)/1m))
.ends bbpd_behav

* q takes d as clk falls from vdd, master and slave never tracking together
.subckt retime_behav d clk q vdd vss
Bmaster vss master I=(v(clk,vss)>0.9*v(vdd,vss) ? 200 : 0)*(v(d,vss)/v(vdd,vss)-v(master,vss))
Cmaster master vss 1n
Rmaster master vss 1e12
Bheld vss held I=(v(clk,vss)<0.1*v(vdd,vss) ? 200 : 0)*(v(master,vss)-v(held,vss))
Cheld held vss 1n
Rheld held vss 1e12
Bq q vss V=v(vdd,vss)*0.5*(1+tanh(20*(v(held,vss)-0.5)))
.ends retime_behav
