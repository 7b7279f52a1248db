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
