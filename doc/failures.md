# Design failures

Each entry gives what failed, its cause and the fix.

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

### Ring-only frequency runs read low
The quick frequency runs on the core less its reference buffer and output path read 3.6 to 6.4% below the whole core at the same codes (loop bench, every tt and ss run of the first sign-off), so a trim taken from them alone left the ring outside the lock range. The cause is not found yet. The preset search now scales its three ring-only points by one whole-core run at the interpolated code and interpolates again.

### Loop does not lock at tt and 0.8 GHz
In the first sign-off run the preset search put band 7 at trim 0 for 0.8 GHz at tt, the bottom of the slowest band, and the whole core ran there above the reference by more than the lock range, so the ring beat and no tap edge stayed near the reference edge. The ring must be slowed so that 0.8 GHz falls inside a band at tt, as at ff.

### Loop analysis voided its own run
The first analysis counted trim movement from the preset while the logic still drove its reset code, and it closed the power window a rounding past the last sample, so a locked run at ss and 1.0 GHz stopped with an error. Movement now counts from the step, and the window ends at the last sample.

## Blocks

### Output path edges too slow
The first driver, with a 12-fin output stage, and the first combiner gave 50/40 ps edges at the lane load and 30 to 40 ps on the combiner node, because an ASAP7 RVT fin is about 10 kOhm. The driver became a five-inversion taper to a 36-fin output and the combiner stacks 3 and 4 fins, which gives 21/17.5 ps at tt.

### Duty off centre
Duty was 52.5% at tt because the 3-fin PMOS pull-up of the combiner rose in 30 ps against a 21 ps fall. Four PMOS fins overshot to 49.4% at tt and 48.9% at ss, because the driver's odd chain leaves one PMOS-limited stage on the rising edge. Five PMOS fins against four NMOS in the driver's first stage gives 50.1 to 50.45% at every corner, nominal.

### Duty follows vring (open)
The tapbuf senses both tap edges at one fixed threshold, so duty moves about 0.07% a millivolt of vring and reaches 46.6% at a 100 mV drop. A tapbuf that switches at the crossing of tap j and tap j+8, or one with both polarities, would remove it. Both change ports and are not built.

### Mismatch spacing (open)
With 15 mV drawn for every instance whatever its fins, single multi-fin devices in the combiner and the driver's first stages dominated the spacing error (6.1 of 9.0 ps on one seed at ss and 0.8 GHz). Splitting them into one-fin instances brought that seed to 6.6 ps. The tapbuf input still needs 20 or more instances and the driver's later stages the same split.

### Ring too fast and trim span too short
Band 0 tops out near 2.6 GHz at tt where about 1.7 GHz would do, and the 100 mV limit on vring caps the trim span at about 1.22:1. Steps that keep 20% overlap then reach only about 3.6:1 in all, against the 4:1 needed, so overlap is short at ss and the slowest band is too fast at ff. The bank was refitted twice at tt (band 0 to 1 overlap 11%, then 19.5%, then 26%). A slower ring with a wider trim span is needed.

### Trim gain falls with the code
The trim DAC's drop goes as one over its total conductance, so the gain at tt in band 6 is 0.36 MHz a code below code 512 and 0.05 MHz above it. A current DAC mirrored from vbp would give equal steps.

## Logic and co-simulation

### Outputs of the logic 1 ns late
The d_cosim model has its own delay parameter, which defaults to 1 ns like the bridges' delays, so every output lagged its clock edge by 1 ns. The model now sets 2 ps.

### Icarus rejected an enum assignment
`state <= warm ? TRACK : IDLE;` needs an explicit cast in Icarus, and was written as if and else.

### A reserved word as a name
A testbench variable named `before`, a SystemVerilog keyword, gave a syntax error in Icarus. It was renamed.

### vvp crashed on a dynamic array
Icarus 13's vvp ended with a segmentation fault on an automatic task holding a dynamic array and a queue. Fixed-size arrays replace them.

### A fatal error in the logic did not stop ngspice
`$fatal` in d_cosim ends only the Verilog side, and ngspice ran on to its stop time and exited 0. Every run's log is now searched for the logic's error lines, and a find fails the run.

## Behavioural loop

### Oscillator phase charged at the operating point
The phase integrator's input evaluated as 0.5 at time zero, so the operating point charged the phase node to 5e11 through its leak, and steps fell to 0.1 ps. The integrator is gated off at time zero.

### Sampled phase frozen mid-step
Trap stepped across the reference edge in 5 to 11 ps steps and froze the sample mid-step, a 1.3 ps lock offset. A smooth sampling window and breakpoints at each quarter of the reference edge bring it to 0.12 ps.

### Detector master and slave overlapped
Both stages tracked at once at the clock's falling edge and corrupted the held decision. Each stage now tracks only while its clock is fully at its level.

## Reference path and detector

### Reference-path operating point returned NaN
The operating point of the reference-path deck returned NaN on every node once more devices were added, and `noopiter` fixed tt alone. The benches start from a ramped supply under `uic`.

### refp and refn skewed by 1.5 ps
The detector and divider clocks loaded refp alone, and the rising edges come from the weaker PMOS. A dummy inverter on refn, 13 PMOS to 12 NMOS fins in the drivers and a stronger output cross-coupled pair bring the skew under 0.5 ps at every corner.

### Decision hysteresis of the NAND latch
A NAND SR latch on sb and rb held its last decision against 5 mV, because the gate about to flip fed its edge back onto its own input. Minimum output inverters and a NOR latch resolve 1 mV at every corner.

### Detector samples late (open)
The precharge of xp and xn and the 1 fF sense-node loads that keep the closed loop running make the input pair integrate the tap ramp for longer. Over seeds 1 to 8 the offset is -7.7 to -9.5 ps at tt and -12.4 to -14.2 ps at ss, against a 3 ps allowance, where the first design without them measured -0.1 to -2.0 ps at tt. A comparator that ngspice can step without the extra load, or a compensated sampling instant, is needed.

### Detector bench stopped at source corners
The detector deck stopped with a timestep too small at a 1.25 ps step at ff, and with the injection pair held off its series nodes floated and stopped it too. The pair is enabled into a bench sink node, the step is 1 ps, and a pass that still stops is repeated at 0.8 and then 0.6 ps.

### Fine sweep missed the flip
With a 6 ps coarse step and a 3 ps fine window the fine sweep missed the flip at tt seed 4. The coarse step is 4 ps.
