* behavioural divide-by-four on clk's rising edges

* XSPICE gates and bridges default to 1 ns, so every delay is given here
.subckt div4_behav clk q vdd vss params: delay=20p edge=10p
Bsense sense vss V=v(clk,vss)/v(vdd,vss)
aclk [sense] [clkd] div4_adc
ahalf halfn clkd NULL NULL half halfn div4_stage
aquarter quartern half NULL NULL quarter quartern div4_stage
alevel [quarter] [level] div4_dac
Bq q vss V=v(vdd,vss)*v(level,vss)
.model div4_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model div4_stage d_dff(clk_delay={delay/4} set_delay=1p reset_delay=1p rise_delay={delay/4}
+ fall_delay={delay/4} ic=0)
.model div4_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={edge} t_fall={edge})
.ends div4_behav
