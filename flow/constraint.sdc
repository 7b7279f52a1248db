# times in ps

current_design napec_ctrl

# clocks
# clk4 runs at a quarter of the ring, whose fastest free-running frequency at ff is 1.545 GHz;
# 10% above a quarter of that is 425 MHz.
create_clock -name clk4 -period 2354 [get_ports clk4]
# ref4 is a quarter of the reference, at most 1.0 GHz, plus 10%
create_clock -name ref4 -period 3636 [get_ports ref4]
create_clock -name pclk -period 5000 [get_ports pclk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay

# crossings
# The three clocks are asynchronous. Every path between them passes a Gray count, a toggle
# handshake or a two-flop synchroniser, and is held within one period of the faster clock of the
# pair, clock latency aside (OpenSTA's form of -datapath_only). Clock groups would drop the bound.
foreach {from to bound} {
    ref4 clk4 2354
    clk4 ref4 2354
    pclk clk4 2354
    clk4 pclk 2354
    ref4 pclk 3636
} {
    set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# chip reset
# rst_n is asynchronous and reaches only the clear pins of the clk4 and ref4 reset synchronisers,
# so it is given clk4 for reference and held to one clk4 period.
set_input_delay -clock clk4 0 [get_ports rst_n]
set_max_delay 2354 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# detector decision
# bb leaves the core's retime flop on the falling edge of clk4, and a tenth of the period is
# allowed for its clock to output and wire.
set_input_delay -clock clk4 -clock_fall -max 235 [get_ports bb]
set_input_delay -clock clk4 -clock_fall -min 0 [get_ports bb]

# core controls
# band_t, trim and inj_en set the capacitor bank, the trim DAC and the injection, which settle
# within the sequencer's waits, oe is taken by each driver while its phase is low, and lock is a
# status flag, so each needs only to leave the logic within the clk4 cycle.
set core_outputs [get_ports {band_t[*] trim[*] inj_en oe[*] lock}]
set_output_delay -clock clk4 0 $core_outputs

# register port
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk 1500 $apb_inputs
set_output_delay -clock pclk 1500 $apb_outputs
