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
With the sixteen tapbufs on the tap nets, ngspice found no operating point for the free-running ring, with or without gmin stepping, source stepping, nodesets or more iterations. Each tapbuf sits at its switching point on the ring's symmetric solution, so the Jacobian is near singular. The ring bench now starts from an operating point with vbp, vring and all sixteen taps held by .ic, either all at zero (the quiet start) or in the alternating latched state, and the ring must start from there. The whole napec_core still finds no operating point this way, so its decks start under `uic`.

### Closed loop stalled as the detector fired
The first closed-loop runs stopped with a timestep too small exactly where the sense amplifier fired on a reference edge (4.106 ns at 0.8 GHz, 6.294 ns at 1.0 GHz), under trap and gear alike and with more iterations or a larger gmin. The integration nodes xp and xn floated below vdd during reset. Precharging them to vdd with two minimum PMOS devices on the clock removed the stall, at the cost of a sampling instant about 6 ps later, which the detector offset bench measures.

### Behavioural loop with the transistor detector
Swapping the transistor detector and retime flop into the behavioural loop stopped it the same way at 24 ns, with the behavioural ring around them. The precharge above is the fix.

### Integration method of the closed loop
Before the precharge, the 1.0 GHz closed loop stopped at 6.3 ns under trap and ran on to 10.8 ns under gear before it stopped too, so the method was not the cause. The precharged detector was tried under gear only, and the closed-loop run keeps gear at its 2.5 ps step. Frequency runs keep trap.

### Ring-only frequency runs read low
The quick frequency runs on the core less its reference buffer and output path read 3.6 to 6.4% below the whole core at the same codes in the first sign-off, so a trim taken from them alone left the ring outside the lock range. Most of it came from the preset search, which interpolated linearly along the concave curve of the conductance DAC (at trim 256 it read 1.5447 GHz against 1.6592 GHz measured). The decks themselves differed by 0.95%, because without the reference buffer refn sat at vss, the injection device on tap 8 was off and the ring-only deck read fast. The ring-only deck keeps the reference buffer, and at tt in band 3 at trim 512 it then read 1.68453 GHz against 1.68451 GHz for the whole core (first-cut ring).

### Loop does not lock at tt and 0.8 GHz
In the first sign-off run the preset search put band 7 at trim 0 for 0.8 GHz at tt, the bottom of the slowest band, and the whole core ran there above the reference by more than the lock range, so the ring beat and no tap edge stayed near the reference edge. The ring is now fed by the trim current and its bands were refitted from ring runs at ss and ff (see the ring's entries below).

### Loop analysis voided its own run
The first analysis counted trim movement from the preset while the logic still drove its reset code, and it closed the power window a rounding past the last sample, so a locked run at ss and 1.0 GHz stopped with an error. Movement now counts from the step, and the window ends at the last sample.

### Cold starts read the ring slow
Started cold, vring sagged tens of mV while the taps charged and recovered with a time constant of about 2 ns, and the ring moves about 0.3% a millivolt of vring, so band 4 read 1.14 GHz early in a run and 1.468 GHz by its end. The fits measure over the last two thirds of each run and fail above 0.5 mV of vring drift over the window.

### Warm start kicked vbp to 2.1 V
Under uic every node without an .ic starts at 0 V, the supply included, and the supply's first step kicked vbp through its filter capacitor to 2.1 V (and ibias to 1.49 V). The supply and the code nodes carry their own .ic values.

### Starts from another run's state
Starting a fit from the saved last state of a run at another code kicked vbp and the current DAC's decoder nodes, and with the 20 ns bias filter those runs read 0.67 to 0.85 GHz at trims 207 to 1023 against 1.071 GHz for a cold run at trim 512. The fits now use the ring bench's deck, started from an operating point with vbp, vring and the taps held.

### Ten-cycle run stopped under gear
The ten-cycle run from below stopped with a timestep too small at 3.39 ns under gear, at the first falling reference edge after injection came on. The same deck ran to its end under trap, at about 24 CPU s a simulated ns against 28 to 33 under gear, so the closed-loop decks use trap and have no retry at a smaller step. The first sign-off's stop at 2.24 ns came from a deck that started from reset codes with trim 0, so vring charged through the fixed device alone and the ring first ran, and clk4 first toggled, at 2.0 to 2.3 ns. The decks now preset the codes from time zero.

### Tracked code taken from the free-running frequency
With injection this strong the tap sits about 15 ps after the reference crossing at zero detuning (tt, 1.0 GHz, lock range 266 MHz from the two presets' settled phases), so a run at the code where the free-running ring meets fref read 14.85 ps of static phase before any detector offset. Tracking centres the tap on the detector's sampling instant instead, and the tracked code is now the code at which the settled phase equals the detector's nominal offset.

### Presets too close
Presets 0.3% of fref either side of the tracked code gave only a few ps of phase difference, because injection pulls the ring in within about 1.5 cycles. They sit 1.2% of fref away.

## Blocks

### Output path edges too slow
The first driver, with a 12-fin output stage, and the first combiner gave 50/40 ps edges at the lane load and 30 to 40 ps on the combiner node, because an ASAP7 RVT fin is about 10 kOhm. The driver became a five-inversion taper to a 36-fin output and the combiner stacks 3 and 4 fins, which gives 21/17.5 ps at tt.

### Duty off centre
Duty was 52.5% at tt because the 3-fin PMOS pull-up of the combiner rose in 30 ps against a 21 ps fall. Four PMOS fins overshot to 49.4% at tt and 48.9% at ss, because the driver's odd chain leaves one PMOS-limited stage on the rising edge. Five PMOS fins against four NMOS in the driver's first stage gives 50.1 to 50.45% at every corner, nominal.

### Duty follows vring
The tapbuf sensed both tap edges at one fixed threshold, so duty moved about 0.07% a millivolt of vring and reached 46.6% at a 100 mV drop, and on the pulsed switch the lanes ran at 22 to 32%. One tapbuf now serves each tap pair: an inverter on each tap and a latch across their outputs flip both together at the pair's crossing (see Tapbuf on the tap pair).

### Mismatch spacing (open)
With 15 mV drawn for every instance whatever its fins, single multi-fin devices in the combiner and the driver's first stages dominated the spacing error (6.1 of 9.0 ps on one seed at ss and 0.8 GHz). Splitting them into one-fin instances brought that seed to 6.6 ps. The tapbuf input still needed 20 or more instances and the driver's later stages the same split. The pair-crossing tapbuf senses each crossing with 24 one-fin instances, 12 on each tap, and the spur bench on that core still read 9.59 ps at ss, 1.0 GHz and seed 1 (development run of 74be9b9), so the ring stage, combiner and driver are the groups left to average.

### Ring too fast and trim span too short
Band 0 topped out near 2.6 GHz at tt where about 1.7 GHz would do, and the 100 mV limit on vring capped the trim span at about 1.22:1, so overlap was short at ss and the slowest band too fast at ff. The bank was refitted twice at tt before the cause was clear. The ring is now starved by the trim current, which leaves the ideal capacitors' spread and vring as the main corner spread, and the bank was refitted from ring runs at ss and ff.

### Trim gain falls with the code
The conductance DAC's drop goes as one over its total conductance, so the gain at tt in band 6 was 0.36 MHz a code below code 512 and 0.05 MHz above it. The trim is now a current DAC mirrored from vbp, with equal steps.

## Ring and trim

### rvt ring out of headroom at ss
Fed by the trim current, the rvt ring reached only 1.03 GHz in band 0 at ss, with vring at 0.50 V, above the 0.48 V at which the current source stays saturated at 0.665 V. The ring stages are lvt, which gives 1.33 GHz at a vring of 0.44 V.

### Ring held still with vring rising from low
Driven by a forced vring rising from 0.3 V, the rvt ring did not start below 0.5 V in band 0 at ss, nor at 0.55 V in band 7 at ff. With lvt stages the ring left the alternating latched state in every run at ss and ff. The cross-coupled pair stays at one fin against two.

### DAC operating point failed on some draws
Stacked fractional units and the decoder's series nodes have no DC path while they are off, and ngspice returned NaN at the operating point for some mismatch draws. Bits 0 to 2 are single long devices, and the decoder's stack nodes are tied to their gate's output through 1 GOhm.

### DAC operating point per code is slow
Each code's operating point goes through gmin stepping, about 1.5 s a code, and stepping the code inside one transient did not settle within 100 ps because of switch charge and kicks on vbp. The DAC deck solves 22 basis codes, and every code's current follows by superposition.

### Supply-ramp start left vbp unsettled
From a supply ramp vbp was still settling through the measuring window, vring drifted 0.3 to 0.6 mV/ns, and bands 3 and 4 at trim 1023 failed the stability check at ss. The ring decks start from an operating point with vbp, vring and the taps held by .ic, and every run fails above 1 mV of vring drift over its window.

### Timestep too small at ff
At ff every transistor whose gate is driven by a fast full-swing edge (the buffered taps, then the combiner, dummy and divider inputs) made ngspice's Newton step fail at steps of 4 ps and more, and the whole core and the ring-only deck stopped with a timestep too small. Gear, xmu, itl4, abstol, chgtol, a larger mid-node load and junction areas did not help, and a plain inverter chain stopped the same way. A copy of the model card with the gate-tunnelling current switched off (igcmod=0) ran clean, as a diagnostic only. The kit's model is used as it is, and frequency runs at ff step at 2.5 ps, where 60 of 60 cases of the shortest deck ran clean. At tt and ss stops were seen only at 6 ps and more, and those runs step at 5 ps.

### Lock runs shortened below fourteen cycles did not settle
Cut to ten and then twelve reference cycles with a four-cycle window, the ring bench's lock runs read windows that had not settled. At tt the run at -4% continued a free run whose end state put the tap 30 ps from its locked phase when injection came on, vring sagged 10 mV, and after ten cycles the delay still fell 0.16 ps between the window's halves. At ff the run at -10% pulled in over nine cycles from 77 ps with vring 35 mV low, and its last four delays spread 9.2 ps. The length of the pull-in follows the ring's phase at the enable, which moves with every change to the free run, and from one such phase the run at ff and -10% slipped a cycle and came within 0.05 ps of its locked delay only 15 cycles after the enable. The lock runs keep fourteen cycles and read the last four, and a run that has not settled there is repeated with eight cycles more, which read that run 0.04 ps from a run that had locked at once.

### Maximum frequency at ff read on a falling window
In a development run of d387c23 at ff, band 0 at trim 1023 from quiet taps read 1.5463 GHz from a window whose late half ran 0.11% slower than its early half, inside the 0.2% rule then in use, while vring fell 0.13 mV over it. The quiet starts at ff held vring at 0.408 V, 4 mV above its settled level at trim 1023, and it was still relaxing. The free runs now start vring at its settled level and accept a window only when its halves agree within 0.1%, and the same run then read 1.5446 GHz with its halves within 0.001% (development run of 9da9a50).

### Quiet starts at ff stopped at 3.3 ps
At ff a 3.3 ps step read a settled latched run within 0.007% of the 2.5 ps step at 24% less cost, and all eight latched starts ran clean at it, but three of the eight quiet starts stopped with a timestep too small about 2 ns in and were repeated at 2.5 ps. Only the latched starts step at 3.3 ps at ff.

### KLU did not speed the ring-only deck
The ring bench's decks were run under `.options klu`, which had saved 7% on the whole core. Run at the same time as the default solver, each on its own core, on the same latched deck at tt, KLU took 40.1 CPU seconds against 38.0, because the device evaluation takes about 90% of the time there and the matrix factor about 4%, and it moved the latched start by 5 ps. The ring bench keeps the default solver.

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


### Detector bench stopped at source corners
The detector deck stopped with a timestep too small at a 1.25 ps step at ff, and with the injection pair held off its series nodes floated and stopped it too. The pair is enabled into a bench sink node, the step is 1 ps, and a pass that still stops is repeated at 0.8 and then 0.6 ps.

### Fine sweep missed the flip
With a 6 ps coarse step and a 3 ps fine window the fine sweep missed the flip at tt seed 4. The coarse step is 4 ps.

### Detector samples late
The first cut, clocked by refp, sampled 7.7 to 9.5 ps late at tt and 12.4 to 14.2 ps late at ss over its seeds, because the precharged integration nodes and their 1 fF loads delay the decision by the integration time. The detector now takes its own clock, bbclk, two inversions off ref_in, which runs ahead of refp by about the integration time. The nominal offset is +0.58 ps at tt, -2.73 ps at ss and +3.50 ps at ff (detector offset bench, schematic). Its advance is made of gate delays, which scale about 1 : 1.47 : 0.75 over tt, ss and ff, while the integration of the cscale'd sense nodes scales harder, so about 3 ps remains at ss and ff against the 2 ps aim. Sense nodes at 0.15 fF, four inversions, a 4-fin or 8-fin clock driver and loads on the buffer's first node were tried and gave +5.6 to +37 ps at one corner or another, or stalled. A replica of the comparator's integration in front of the injection, so that its advance follows the aperture over corners, is the remaining option.

### Reference buffer stalled at falling refn edges
With the reference running, a deck of the reference buffer alone stopped with a timestep too small at 0.7975 ns, just after a falling reference edge, with the step collapsing to about 1e-23 s. The cause was the dummy inverter on refn, a 26-fin NMOS against a 4-fin PMOS on a 0.15 fF node, which stood in for the detector clock on refp. A 1 fF load on it did not help. With the detector clocked from bbclk the dummy is now a balanced copy of the divider's clock buffer (2/2 then 4/4 fins), and the stop is gone.

### Comparator reset stalled at large steps
An 8-fin detector clock driver stalled even at a 1 ps step, and a 5 ps step stalled at the comparator's reset. The driver has 2 fins, and the offset and polarity benches step at 2.5 ps.

### Nine-copy offset deck stalled in its supply ramp
The offset deck with the nominal detector and eight drawn copies stopped during a 100 ps supply ramp. It ramps over 0.5 ns.

### Forced time points slowed the offset bench
A dummy PWL source that forced fine steps near the tap edges cost more than it saved, because ngspice cuts its step to a tenth of the gap between breakpoints. It was removed.

### Polarity search reads the ring fast
The 5 ns search runs of the polarity bench, at a 5 ps step, read band 6 at trim 512 2.2% fast, while the 2.5 ps sweep read the same code 7.1% fast. The bench reports the sweep's frequency and accepts a detuning of 5 to 11%, so that the sweep turns a whole cycle.

### Latched start at ss read as no oscillation
At ss, bands 0 to 2 at trim 0 from the alternating latched state were reported as not oscillating. The ring had started by 2.84 ns, but after a latched start its swing grows from 0.34 to 0.40 V and its period settles from 1150 to 936 ps over about 10 ns, so the two halves of a 16.5 ns window disagreed by more than 0.5% and the bench called the run latched. The ring bench now reads a run as latched (no full-swing last cycle, or no edge in the last two periods), unsettled or settled, and continues an unsettled run from its end state at most three times. Holding the band capacitors' series nodes at their running level did not shorten the tail, which is the ring's own amplitude settling.

### Lock run at two thirds of the reference
The ring bench's lock runs at ±0.3% read the injected ring at 0.594 GHz against a 0.894 GHz reference. The deck held the reference low for its first nanosecond with injection on, so refn pulled tap 8 low, stopped the ring and sagged vring from 0.388 to about 0.35 V. The injection pair also fights the current-fed ring, and the fight draws vring down, so the ring does not hold lock at or just below its free-running frequency (tt, band 3, trim 0: lost at +5%, +1% and -1%, held at -4%, -5% and -7%; ff, band 4: -4% held for about five cycles and was then lost as vring fell from 0.365 to 0.34 V). Lock runs now continue the free run's end state and enable injection once the reference runs, at -4% and -7% of the free-running frequency, and at -7% and -10% at ff.

### No operating point from some end states
Continuing a ring run from its end state failed the operating point at tt band 3 while vbn was held, and at ff band 3 with every node at NaN through gmin and source stepping. vbn is no longer held, and a run whose end state gives no operating point is repeated from its start to the same end time.

### Larger steps stall the ring decks
At ss, band 0, trim 1023, steps of 10 and 20 ps stopped at 0.16 to 0.70 ns with a timestep too small at node ibias. Gear, itl4 = 100, rshunt = 1e10 and 10 fF on ibias changed nothing, so ring decks step at 5 ps (tt, ss) and 2.5 ps (ff). Lock runs stopped at 5 ps at tt on the reference's full-swing edges and step at 2.5 ps.

### A warm start under uic kicks vbp and vring
The kit's BSIM-CMG has internal drain and thermal nodes that `.ic` cannot set (ngspice warns of an IC on a non-existent node), and under uic they start at zero, so the first step shares charge onto every node. In the ring-only core at band 4, trim 796, vbp rose 35 mV and vring fell 18 mV at the first step, and the whole core then ran at 0.71 GHz. At ss the polarity sweep read -30.7% against -12.9% in its search. Whole-core runs now continue a ring-only run's last state from an operating point with every node of the core held by `.ic`, the nodes that the ring-only cut lacks at zero, and no uic. The whole core then agreed with the ring-only fit within 0.02% at tt, 1.0 GHz, and the polarity sweep with its search within 0.2 to 1.5%.

### Whole core kicked by its supply ramp
The loop bench's whole-core decks started from a supply ramped from zero under uic with vbp set against vdd, and read 11.3% and 11.7% above the ring-only fits at tt, 1.0 GHz, with vring 14 mV high and drifting 5.4 mV over the window. The held operating point above replaced that start.

### Holding only part of the core slowed the operating point
With only the ring-only nodes held, both gmin-stepping methods failed, source stepping converged, and the operating point cost 496 CPU seconds. Every core node is now held.

### Runs to their end read as stopped short
Two benches wrote the `.tran` stop time to four digits, just below the time that they then required, so complete runs failed. The stop time is rounded before it is used and written with nine digits.

### Presets continued from another code read fast
Preset fits that continued the state of a code 189 steps away read 0.85% fast, because the code change kicks vbp, which recovers through the 20 ns bias filter. Preset fits start from the operating point again.

### Detector sampling instant spread over the corners
The five 1 fF ideal sense-node capacitors of the detector scale by ±20% with the corner while its clock advance does not, which spread the nominal sampling instant from -2.73 ps (ss) to +3.50 ps (ff). The sense nodes now carry 14-fin gate capacitors beside their wire loads, and a 3-fin gate load (Nla) on the detector clock's inner node trims the advance. The offset bench's tap-like pair then gave +0.11, -0.70 and +0.90 ps nominal. The gate capacitors doubled the random part (rms of the drawn copies less the nominal 1.95 ps against 0.95 ps at tt), and splitting each into seven instances did not narrow it, so the worst drawn copy is 3.20, 3.48 and 3.45 ps.

### Detector decides late in the core
In the loop bench's ten-cycle runs at tt, 1.0 GHz, the detector in napec_core called the tap early (bb = 0) at settled phases of -1.0, +1.37, +4.17 and +5.91 ps in band 3, and 11.07 ps in band 4, and late at 17.64 ps, so its switching point in the core lies between 11 and 17.6 ps after the refp and refn crossing, against +0.58 ps from the offset bench. The offset bench drove a tap-like pair from 0 to vdd - 50 mV, while the ring's taps swing only to vring (about 0.41 V) and cross near 0.2 V, where the detector's slvt input pair integrates more slowly. The tracked code taken from that offset then has the low preset correcting away from it.

### Behavioural oscillator unstable at the measured lock range
The behavioural oscillator moves its phase once a reference cycle by flock T sin(error), which is stable only below flock = fref/pi. The ring's lock range measures 0.56 to 0.92 of fref with this injection pair, so the settling run slipped (a 516 ps phase jump in one cycle) and its trim held the preset. The oscillator now samples the sine and cosine of its phase error at refp's crossing and pulls the phase by the exact solution of Adler's equation without detuning over one reference period, tan(pi x) = tan(pi e) exp(-2 pi flock / fref). That map corrects a small error by 1 - exp(-2 pi flock / fref) of itself each period, so it is stable and free of ringing at any lock range, and it keeps Adler's sine for weak injection. Its tests lock it at 0.8 of fref.

### Behavioural detector split off the tap crossing
With the fitted oscillator's phase moving 0.25 ps a code, the settling run at tt and 1.0 GHz held trim 547 against a tracked code of 550.45, because the behavioural detector split its decisions with the tap 0.7 ps late. Its master integrates the tap's slope over the clock's edge, which the 20 ps step resolved with only the five PWL points of each reference edge. A 5 ps step moved the split to 0.45 ps. The reference edge now has a PWL point every sixteenth of its 25 ps, and at the 20 ps step the split lies within 0.3 ps of the crossing and the run held 551 at about the same cost.

### Fits at ss drifted past the limit
At ss the loop bench's ring-only fits drifted 0.81 to 1.20 mV over their windows against 0.5 mV, with vring started within 2 mV of its settled level. A judged fit now continues from its end state, at most twice by count, and at ss and 1.0 GHz one continuation read -0.02 mV. The cause first written here, the trim DAC's gate current moving vbp through the bias filter, was wrong: a fit at ss, 0.8 GHz, band 4, trim 489 with vbp and vbn probed shows vbp moving 0.5 mV in all and flat from 8 ns, while vring, pulled down 78 mV by the taps charging at the start, recovers more slowly than at tt and still rose 1.7 mV from 8 to 12 ns and 0.2 mV from 12 to 20 ns. So at ss the fits' windows now open 11 ns in rather than 8, which costs less than the continuation that every ss fit ran.

### Phase-step run drifted from the preset's state
The phase-step run at the tracked code started from the nearer preset's fit state with the DAC's nodes solved, and at tt and 1.0 GHz its vring fell 0.07 mV a nanosecond through the 32 settled cycles (1.82 mV in all, 0.87 mV at ss) while its tap phase rose 3.7 ps, 20 codes from the preset. Solving vbp, vbn and ibias at the new code as well, and starting vring at the level that the fits give the tracked code, left the same 1.81 mV from a preset 61 codes away, so the creep follows the code change and not the bias filter. The ten-cycle runs, which continue their own fits at the same code, sag by about 4 mV over the first 6 ns of injection and are flat to 0.01 mV after. The phase-step run therefore starts from a ring-only fit at the tracked code and opens its settled window six cycles in.

### Offset bench crossed its taps at the wrong level
The loop bench's ten-cycle runs at tt and 1.0 GHz called the tap early at a settled phase of 11.39 ps and late at 14.76 ps, against a nominal offset of -10.41 ps from the offset bench, at ss one 2.20 ps past the bench's split still called it early, and at ff and 0.8 GHz the split lay about 5 ps past the bench's -12.67 ps. The waveforms of those runs show why. In the locked core the tap pair crosses at 0.09 to 0.11 V, not at half of vring, because refn's injection device holds tap 8 near 55 mV until the reference edge and refp's then pulls tap 0 down, so tap 0 passes 0.2 V 7 to 13 ps before the crossing and tap 8 13 to 15 ps after it. The bench crossed its ramps at half the swing with the injection drains on a fixed sink. Putting the injection drains on the taps moved the nominal only to -10.51 ps, and adding a tap 0 lead and tap 8 lag of 0.022 of a period moved it to -17.17 ps, so the crossing level is the cause. At that level the NMOS input pair has almost no overdrive, which is also why the detector decides late. The loop bench's presets sit 5.5 ps past and 3 ps short of the bench's target until the detector and its bench are redesigned together.

### Polarity sweep stopped at 5 ps at tt
The polarity sweep stopped with a timestep too small at the first reference edge (0.625 ns, node ibias) at a 5 ps step at tt, from either start. It steps at 4 ps at tt.

### Tracked code at the wrong sign of the detector offset
The loop bench took the tracked code where the settled tap phase equals the detector's offset. The offset is the time by which a crossing may come early and still be called late, so the detector splits its decisions where the phase equals minus the offset. With an offset of +0.58 ps the two differed by only 1.2 ps and the ten-cycle decisions hid it, but with the offset bench's ring-like taps (-10.41 ps at tt) they differ by 21 ps, and every decision of both ten-cycle runs at tt, 1.0 GHz called the tap early, as a split at +10.41 ps requires. The bench now targets minus the offset.

### Offset bench read a decision between the rails at ss
The loop run at ss and 0.8 GHz in the CI run of 3edc867 stopped in the detector offset bench with one drawn copy's q at 20% of vdd when it was read. That copy's split lay within the 0.5 ps between two points of its fine sweep, and at one of them its NAND latch was set 0.15 of a period after the clock edge and reset at 0.4, where the bench read it. The retime flop's master takes q at the next rising reference edge, so the bench now reads each decision at 0.9 of a period, the value that the loop acts on; a level between the rails there still fails.

### Low preset lost lock at ff and 1.0 GHz
In the same CI run the low preset at ff and 1.0 GHz, trim 345 in band 4, 9.23 MHz (0.9%) above the reference, lost lock in its ten-cycle run: the tap fell 6, 15, 17, 19, 20, 22, 24, 27, 33 and 43 ps after the reference on successive cycles while vring sagged from 0.386 to 0.345 V. The injection pair's fight at that phase draws current from vring, the ring slows, the phase grows and the fight with it. At ff and 0.8 GHz the low preset at 1.9% above the reference held. The low preset at ff and 1.0 GHz now sits 1.8% above it, about 4 ps past the target phase rather than 5.5.

### Ninth bench run waited for a slot
signoff runs as many bench runs at once as it is given cores, in the order of the specification's rows, so with 8 the ring runs and five loop runs started first, and the loop run at ff and 1.0 GHz started 42 minutes in, when the ring run at tt ended; a full loop run at ff takes longer than the 38 minutes left of an 80-minute CI run. The sign-off now runs with twelve, so that all twelve bench runs start at once, and the ring bench, which has no long serial run, starts its ngspice runs at a niceness of 10, so that the loop runs' chains of fits, ten-cycle runs and phase-step run keep the cores they need and the ring runs take the rest.

### Offset bench stopped at every ff pass
At ff both passes of the detector offset bench stopped at 3.79 ns at a 2.5 ps step in every run and were rerun at 2 ps, so the bench now starts at 2 ps there.

### Lock runs at ff did not lock at -7%
The ring bench's lock runs at ff, band 4, trim 0, found no operating point from the free run's end state, started from quiet taps, and the run at -7% of the free-running frequency did not lock, so the lock range and trim_step had no value at ff. Two lock runs from quiet taps at -13% and -16%, run alone with the bench's own lock_run, held with delay spreads of 0.16 and 0.01 ps over the last six cycles, and the CI run's -10% had held. At ff the lock runs now sit at -10% and -13%. Points that far out on one side read the lock range low, so the trim step they give errs large.

### Settling run measured its pull-in
With the fits shortened to six cycles, the tracked code at tt and 1.0 GHz moved from 556.15 to 555.05, and the behavioural settling run from 551 stopped its bench: the run's phase was read from the first reference edge, and 12 ns in, while the behavioural ring was still pulling in from its arbitrary starting phase, one reference edge had no tap edge within half a period. Only the cycles after blanking are judged, so the settling run now reads the phase from the end of blanking; read that way, the run from 551 holds 554 with no slip.

### Low preset at ss and 1.0 GHz close to the core's split
In a CI run of 792814b the first judged decision of the low preset's ten-cycle run at ss and 1.0 GHz (trim 200, settled at 14.77 ps) called the tap early, while its phase was still rising through 14.0 to 14.4 ps, and the two later decisions called it late. The core's split there lies near 14.4 ps, 5.5 ps past the offset bench's target of 8.90 ps, and the preset rule's 5.5 ps left no margin. The low preset at ss and 1.0 GHz moved to 170.

### Band search kept a band near the top of its trim
The first form of the preset rule took the first band whose trim range held both lock fits, and at tt and 1.0 GHz it kept band 4, with the lock fits at trims 793 and 998 and the tracked code near the top of the range, where every earlier run had used band 3 at mid trim. The band search now also requires the band whose mid trim runs nearest the lock fits, as the planning rule before it did, and at tt and 1.0 GHz it moves to band 3, with lock fits at 449 and 643.

### Injected runs read before their phase had settled
The model bench reads its ring-only injected runs over the third and fourth reference edges. At tt and 1.0 GHz, band 3, trim 449, the phase there still rose 0.8 ps a cycle (5.92, 13.73, 15.48 and 16.26 ps) and reached 17.07 ps by the eighth edge, so a lock range and phase at zero detuning read that early misplace the rule's codes by several codes. Both benches now read them after six cycles of pull-in, where the phase moved 0.06 ps in the last cycle, from one shared module (see Lower lock fit losing lock at ff).

### A preset fit found no operating point
At tt and 1.0 GHz the preset fit at trim 466, started with vring on the line through the lock fits' last points (0.4046 V), found no operating point at 5 ps or at 2.5 ps (gmin and source stepping failed, timestep too small at ibias). The presets now start from the planning vring of their code, as the presets of the earlier table did, and a fit from another run's vring that finds no operating point is repeated once from that start.

### Tap-only comparison at two steps
At tt and 1.0 GHz the tap-only cut stopped with a timestep too small at the agreement run's 5 ps step and ran at 2 ps, and its tap crossings then lay 2.53 ps off the whole core's at 5 ps after four free-running cycles, at ff (both at 2.5 ps) 0.045 ps. A free-running ring at another step runs at a slightly different frequency, and the phase difference grows every cycle. The agreement run and its comparison now both step at 2.5 ps, the ten-cycle runs' own step, and a comparison whose cut would need another step than the whole core's fails.

### Lower lock fit losing lock at ff
At ff and 1.0 GHz the rule's lower lock fit ran 1.03% above the reference (band 4, trim 351), and its injected run was losing lock: its phase rose 18.35, 19.42, 20.46, 21.55 and 22.87 ps over the last cycles while vring sagged, as the low preset at 0.9% had done in the ten-cycle runs. Its reading gave a lock range of 55% of fref and a phase at zero detuning of 25.2 ps, against 78% and 19.9 ps from the ten-cycle runs. The lower lock fit now sits at the presets' floor of 1.8% above the reference. The settle test had passed that run, because the spread of its judged edges lay within 0.1·T/16 (6.25 ps), so an injected run now counts as locked only when at least four judged edges agree within 0.1 ps, the mean of the first half against that of the second.

### Rule's tracked code short of the target at tt
At tt and 1.0 GHz the rule placed the tracked code at 566.22, from ring-only injected runs at trims 449 and 643, and the line through the ten-cycle runs at 466 and 620 settled that code at 9.88 ps, 0.57 ps short of the 10.45 ps target, where the ten-cycle runs' own tracked code was 555.77. Adler's fit through the injected runs gives 16.09 ps at 466 and 7.43 ps at 620, against the ten-cycle runs' 15.47 and 6.87 ps, so the ring-only core settles about 0.6 ps later than the whole core at the same detuning. The ring-only cut leaves out the reference divider on refp, the ring divider and the retime flop, and which of them moves the phase was not traced. A phase-step run at the rule's code would have read its static error about 0.6 ps low, so it starts from the rule's fit only when the ten-cycle runs' line puts that code within 0.25 ps of the target, and otherwise from a fit of its own at the tracked code after the ten-cycle runs. At ss and 0.9 GHz the rule's code lay 0.02 ps off.

### A four-code reference step restarted the sequence
In the model at tt, a reference step of four trim steps made tracking walk about 200 decisions one way, while the lock detector passed a window only with ups and downs within 64 of each other out of 256. Two windows failed, the flag fell and the sequencer restarted band search with the reference present, and a 10 us drift ramp did the same. Once locked, the flag now holds through windows of one-sided decisions and falls on a slip, a trim at a rail or a lost reference. Balanced decisions are still needed to raise it.

### Warm start with wrong codes never fell back
With the measured lock range of 0.72 of fref, a warm start one band off stays injection-locked without a slip, so the fall-back on the cycle-slip check never came and the trim walked about 4.4 codes a microsecond towards lock. Warm start now also falls back to band search after three failed lock windows, which allows about 15 codes of walk first.

### The lock-lost case could not lose lock
The logic bench's lock-lost case steps the reference by 8%, which the measured lock range of 0.72 of fref holds without a slip, so the flag stayed high. The case now runs on the Injection budget's planned lock range of 2% of fref. There the ring slips within a few cycles, and the count check, which tolerates one ref4 count, lets the flag stay high for a few slips before it falls, so the case counts those slips itself and bounds them at 12.

### Noise budget stopped at the model's tracked codes
Inside the model bench at tt the noise budget stopped at band 4, trim 344 (the model's tracked point at 0.9 GHz): a charge kick had no tap crossing read before the next one, with 20 kicks spread over 16.84 ns where about 10 ns is usual. Its settling run lasted 4 ns and read the ring's period and the place of its rising edge from its last two tap 0 falls after 1 ns, and a ring at 0.894 GHz leaves only two or three falls there. Run alone at the same point, the budget stopped one step earlier, with two falls. The kick plan itself was not traced back to the first stop; the settling run now lasts at least 1 ns plus four periods of a ring 10% slower than the reference (5.9 ns at 0.9 GHz), and run alone at that point the budget places its 20 kicks over 9.98 ns and gives 0.577 ps rms.

### Frequency step at 0.9 GHz restarted band search
In the model bench's development runs the 0.9 GHz frequency step took the trim to mid-code 1.55 us after the step: the lock flag fell on two windows of one-sided decisions and the sequencer restarted. With the flag that holds through one-sided windows once high (above), the same step with the same parameter file settles from 695.2 to 700.0 with a 10 to 90% rise of 1.88 us, and the drift ramps at ss that had ended unlocked (0.735 V and 105 C, 4 restarts) keep lock throughout.

### A frequency step at ss moved the trim one and a half times the step
In a development run of the model bench at ss the 0.9 GHz step of four trim steps, made 100 pclk cycles after the testbench's lock wait, moved the trim by 6.04 codes over the next 9 us, past the bench's bound of 1.5 times the step, so the bench stopped. After lock the trim still creeps for tens of microseconds as tracking's gain falls, so the level before the step was not settled: at 1,000 and 2,000 cycles after the wait the same step moved it 1.09 and 0.97 times the step. The trim also dithers by about a code, a quarter of the step, so the rise read from the same parameters ranged from 0.06 to 0.78 MHz with the instant of the step. Each reference is now stepped at 1,000 and 2,000 cycles after the wait, the level before the step is read over the 100 cycles ahead of it, and the widest bandwidth counts.

### Behavioural tap sources ran away after their last point
The pwl function of an ngspice behavioural source carries its first and last segments on linearly. In the one-deck offset bench the tap sources rose past 2 V and fell below -4 V after the last cycle's edges, and the nominal copy's last decision reset 0.86 of a period after its clock edge, before it was read. In a run with the fine sweep's last point just past every copy's flip, every copy read that point early, and its offset came out 0.51 to 0.61 ps more negative than in the two-pass bench (tt, 1.0 GHz). Each tap wave is now held flat for 1 ns before its first point and 5 ns after its last, and the offsets agree with the two-pass bench's within 0.10 ps.

### Polarity sweep found no tap crossing near one reference edge
At ff on the merged whole core (band 5, trim 105, 13.2% below the reference in the sweep) the reference edge at 4.62 ns lay 576.7 ps from its nearest falling tap crossing, just over half the median interval between crossings (576.0 ps), and the bench stopped. An edge can lie up to half the interval around it from its nearest crossing, and the intervals ranged from 1148.1 to 1155.4 ps. Each edge is now paired within half the longest interval, and the same sweep then read agree = 1 with 11 decisions judged and one skipped.

### Injected runs found no operating point on the band-capacitor fault
On the band_cap_decimal copy at ff the model bench stopped before any model run, because its injected ring-only run at band 5, trim 560 found no operating point from the fit's end state or from that state half a period on. Dynamic and true gmin stepping and source stepping all failed, and every node ended at NaN. With the reference held low and injection off, both devices on each side of every injection pair are off, so the sixteen series nodes of the eight pairs float, and with the fault's end state the Jacobian was singular. Holding those sixteen nodes by .ic let the same deck converge, and a 20 ps cut of a clean fit's deck, four runs sharing two cores, took 5.8 s of analysis against 14.5 s, its operating point then found by Newton without stepping. Every ring-only deck of the model bench now holds them, near zero in the first fit (their leakage level is 0 to 20 mV) and at the previous run's end values after it, and the noise budget's settling run holds them at zero. The first fit at ff then read 0.95271 GHz with and without the hold. The clean copy at ff had the same stop with the merged netlist, where the injected run at trim 560 went on from the half-turned state and read the lock range as 928.9 MHz; with the hold it runs from the fit's own state and reads 926.9 MHz, as the CI run of b69a7d9 did.

### Tracking bandwidth moved with the sixth digit of the band table
The model bench at tt read track_bw_mhz as 0.684 in the CI run of b69a7d9, 0.758 on commit d387c23 and 0.512 once the ring-only decks held the injection pairs' series nodes and ran under KLU, while every block figure agreed to five digits (fits within 1e-5, lock range 808.4 MHz, the same delays and split). The frequency steps were rerun alone from the parameter file of d387c23 with one group of its lines replaced by the new run's. The band lines alone (centre 1.5e-6 lower, slope 1.2e-5 higher) moved the two steps at 1.0 GHz from 0.062 and 0.758 MHz to 0.382 and 0.317 MHz, which are the new run's figures, while the new lock range, phase at zero detuning or drift coefficients alone left both unchanged, and halving or doubling the detector's aperture gave 0.509 and 1.001 MHz. At ff the same test did the same: the two runs read 0.782 and 0.423 MHz with band 5 at 0.98318 GHz and 263.54 kHz a code in both, and the new band lines alone (slope 7.6e-6 higher) gave all four steps at 0.9 and 1.0 GHz of the new run, while the new lock range, 2 MHz apart because the older run's second injected run had needed its half-turned retry, left all four as they were. The trim dithers by about a code, so the code sequence at the instant of a step, and the rise read from it, follows the parameters in their sixth digit. The figure is therefore the widest of six samples of the dither, as the Model section of the datasheet says, and it cannot be held within 0.2% between runs whose block figures differ in the sixth digit.

### Settling run judged on one side of a two-code dither
In a run of the loop bench at ss and 1.0 GHz with the presets placed by rule, the behavioural settling run from trim 308 failed with the trim held at 306 against the tracked 304.43, 0.07 codes past the bound of a code and a half, so locked read 0. Its last 64 decisions dithered between 305 and 306 one decision each, as did those of the run from 300, which was read as holding 305. The held code was the window's median taken as an integer, which lands on either code of such a dither by the window's parity. The held code is now the window's mean (305.50 and 305.38 for the two runs), judged against the same bound.

### Loop bench's injected runs found no operating point at ff
In a clean-clone CI run of 2d8bcc7 the loop bench at ff and 1.0 GHz stopped, because both ring-only injected runs near lock (trims 380 and 529, run by the model bench's injected run from the loop's own fits) found no operating point from the fit's state, and the one at 380 none from the state half a period on either (singular matrix at the detector's internal drain nodes). The loop's fits do not carry the injection pairs' floating series nodes that the model bench's fits carry. Its deck with those sixteen nodes held at zero found its operating point in 4.2 s, and the loop bench now holds them at zero in every injected run.

### Model bench's fit at ss stopped just after its operating point under KLU
In the same CI run the model bench at ss stopped at its fit of band 2, trim 560, with a timestep too small 25 fs into the run (at tapbuf 13's output) after gmin stepping had found the operating point, at both of its steps. The same deck cut to 0.3 ns ran with the default solver, and also under KLU with the detector's tail node held, while under KLU as it was it stopped at the same instant. Ring-only decks of the model bench and the noise budget now keep the default solver, and KLU stays on the delay deck and the noise budget's whole-core run.

### Band-capacitor fault not counted as caught
In the fault check of the same CI run the band_cap_decimal copy's model bench read lock_time_us as 15 at ff, but at ss it exited with an error after its cold starts had printed 5.85 us, because one of its six frequency steps (1.0 GHz, 2,000 cycles after the lock wait) moved the trim 1.90 codes for a step of 4, under the bench's bound of half the step. With lock_time unread at ss the fault did not count as caught. A step of 4 codes moves the injected phase by about the model detector's 0.25 ps aperture at ss, so the trim's held level there is random within about two codes, and the clean copy's steps at ss moved 3.68 to 4.65 codes in the same run. A failed frequency step now leaves track_bw_mhz unprinted, which fails that row, and no longer takes the cold starts' and the noise budget's figures with it.

### Reference buffer deck at references with many digits
At 0.93 and 0.86 GHz the loop bench stopped at every corner with "buffer: stopped at 6.452e-09 s of 6.452e-09 s", because the buffer deck printed its stop with four digits and checked the run's end against the unrounded six periods. Every deck of the loop, model and polarity benches now rounds its stop once and prints exactly that value. The first form rounded the behavioural settling run's stop to six digits, where its deck prints seven, which would have moved that run's end at the CI references, so it rounds to seven.

## Logic layout

### Drivers without parasitics
OpenSTA reported 67 of the routed logic's drivers without parasitics from the flow's SPEF. All were drivers with no load (19 write data bits that no register reads, unused sum and carry outputs of the adders, and the clock tree's dummy loads), which have no wire to extract. The timing session now counts only a loaded driver without parasitics, and any such driver fails the bench.

### Chip reset without an input delay
The first constraints gave rst_n a bound of one clk4 period but no input delay, and OpenSTA's check_setup listed it as an input without one. It now has a zero input delay against clk4 beside the bound, and the bench fails on any line of check_setup.

### Layout picture covered by the boundary layer
With the kit's KLayout layer properties, the picture of the routed logic showed only the hatched boundary layer over the cells. `tools/plot_layout.py` keeps KLayout's own colours.

## Injection at the reference edge

### Ring-only fits lost their operating point in the injection bench
The injection bench's ring-only fits found no operating point at tt, ss and ff, every node going to nan in gmin stepping, while the same fits at ss and 0.8 GHz and at tt served, and which start worked changed with the switch's size. Holding the reference tree's root, the detector clock, the pulse and the comparator's precharged nodes, other tap patterns, a start under uic (where the ring did not oscillate) and removing the switch, the detector, its antiphase front end, the dummies or the reference buffer each failed on the ss deck. The bench wrote its own corner header with `reltol=1e-4`, ten times tighter than the header that signoff writes, which sets only the seed. With the signoff header's options the ss fit found its operating point at once. The bench's header now matches signoff's, and it still starts its fits from taps 0 to 7 high with the tree and detector nodes held, trying two more tap patterns before it fails.

### Switch too strong
The first switch (4 fins, lvt, 20 nm) held the ring with the phase slope reading a lock range of 30 to 42% of fref at tt and 1.0 GHz. The zero-work instant was 0.9 ps, but at zero detuning the switch squeezed the pair so hard that the falling crossing of tap 0 over tap 8 sat 8 ps early against the other taps. One fin at 30 nm is used now.

### The clocked detector pulled the pair like a second injection
With a weak switch (one rvt fin at 80 nm) the ring settled 16.5 ps after the reference crossing at zero detuning, and it did not lock with the reference 0.75% above the ring. With the switch disabled the clocked comparator alone held the ring, 12.8 ps after the crossing, while with the detector's clock stopped the switch alone settled at 0.5 to 1.1 ps. The comparator's 16-fin inputs switch between precharge and integration at the pair's crossings, which changes the pair's load and kicks it at every reference edge. A front end clocked in antiphase on the same pair halved the shift, and one-fin inputs (four instances a side, so the draws still average) removed most of the rest.

### Fixed detector dummies slowed the ring
Giving every other tap fixed copies of both detector input states at the old 16 fins slowed the ring by 8.7% at tt (band 3, trim 393 from 1.0085 to 0.9206 GHz). The one-fin inputs cut the dummies to 4 fins a state, and the ring now runs 1.7% faster than with the first injection pair.

### Detector split 17 ps late with one-fin inputs
The one-fin inputs made the comparator integrate for longer, and its split in the core lay about 17 ps after the zero-work instant. Two more tree inverters in the refp, refn and pulse branches, which the detector clock does not pass, and sense-node gate capacitors of 6 fins instead of 14 brought it to 0.3 to 1.8 ps after the instant at tt and 1.0 GHz. It does not track over the corners: on the tap-only cut it lies 1.8 ps before the instant at ss and 0.8 GHz, 3.8 ps after it at tt and 0.8 GHz, about 6.5 ps after it at ff and 1.0 GHz and 8.7 ps after it at ff and 0.8 GHz, so the comparator's integration time scales with the corner unlike the tree's inverters. The comparator integrates on the taps themselves, whose level and slope move with vring and the band, which the tree does not copy either: at one corner the split lay 2.3 to 3.3 ps later at 0.8 GHz than at 1.0 GHz.

### Lock range far below the phase slope
A switch of one lvt fin at 100 nm, and one rvt fin at 80 nm, did not hold the ring with the reference 0.75% off on either side, and the switch of one fin at 30 nm did not hold it 1.25% off, although its phase slope near lock reads 7 to 9% through Adler's relation. The pulse corrects only while the pair is switching, so the correction against phase is steep near lock and saturates within a few tens of ps. The lock range must therefore be read from runs at its edges, not from the slope.

### Detector split set by the comparator's integration
The first cut's comparator integrated on the taps themselves from a clock one inversion off the tree's root, so its split followed the comparator's integration time and the tap level, neither of which the tree copies. The detector now holds taps 0 and 8 on two nodes through lvt switches (bbpd) whose gate is a copy of the refn branch (bbclk), and its comparator resolves the held difference once its clock falls, two inversions later. A twin sampler with the comparator's front end (bbfront) runs in antiphase on the same pair, and the other taps carry fixed copies of a tracking and a holding switch. On the tap-only cut of 8b907b7 (2-fin sampling gate drivers), run with `python3 benches/injection.py DIR CORNER FREF BAND TRIM --lock-guess 0.012` at the first cut's codes, the split lies within 2 ps of the zero-work instant at every point but ff and 1.0 GHz:

| corner, fref | band/trim | free-running GHz | zero-work ps | split from zero-work ps | worst interval in lock ps | bench CPU s |
|---|---|---|---|---|---|---|
| tt, 1.0 | 3/393 | 1.00241 | -1.43 | +0.69 | -0.77 | 966 |
| ss, 1.0 | 1/60 | 0.98572 | -1.75 | -0.36 | -1.05 | 846 |
| ff, 1.0 | 4/240 | 0.98313 | -1.93 | +2.03 | +0.84 | 1037 |
| tt, 0.8 | 5/140 | 0.78522 | -0.91 | +0.22 | -0.83 | 1173 |
| ff, 0.8 | 7/250 | 0.78675 | -1.48 | +1.83 | +0.61 | 1221 |
| ss, 0.8 | 4/310 | 0.78204 | -1.23 | -0.96 | -0.93 | 1190 |

The CPU is the bench's ngspice total with two benches sharing six cores, and at ss and 0.8 GHz with its three runs sharing one core.

The split now stays put between the two reference ends (-0.74 and -0.69 ps at tt), where the first cut's moved by 3.3 ps. The ring holds on both sides at ±0.3% of fref at every point. With the reference held, every interval lies within 0.11 ps of T/16. The ring runs 1.7 to 3.1% below the first cut at the same codes, so the codes of the loop, ring, model and polarity benches need refitting before they follow this detector.

### A comparator with nmos inputs on the held taps did not decide
With the taps held near vring/2, about 0.2 V, the slvt nmos inputs of the old comparator were almost off, and the comparator's clock edge kicked the held nodes down by a further 50 mV. At tt it moved xp by 0.2 V in 90 ps on a held difference of 130 mV and reset before deciding, so every decision read the latch's old state (all 0 at tt, all 1 at ss). The comparator now has pmos slvt inputs and a pmos tail, which have 0.5 V of gate drive at that level, with its sense nodes reset to vss and a nand latch after the output inverters.

### Sampling gate tied to the comparator's output node
The first sampler netlist named bbpd's gate port s, which is also the comparator's output inverter node, so that inverter held the sampling gate at 0.64 V. The port is named sample now.

### Sampling instant against the pulse
In a block deck with recorded tap waveforms from the first cut's zero-detuning runs (the reference tree, bbclk, bbpd, bbfront and the switch, taps shifted between cycles), the split lay 0.6, 2.0 and 1.9 ps before the switch's conduction centroid at tt, ss and ff at 1.0 GHz with refn-sized (4-fin) gate drivers and a 4-fin gate capacitor on each held node. Halving the drivers moved the sampling gate 0.85 ps later at tt and 1.2 ps at ss but the split by less than 0.5 ps, and removing the hold capacitors as well brought the split to 0.1, 0.8 and 1.2 ps before the centroid. The comparator's own inputs hold the nodes now. In the core the zero-work instant then lay 0.3, 0.2 and 2.6 ps before the centroid at tt, ss and ff, so at ff and 1.0 GHz the split ended 2.03 ps after the instant. Drivers of 3 fins bring it to 1.53 ps there, the sampling gate 0.58 ps earlier, and leave ss where it was (-0.36 ps at 1.0 GHz and -0.96 ps at 0.8 GHz, bench CPU 910 and 1093 s, 1012 s at ff). They are used now, and tt and ff at 0.8 GHz were not rerun with them.

### Sampler dummies lighter than the pair
The first dummies had the off switch's far end on the tap and the comparator input copy's channel at vdd. Taps 0 and 8 were then the lightest, the intervals into and out of the pair lay 0.6 to 0.7 ps short of T/16 with the reference held, and the ring ran 0.981 GHz at tt (band 3, trim 393). The off switch now ends on the dummy's held node and the input copy's channel sits at vss, as the real inputs do in reset while their switches track, which gave 1.002 GHz and held intervals within 0.11 ps.

### Held nodes return the comparator's kickback at the other crossing
Once the comparator fires, its pmos inputs' drains rise to vdd and lift both held nodes to about 0.41 V. They keep that level until the switches close again at the pair's other crossing, where both taps sit near 0.2 V, so each hold capacitance dumps its charge into the pair there, and the twin does the same at the injected crossing. In lock the intervals at the injected crossing are now 0.6 to 1.05 ps off T/16, against 1.3 to 1.6 ps for the first cut, and still over the 0.5 ps of the Injection budget. A comparator clock that resets two stages before its switches close (a nor of the sampling branch's third stage and the delayed gate) was run at 1.0 GHz from the same codes. It brought the zero-work instant about 1 ps nearer the reference crossing (-0.45 ps at tt, -0.97 ps at ff) and put the split 0.33 and 1.78 ps after that instant, because the extra gate on the branch delays the sampling gate by 1 ps as well, but the worst interval in lock was -1.02 ps at tt and -0.81 ps at ff, no better. The kickback returned at the crossings is therefore not the main cause of those intervals, and the clock was not kept.

## Ring, polarity and offset benches on the sampled detector

### Offset bench crossings off the search's plan
With the injection switch on each copy's tap pair, the nominal copy failed at tt and 1.0 GHz with its crossings 0.68 ps off the search's plan, against the 0.25 ps that the bench allowed. The switch pulls each crossing towards its own pulse, so a crossing placed 7 ps after the reference lags its shift by about 0.6 ps more than one placed at the reference. The fine sweep is now held to 0.4 ps and the whole run to 1.5 ps. The development runs read 0.17 to 0.84 ps over the run and at most 0.2 ps over the fine sweep.

### Ring starts from scratch found no operating point
The latched start of band 1 at tt ended its operating point with every node at nan. Holding the reference tree's root, the detector clocks and the comparator in reset cured band 1 but not band 6, and holding every node of the reference tree and of the detector clocks at its level under a reference held low cured band 6 but not band 4. In a deck of band 4 the same held levels failed at every step, while the same deck with vring and the high taps 1 mV lower found its operating point. A deck started from scratch is now built again with its start 1 mV and then 2 mV lower when its operating point fails, with the tree and the comparator held as well.

## Model bench on the pulsed switch

### Injected runs still settling after six cycles
The model bench's injected runs moved to 0.15% above and below the ring's free-running frequency, well inside the 0.3% at which the switch held lock. At tt the run below the ring failed the drift test after the shared six cycles of pull-in, its phase moving 0.105 ps half against half (-5.07, -5.32, -5.47, -5.56, -5.61, -5.63 ps over its last cycles), because at this detuning the error falls to only about 0.6 of itself each cycle. The model bench's injected runs now pull in for ten cycles, after which both runs at tt held within 0.03 ps.

### First fit at ff without an operating point
At ff (0.735 V, -20 C) the first ring-only fit of band 5 at trim 400 found no operating point from the running taps, nor from the same state half a period on, and every node went to nan before gmin stepping began. Holding the reference tree's root, the sampling gate, the detector clock, the pulse and the comparator's reset nodes at their levels under the held reference did not help, nor did starting the cycle half a tap later so that tap 0 and tap 8 differ. The same deck with taps 0 to 7 at vring and 8 to 15 at zero found its operating point and ran 0.95770 GHz with vring drifting 0.009 mV over its window. The first fit now tries that stepped start when the running one and its half turn fail, and every ring-only deck keeps the held detector's nodes. In the model bench's run at ff the first fit moved to band 6, where the stepped start failed as well and its half turn served, and the fits that continue its end state at trim 560 and in band 7 each needed their half turn.

### Model locks where the core is not shown to
With the lock range read from the phase slope (7.1 to 8.0% of fref), the model's ring pulls in by Adler's relation from any detuning that trim acquisition leaves, and in the development runs of the model bench the widest hand-over to injection lay 0.52 to 0.66% off the reference, with 23 to 30 starts a corner beyond 0.3%. The pulsed switch held lock at 0.3% and lost it at 1.25% (tt) in the injection bench, and the detuning between was not searched. Every model cold start locked, so lock_time_us assumes a pull-in that no transistor run has shown. There is no fix yet. The model needs the correction against phase measured from transistor runs at fixed detunings, with its no-lock region, and acquisition must then hand over within the range that it shows.

The latched start of band 1 at tt ended its operating point with every node at nan. Holding the reference tree's root, the detector clocks and the comparator in reset cured band 1 but not band 6, and holding every node of the reference tree and of the detector clocks at its level under a reference held low cured band 6 but not band 4. In a deck of band 4 the same held levels failed at every step, while the same deck with vring and the high taps 1 mV lower found its operating point. A deck started from scratch is now built again with its start 1 mV and then 2 mV lower when its operating point fails, with the tree and the comparator held as well. At ff every latched start needed the first of these.

## Loop bench on the pulsed switch

### Ring-only fits found no operating point from the alternating start
The loop bench's ring-only fits started from the alternating state, in which each tap equals its complement, and on the new core every fit stopped in gmin stepping with the matrix singular at the comparator nodes of bbpd and bbfront (tt, 1.0 GHz, band 4). With taps 0 and 8 equal the comparator sits on its balance point. The fits now start as a running ring holds its taps at one instant (taps 0 to 7 at vring, their complements at zero) with the reference tree's root, the sampling gate, the detector clock and the pulse at their levels under a held reference and the comparator's precharged nodes reset, as the injection bench does.

### Phase-step run without cycles to spare
The first run at tt and 1.0 GHz stepped the reference by T/16 with twelve cycles after the step, as on the first core, where the phase settled within two cycles. The pulsed switch corrects only while the pair switches, so its pull saturates and the 62.5 ps step took seven cycles to come within 10% of it, which left five cycles where eight are needed, and the run did not count as settled. The run now has sixteen cycles after the step.

### Presets from the middle fit's state
To save four of the bench's ring-only fits, the ten-cycle and phase-step runs were started from the state of the fit at the code nearest zero detuning, carried a few codes to each preset. At tt and 1.0 GHz the run carried from 387 to 381 began 11 ps off and was still pulling in at its judged cycles, because the trim DAC's decode nodes kept the old code's levels at the release. With those nodes left to the operating point, the same run slipped by 9 ps a cycle and vring fell 0.67 mV. Every preset and the split code have their own fit again.

### A preset's fit without an operating point at ff
At ff and 1.0 GHz the fit at preset 557 found no operating point from the planning vring (0.4146 V), and the fit at 559 none from the lock fits' line (0.3920 V) but one from the planning start. Each fit now starts from the lock fits' line, then from the planning start and 8 mV below and above it.

### A preset half a code from the split code at ff
At ff and 1.0 GHz the edge runs' line put the split code at 558.69, and the presets went to 557 and 562. The ten-cycle runs' line then put it at 557.53, so the low preset settled 0.19 ps from the split phase, and one of its decisions called the tap early and moved the accumulator away from the split code, which fails locked. The bench now places the presets again from the ten-cycle runs' line whenever either preset lies nearer that code than the one-code margin, not only when the pair does not bracket it. This was not yet rerun.

## Clean-clone CI run of the pulsed switch and the sampled detector

### Model settles faster than the switch after the phase step
One `.ci/run` on a clean clone of 48530cd (empty HOME, CI=true) ended SIGNOFF FAIL. model_match read settle_err_pct 20.70, 22.56, 23.07, 24.84 and 28.85% at tt 1.0, tt 0.8, ss 1.0, ss 0.8 and ff 0.8 GHz, against 20, and 4.37% at ff 1.0. The transistor phase-step run settles a T/16 step in 6.09 to 9.88 ns and the model in 4.90 to 7.64 ns. The tap phase after the step at tt and 1.0 GHz recovers 8.7, 11.0, 12.1, 12.0, 8.5, 5.0, 2.1 and 1.0 ps in successive cycles (errors from 61.6 ps down), so the switch's correction is linear with Adler's slope (about 0.54 of the error a cycle, the 8.65% of fref that the ten-cycle runs' slope reads) only within about 10 ps and saturates at about 12 ps a cycle, 1.2% of the period, which is also where the ring lost lock at 1.25% in the injection bench. The model's ring applies Adler's sinusoid with the slope's lock range, which saturates only near a quarter period, so it recovers the 62.5 ps step in three cycles of proportional correction. The fix is the correction-against-phase curve of design review R29, measured from transistor runs at fixed detunings out to the saturation (the edge runs of the loop bench stop at 0.4 to 0.77%, lower bounds, so they do not reach it), or a switch strong enough that the step lies inside its linear range. Neither is in this revision. A model capped at the detuning that the edge runs hold (0.4 to 0.77% of fref) would also stop locking the model bench's cold starts that trim acquisition hands over up to 0.66% off (design review R41), so the cap, the edge search and the end of acquisition must move together.

### Lock lost at the ten-cycle preset at ss and 0.8 GHz
In the same run loop_lock read 0 at ss and ff at 0.8 GHz. At ss the high preset (trim 408, 0.077% of fref from the split code 404.77) settled 2.3 ps past the core's split, yet the first decision after blanking (9.02 ns, bb=1) moved the accumulator away from the split code. The logic decides on bb at a rising clk4 edge, and the retimer took bb at the falling edge two cycles earlier from the detector's latest sample, so that decision carried the sample of the reference edge near 5.8 ns, the second cycle of pull-in, where the tap phase (-1.4 ps) still lay on the late side of the split (-1.67 ps). The phase-step run of tt and 1.0 GHz shows the same lag: its first stepped reference edge at 39.50 ns reaches bb at the falling clk4 edge of 42.08 ns. The bench now judges a decision only when the edge whose sample it carries lies within the judged cycles, 3.5 cycles after the end of blanking; read that way, the ss run's decisions (14.02 and 19.01 ns, bb=0) move towards the split code, and every other ten-cycle run of that CI run keeps one or two judged decisions, each moving towards it.

At ff and 0.8 GHz the fault was not printed, because the bench printed only the count; it now prints each fault where it is found. Read from the figures the log does print, the low preset (trim 302) ran -0.159% from fref against a quarter of the established range, 0.158%: the lock fits at trims 286, 307 and 328 put fref at trim 305.49, while the presets' own fits put it at 307.42, so a preset placed 2.5 codes from the split code by the first line ran two codes further from fref than planned. When a preset's fit runs over a quarter of its side's established range, the bench now places both presets again on the presets' own trim line and fits them (at ff and 0.8 GHz that line moves the low preset to 303). In the clean-clone CI run of f6aadc7 both fixes ran: the ss run's judged decisions moved towards the split code, and at ff and 0.8 GHz the presets went again from 302 (-1.27 MHz) and 308 (+0.14 MHz) to 303 (-0.55 MHz) and 308, whose second fit read +0.62 MHz from a different start, so fits at one code differ by up to 0.06% of fref with their start; every case locked.

### The loop bench's edge runs stop short of the lock range
The edge runs of the loop bench try 0.6% and then 0.4% of fref, so they establish only that. The injection bench on the same circuits (tap-only cut, tt, 1.0 GHz, band 3, trim 384, `python3 benches/injection.py DIR tt 1.0 3 384 --lock-guess 0.04`, development run of 23092e4) held lock 1.0% above and below the ring, settling 15.7 ps before and 25.2 ps after the crossing with the halves of 32 judged edges within 0.07 ps, which is 10 ps of correction a cycle, close to the 12 ps at which the phase step saturates. The zero-work instant read -1.55 ps, the split 0.24 ps after it and the worst interval at zero detuning -0.75 ps. A two-fin switch (same length) held 1.5% on both sides at tt and at ff and 1.0 GHz (band 5, trim 558), with the zero-work instant at -1.52 and -1.72 ps and the split 0.14 and 1.62 ps after it, but its worst interval at zero detuning grew to 1.36 and 1.25 ps, so it was not kept. Each run cost 926 to 1,085 s of ngspice CPU.

## Model pull after the clean-clone CI run

### Model capped at the switch's largest correction
The fix for the model's fast settling after the phase step (above): the model's ring now caps the correction of one reference edge at pull_cap_s, which the loop bench reads from its phase-step run as the largest one-edge correction after the step, with the ring's own drift a period taken out (10.8 to 12.9 ps over the six cases of that CI run). With the cap alone and the ten-cycle runs' slope as the lock range, the model runs outside CI on that CI run's parameter files (icarus) read settle_err_pct 0.1 to 3.6% at five cases and 17.6% at ff and 1.0 GHz, where the slope (64.1 MHz, from two ten-cycle runs 1.75 ps apart) leaves 0.67 of the error a period in the step's tail while the transistor run leaves about 0.53. The model's small-signal pull now comes from the edge runs instead: Adler's exact map through each held edge run's settled phase and detuning gives a lock range for each side (94.0 and 134.4 MHz at ff and 1.0 GHz), and the model takes their mean. With both, the same model runs read 6.7 to 11.4% at the six cases, the model still settling faster than the transistors. The cap is read from the run that the model's settling is compared with, so model_match here judges the shape of the model's recovery, linear pull and saturation, from two measured figures, not a prediction from fixed-detuning runs alone; the edge runs do not reach the saturation (design review R29). The model bench's runs stay within 0.15% of the ring and show no saturation, so its parameter file leaves the cap at zero, which keeps Adler's correction whole.

## Fault check on the pulsed switch

### detector_swap patch against the old core
The fault check of the clean-clone CI run of f6aadc7 could not apply detector_swap, because its patch still swapped the inputs of the clocked comparator on the first core's detector line, so the check failed without running the polarity bench. The patch now swaps tap 0 and tap 8 on the sampled detector (bbpd) alone. Applied to a copy of 2ff659a, the polarity bench at tt read agree 0 (`signoff sim signoff/napec.toml polarity --corner tt` on the patched copy).

### band_cap_decimal stopped the model bench at ff
In the same run the band_cap_decimal copy's model bench at ff stopped before any model run. Its first band at ff is band 6, which the fault slows to about 0.52 GHz, and the first fit's stepped start ran short of its window; the continuation from that short run's end state and from its half turn found no operating point, so the bench stopped with no lock_time_us, which does not count as the fault caught. A ring-only fit whose continuation finds no operating point now starts again from the state that gave one, with its window sized at the pace of the short run's falls (tests/test_model_fits.py). On a patched copy of 2ff659a at ff that fit read band 6 at 0.54 GHz, but the two injected runs 0.15% either side of that ring still moved 0.34 ps and more half against half after ten cycles of pull-in, and the supply fit at 0.7718 V found no operating point from the first fit's state or its half turn, so the bench still stopped. The supply fit now falls back to stepped taps at the first fit's vring (tests/test_model_fits.py), and an injected run that had neither slipped nor drifted but still moved was run again with twenty cycles of pull-in. On a patched copy of 91ff488 at ff the supply fit then served from stepped taps (0.52045 GHz at 0.7718 V), but the injected run below the ring still moved 0.105 ps half against half after twenty cycles, its phase reaching -10.88 ps and turning back by 0.05 ps a cycle, and the one above still rose 0.05 ps a cycle, so the bench still stopped, and the longer run was taken out again since it served no case. The fault is on the pending list until the model bench reads lock_time_us on that copy.

### band_cap_decimal caught again
Injected runs that give no lock range (a slip, a phase still moving, vring drift, no operating point, phases that fit no range) now mark every band as not shown to lock, because the lock range is read on one band and carried to the others. The model's cold starts then still run, and each start that ends in a marked band counts as the testbench's whole 15 us wait. On a patched copy of d184497 at ff the model bench read lock_time_us 15 against 10, with the injected runs on the faulted band 6 (0.5185 GHz) still moving 0.34 and 0.16 ps half against half after ten cycles, and a patched copy of 74be9b9 read the same at ff. At tt and ss the faulted copy's first bands hold no faulted capacitor and its rows pass. A fit with no operating point now leaves the model's three figures unprinted, so their rows fail as not measured, instead of stopping the bench; no run has reached that path.

### band_cap_decimal stops the cross-check at tt
In the fault check of the clean-clone CI run of 509ef12 the faulted copy read lock_time_us 15 at ff, but at tt its band table put the Verilator cross-check's cold start (0.899 GHz, ring phase 0) at a band boundary, where Verilator's band search took band 4 and trim 317 and Icarus's band 5 and trim 663. The bench stopped on the cross-check after printing lock_time_us 5.33, so that run gave no value and the fault check counted no catch. The fault stays on the pending list. A cross-check that compares the two simulators on a start whose band is not a tie, or one that counts a disagreement as a failed figure, is still to be built.

## Zero-work instant

### Pulse delayed by gate loads
The clean-clone CI run of f6aadc7 read the zero-work instant 1.20 to 2.95 ps before the refp and refn crossing, over 2 ps at tt 1.0, ss 1.0, ss 0.8 and ff 1.0 GHz, with the core's split 0.57 to 1.35 ps after it. A one-fin inverter load on the first node of each pulse branch (e1 and y1) delays both pulse edges alike; the injection bench's reference-tree deck read the pulse's midpoint 1.09, 1.45 and 0.86 ps later at tt, ss and ff and 1.0 GHz, the same width, and the sampling gate and detector clock unmoved. In a clean-clone `.ci/run` of fc0da55 the loop bench then read the zero-work instant at -1.63, -0.92, -1.96, -1.32 and -0.77 ps (tt 1.0, tt 0.8, ss 1.0, ss 0.8, ff 0.8 GHz; the run was stopped before ff 1.0 GHz), all within 2 ps, though it moved by only 0.43 to 1.00 ps. But at tt and 1.0 GHz the behavioural settling run from trim 382 held the trim between 385 and 387 about a mean of 386.01, one code and 0.01 over the one-code bound, so loop_lock read 0 there, and the drawn copies of the offset bench, whose draws follow the device list, spread further (static_err_ps 4.91 against 3.75 ps at ss and 1.0 GHz). The gate loads were taken out again, so that this revision lands on the pulse of f6aadc7. A settling run whose dither spans three codes needs its bound read against the bang-bang loop's own dither before the gate loads come back.

## Lanes, spur and sign-off cost

### Tapbuf on the tap pair
A first pair-sensing tapbuf, with one-fin latch devices and outputs of four nmos and four pmos fins, let each inverter still switch at its own threshold, so duty read 40.4 to 44.8% on a harness of sixteen PWL taps at ss and still moved with vring. Three-fin latches, outputs of three nmos and five pmos fins (mid falls through an nmos whose gate reaches vring only) and a one-fin output latch across out and outb fixed it: the free-running ring with its output path read 49.89 to 50.46% at ss over the trim range of bands 2 and 4 (development deck on f3e05f9), against 32.1 to 32.6% for the inverter tapbuf on the same deck, and the loop bench's phase-step run read 49.46 to 49.60% at tt and 1.0 GHz (development run of 74be9b9). A deck of the free-running ring with its whole output path, drivers included, finds no operating point at ff under a latched start with either tapbuf; the ring bench's own decks, which have no drivers, are not affected.

### A continued fit at another code read slow
Loop-bench fits that continue the end state of a nearby fit of the same band pay no 8 ns settle. Continuing with the trim DAC's internal nodes held at the other code's values kicked vbp at their release: at ff and 0.8 GHz the fit at 308, continued from 307, read 0.79966 GHz, below 307's own fit, with vring drifting 0.28 mV, both ten-cycle runs then decided up and the bench stopped. The DAC's nodes are now left to the operating point, and the same deck read 0.80048 GHz with 0.009 mV of drift.

### A shorter fit window broke the edge runs
Fits read over four cycles instead of six plus two left end states from which three of the four ring-only edge runs at ff and 0.8 and 0.9 GHz found no operating point. The six-plus-two window was restored.

### Presets with no room beside the split
At ff and 0.9 GHz the bench stopped with presets that could not be placed: the split code 446.32 came from the edge runs' line and the window from the preset fits' line, 0.32 codes apart, inside a margin of one code and a window of 1.19. The split is now carried as a detuning and put on the presets' own line, and a preset too near the split goes to the outermost code inside a quarter of the established range. The same case then locked (static_err_ps 1.39, settle_err_pct 4.88, development run of f91d14d).

### Presets placed at the window's edge on a line that moved
In the clean-clone CI run of 509ef12 the loop bench at tt and 0.8 GHz read locked 0. The low preset's first fit ran over a quarter of the established range, so the presets were placed again on their own line (fref free-running at trim 545.29, 0.2213 MHz a code), the low one at 542 at the window's edge. Its own fit then moved the line to fref at 546.00 and 0.2141 MHz a code, so 542 ran -0.107% from fref against a quarter of 0.106%, and the ten-cycle check failed by a thousandth of a per cent. The presets are now placed again on each new line until both fits lie inside, at most three times (tests/test_core.py, the logged case).

### The loop runs' cost
Continued and shared fits took 30 to 35% of the time points from the preset fits, but the loop runs still cost 1,910 to 2,852 ngspice CPU s on a loaded machine (development runs of f91d14d and 9cf11cf), against 1,500. At ff and 0.8 GHz the phase-step run took 755 s and the detector deck about 409 s. The phase-step run's six lead cycles and the split run's eight cycles of pull-in cannot be cut: at ff and 0.9 GHz the phase still moved 0.2 ps in the sixth cycle, and at ff and 0.8 GHz judged cycles 6 to 9 differed by 0.16 ps half against half.

### Flow starved beside the ngspice runs
On a machine half as fast a core, the flow bench's two threads at the loop runs' niceness beside sixteen ngspice runs did not finish detailed routing within its 30-minute limit, so the spec check erred. Every bench's ngspice now runs at niceness 5 or 10 and the flow's tools at 0, with a 60-minute limit.

### Spur bench cost
The spur bench places each seed's codes from two ring-only fits, a split run with displaced reference edges on the tap-only cut and a slope run, and reads the lanes on the whole core at the split code. One run costs 695 to 1,205 ngspice CPU s (ss, 1.0 GHz seed 1 and 0.8 GHz seed 2, development runs of dd861b6), 46% of it in the split run, and a fit whose operating point fails costs 40 to 57 s more a start, against 225 s a run. The bench runs outside the sign-off as `make spur` until it is cheaper.

### Split not bracketed on some seeds
In `make spur` on the CI clone of 5c18e42, five of the sixteen runs (0.8 GHz seeds 5 and 6, 1.0 GHz seeds 2, 5 and 6, whose zero-detuning codes lay at trims 61 to 279) stopped in the split run with the flip of the decisions not bracketed by the displaced edges' crossing times, so they printed no figure; 1.0 GHz seed 3 read -19.36 dBc, 10.47 ps and 46.18 to 55.70%. Not fixed.

### Mismatch draws follow the deck's order
ngspice draws each instance's threshold offset once a flattened instance in deck order, so leaving an instance out of a cut moves the draws of every instance after it. The spur bench's cuts keep the whole core's order, with the ring divider and retime flop placed ahead of the combiners, so that every cut keeps the whole core's draws on the devices it holds. Each seed is run on its own bias point, because the nominal vbp (3.5 mV and -5.4 mV off seeds 1 and 2) made vring fall 0.04 mV a ns.

### Spur and spacing under mismatch
At ss, 1.0 GHz and seed 1 the spur bench read -20.81 dBc and 9.61 ps on the inverter tapbuf, and seed 2 at 0.8 GHz -25.42 dBc and 12.86 ps, the lines largest at 3 and 5 times fref, from lane edges that repeat once a reference period. On the pair-crossing tapbuf seed 1 read -24.04 dBc and 9.59 ps with duty 46.12 to 54.84% (development run of 74be9b9). The averaging that the spacing budget needs is not yet built.

### Slip after a warm lock
Clearing the warm flag on entry to LOCK and taking the slip branch only where a restart is allowed added a term on the path to the retry count through state_next, which then missed setup by 16.4 ps at the slow Liberty (count.difference[10] to seq.retries[0]). Tracking's own exits are now decoded apart from state_next and drive the retry count and the warm clear; the flow then read 58.2 ps of setup slack (development run of 08df23e).

## Earlier cores

These notes keep the figures of the cores before the pulsed switch and the sampled detector, which the datasheet no longer carries.

### One-sided lock range of the first injection pair
The first injection, an NMOS pair on tap 0 and tap 8 driven by refp and refn, fought the current-fed ring and drew vring down, so the ring held lock only 4 to 13% below its free-running frequency, and the ring bench read a one-sided lock range of 98.2, 85.2 and 30.5% and a trim step of 1.20, 0.92 and 5.62 ps at tt, ss and ff (CI run of 79f4d77). The switch across the tap 0 pair on a short pulse moves charge only between the two taps, draws nothing from vring and holds lock on both sides.

### Ring bands with the first injection pair
The ring bench of the CI run of 79f4d77 ran every band at both trim ends with the first pair and detector on the taps and read 0.626 to 1.471 GHz at tt, 0.532 to 1.338 GHz at ss and 0.724 to 1.546 GHz at ff, and `doc/tuning.png` draws those tables. The ring stage, band bank and trim DAC are unchanged, and on the pulsed switch the ring bench reads the band ends within 0.5% of that run.

### Supply and temperature drift on the first core
`make drift` ran once, at tt on 8583fb0 with the first pair and detector, and moved band 3 at trim 512 (1.0298 GHz) by -0.39% at 0.665 V, +0.31% at 0.735 V, +0.51% at -20 C and -0.55% at 105 C, at most 4.5% of the trim left towards the end that tracking must move to. It has not been rerun on the pulsed switch.

### First detector decided late
The first detector was a clocked comparator with NMOS inputs on the tap 0 pair, and in the core the first injection pair held the taps so that they crossed near 0.1 V, where those inputs have almost no overdrive, so the offset bench read the nominal copy deciding 8.90 to 12.42 ps after the refp and refn crossing, with drawn copies 2.93 to 4.05 ps from it (every loop run of the CI run of 79f4d77), and ten-cycle runs in the core placed the split later still (11.39 to 14.76 ps at tt and 1.0 GHz, loop bench runs on c841d8a and 22cc571). Its polarity in the core held at every corner in the same CI run, and detector_swap on a copy of 78a10d2 read 11 of 12 decisions wrong. The sampled detector holds the taps on two nodes on a gate from the pulse's tree and resolves them with pmos inputs, and its offsets read 0.71 to 2.67 ps.

### Static phase error of the first closed loop
With the first pair and detector the loop locked at every corner and both reference ends, with power 0.36 to 0.48 mW, but the phase-step run settled 8.41 to 12.02 ps after the crossing and with the seeds' offsets static_err_ps read 12.4 to 15.1 ps against 10 (CI run of 4eba3ac, and within 0.25 ps in the CI run of b69a7d9). Runs outside CI at references that no CI row runs locked as well, at ss and 0.9 GHz with static_err_ps 12.68 (development run of f02fefe) and at ss and 0.93 GHz with 12.56 (development run of abbd344). The sampled detector, the pulse from the tree's root and presets about the core's own split bring it to 1.84 to 3.75 ps (clean-clone CI run of f6aadc7).

### Lanes on the first injection pair
The first pair's zero-work instant lay 19 to 22 ps after the reference crossing, so tracking held the ring 4 to 5% fast and the injected stage absorbed 41 to 55 ps a period, which the phase-step runs showed as 16.3 to 23.7 ps of lane spacing error, lines of -16.8 to -20.8 dBc and tap intervals 5.9 to 13.6 ps off T/16 (development runs of abbd344, the same as the CI run of 8879479 at its six cases). The pulse launched from the tree's root brings them to 0.58 to 1.55 ps, -41.0 to -51.8 dBc and 0.85 to 1.20 ps (clean-clone CI run of f6aadc7).

### Model parameters of the first core
Fitted to the first pair, the model bench read lock ranges of 75.6 to 100.1% of the reference, phases at zero detuning near 19 ps and detector splits of 9.2 to 11.9 ps, its cold starts locked in 4.37 to 5.77 us, and its rows read lock_time_us 5.62, 5.77 and 5.60, track_bw_mhz 0.684, 0.738 and 0.782 and rj_ps 0.577, 0.711 and 0.457 at tt, ss and ff (CI run of b69a7d9), with `doc/lock_transient.png` drawn from its Verilator cold starts at 0.9 GHz. On the pulsed switch the model bench reads the phase slope near lock, 7.1 to 8.0% of fref, and the loop bench caps the model's pull at the phase-step run's largest correction.

### Model against the first core's phase step
The loop bench's model settled 8.2 to 10.3% later than the transistors after the T/16 step, because its first stepped cycle left a few per cent of the step where the transistor ring left almost none (CI run of 8d5e5bc). On the pulsed switch the model's capped pull settles 7.0 to 9.1% faster than the transistors (clean-clone CI run of f6aadc7).

### Noise budget of the first core
With the first pair's lock range of 0.76 to 1.0 of fref the injection's high-pass removed most of the ring's noise, and the budget read 0.46 to 0.71 ps with the tapbuf leading (0.36 to 0.56 ps) at the model's tracked points of the CI run of b69a7d9, which `doc/noise_budget.png` draws, and 0.57 to 0.74 ps at 1.0 GHz in development runs. On the pulsed switch the high-pass corner lies at the slope's 63 to 71 MHz, the ring and the trim DAC with the bias lead, and rj_ps reads 1.70 to 1.96 ps (clean-clone CI run of f6aadc7).
