.subckt ring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vring band0 band1 band2 band3 band4 band5 band6 vss

* stage k drives tap k+1 from tap k+8 and tap k+9 from tap k, so tap j+8 is the complement of tap j
Xstage0 t0 t8 t1 t9 vring vss ring_stage
Xstage1 t1 t9 t2 t10 vring vss ring_stage
Xstage2 t2 t10 t3 t11 vring vss ring_stage
Xstage3 t3 t11 t4 t12 vring vss ring_stage
Xstage4 t4 t12 t5 t13 vring vss ring_stage
Xstage5 t5 t13 t6 t14 vring vss ring_stage
Xstage6 t6 t14 t7 t15 vring vss ring_stage
Xstage7 t7 t15 t8 t0 vring vss ring_stage

* band capacitors
Xbank0 t0 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank1 t1 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank2 t2 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank3 t3 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank4 t4 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank5 t5 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank6 t6 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank7 t7 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank8 t8 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank9 t9 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank10 t10 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank11 t11 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank12 t12 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank13 t13 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank14 t14 band0 band1 band2 band3 band4 band5 band6 vss capbank
Xbank15 t15 band0 band1 band2 band3 band4 band5 band6 vss capbank

* tap wires
Cwire0 t0 vss {0.5f*cscale*wscale}
Cwire1 t1 vss {0.5f*cscale*wscale}
Cwire2 t2 vss {0.5f*cscale*wscale}
Cwire3 t3 vss {0.5f*cscale*wscale}
Cwire4 t4 vss {0.5f*cscale*wscale}
Cwire5 t5 vss {0.5f*cscale*wscale}
Cwire6 t6 vss {0.5f*cscale*wscale}
Cwire7 t7 vss {0.5f*cscale*wscale}
Cwire8 t8 vss {0.5f*cscale*wscale}
Cwire9 t9 vss {0.5f*cscale*wscale}
Cwire10 t10 vss {0.5f*cscale*wscale}
Cwire11 t11 vss {0.5f*cscale*wscale}
Cwire12 t12 vss {0.5f*cscale*wscale}
Cwire13 t13 vss {0.5f*cscale*wscale}
Cwire14 t14 vss {0.5f*cscale*wscale}
Cwire15 t15 vss {0.5f*cscale*wscale}

.ends ring
