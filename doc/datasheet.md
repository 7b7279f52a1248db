# NAPEC datasheet (draft)

NAPEC generates four 3.2 to 4.0 GHz clock phases, 90 degrees apart, from a 0.8 to 1.0 GHz reference. The buffered reference injects into tap 0 of an eight-stage pseudo-differential ring, so the ring runs at the reference frequency and its sixteen taps sit T/16 apart. Four edge-combiners each AND tap k+4m with the inverse of tap k+4m+2 (m = 0 to 3) into one node, which gives four pulses of T/8 a ring period and so an output at four times the ring with 50% duty. Output k starts at tap k. A bang-bang detector samples the tap 0 pair on each rising reference edge, a retime flop passes every fourth decision to the logic, and the logic steps a 10-bit current DAC that feeds the ring's supply node until injection sits centred. A 7-bit thermometer code selects one of eight bands of a geometric capacitor bank on every tap.

In this revision the ring, its bands and its current-DAC trim meet their rows at tt, ss and ff, the detector's polarity in the core holds at every corner, and the closed loop's two-run form locks at tt at both ends of the reference range. At ss and ff it is not yet shown locked at both ends, and the detector still decides about 10 ps after the reference crossing. The logic still runs warm start only. Every figure below is a schematic simulation in ngspice 45 unless its row says otherwise, and names the run that made it.

## Ports of napec_core

| Port | Direction | Function |
|---|---|---|
| ref_in | in | reference, 0.8 to 1.0 GHz, CMOS levels; it drives the reference buffer and the detector clock buffer |
| ibias | in | bias current, 10 uA sunk by the chip |
| ph0 to ph3 | out | output phases, each into 200 ohm of wire and a 30 fF lane load |
| band0 to band6 | in | thermometer code of the band, from the logic (band b sets band0 to band(b-1)); a higher band is slower |
| trim0 to trim9 | in | binary trim code from the logic, trim0 the LSB; a higher code adds current to vring and speeds the ring |
| inj_en | in | injection enable |
| oe0 to oe3 | in | output enables, latched while each phase is low |
| clk4 | out | buffered tap 0 divided by four, the logic's clock |
| ref4 | out | reference divided by four |
| bb | out | detector decision, retimed on the falling edge of clk4; 1 means the ring is late |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | Design |
|---|---|
| refbuf | input inverter, a three-inverter true path and a pass-gate complement path, aligned by cross-coupled pairs on each level; a balanced copy of the divider's clock buffer loads refn |
| bbclk | detector clock, two 2-fin inversions off ref_in with a 3-fin gate load on the inner node, so that the comparator decides near the refp and refn crossing rather than one integration time after it |
| inj | two series NMOS a side, 6 fins each, the enable device at the tap and the reference device below; seven dummies with every gate on vss |
| ring_stage | two lvt inverters and a cross-coupled pair at half their drive, L = 40 nm, every device four parallel instances |
| capbank | seven switched capacitors from 0.5 to 0.9 fF, each about 10% of the tap load below it, one-fin switches |
| trimdac | PMOS current DAC from vdd into vring, mirrored from vbp: a fixed current of eight 35-fin devices, bits 0 to 2 as single long devices (1/8 to 1/2 of a unit), bits 3 to 5 as one, two and four unit instances, and bits 6 to 9 as fifteen thermometer cells of eight units behind a 4-to-15 decoder; unit nfin = 1, L = 800 nm, 0.5 pF on vring |
| bias | four 16-fin diode PMOS at L = 800 nm on ibias, the trim DAC's own device, RC filter to vbp (20 kOhm, 1 pF), mirror into an NMOS diode for vbn |
| bbpd | StrongARM sense amplifier (four-way split slvt input pair), its five sense nodes on 14-fin gate capacitors, output inverters and a NOR latch, clocked by bbclk |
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

Every figure in this section is a schematic simulation in ngspice 45 from one `.ci/run` on a clean clone of commit 3edc867 (the CI run), unless its sentence names another run. Later commits change the docs and the pending list only.

### Ring

The ring bench runs every band at the trim's two ends, trim 0 from the alternating latched state and trim 1023 from the quiet start. Every run oscillated with full swing. A latched start leaves its state within 1.5 to 5.7 ns, and its swing and period then settle over about 10 ns, so most runs continued once from their end state. Frequencies are in GHz.

| Band | tt trim 0 | tt trim 1023 | ss trim 0 | ss trim 1023 | ff trim 0 | ff trim 1023 |
|---|---|---|---|---|---|---|
| 0 | 1.139 | 1.471 | 1.067 | 1.338 | 1.177 | 1.546 |
| 1 | 1.053 | 1.361 | 0.969 | 1.217 | 1.108 | 1.457 |
| 2 | 0.971 | 1.257 | 0.879 | 1.106 | 1.040 | 1.369 |
| 3 | 0.892 | 1.157 | 0.796 | 1.003 | 0.972 | 1.281 |
| 4 | 0.819 | 1.063 | 0.720 | 0.909 | 0.907 | 1.196 |
| 5 | 0.750 | 0.975 | 0.652 | 0.823 | 0.843 | 1.114 |
| 6 | 0.685 | 0.892 | 0.589 | 0.744 | 0.782 | 1.034 |
| 7 | 0.626 | 0.815 | 0.532 | 0.673 | 0.724 | 0.958 |

| Figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency, band 7 at trim 0 (GHz) | 0.626 | 0.532 | 0.724 |
| highest frequency, band 0 at trim 1023 (GHz) | 1.471 | 1.338 | 1.546 |
| least overlap of adjacent bands (%) | 62.8 | 54.0 | 69.8 |
| start from both states in every band | 1 | 1 | 1 |
| largest vring drift over a window (mV) | 0.08 | 0.25 | 0.14 |
| one-sided lock range, from injected runs below the free-running frequency (%) | 98.2 | 85.2 | not locked |
| worst trim step over eight draws, in injected phase (ps) | 1.20 | 0.92 | no value |

The tuning curves at the three corners are drawn in `doc/tuning.png` by `tools/plot_tuning.py` from the CI run's ring tables. Each band spans 26 to 32% over the trim, and a band step is 6 to 10%, so the 0.8 to 1.0 GHz range falls inside two or more bands at every corner.

The trim DAC's current is solved in DC for eight mismatch draws, with vring held at the mean of the ring runs. At tt it gave 44.18 uA at code 0 and 64.29 uA at code 1023, and the worst step over the draws was 20.84 LSB (codes 575 to 576, draw 5), at a boundary of the thermometer cells.

The lock range comes from two injected runs of the band nearest 0.9 GHz at trim 0, continued from its free run, with injection enabled once the reference runs, at -4% and -7% of the free-running frequency (-10% and -13% at ff, where -7% from quiet taps did not lock). The injection pair fights the current-fed ring and draws vring down, so the ring does not hold lock with the reference at, above or just below its free-running frequency, and the range is one-sided and very wide. That is why one trim step moves the injected phase by only about 1 ps, although the DAC's worst step is 15 to 27 LSB.

The drift of one band and code over the supply's ±5% and the temperature range is the make target `make drift`, run once at band 3, trim 512, at tt on commit 8583fb0 (the ring, bank and trim of this revision, with the detector before its sense-node gate capacitors). The trim ends of that band read 0.8922 and 1.1553 GHz. The share is the drift against the trim left between the code and the end towards which tracking must move it to correct that drift.

| Condition | Frequency (GHz) | Change | Share of the trim left |
|---|---|---|---|
| 0.7 V, 25 C | 1.0298 | | |
| 0.665 V, 25 C | 1.0258 | -0.39% | 3.2% |
| 0.735 V, 25 C | 1.0330 | +0.31% | 2.3% |
| 0.7 V, -20 C | 1.0350 | +0.51% | 3.8% |
| 0.7 V, 105 C | 1.0241 | -0.55% | 4.5% |

The ring follows the trim current rather than vdd, so a locked ring drifts by well under a band's overlap and a few percent of its trim.

### Detector

The detector offset bench runs the nominal detector and eight drawn copies in one deck, each with its own 100 ohm source, reference buffer, detector clock, injection load, divider and retime flop, and a tap pair that swings from vss to the corner's vring (0.405, 0.418 and 0.400 V at tt, ss and ff) with the ring's own edges. A positive offset means that the tap settles early, so a negative one is the time by which the detector decides after the refp and refn crossing. Every loop run of the CI run that reached the bench's detector step printed these.

| Corner, fref | Nominal (ps) | Drawn copies 1 to 8 (ps) | Largest copy less the nominal (ps) |
|---|---|---|---|
| tt, 1.0 GHz | -10.41 | -9.04 -8.27 -10.74 -13.06 -7.68 -10.68 -13.17 -7.47 | 2.94 |
| tt, 0.8 GHz | -11.67 | -10.27 -9.49 -11.96 -14.78 -8.39 -11.89 -14.40 -8.65 | 3.28 |
| ss, 1.0 GHz | -8.91 | -7.01 -6.10 -9.86 -12.13 -6.21 -9.13 -12.02 -4.85 | 4.06 |
| ss, 0.8 GHz | no value | | |
| ff, 1.0 GHz | no value | | |
| ff, 0.8 GHz | -12.67 | -11.31 -10.16 -12.48 -15.28 -9.91 -12.86 -15.45 -9.75 | 2.92 |

In the core the detector decides later still. The ten-cycle runs call the tap early at a settled phase of 11.39 ps and late at 14.76 ps (tt, 1.0 GHz, runs of the loop bench on c841d8a and 22cc571), early 2.2 ps past the bench's split at ss and 1.0 GHz, and they place the split about 5 ps past the bench's at ff and 0.8 GHz. The waveforms of those runs show the tap pair crossing at 0.09 to 0.11 V, because refn's injection device holds tap 8 near 55 mV until the reference edge and refp's then pulls tap 0 down, while the bench crosses its taps at half of vring. At 0.1 V the NMOS input pair has almost no overdrive, which is why the detector decides late. The loop bench's presets therefore sit 5.5 ps past and 3 ps short of the bench's target phase. A detector with a PMOS input pair, clocked by three inversions and driven on the bench through the injection pair with the core's tap skew, read within 1.5 ps of the crossing at every corner and reference end in offset bench runs during design, but its heavier tap loads slowed the ring by about 8.5%, so it is not in this revision.

The detector's polarity in the core is shown by the polarity bench, which finds a code 10 to 16% off the reference on the ring-only deck, continues its state in the whole core with injection off and the reference running, and compares every latched decision with the measured sign of the tap 0 to reference time over twelve reference edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| agree | 1 | 1 | 1 |
| decisions judged, wrong | 11, 0 | 12, 0 | 11, 0 |
| late, early | 4, 7 | 5, 7 | 7, 4 |
| phase turned in the sweep (cycles) | 1.43 | 1.39 | 1.45 |
| detuning in the sweep | -12.99% | -12.68% | -13.21% |

With the detector's inputs swapped in napec_core (the fault patch, applied to a copy of commit 78a10d2 and run through the polarity bench at tt), 11 of the 12 judged decisions were wrong, so agree was 0.

### Closed loop

The loop bench runs the check's two-run form. Its presets come from a table of earlier runs, placed where the settled phase lies 5.5 ps past and 3 ps short of the target phase (minus the offset bench's nominal), and a pair that does not bracket the target is placed once more from its own phases. The bench fits the ring-only core at both presets over six cycles from 8 ns in (11 ns at ss; a fit whose vring drifts past 0.5 mV continues from its end state, at most twice), checks one fit against the whole core with injection off over four cycles (at most 0.5%), and runs ten reference cycles of the whole core with the real logic from each preset, continued from its fit's state, after five cycles of pull-in with blanking. The tracked code is where a line through the two settled phases meets the target. Two behavioural settling runs start four codes below and above it, and the phase-step run starts from its own ring-only fit at the tracked code, with 32 settled cycles from the sixth reference edge and then a T/16 step. locked is 1 when both settling runs hold the tracked code within a code and a half, every ten-cycle decision moves the accumulator towards the tracked code, no run slips, and the phase-step run settles within 10% of the step with eight cycles to spare, all four lanes toggling and vring within 0.5 mV over its settled cycles.

| Corner, fref | Band, presets (free-running detuning) | Ten-cycle settled phase and decisions, low then high preset | Tracked code, lock range | Settling runs | Phase-step run | locked | power_mw | static_err_ps | Stopped |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | band 3, 462 (+17.57 MHz) and 610 (+55.52 MHz) | 15.79 ps, bb 1,1,1; 7.33 ps, bb 0,0 | 556.15, 71.52% of fref | 552 to 557, 560 to 557 | 10.21 ps, spread 0.02 ps, settled 1.41 ns, drift -0.05 mV | 1 | 0.447 | 13.14 | |
| tt, 0.8 GHz | band 5, 268 (+12.87 MHz) and 405 (+43.78 MHz) | 18.72 ps, bb 1,1; 8.66 ps, bb 0,0,0 | 364.08, 76.49% of fref | 360 to 364, 368 to 364 | 11.30 ps, spread 0.06 ps, settled 1.77 ns, drift -0.04 mV | 1 | 0.372 | 14.58 | |
| ss, 1.0 GHz | band 1, 200 (+23.61 MHz) and 355 (+62.97 MHz) | 14.78 ps, bb 1,1; 5.86 ps, bb 0,0,0 | 301.97, 70.42% of fref | 298 to 301, 306 to 303 | 8.47 ps, spread 0.07 ps, settled 1.43 ns, drift -0.07 mV | 1 | 0.426 | 12.54 | |
| ss, 0.8 GHz | band 4, 565 (+30.10 MHz) and 710 (+55.77 MHz) | 11.17 ps, bb 0,0,0; 2.65 ps, bb 0,0,0 | - | - | - | - | - | - | in the detector offset bench, one copy's q still between the rails at 10.11 ns |
| ff, 1.0 GHz | band 4, 345 (+9.23 MHz) and 510 (+56.24 MHz) | - | - | - | - | - | - | - | in the low preset's ten-cycle run, which lost lock, with no tap edge within half a period of the reference edge at 14.8 ns |
| ff, 0.8 GHz | band 6, 125 (+14.98 MHz) and 246 (+46.01 MHz) | 18.40 ps, bb 1,1; 9.65 ps, bb 0,0,0 | 204.20, 88.33% of fref | 200 to 204, 208 to 204 | 12.23 ps, spread 0.01 ps, settled 1.75 ns, drift +0.00 mV | 1 | 0.402 | 15.15 | |

At tt at both reference ends, at ss and 1.0 GHz and at ff and 0.8 GHz, locked is 1. There the low preset's decisions call the tap late and the high preset's early, so both move the accumulator towards the tracked code, both settling runs hold it within a code and a half, and the phase-step run settles 1.41 to 1.77 ns after the step with its settled phase spread under 0.1 ps and vring within 0.07 mV. The whole core agreed with the ring-only fit within 0.017% in every agreement check. At ss and 0.8 GHz both presets called the tap early, so the core's split lay past the low preset's 11.17 ps, and the run then stopped in the detector offset bench, where one copy's decision was still between the rails at 10.11 ns. At ff and 1.0 GHz the low preset, 9.2 MHz (0.9%) above the reference in free-running frequency, lost lock in its ten-cycle run, so no tap edge followed the reference at 14.8 ns. Both stopped runs leave loop_lock and static_phase open. Power is 0.37 to 0.45 mW with all four outputs loaded, well inside the 10 mW limit. The static phase error is the settled phase at the tracked code, 8.47 to 12.23 ps, plus each seed's offset less the nominal one, 2.9 to 4.1 ps, which gives 12.5 to 15.2 ps against 10 ps, because the detector decides late (see Detector).

The behavioural oscillator pulls its phase once a reference cycle by the exact solution of Adler's equation without detuning over that period, from the error sampled at refp's crossing, so it corrects a small error by 1 - exp(-2 pi flock / fref) of itself each period and stays stable at the measured lock ranges of 0.6 to 0.9 of fref, where a pull of flock T sin(error) rang and slipped. The behavioural detector samples the tap pair at the middle of the reference edge, which has a PWL point every sixteenth of its 25 ps, so that at the settling run's 20 ps step the split lies within 0.3 ps of the crossing (0.25 ps a code at tt).

### Simulation cost

The CI run ran on 8 cores with at most eight bench runs at a time, so the ff loop run at 1.0 GHz and the polarity runs waited for a slot. Its wall times are those of every bench run side by side, which tripled each ngspice run's own analysis time while 24 ran at once. The CPU time is the bench's own count of its ngspice children.

| Bench run | What ran | Wall time | ngspice CPU time |
|---|---|---|---|
| ring, tt | 16 free runs (24 with continuations), two lock runs, eight DAC draws, three at a time | 2,518 s | 2,524 s |
| ring, ss | as tt | 2,890 s | 3,030 s |
| ring, ff | as tt, at a 2.5 ps step | 3,216 s | 3,651 s |
| polarity, tt, ss, ff | one ring-only search run and a 12-edge whole-core sweep | 403, 325 and 482 s | 266, 220 and 454 s |
| loop, tt, 1.0 GHz | two fits, the agreement run, two ten-cycle runs, detector offsets, two settling runs, a fit at the tracked code and the phase-step run | 4,271 s | 3,824 s |
| loop, tt, 0.8 GHz | as tt, 1.0 GHz | 4,656 s | 4,444 s |
| loop, ss, 1.0 GHz | as tt, 1.0 GHz, with one continuation of each fit | 4,275 s | 3,962 s |
| loop, ss, 0.8 GHz | fits with continuations, the agreement run, two ten-cycle runs, detector offsets, then stopped | 2,745 s | 2,620 s |
| loop, ff, 1.0 GHz | two fits at 2.5 ps, the agreement run, then stopped in the ten-cycle runs | 1,363 s | 2,697 s |
| loop, ff, 0.8 GHz | as tt, 1.0 GHz, fits at 2.5 ps | 5,282 s | 5,266 s |

The ring bench costs 42 to 61 CPU minutes a corner against the 25 of the architecture's cost table, and a loop run that reaches its phase-step run 64 to 88 CPU minutes against 40, of which the phase-step run is 23 to 29 when it runs alone. The whole `.ci/run` therefore takes longer than the 80 minutes aimed at. The CI run installed in 20 s, built in 1 s, ran the 382 tests in 66 s and ended SIGNOFF OPEN after 5,739 s (96 minutes) in all, of which the sign-off run took 5,652 s, its spec check 5,282 s, set by the ff loop run at 0.8 GHz, and its fault check (the detector-swap patch rerun through the polarity bench at the three corners, caught) 369 s. That is over the 80 minutes aimed at and within the 120 minutes of a CI run.

## Simulation method

Ring decks (the ring bench, the loop bench's fits and the polarity bench's search) hold the core less its dividers, retime flop and output path, with the reference buffer kept, because a held reference leaves refn at vdd and turns on the tap 8 injection device as in the whole core. They start from an operating point with vbp, vring and the sixteen taps held by `.ic`, either all at zero (the quiet start) or in the alternating latched state, in which both taps of each pair are equal and successive pairs alternate. A ring run is read as latched when its last cycle has no full swing, and as unsettled when it has started but its window's two halves differ by more than 0.2%, in which case it continues from its end state at most three times. Every run fails above 0.5 mV of vring drift over its measuring window. Frequency runs step at 5 ps at tt and ss and at 2.5 ps at ff, where the kit's gate-tunnelling model fails ngspice's Newton step at 4 ps and more on full-swing edges, and injected runs at 2.5 ps.

The whole core has no operating point of its own, because its dividers and enable latches hold dynamic or bistable nodes, and a start under `uic` kicks vbp and vring through the kit's internal device nodes. Whole-core decks therefore continue a ring-only run's last state at the same band and code from an operating point in which every node of the core is held by `.ic`, the nodes that the ring-only cut lacks at zero. Closed-loop decks run under trap at a 2.5 ps step. The trim DAC's current is solved in DC at 22 basis codes for each of eight mismatch draws, and every code's current follows by superposition. The detector offset bench drives each copy's tap pair from vss to the corner's vring with the ring's own edges (a 0.056-period fall and a 0.075-period rise, 10 to 90%), sweeps the crossing from -5 to +40 ps in 5 ps steps and then by 0.5 ps around each copy's flip, and reads each decision at 0.9 of a period, just before the retime flop takes it at the next reference edge. Mismatch is a 15 mV sigma threshold draw on every transistor instance.

The logic's timing at 105 C and -20 C rests on the supply margin of the kit's Liberty corners (SS 0.63 V 100 C and FF 0.77 V 0 C), which stop short of the IP's temperature range. The flow is not run in this revision.
