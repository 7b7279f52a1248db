# NAPEC datasheet (draft)

NAPEC generates four 3.2 to 4.0 GHz clock phases, 90 degrees apart, from a 0.8 to 1.0 GHz reference. The buffered reference injects into tap 0 of an eight-stage pseudo-differential ring, so the ring runs at the reference frequency and its sixteen taps sit T/16 apart. Four edge-combiners each AND tap k+4m with the inverse of tap k+4m+2 (m = 0 to 3) into one node, which gives four pulses of T/8 a ring period and so an output at four times the ring with 50% duty. Output k starts at tap k. A bang-bang detector samples the tap 0 pair on each rising reference edge, a retime flop passes every fourth decision to the logic, and the logic steps a 10-bit trim of the ring's supply until injection sits centred. A 7-bit thermometer code selects one of eight bands of a geometric capacitor bank on every tap.

This revision is the first closed loop. Every block is a first-cut transistor subcircuit on the ASAP7 kit, and the logic runs warm start only. The figures below are schematic simulations in ngspice 45 unless a row says otherwise.

## Ports of napec_core

| Port | Direction | Function |
|---|---|---|
| ref_in | in | reference, 0.8 to 1.0 GHz, CMOS levels |
| ibias | in | bias current, 10 uA sunk by the chip |
| ph0 to ph3 | out | output phases, each into 200 ohm of wire and a 30 fF lane load |
| band0 to band6 | in | thermometer code of the band, from the logic (band b sets band0 to band(b-1)) |
| trim0 to trim9 | in | binary trim code from the logic, trim0 the LSB; a higher code raises vring and speeds the ring |
| inj_en | in | injection enable |
| oe0 to oe3 | in | output enables, latched while each phase is low |
| clk4 | out | buffered tap 0 divided by four, the logic's clock |
| ref4 | out | reference divided by four |
| bb | out | detector decision, retimed on the falling edge of clk4; 1 means the ring is late |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | First-cut design |
|---|---|
| refbuf | input inverter, a three-inverter true path and a pass-gate complement path, aligned by cross-coupled pairs on each level |
| inj | two series NMOS a side, enable below the reference device; seven dummies with every gate on vss |
| ring_stage | two inverters and a cross-coupled pair at half their drive, L = 40 nm, every device four parallel instances |
| capbank | seven switched capacitors from 1.2 to 2.66 fF fitted to equal frequency ratios, one NMOS fin a femtofarad |
| trimdac | a fixed 17-fin PMOS and a binary PMOS DAC of 1 to 512 fins at L = 400 nm from vdd into vring, gates switched to vss, 2 pF on vring |
| bias | diode PMOS on ibias, RC filter to vbp, mirror into an NMOS diode for vbn |
| bbpd | StrongARM sense amplifier (four-way split slvt input pair), output inverters and a NOR latch |
| retime | transistor flop capturing on the falling edge of clk4 |
| tspc_div4 | two TSPC flops as a divide-by-four with an input clock inverter, self-starting |
| tapbuf | inverter pair on vdd, input inverter four parallel instances a device |
| combiner | four NMOS and four PMOS series branches into one node, one-fin instances |
| driver | five-inversion taper to a 36-fin output, enable latched while the phase is low |

Every tap net carries one tapbuf, one injection pair (real on the tap 0 pair) and one detector input (the real detector on the tap 0 pair, its input devices alone elsewhere). Buffered tap 0 also drives the ring divider, and each other buffered tap carries an equal dummy inverter.

## Logic

`napec_ctrl` is clocked by clk4 with an asynchronous reset released through a two-flop synchroniser. In warm start it loads band and trim from their presets, asserts inj_en and forces the outputs on. `napec_track` then ignores bb for 50 clk4 cycles (200 ns at 250 MHz), and steps the trim by 5/256 of a code a decision, about 51 consistent decisions a code, from an accumulator with 8 fraction bits that saturates at both ends. The sequencer, counting, lock detection and register block are not built in this revision.

| Port | Width | Function |
|---|---|---|
| clk4, ref4, bb, rst_n | 1 | from the core and the chip |
| warm | 1 | 1 selects warm start |
| band_preset | 3 | band loaded in warm start |
| trim_preset | 10 | trim loaded in warm start |
| force_oe | 4 | output enables forced on |
| band_t, trim, inj_en, oe | 7, 10, 1, 4 | to the core |

## Results

The ring bench at tt, in `.ci/run` on commit d3dc30b (schematic), gave 0.759 to 2.808 GHz over the eight bands and the trim's ends, a least band overlap of 23.3% and start-up in all 24 runs. At tt the 0.8 to 1.0 GHz range falls in bands 6 and 7. In the same run the closed loop, read again by the loop bench's corrected analysis of the run's waveforms, locked at tt and 1.0 GHz (phase error 3.13 ps before the detector offset, 0.53 mW, phase 0 at 122.6 ps after the reference input) and at ss at both ends, and did not lock at tt and 0.8 GHz, where the slowest band at the bottom of its trim runs too fast. The detector offset over eight seeds was not part of that run; the detector bench measured -7.7 to -9.5 ps at tt and -12.4 to -14.2 ps at ss.

## Simulation cost

Measured in `.ci/run` on commit d3dc30b, on 8 cores shared by every bench run at once, so wall times are longer than on an idle machine.

| Bench run at tt | BSIM-CMG instances | Simulated | Step | CPU time |
|---|---|---|---|---|
| ring, 24 runs (8 bands at trim 0, 512 and 1023) | 866 a run | about 20 ring cycles a run | 50 steps a cycle, at most 5 ps | 4,812 s of ngspice CPU, 3,002 s wall with two runs at a time |
| loop, preset search (4 runs without reference buffer and output path, 1 of the whole core) | 866, then 1,549 | 16 ring cycles a run | at most 5 ps | about 15 minutes wall (log times) |
| loop, closed-loop run with the logic in d_cosim | 1,549 | 72 reference cycles (72 ns at 1.0 GHz, 90 ns at 0.8 GHz) | 2.5 ps | over 31 minutes of CPU a run, not finished when this revision was committed |
| loop, detector offset, 8 seeds | about 110 a run | two transients of about 24 and 28 ns a seed | 1 ps | 120 to 220 s a seed, measured while the detector was designed |

One BSIM-CMG device costs about 12 us a Newton iteration here, and the closed loop takes about 2.5 iterations a step, so the whole core costs about 45 ms a time point. A closed-loop run at 2.5 ps therefore takes 25 to 35 minutes of CPU, near or over the 30 minutes a corner beyond which the specification's two-run form applies.

## Simulation method

Every deck that holds the whole core starts under `uic` from a supply and bias current ramped from zero over 0.5 ns, because the dividers and the enable latches leave ngspice with no operating point. The ring bench starts the same way, with no kick, so start-up is shown from a quiet power-up rather than from an operating point. Frequency runs use trap at 50 steps a ring cycle, capped at 5 ps. The closed loop uses gear at a 2.5 ps step, 100 steps of the 4 GHz output cycle. Mismatch is a 15 mV sigma threshold draw on every transistor instance, seeded by the run's seed, and only the detector offset bench applies it in this revision.

The logic's timing at 105 C and -20 C rests on the supply margin of the kit's Liberty corners (SS 0.63 V 100 C and FF 0.77 V 0 C), which stop short of the IP's temperature range. The flow is not run in this revision.
