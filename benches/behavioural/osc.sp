* behavioural injection-locked ring, tap 0 pair and its buffer

.subckt osc_behav refp refn inj_en band0 band1 band2 band3 band4 band5 band6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 t0 t8 b0 vdd vss
+ params: fc=1.6g ratio=1.182 gain=0.25 flock=30meg fref=1g tbuf=10p phase0=0

* codes, a bit is high above vdd/2
Bmid mid vss V=0.5*v(vdd,vss)
Bband0 level0 vss V=v(band0,vss) > v(mid,vss) ? 1 : 0
Bband1 level1 vss V=v(band1,vss) > v(mid,vss) ? 1 : 0
Bband2 level2 vss V=v(band2,vss) > v(mid,vss) ? 1 : 0
Bband3 level3 vss V=v(band3,vss) > v(mid,vss) ? 1 : 0
Bband4 level4 vss V=v(band4,vss) > v(mid,vss) ? 1 : 0
Bband5 level5 vss V=v(band5,vss) > v(mid,vss) ? 1 : 0
Bband6 level6 vss V=v(band6,vss) > v(mid,vss) ? 1 : 0
Bband band vss V=v(level0,vss)+v(level1,vss)+v(level2,vss)+v(level3,vss)+v(level4,vss)+v(level5,vss)+v(level6,vss)
Btrim0 weight0 vss V=v(trim0,vss) > v(mid,vss) ? 1 : 0
Btrim1 weight1 vss V=v(trim1,vss) > v(mid,vss) ? 2 : 0
Btrim2 weight2 vss V=v(trim2,vss) > v(mid,vss) ? 4 : 0
Btrim3 weight3 vss V=v(trim3,vss) > v(mid,vss) ? 8 : 0
Btrim4 weight4 vss V=v(trim4,vss) > v(mid,vss) ? 16 : 0
Btrim5 weight5 vss V=v(trim5,vss) > v(mid,vss) ? 32 : 0
Btrim6 weight6 vss V=v(trim6,vss) > v(mid,vss) ? 64 : 0
Btrim7 weight7 vss V=v(trim7,vss) > v(mid,vss) ? 128 : 0
Btrim8 weight8 vss V=v(trim8,vss) > v(mid,vss) ? 256 : 0
Btrim9 weight9 vss V=v(trim9,vss) > v(mid,vss) ? 512 : 0
Btrim trim vss V=v(weight0,vss)+v(weight1,vss)+v(weight2,vss)+v(weight3,vss)+v(weight4,vss)
+ +v(weight5,vss)+v(weight6,vss)+v(weight7,vss)+v(weight8,vss)+v(weight9,vss)
Benable enable vss V=v(inj_en,vss) > v(mid,vss) ? 1 : 0

* free-running frequency in GHz
Bfree free vss V={fc/1g}*pwr({ratio},-v(band,vss))*(1+{gain}*(v(trim,vss)-512)/1024)

* refp low, a smoothstep symmetric about the crossing of refp and refn
* The ramp spans most of the edge so that the integrators resolve it in a few steps.
Bramp ramp vss V=min(1,max(0,0.5-0.6*v(refp,refn)/v(vdd,vss)))
Blow low vss V=v(ramp,vss)*v(ramp,vss)*(3-2*v(ramp,vss))

* phase in cycles, advanced at free less the sampled pull while refp is high
* The pull is the exact solution of Adler's equation without detuning over one reference period,
* from the error e sampled at refp's crossing: tan(pi*x) = tan(pi*e)*exp(-2*pi*flock/fref), pull = e - x.
* A pull of flock*T*sin(2*pi*e) a cycle is stable only below flock = fref/pi, while this map stays
* monotonic at any lock range. tan(pi*e) is written as sin/(1+cos) of the sampled angle.
Bfreq freq vss V=v(free,vss)-v(enable,vss)*(1-v(low,vss))*{2*fref/1g}*v(pull,vss)
Bpull pull vss V=(atan(v(held,vss)/max(1+v(heldc,vss),1e-9))
+ -atan({exp(-2*pi*flock/fref)}*v(held,vss)/max(1+v(heldc,vss),1e-9)))/pi

* The phase is not wrapped. Trap integrates the piecewise constant current exactly, so it stays
* within 1e-6 cycles of the law over a microsecond. The current is off in the operating point,
* where it would charge the phase through the leak resistor to a value that swamps the precision.
Cphase phase vss 1n
Bphase vss phase I=time>0 ? v(freq,vss) : 0
Bstart start vss V={phase0}
Rphase phase start 1e12

* sine and cosine of the phase sampled on refp's rising crossing, master and slave
* Each master integrates its own slope weighted by low, so it holds the value at the middle of
* refp's edge. Its pull towards the input acts only while refp is fully low, because a pull during the
* edge would drag the sample late.
Bsine sine vss V=sin(2*pi*v(phase,vss))
Bcosine cosine vss V=cos(2*pi*v(phase,vss))
Cmaster master vss 1n
Bmaster vss master I=v(low,vss)*2*pi*v(cosine,vss)*v(freq,vss)
+ +(v(ramp,vss)>=1 ? 200 : 0)*(v(sine,vss)-v(master,vss))
Rmaster master vss 1e12
Cmasterc masterc vss 1n
Bmasterc vss masterc I=-v(low,vss)*2*pi*v(sine,vss)*v(freq,vss)
+ +(v(ramp,vss)>=1 ? 200 : 0)*(v(cosine,vss)-v(masterc,vss))
Rmasterc masterc vss 1e12
* the slaves follow only while refp is fully high, so the masters' next track cannot reach them
Cheld held vss 1n
Bheld vss held I=(v(ramp,vss)<=0 ? 200 : 0)*(v(master,vss)-v(held,vss))
Rheld held vss 1e12
Cheldc heldc vss 1n
Bheldc vss heldc I=(v(ramp,vss)<=0 ? 200 : 0)*(v(masterc,vss)-v(heldc,vss))
Rheldc heldc vss 1e12

* tap pair falls at whole cycles of phase, buffer tbuf behind
Bt0 t0 vss V=v(vdd,vss)*(0.5-0.5*tanh(2*v(sine,vss))/tanh(2))
Bt8 t8 vss V=v(vdd,vss)*(0.5+0.5*tanh(2*v(sine,vss))/tanh(2))
Bb0 b0 vss V=v(vdd,vss)*(0.5-0.5*tanh(8*sin(2*pi*(v(phase,vss)-{tbuf*1g}*v(freq,vss)))))
.ends osc_behav
