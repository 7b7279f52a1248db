# Design failures

Each entry gives what failed, its cause and the fix. Entries are in the order they were met.

## Closing the loop

### Loop deck had no operating point
The first closed-loop and free-running decks stopped in ngspice's operating point, after every gmin and source-stepping attempt. The TSPC dividers and the driver's enable latches hold dynamic or bistable nodes that have no unique DC solution. Every core deck now starts under `uic` with the supply and the bias current ramped from zero over 0.5 ns, and the ring starts from that ramp.

### Bias node driven negative at power-up
With the supply ramped from zero, the bench's 10 uA bias sink pulled the ibias node far below ground before the diode PMOS could conduct, and ngspice stopped with a timestep too small at ibias. The sink now ramps with the supply.

### Timestep too small at 20 ps steps
Free-running decks at 50 steps a ring cycle (20 ps) stopped with a timestep too small wherever the 25 ps reference edges or the full-swing buffered taps met the large step. The reference is held low in frequency runs, and their step is capped at 5 ps.

### Floating dummy outputs
The divider dummies on the fifteen buffered taps other than tap 0 were placed with their output nets bare. The nets had almost no capacitance, and ngspice stopped with a timestep too small at 2.4 ns. Each such net now carries its 0.15 fF local wire load, as every local net must.

### Ring bench lost its operating point on the real tap loads
With the sixteen tapbufs on the tap nets, ngspice found no operating point for the free-running ring, with or without gmin stepping, source stepping, nodesets or more iterations. Each tapbuf sits at its switching point on the ring's symmetric solution, so the Jacobian is near singular. The ring bench now starts quiet, from a supply ramped from zero under `uic` with no kick, and still reports start-up in every band. A start from the operating point is not shown, and the open item stays listed.

### Closed loop stalled as the detector fired
The first closed-loop runs stopped with a timestep too small exactly where the sense amplifier fired on a reference edge (4.106 ns at 0.8 GHz, 6.294 ns at 1.0 GHz), under trap and gear alike and with more iterations or a larger gmin. The integration nodes xp and xn floated below vdd during reset. Precharging them to vdd with two minimum PMOS devices on the clock removed the stall, at the cost of a sampling instant about 6 ps later, which the detector offset bench measures.

### Behavioural loop with the transistor detector
Swapping the transistor detector and retime flop into the behavioural loop stopped it the same way at 24 ns, with the behavioural ring around them. The precharge above is the fix.

### Integration method of the closed loop
Before the precharge, the 1.0 GHz closed loop stopped at 6.3 ns under trap and ran on to 10.8 ns under gear before it stopped too, so the method was not the cause. The precharged detector was tried under gear only, and the closed-loop run keeps gear at its 2.5 ps step. Frequency runs keep trap.
