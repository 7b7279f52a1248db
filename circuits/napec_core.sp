.subckt napec_core ref_in ibias ph0 ph1 ph2 ph3 band0 band1 band2 band3 band4 band5 band6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 inj_en oe0 oe1 oe2 oe3 clk4 ref4 bb vdd vss

* reference path
Xrefbuf ref_in inj_en refp refn tree pulse vdd vss refbuf
Xdivref refp ref4 vdd vss tspc_div4

* ring supply and bias
Xbias ibias vbp vbn vdd vss bias
Xtrimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 vbp vring vdd vss trimdac

* ring with its band capacitors
Xring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vring band0 band1 band2 band3 band4 band5 band6 vss ring

* injection on the tap 0 pair
* The idle copies hold their gates at vss, where the real switch's gate sits between pulses and
* whenever injection is disabled, so every tap pair carries the same off switch.
Xinj0 pulse t0 t8 vss inj
Xinj1 vss t1 t9 vss inj
Xinj2 vss t2 t10 vss inj
Xinj3 vss t3 t11 vss inj
Xinj4 vss t4 t12 vss inj
Xinj5 vss t5 t13 vss inj
Xinj6 vss t6 t14 vss inj
Xinj7 vss t7 t15 vss inj

* detector on the tap 0 pair itself, its sampling gates and clocks from the root of the pulse's tree
Xbbclk tree bbs bbsb bbclk bbclkb vdd vss bbclk
Xbbpd t0 t8 bbs bbclk bbq vdd vss bbpd
Xbbfront t0 t8 bbsb bbclkb vdd vss bbfront

* detector dummies
* The detector's pair carries one tracking and one holding sampler at every instant. Each other
* tap carries the two states as fixed devices, a switch held on into a copy of the held node's
* load and a switch held off into the same node, so that no node is left floating. The input
* copy's channel sits at vss, as the comparator's inputs do in reset while their switches track.
Nbbon1 bbh1 vdd t1 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff1 bbh1 vss t1 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi1 vss bbh1 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh1 bbh1 vss {0.15f*cscale*wscale}
Nbbon9 bbh9 vdd t9 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff9 bbh9 vss t9 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi9 vss bbh9 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh9 bbh9 vss {0.15f*cscale*wscale}
Nbbon2 bbh2 vdd t2 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff2 bbh2 vss t2 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi2 vss bbh2 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh2 bbh2 vss {0.15f*cscale*wscale}
Nbbon10 bbh10 vdd t10 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff10 bbh10 vss t10 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi10 vss bbh10 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh10 bbh10 vss {0.15f*cscale*wscale}
Nbbon3 bbh3 vdd t3 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff3 bbh3 vss t3 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi3 vss bbh3 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh3 bbh3 vss {0.15f*cscale*wscale}
Nbbon11 bbh11 vdd t11 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff11 bbh11 vss t11 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi11 vss bbh11 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh11 bbh11 vss {0.15f*cscale*wscale}
Nbbon4 bbh4 vdd t4 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff4 bbh4 vss t4 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi4 vss bbh4 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh4 bbh4 vss {0.15f*cscale*wscale}
Nbbon12 bbh12 vdd t12 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff12 bbh12 vss t12 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi12 vss bbh12 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh12 bbh12 vss {0.15f*cscale*wscale}
Nbbon5 bbh5 vdd t5 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff5 bbh5 vss t5 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi5 vss bbh5 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh5 bbh5 vss {0.15f*cscale*wscale}
Nbbon13 bbh13 vdd t13 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff13 bbh13 vss t13 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi13 vss bbh13 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh13 bbh13 vss {0.15f*cscale*wscale}
Nbbon6 bbh6 vdd t6 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff6 bbh6 vss t6 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi6 vss bbh6 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh6 bbh6 vss {0.15f*cscale*wscale}
Nbbon14 bbh14 vdd t14 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff14 bbh14 vss t14 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi14 vss bbh14 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh14 bbh14 vss {0.15f*cscale*wscale}
Nbbon7 bbh7 vdd t7 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff7 bbh7 vss t7 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi7 vss bbh7 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh7 bbh7 vss {0.15f*cscale*wscale}
Nbbon15 bbh15 vdd t15 vss nmos_lvt l=20n nfin=2 $ as a tracking sampling switch
Nbboff15 bbh15 vss t15 vss nmos_lvt l=20n nfin=2 $ as a holding sampling switch
Nbbi15 vss bbh15 vss vdd pmos_slvt l=20n nfin=4 $ as the four one-fin comparator inputs in reset, channel at vss
Cbbh15 bbh15 vss {0.15f*cscale*wscale}

* tap buffers, one on each tap and its complement
Xtapbuf0 t0 t8 b0 b8 vdd vss tapbuf
Xtapbuf1 t1 t9 b1 b9 vdd vss tapbuf
Xtapbuf2 t2 t10 b2 b10 vdd vss tapbuf
Xtapbuf3 t3 t11 b3 b11 vdd vss tapbuf
Xtapbuf4 t4 t12 b4 b12 vdd vss tapbuf
Xtapbuf5 t5 t13 b5 b13 vdd vss tapbuf
Xtapbuf6 t6 t14 b6 b14 vdd vss tapbuf
Xtapbuf7 t7 t15 b7 b15 vdd vss tapbuf

* ring divider input on b0, its clock inverter as dummy on the other fifteen
Nddp1 dd1 b1 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn1 dd1 b1 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp2 dd2 b2 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn2 dd2 b2 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp3 dd3 b3 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn3 dd3 b3 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp4 dd4 b4 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn4 dd4 b4 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp5 dd5 b5 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn5 dd5 b5 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp6 dd6 b6 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn6 dd6 b6 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp7 dd7 b7 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn7 dd7 b7 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp8 dd8 b8 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn8 dd8 b8 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp9 dd9 b9 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn9 dd9 b9 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp10 dd10 b10 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn10 dd10 b10 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp11 dd11 b11 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn11 dd11 b11 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp12 dd12 b12 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn12 dd12 b12 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp13 dd13 b13 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn13 dd13 b13 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp14 dd14 b14 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn14 dd14 b14 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddp15 dd15 b15 vdd vdd pmos_rvt l=20n nfin=2 $ as the divider's clock inverter
Nddn15 dd15 b15 vss vss nmos_rvt l=20n nfin=2 $ as the divider's clock inverter

Cdd1 dd1 vss {0.15f*cscale*wscale}
Cdd2 dd2 vss {0.15f*cscale*wscale}
Cdd3 dd3 vss {0.15f*cscale*wscale}
Cdd4 dd4 vss {0.15f*cscale*wscale}
Cdd5 dd5 vss {0.15f*cscale*wscale}
Cdd6 dd6 vss {0.15f*cscale*wscale}
Cdd7 dd7 vss {0.15f*cscale*wscale}
Cdd8 dd8 vss {0.15f*cscale*wscale}
Cdd9 dd9 vss {0.15f*cscale*wscale}
Cdd10 dd10 vss {0.15f*cscale*wscale}
Cdd11 dd11 vss {0.15f*cscale*wscale}
Cdd12 dd12 vss {0.15f*cscale*wscale}
Cdd13 dd13 vss {0.15f*cscale*wscale}
Cdd14 dd14 vss {0.15f*cscale*wscale}
Cdd15 dd15 vss {0.15f*cscale*wscale}

* buffered tap wire loads
Cb0 b0 vss {0.5f*cscale*wscale}
Cb1 b1 vss {0.5f*cscale*wscale}
Cb2 b2 vss {0.5f*cscale*wscale}
Cb3 b3 vss {0.5f*cscale*wscale}
Cb4 b4 vss {0.5f*cscale*wscale}
Cb5 b5 vss {0.5f*cscale*wscale}
Cb6 b6 vss {0.5f*cscale*wscale}
Cb7 b7 vss {0.5f*cscale*wscale}
Cb8 b8 vss {0.5f*cscale*wscale}
Cb9 b9 vss {0.5f*cscale*wscale}
Cb10 b10 vss {0.5f*cscale*wscale}
Cb11 b11 vss {0.5f*cscale*wscale}
Cb12 b12 vss {0.5f*cscale*wscale}
Cb13 b13 vss {0.5f*cscale*wscale}
Cb14 b14 vss {0.5f*cscale*wscale}
Cb15 b15 vss {0.5f*cscale*wscale}

* edge combiners
Xcombiner0 b0 b4 b8 b12 b10 b14 b2 b6 y0 vdd vss combiner
Xcombiner1 b1 b5 b9 b13 b11 b15 b3 b7 y1 vdd vss combiner
Xcombiner2 b2 b6 b10 b14 b12 b0 b4 b8 y2 vdd vss combiner
Xcombiner3 b3 b7 b11 b15 b13 b1 b5 b9 y3 vdd vss combiner
Cy0 y0 vss {1f*cscale*wscale}
Cy1 y1 vss {1f*cscale*wscale}
Cy2 y2 vss {1f*cscale*wscale}
Cy3 y3 vss {1f*cscale*wscale}

* output drivers
Xdriver0 y0 oe0 ph0 vdd vss driver
Xdriver1 y1 oe1 ph1 vdd vss driver
Xdriver2 y2 oe2 ph2 vdd vss driver
Xdriver3 y3 oe3 ph3 vdd vss driver

* logic clock from buffered tap 0, decisions retimed on its falling edge
Xdivring b0 clk4 vdd vss tspc_div4
Xretime bbq clk4 bb vdd vss retime

* local wire loads
Crefp refp vss {0.15f*cscale*wscale}
Crefn refn vss {0.15f*cscale*wscale}
Ctree tree vss {0.15f*cscale*wscale}
Cpulse pulse vss {0.15f*cscale*wscale}
Cbbq bbq vss {0.15f*cscale*wscale}
Cbbs bbs vss {0.15f*cscale*wscale}
Cbbsb bbsb vss {0.15f*cscale*wscale}
Cbbclk bbclk vss {0.15f*cscale*wscale}
Cbbclkb bbclkb vss {0.15f*cscale*wscale}
Cvbp vbp vss {0.15f*cscale*wscale}
Cvbn vbn vss {0.15f*cscale*wscale}
Cclk4 clk4 vss {0.15f*cscale*wscale}
Cref4 ref4 vss {0.15f*cscale*wscale}
.ends napec_core
