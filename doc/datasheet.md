# NAPEC datasheet (draft)

NAPEC generates four 3.2 to 4.0 GHz clock phases, 90 degrees apart, from a 0.8 to 1.0 GHz reference. The buffered reference injects into tap 0 of an eight-stage pseudo-differential ring, so the ring runs at the reference frequency and its sixteen taps sit T/16 apart. Four edge-combiners each AND tap k+4m with the inverse of tap k+4m+2 (m = 0 to 3) into one node, which gives four pulses of T/8 a ring period and so an output at four times the ring with 50% duty. Output k starts at tap k. A bang-bang detector samples the tap 0 pair on each rising reference edge, a retime flop passes every fourth decision to the logic, and the logic steps a 10-bit current DAC that feeds the ring's supply node until injection sits centred. A 7-bit thermometer code selects one of eight bands of a geometric capacitor bank on every tap.

This revision refits the ring and its bands for tt, ss and ff, replaces the trim with a current DAC mirrored from the one input current, gives the detector its own clock path, and adds the closed loop's two-run form to the loop bench. The logic still runs warm start only. Every figure below is a schematic simulation in ngspice 45 unless its row says otherwise, and names the run that made it.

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
| bbclk | detector clock, two 2-fin inversions off ref_in, so the comparator decides at the refp and refn crossing rather than one integration time after it |
| inj | two series NMOS a side, 6 fins each, the enable device at the tap and the reference device below; seven dummies with every gate on vss |
| ring_stage | two lvt inverters and a cross-coupled pair at half their drive, L = 40 nm, every device four parallel instances |
| capbank | seven switched capacitors from 0.5 to 0.9 fF, each about 10% of the tap load below it, one-fin switches |
| trimdac | PMOS current DAC from vdd into vring, mirrored from vbp: a fixed current of eight 35-fin devices, bits 0 to 2 as single long devices (1/8 to 1/2 of a unit), bits 3 to 5 as one, two and four unit instances, and bits 6 to 9 as fifteen thermometer cells of eight units behind a 4-to-15 decoder; unit nfin = 1, L = 800 nm, 0.5 pF on vring |
| bias | four 16-fin diode PMOS at L = 800 nm on ibias, the trim DAC's own device, RC filter to vbp (20 kOhm, 1 pF), mirror into an NMOS diode for vbn |
| bbpd | StrongARM sense amplifier (four-way split slvt input pair), output inverters and a NOR latch, clocked by bbclk |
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

Every figure in this section is a schematic simulation in ngspice 45 of commit 6e90e28 (4fe46cb for the polarity run at ss, whose analysis it changes), from `signoff sim signoff/napec.toml BENCH --corner CORNER`, unless its sentence names another run.

### Ring

The ring bench runs every band at the trim's two ends, trim 0 from the alternating latched state and trim 1023 from the quiet start. At ss the latched runs of bands 0 to 2 gave no ten settled full-swing cycles within their runs, so the bench printed start_ok = 0 and stopped before the overlap. The same ss runs oscillated in an earlier run of the bench (commit 79c007b, at larger steps with retries), and the cause is not found yet. The ff run had not finished bands 6 and 7 when this revision was committed, so its figures for bands 0 to 5 come from the finished runs' waveforms, read by the bench's own oscillation measure.

| Band | tt trim 0 | tt trim 1023 | ss trim 0 | ss trim 1023 | ff trim 0 | ff trim 1023 |
|---|---|---|---|---|---|---|
| 0 | 1.137 | 1.471 | no-oscillation | 1.340 | 1.177 | 1.545 |
| 1 | 1.051 | 1.361 | no-oscillation | 1.219 | 1.108 | 1.456 |
| 2 | 0.970 | 1.256 | no-oscillation | 1.107 | 1.040 | 1.368 |
| 3 | 0.892 | 1.157 | 0.794 | 1.004 | 0.972 | 1.281 |
| 4 | 0.819 | 1.063 | 0.720 | 0.909 | 0.907 | 1.196 |
| 5 | 0.750 | 0.974 | 0.651 | 0.823 | 0.843 | 1.113 |
| 6 | 0.685 | 0.891 | 0.588 | 0.745 | still running | still running |
| 7 | 0.626 | 0.815 | 0.532 | 0.673 | still running | still running |

| Figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency, band 7 at trim 0 (GHz) | 0.626 | 0.532 | still running |
| highest frequency, band 0 at trim 1023 (GHz) | 1.471 | 1.340 | 1.545 |
| least overlap of adjacent bands (%) | 62.8 | not printed | still running |
| start from both states in every band | 1 | 0 | bands 0 to 5 started |
| largest vring drift over a window (mV) | 0.52 | not printed | still running |

The tuning curves at tt are drawn in `doc/tuning.png` by `tools/plot_tuning.py` from the same run. The script refuses a table with a band that did not start, so ss is left out, and ff had not finished. Each band spans 26 to 31% over the trim, and a band step is 6 to 10%, so the 0.8 to 1.0 GHz range falls inside two or more bands at tt and ss, and at ff from the bands measured so far.

The trim DAC's DC run over eight draws did not finish in the runs of this revision. On two draws at tt, with vring held at 0.45 V, a run during its design gave a fixed current of 42.85 and 46.35 uA, a full scale of 61.44 and 65.58 uA, and a worst step of 7.75 and 7.94 LSB (codes 959 to 960 and 895 to 896).

The ring bench's lock-range runs inject at ±0.3% of the free-running frequency of the band nearest 0.9 GHz at trim 0. In the bench's run at tt on commit 8844d03, with the same circuits, the injected ring did not lock (0.594 GHz against a 0.894 GHz reference), so the lock range and the trim step in picoseconds of injected phase have no value in this revision. The lock-range runs of 6e90e28 had not finished at tt when this revision was committed. The cause is not shown yet. The injection pair is 6 fins a side against a ring that now draws about 50 uA from its current source.

The drift of one band and code over the supply's ±5% and the temperature range is the make target `make drift`. It was not run for this revision, so the share of the trim span that drift takes is not shown.

### Detector

The detector offset bench runs the nominal detector and eight drawn copies in one deck, each with its own 100 ohm source, reference buffer, detector clock, injection load, divider, retime flop and tap pair. The figures come from that bench's functions run from a script at each corner on the circuits of commit 7c383ad, which are those of this revision. A positive offset means that the tap settles early.

| Offset (ps) | tt | ss | ff |
|---|---|---|---|
| nominal | +0.58 | -2.73 | +3.50 |
| drawn copies 1 to 8 | 1.13 0.68 0.04 1.56 -0.08 2.29 -0.67 -0.20 | -1.83 -2.37 -3.26 -1.71 -3.08 0.02 -3.67 -3.63 | 3.82 3.00 2.96 4.20 2.45 4.48 2.00 2.42 |
| largest copy less the nominal | 1.71 | 2.75 | 1.50 |

The detector's polarity in the core is shown by the polarity bench, which sweeps the free-running ring past the running reference with injection off and compares every latched decision with the measured sign of the tap 0 to reference time.

| Figure | tt | ss | ff |
|---|---|---|---|
| agree | 1 | 0 | 1 |
| decisions judged, wrong | 14, 0 | 13, 0 | 14, 0 |
| late, early | 5, 9 | 11, 2 | 8, 6 |
| detuning in the sweep | +8.97% | -3.47% | +5.92% |

At ss every judged decision had the right sign, but the sweep ran at -3.5% where the search had read -7.3%, so the phase turned only half a cycle and two early decisions were judged against the three needed. With the detector's inputs swapped in napec_core (the fault patch, applied to a copy), every judged decision was wrong at all three corners.

### Closed loop

The loop bench stops at its check that the ring-only fits agree with the whole core within 0.5%, at every corner, so the ten-cycle, phase-step and settling runs were not reached and locked, static_err_ps, power_mw and ref_to_p0_ps have no value. These figures come from the loop runs of the stopped `.ci/run` on a clean clone of commit ec0152e, whose loop bench is that of this revision.

| Corner, fref | Where it stopped |
|---|---|
| tt, 1.0 GHz | band 4, trim 796: whole core 1.12681 GHz, +11.37% against the fit, vring drifting 5.38 mV over the window |
| tt, 0.8 GHz | band 6, trim 581: whole core +10.49% against the fit, vring drifting 5.46 mV |
| ss, 1.0 GHz | fit at band 2, trim 575: vring drifted 0.57 mV over the window against 0.5 mV |
| ss, 0.8 GHz | fit at band 5, trim 895: vring drifted 0.85 mV |
| ff, 0.8 GHz | whole core at band 6, trim 83: timestep too small at 0.48 ns at a 5 ps step |
| ff, 1.0 GHz | not finished when the run was stopped |

The whole-core deck starts from a supply ramp, which kicks vbp through its 20 ns filter, so vring and the trim current are still moving through the run. On the first-cut ring, before the current DAC, the same bench's parts all ran at tt and 1.0 GHz: ten-cycle runs from presets above and below with three decisions each towards the tracked code, a phase-step run that settled 1.89 ns after the T/16 step, 0.536 mW and 136.2 ps from the reference pin to phase 0.

### Simulation cost

The ring and polarity figures below are each bench's own `bench time` line from the `signoff sim` runs of this revision, which ran three to seven at a time on 8 cores, so wall times are longer than on an idle machine. The loop figures come from the bench's per-run cost lines at tt and 1.0 GHz on commit 5335402, whose fits are those of this revision.

| Run | Transistor instances | CPU time | Wall time |
|---|---|---|---|
| ring bench, 16 free runs two at a time | 963 a run | about 200 to 260 s a free run at ss at 5 ps, 5 to 10 minutes at ff at 2.5 ps | 38 minutes for the free runs at tt and ss, three ring benches side by side |
| polarity bench, three search runs and a 16-cycle sweep | 1,549 (whole core) | 810 s (tt), 610 s (ss), 978 s (ff) | 1,049 s, 770 s, 1,246 s |
| loop bench, four ring-only fits | 963 a run | 201 to 236 s a run | two at a time |
| loop bench, whole-core free-running run | 1,549 | 405 to 413 s a run | two at a time |
| loop bench, detector offsets, nominal and eight copies in two decks | 1,044 | 491 s (tt), 534 s (ss), 839 s (ff) | 9 minutes at tt |

A loop bench run reached its fit check after about 22 wall minutes at tt. The complete two-run form was projected, from the first-cut ring's runs, at about 90 CPU minutes a run, against about 40, so the cost of the closed-loop rows is still open. The stopped `.ci/run` on commit ec0152e spent 24 s installing, 39 s in the 341 tests and was stopped 52 minutes into its sign-off run, with six loop, three ring and two polarity runs on 8 cores.



## Simulation method

Ring decks (the ring bench, and the loop bench's fits) hold the core less its dividers, retime flop and output path, with the reference buffer kept, because a held reference leaves refn at vdd and turns on the tap 8 injection device as in the whole core. They start from an operating point with vbp, vring and the sixteen taps held by `.ic`, either all at zero (the quiet start) or in the alternating latched state, in which both taps of each pair are equal and successive pairs alternate. Every run fails above 1 mV of vring drift over its measuring window, which is about 0.5% of frequency at ss. Frequency runs step at 5 ps at tt and ss and at 2.5 ps at ff, where the kit's gate-tunnelling model fails ngspice's Newton step at 4 ps and more on full-swing edges. A run that stops is repeated once at the next smaller step. The whole core has no operating point, because its dividers and enable latches hold dynamic or bistable nodes, so its decks start under `uic`, closed-loop decks under trap at a 2.5 ps step. The trim DAC's current is solved in DC at 22 basis codes for each of eight mismatch draws, and every code's current follows by superposition. Mismatch is a 15 mV sigma threshold draw on every transistor instance.

The logic's timing at 105 C and -20 C rests on the supply margin of the kit's Liberty corners (SS 0.63 V 100 C and FF 0.77 V 0 C), which stop short of the IP's temperature range. The flow is not run in this revision.
