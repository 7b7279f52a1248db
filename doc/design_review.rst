Design review findings
======================

The plan was reviewed before design work by reading and calculation, against the specification and the locked limits. Nine faults were shown, each with a failing case. The plan was fixed for every one of them, and the table below gives the test or sign-off run that now covers each fix. Where nothing covers a fix yet, the table says so, and the matching part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary 1C/2C/4C bank steps by unequal ratios, because f goes as 1/(C0 + n Cu). At ss with band 0 topping out at 1.0 GHz, band 1 spans only 0.63 to 0.77 GHz, so 0.80 GHz never locks.
     - blocker
     - Seven geometric capacitors selected by a thermometer code, eight bands 25% wide stepped by 75% of a band (4.0:1 with 25% overlap), overlap checked at ss and ff.
     - ``ring`` bench rows ring_fmin, ring_fmax, band_overlap and ring_start at tt, ss and ff in every CI run.
   * - R2
     - ref4 synchronised and sampled by clk4 never changes in lock, because both run at fref/4 with a fixed phase, so loss of reference fires and the loop restarts. With injection off the count measured the beat and could not tell fast from slow.
     - blocker
     - A Gray-coded reference counter in the ref4 domain, synchronised into clk4. Windows and loss of reference come from its advances.
     - ``napec_count`` and its Icarus testbench (equal frequency at six fixed phases, ±5%, ref4 stopped, one Gray bit a cycle), and the ``logic`` bench case ref_lost around the model, in Icarus and Verilator.
   * - R3
     - With 1 ps sigma a tap edge the worst of 160 spacings is 4.0 ps before any systematic part. At ss and 0.8 GHz one device's 15 mV moves a 78 ps tap edge by 2 ps, giving a worst spacing near 6.4 ps and a worst spur near -29 dBc.
     - blocker
     - Edge sigma of 0.7 ps at the lane load. Slow tap edges are sensed only in the ring stages and tapbufs, each group averaging 20 or more instances, and the combiners take restored tapbuf outputs.
     - Structure only: combiners take tapbuf outputs, and every averaged device group is written as separate instances so each draws its own threshold. The spur bench (rows spur, spacing, duty_min, duty_max at ss, both reference ends, eight seeds) is not built yet.
   * - R4
     - Reset to lock passed 10 us at 0.8 GHz. 1 us count windows leave 0.4% error, and dropping to tracking gain at the first reversal stalls pull-in, for 10.9 to 11.9 us in all.
     - serious
     - Graded count windows, bb ignored for 200 ns after injection is enabled, gain halved at each reversal down to the tracking gain.
     - Blanking and gain halving are in ``napec_track`` and its Icarus tests, and the graded windows in ``napec_seq`` (32, 64, 128 and 256 advances). The ``model`` bench runs cold starts at both ends, the middle and every band edge of the range from eight ring phases each, and its row lock_time is met at tt, ss and ff: in the CI run of b69a7d9 every start locked, the worst within 5.62, 5.77 and 5.60 us.
   * - R5
     - A warm start one band off gives 51.8% of decisions one way, within a locked loop's dither, so a flag based on balance alone rises while the outputs run at 0.82 or 1.18 of 4 fref.
     - serious
     - Lock also needs clk4 and the reference counter to advance equally within one count. Warm start falls back to band search when that fails.
     - ``napec_lock`` testbench checks beating_5 and beating_1 (balanced decisions with slips never raise the flag), and the ``logic`` bench cases warm_band_off and warm_trim_off, which must fall back to band search and lock in the right band. The loop bench reads lock from the measured phase, never from the flag.
   * - R6
     - A ring that does not oscillate leaves the logic with no clock, so reset is never released and no register write is acknowledged. In band 0 at ff the ring can run near 3 GHz, so clk4 reaches 750 MHz while the logic was timed at 250 MHz.
     - serious
     - A clk4 watchdog in the ref4 domain with a ring-failure bit readable without clk4, a time-out on the register handshake, and the flow timed at a quarter of the fastest measured ring frequency plus 10%.
     - ``napec_regs`` testbench (handshake time-out and watchdog with clk4 stopped) and the ``logic`` bench cases clk4_stop and write_timeout. The ring bench measures the fastest free-running frequency that the flow's clock is set from, and the ``flow`` bench times the routed logic with clk4 at 2,354 ps (a quarter of 1.545 GHz, plus 10%) at the slow and fast Liberty, in rows setup_slack and hold_slack.
   * - R7
     - With device averaging the deck holds about 2,000 BSIM-CMG instances, so one closed-loop run takes near 20 minutes and a landing came to about 150 CPU minutes over the 120 allowed.
     - serious
     - Mismatch seeds as row conditions so they run side by side, 50 steps a cycle where only frequency matters, the doubled-wire rerun as a make target, a cost table measured on the first closed loop, and the two-run form where a closed-loop run exceeds 30 minutes.
     - ``.ci/run`` prints the wall time of every part. The cost table in the datasheet gives the measured CPU time of each bench at tt.
   * - R8
     - The loop bench measured power and delay with the outputs held low, because in warm start they waited for a lock flag whose 1.5 us window is longer than the run.
     - serious
     - The bench forces all four outputs on, reads lock from the measured phase, and fails a run in which a phase has no edge.
     - ``loop`` bench rows loop_lock_tt, loop_lock and power: ``force_oe`` is set in warm start, ``locked`` needs every lane load to toggle, and a missing phase 0 edge stops the run with an error.
   * - R9
     - Static phase error as a signed mean timed at vdd/2 on a tap that swings only to vring: a tap 12 ps early read as -12 ps plus a 3 ps offset, -9 ps, inside a lone maximum of 10 ps.
     - serious
     - The absolute mean of differential crossings (refp against refn, tap 0 against tap 8), plus the worst absolute detector offset over the seeds.
     - ``loop`` bench row static_phase at every corner and both reference ends, with the detector offset from eight mismatch seeds.

Review of the revised plan
--------------------------

The first closed loop changed the plan in six places: the trim DAC became a switched-conductance DAC with no bias input, the injection pair gained a series enable device, the detector dummies became the detector's input devices alone, divider dummies were added on the buffered taps, frequency runs cap their step at 5 ps while the loop's closed-loop run steps at 2.5 ps, and whole-core decks start under ``uic`` from a ramped supply. The revised plan was reviewed again in the same way, by reading and calculation against the specification alone. Six faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a lock range of 10 to 16 MHz the injection settles with a time constant of 8 to 12.7 reference cycles, so 24 cycles from power-up leave up to 77% of the step's size unsettled before the step, and a 32-cycle window that opens 16 cycles after the step carries 2.6 to 8.1 ps of the step's tail into the static phase.
     - blocker
     - Run until the codes are applied and the phase has settled before the step, and size the run from the measured lock range. Where the run then passes 30 minutes, the two-run form applies.
     - The ``loop`` bench prints the phase before and after the step and the settling time of every run in its log. Sizing the run from the measured lock range is not done yet.
   * - C2
     - The accumulator ignores bb for 200 ns, longer than the run, so the trim never moves and the static phase is the Adler phase of the preset's frequency error. Holding it under 3 ps needs the preset within 0.02 to 0.03% of fref, which a search by free-running frequency at a 5 ps step cannot give.
     - blocker
     - Find the preset on the injected ring, at two codes either side of the estimate, by the locked phase, and check 2.5 ps against 1.25 ps once.
     - The ``loop`` bench's tracked code now comes from the settled phases of two injected transistor runs at the detector's nominal offset (R18, T6). Row static_phase stands in ``signoff/pending``.
   * - C3
     - A conductance DAC's drop goes as one over its conductance, so one LSB at the low end moves vring by 0.66 mV against a mean of 0.088 mV, 18 to 29 ps of injected phase. At ff a 100 mV drop gives a span of only 1.14 to 1.20, short of the 1.234 a band needs.
     - serious
     - A binary PMOS current DAC mirrored from vbp in parallel with the fixed PMOS, with the bands sized from frequency against vring at ss and ff.
     - Replaced by the current DAC of R11. ``ring`` rows ring_fmin and band_overlap.
   * - C4
     - The specification asks for a current-DAC fine trim and for bias from a mirror off one input current. A conductance DAC with rail-switched gates is neither, and a bias block that feeds nothing leaves ibias a dead port.
     - serious
     - As C3.
     - The current DAC of R11, mirrored from vbp, which the bias block makes from ibias.
   * - C5
     - One nfin=16 instance a detector input gives 21 mV sigma for the pair, 1.8 ps on an 80 ps tap edge, and a worst of eight seeds near 3.1 to 4.4 ps against the 3 ps allocation.
     - serious
     - Eight or more parallel instances a detector input, dummies alike.
     - The real detector already splits each input into four instances. The ``loop`` bench measures the detector offset over eight seeds on every run.
   * - C6
     - With en on the lower device, refp still switches the upper device of the injection pair, and its floating middle node shares charge into tap 0 every cycle, about 0.3 ps, which pulls a ring that lies within 0.03% of fref during an injection-off frequency run.
     - minor
     - Put en on the device at the tap, and tie the dummies' en gates so their loads match tap 0.
     - The enable device sits at the tap in every pair. The dummies keep every gate on vss, so while injecting taps 0 and 8 carry the enabled device's channel and the other taps do not. Whether the dummies' enables must be tied on is left to the spur bench, which is not built yet.

The review found that linear interpolation of a crossing at 2.5 ps errs by under 0.01 ps, that the detector dummies leave taps 0 and 8 about 0.4 ps apart from the others, inside the 0.5 ps systematic allowance, that the divider dummies equalise the buffered taps, and that the dividers and enable latches settle on their first clocks after a ``uic`` start. It also noted that a quiet start from an exact operating point grows only from solver residue, so the ring bench starts from a supply ramp, and that power must be the core's supply power, which is what the ``loop`` bench measures.

Review of the first closed loop
-------------------------------

The landed first loop was read as a designer reads it at review: the netlists, the ring and loop benches, the logic, the open items, the failure notes and the logs of the first sign-off run, against the specification. The findings below are faults of the design as it stood then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The bands were fitted at tt. Band 7 at trim 0 ran 0.759 GHz at tt and band 0 topped out at 2.8 GHz, so at ff no band came down to 1.0 GHz and at tt 0.8 GHz lay below the slowest band's trim range.
     - blocker
     - The ring is starved by the trim current through lvt stages, so the ideal capacitors' spread and vring set most of the corner spread, and the bank (0.5 to 0.9 fF, about 10% a band step) was refitted from ring runs at ss and ff.
     - ``ring`` bench rows ring_fmin, ring_fmax, band_overlap and ring_start at tt, ss and ff, and ``loop`` rows loop_lock_tt and loop_lock at both reference ends.
   * - R11
     - The trim was a PMOS conductance DAC with its gates on vss, not a current DAC, and it took no bias. Its gain fell 7:1 over the code (0.36 against 0.05 MHz a code at tt), and vring followed vdd.
     - serious
     - A PMOS current DAC mirrored from vbp: a fixed current, bits 0 to 2 as single long devices, bits 3 to 5 as groups of unit instances, and bits 6 to 9 as fifteen thermometer cells of eight units each behind a 4-to-15 decoder in transistors.
     - ``ring`` bench: tuning at both trim ends of every band, the DAC current over eight mismatch draws at every code from 22 basis codes, and the project row trim_step. The supply and temperature drift runs are the make target ``drift``, whose one run moved the ring by at most 0.55% (4.5% of the trim left, at 105 C). trim_step is met at tt and ss and reads 5.62 ps at ff (CI run of 79f4d77), where the ring from quiet taps locks only 10% and more below its free-running frequency and two points that far out read the lock range as 30.5%, so it stands in ``signoff/pending``.
   * - R12
     - The detector sampled 7.7 to 9.5 ps late at tt and 12.4 to 14.2 ps late at ss, mostly systematic, because the precharged integration nodes and their 1 fF loads delayed the aperture. Tracking centres the tap on the sampling instant, so static phase error passed 10 ps from the detector alone.
     - blocker
     - The detector holds taps 0 and 8 on two nodes through switches whose gate is a copy of the refn branch of the reference tree, and a PMOS-input StrongARM resolves the held difference two inversions later, so its split follows the tree, not the comparator's integration or the tap level. An antiphase twin front end loads the pair at its other crossing, and the other taps carry fixed sampler copies.
     - The loop bench's split run reads the core's own split 0.95 to 1.37 ps after the zero-work instant (tt and ff at 1.0 GHz) and static_err_ps reads 1.84 to 3.75 ps at every corner and both reference ends in the clean-clone CI run of 48530cd; the offset bench's drawn copies lie within 1.24 to 2.06 ps of the nominal copy. That run failed loop_lock and model_match, so row static_phase stays in ``signoff/pending``.
   * - R13
     - The closed-loop run lasted 72 to 90 ns while napec_track ignores bb for 200 ns after inj_en rises, so the logic never acted and an inverted detector passed. One such run also cost 25 to 35 CPU minutes.
     - blocker
     - The two-run form: ten transistor reference cycles from presets above and below the tracked code with the logic preset in lock from its d_cosim wrapper and the blanking expired, a behavioural settling run fitted at the corner, and a phase-step run at the tracked code.
     - ``loop`` rows loop_lock_tt and loop_lock, and the detector-swap fault on row detector_polarity. The settling runs start four codes either side of the tracked code, and the behavioural oscillator pulls its phase by the exact solution of Adler's equation over a reference period, which stays stable at the measured lock range of 0.6 to 0.9 of fref. The phase-step run starts from its own ring-only fit at the tracked code. In the CI run of 79f4d77 the loop locked at tt, ss and ff at both reference ends, so loop_lock_tt and loop_lock are met. The presets at ss and 0.8 GHz and at ff and 1.0 GHz were placed again, the low one at ff and 1.0 GHz 1.8% above the reference, because at 0.9% the injection's fight sagged vring and lock was lost, and the offset bench reads each decision at 0.9 of a period, where the retime flop takes it, after one copy's latch set and reset within the first half period at ss.
   * - R14
     - The ring bench cost about 80 CPU minutes a corner and a closed-loop run 30, so the spur bench, the model and the logic would take a landing past the 120 minutes of a CI run.
     - serious
     - Frequency runs at the trim's two ends only, windows of six settled cycles, steps set by the corner (5 ps at tt and ss, 2.5 ps at ff), the lock range from two short injected runs, and the DAC in DC from basis codes.
     - ``.ci/run`` prints the wall time of every part and every bench run's CPU time, and the datasheet's cost table comes from that run. In the CI run of 79f4d77, with all twelve bench runs started at once and the ring bench's ngspice runs niced, the ring bench cost 29 to 44 CPU minutes a corner and each loop run 44 to 64, against 25 and 40 in the plan, and the whole ``.ci/run`` took 67 minutes (see the datasheet's cost table).
   * - R15
     - The tapbuf senses both tap edges at one fixed threshold, so duty moves 0.07% a millivolt of vring and reached 46.6% at a 100 mV drop.
     - serious
     - Sense the crossing of tap j and tap j+8, or track vring in the buffer.
     - One tapbuf on each tap pair, whose latch flips both outputs at the pair's crossing. The loop bench's phase-step run prints the lanes' duty nominal at every corner; duty_min and duty_max stand in ``signoff/pending`` until the spur bench runs in the sign-off.

Review of the revised plan against the landed netlists
------------------------------------------------------

A fresh reading of the revised plan against the specification and the landed netlists, by reading and hand calculation, looked for faults between the revised parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A trim mirrored from vbp inherits the bias filter (20 kOhm and 1 pF, 20 ns at tt, 29 ns at ss). Decks started from a 0.5 ns supply ramp, so vbp would still be settling through every run, and frequencies, fits and ten-cycle corrections would inherit the drift.
     - serious
     - Ring decks start from an operating point with vbp, vring and the taps held by .ic, and every run fails above 0.5 mV of vring drift over its window. Whole-core decks continue a ring-only run's last state from an operating point with every node of the core held, since a start under uic kicks vbp through the kit's internal device nodes.
     - ``ring`` and ``loop`` benches: the drift of every run is printed in the run's log and bounded. A loop fit that drifts continues from its end state, at most twice, which cleared the 0.8 mV drift of the ss fits, and the phase-step run starts from a fit at the tracked code, since a run continued from a preset's state 20 to 61 codes away crept by 1.8 mV over its settled cycles.
   * - R17
     - The behavioural oscillator and the model were to be fitted to ring-only decks, which read 3.6 to 6.4% slow against the whole core, so a code that puts the behavioural ring on fref puts the transistor core 2 to 6 lock ranges off.
     - blocker
     - The cause was found: without the reference buffer refn sat at vss and the tap 8 injection device was off, 0.95% fast, and the first loop's preset search interpolated along the concave curve of the conductance DAC, up to 6.9% off. The ring-only deck keeps the reference buffer, and the loop bench's fits are checked against one whole-core run.
     - ``loop`` bench: its fits fail above 0.5% against the whole core. At tt and 1.0 GHz, band 3, trim 686, the whole core read -0.018% against the ring-only fit, with 0.01 mV of vring drift.
   * - R18
     - static_phase had no run to come from in the revised loop bench, and it could count the detector's aperture twice: a 3 ps aperture with a true error of 9 ps read 12 ps.
     - serious
     - A phase-step run at the tracked code holds 32 settled cycles for static phase and then the T/16 step. The tracked code comes from tracking with the nominal detector, so each seed's offset less the nominal one is added.
     - ``loop`` row static_phase at every corner and both reference ends. In the CI run of 79f4d77 the phase-step run holds the tap 8.36 to 11.96 ps after the crossing over the three corners and both reference ends, and static_err_ps reads 12.41 to 14.97 ps, so the row stands in ``signoff/pending`` with the detector (R12).
   * - R19
     - The cost table left out device averaging, the detector's eight seeds in every loop run, the ring bench at its measured cost and the repeated block runs. The estimate passed 1,000 CPU minutes.
     - blocker
     - The detector's nominal copy and eight drawn copies run in one deck, frequency runs are cut as in R14, and the cost table is measured.
     - The datasheet's cost table, from the CI run named there.
   * - R20
     - Under one 15 mV draw a device whatever its fins, a binary current DAC of single multi-fin devices has a 511 to 512 step with a sigma of 90 to 180 LSB, several lock ranges.
     - serious
     - Unit instances: the upper four bits drive thermometer cells of eight unit instances each, and the lower bits are groups of units or single long devices.
     - ``ring`` bench: the worst DAC step over eight mismatch draws, through the measured trim gain and lock range, is the project row trim_step (at most 4 ps of injected phase).

Cases of the second reading of the plan
---------------------------------------

Five cases were found by reading the plan and the specification, without simulation. Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In hold the trim freezes, so a 0.1% drift of the free-running ring moves the tap by about 16 ps at 1 GHz and every decision takes one sign. A lock flag that needs balanced decisions falls, and the outputs stop although the ring is still locked.
     - serious
     - In hold the lock flag needs only the cycle-slip check and the reference.
     - ``napec_lock`` passes a window in hold on the count check and the reference alone, and once locked the flag holds through one-sided windows until a slip, a rail or a lost reference. Covered by the ``napec_lock`` testbench checks hold_one_sided and one_sided_holds and the ``logic`` bench case hold_drift (the ring drifts 0.1% in hold, the flag and all four outputs keep running, no slip), in Icarus and Verilator.
   * - S2
     - Locked at 0.665 V in a band overlap, a supply step to 0.735 V moves a vdd-following ring far past the 2.8% of trim left, the trim reaches its rail and the outputs stop, with no restart while the reference is present.
     - serious
     - Circuit half: the ring follows the trim current, not vdd. Logic half: the sequencer restarts band search after a lost lock window with the reference present.
     - The make target ``drift`` runs one band and code at 0.665 and 0.735 V and at -20 and 105 C. At band 3, trim 512, the worst condition (105 C) moved the ring 0.55%, 4.5% of the trim left after band choice (design failures, Earlier cores; the drift of the present ring was not run). ``napec_seq`` restarts band search after two failed lock windows in normal mode with the reference present, which the ``logic`` bench case lock_lost shows (an 8% reference step on the planned 2% lock range: the flag falls within 12 slips, the sequence restarts and relocks within 10 us) and the fault restart_dropped must break. The ``logic`` bench drift cases ramp vdd by ±5% and the temperature to -20 and 105 C after lock, and the ``model`` bench ramps the supply and temperature from its corner to the other ends of their ranges over 20 us after lock at 0.9 GHz, with the parameters it measured there: in the CI run of b69a7d9 every ramp at tt, ss and ff kept lock throughout, among them the case's supply rise at ss (locked at 0.665 V and 105 C in band 3 at trim 524, the supply rising to 0.735 V). No ramp starts from a reference at a band overlap.
   * - S3
     - The even ring has a latched state with both taps of each pair equal and successive pairs alternating. A weak cross-coupled pair makes it stable, and a quiet start never visits it.
     - serious
     - The ring bench starts every band at trim 0 from the alternating latched state (both taps of each pair equal, successive pairs alternating), set by .ic.
     - ``ring`` row ring_start at tt, ss and ff: start_ok is 1 only when every band oscillates with full swing from the latched state and from the quiet start. It is met at tt, ss and ff. At ss the latched ring starts within 3 ns but takes about 10 ns to settle its swing and period, which the bench first read as latched. No reset-driven device was needed.
   * - S4
     - The closed-loop run ended before the blanking expired, so an inverted detector still passed lock and static phase error.
     - blocker
     - The two-run form of R13: the ten-cycle runs expire the blanking from the wrapper and must show a correction towards the tracked code, and a short polarity bench compares every detector decision in the core with the measured sign.
     - ``loop`` rows loop_lock_tt and loop_lock, the project row detector_polarity at every corner, and the detector-swap fault, which swaps the detector's inputs in napec_core and must fail detector_polarity. In the CI run of 3edc867 the ten-cycle runs that locked decided towards the tracked code from both presets, and the fault was caught.
   * - S5
     - The spur bench left out the clocked detector and the ring divider, which disturb tap 0 alone, and a 0.5 ps shift from them can take spacing past 4 ps unseen.
     - serious
     - Include the clocked detector and the ring divider in every spur run, with matching divider loads on the other fifteen tapbufs.
     - The spur bench runs the whole napec_core with the detector, its latch and both dividers, and the core carries a divider clock-inverter dummy on each other tapbuf output. The bench runs outside the sign-off as ``make spur`` (open item ``spur-bench``).

Review of this revision's changes
---------------------------------

The changes of this revision (the polarity bench and its fault, the ten-cycle runs with the blanking expired from the wrapper, the order of the loop bench and the trim DAC's structure) were read once more against the specification alone, by reading and hand calculation, before the closed-loop runs were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Started from a supply ramp, the injected phase starts anywhere, and with a lock range of 1% pull-in to 1 ps takes 5.8 to 7.1 time constants, about 100 ns, so each ten-cycle run costs 32 to 38 CPU minutes and a landing passes 120 minutes.
     - blocker
     - The reference is aligned to the ring's predicted edge and injection comes on half a period before the first edge. The measured lock range is far wider than 1% (266 MHz at tt on the first-cut ring), and pull-in took about 1.5 cycles.
     - The cost of every run is printed in the ``loop`` bench's log and summed in the datasheet's cost table.
   * - T2
     - A span of a band over 1,023 codes is 0.244 MHz a code, 3.9 ps at a 1% lock range, and the worst of eight draws at a segmented DAC's boundaries is about 5 LSB, 21 ps.
     - serious
     - The rule is judged through the measured lock range, not an assumed one, by the project row trim_step. A coarse DAC held during tracking with a fine thermometer DAC is the fix if the row is missed.
     - ``ring`` row trim_step at every corner.
   * - T3
     - A DAC of one-LSB unit instances needs about 1,023 current sources and doubles the core's instance count and cost.
     - serious
     - The lower bits are single long devices and groups of units, and the upper bits are fifteen cells of eight units, 281 instances in all.
     - The datasheet's cost table.
   * - T4
     - A time taken to the next falling crossing always lies between 0 and T, so a correct detector disagrees on half the edges, and a margin taken from the detector's offset needs a figure that another bench measures.
     - serious
     - The time is taken to the nearest falling crossing within half a period, edges within 10 ps of zero or near a rising crossing are not judged, at least three of each sign and ten in all are needed, and the ring is detuned 5 to 11% so that the sweep turns a whole cycle.
     - ``tests/test_polarity.py`` and the project row detector_polarity.
   * - T5
     - Neither the injection pair nor the reference buffer has an enable, so injection cannot be switched off while the reference runs.
     - serious
     - None needed. The injection pair has an enable device, now at the tap, driven by inj_en. The case holds only for the plan's port list.
     - ``ring`` and ``polarity`` benches run with inj_en low and the reference running.
   * - T6
     - A tracked code taken where the free-running ring meets fref leaves the tap at the injection's own phase, so a preset a few steps below can read early and move the accumulator away.
     - serious
     - The tracked code is the code at which the settled phase equals the detector's nominal offset, from the settled phases of the two presets.
     - ``loop`` rows loop_lock_tt and loop_lock.
   * - T7
     - Forcing the blanking counter expired restarts the tracker at its acquisition gain, so the second decision can step past the tracked code.
     - serious
     - None needed. In warm start napec_track loads the tracking gain, 5/256 of a code a decision, so ten cycles move the accumulator by under a tenth of a code.
     - ``loop`` bench log: every decision with the accumulator before and after.
   * - T8
     - One detuning cannot separate the lock range from the phase at zero detuning, so the lock range reads 13% low or 19% high.
     - serious
     - The ring bench injects at two detunings, and the loop bench solves for both the lock range and the phase at zero detuning from its two presets.
     - ``ring`` and ``loop`` bench logs.
   * - T9
     - The phase-step run has no preset, so its 32 settled cycles need the pull-in of T1 first.
     - serious
     - The phase-step run starts as in T1.
     - ``loop`` bench log: the phase before the step.
   * - T10
     - The order leaves no slot for the detector deck, and the model's lock range needs its own injected run.
     - minor
     - The detector deck runs beside the transistor runs. The model is not built yet, and its cost comes with it.
     - None yet for the model.

Review of the corners landing
-----------------------------

The landing that made the loop lock at tt, ss and ff was read against its netlists, its loop bench, its pending list and the waveforms of a clean-clone CI run. Of its findings, the landing after it took up the one on the loop bench's presets (R23). The others, and the faults that a fresh reading of the changed injection plan showed (R26 to R30), need circuit changes that are not in this revision. The loop bench prints the figures that show R21, R26 and R27 as they stand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The loop bench's presets came from a table fitted to the six cases that CI runs, two entries moved by hand after failures, with planning values of the lock range, the phase at zero detuning and the detector's offset from tt. A reference anywhere else in the range fell back to a search that CI never ran.
     - quality
     - The band comes from short span pairs, and the presets from the run's own fits, two ring-only injected runs near lock and the detector offset of the same run, by Adler's relation, with the presets 7 ps past and 3 ps short of the target phase.
     - ``loop`` rows loop_lock_tt, loop_lock, static_phase, model_match and power at tt, ss and ff and both reference ends in every CI run, and a run outside CI at ss and 0.9 GHz on the first injection (design failures, Earlier cores), which locked with a static error of 12.68 ps.
   * - R21
     - The loop locks where the injection works hardest. The NMOS pair pulls tap 0 low for the whole half period that refp is high, and tap 8 for the other half, so the pair's phase at zero detuning lies 19.7 to 23.4 ps after the refp and refn crossing, tracking runs the ring 4.1 to 5.0% above fref, and the injected stage absorbs 41 to 56 ps a period. The lanes show 16 to 24 ps of spacing error and lines near -19 dBc.
     - blocker
     - A switch across the tap 0 pair on a short pulse at the rising reference edge, launched from the root of the reference tree, holds the ring where the injection does little work.
     - ``loop`` bench figures in the clean-clone CI run of f6aadc7: absorbed_ps 0.15 to 0.57 ps, lane spacing 0.58 to 1.55 ps and lines -41.0 to -51.8 dBc at every corner and both reference ends, with loop_lock, static_phase and model_match met at all six.
   * - R24
     - With a lock range of a few per cent, one trim LSB moves the tap 1 to 2 ps, while the DAC's worst step over the eight seeds is 26.8 LSB (codes 511 to 512, about 15 one-fin units near weak inversion), so the 4 ps trim step needs a worst step of 2 to 4 LSB.
     - serious
     - Not in this revision. Thermometer cells of unit instances in strong inversion down to a few LSB.
     - ``ring`` row trim_step at every corner, met at tt and ss and pending at ff against today's lock range.
   * - R25
     - The injection dummies tie their enable gates to vss and the detector dummies hold source and drain on vdd, so taps 0 and 8 carry loads that the other taps do not, under 1 fF on a 7 to 8 fF tap.
     - serious
     - Not in this revision. Dummies that copy the real loads, with gates driven like the real pair's and a clocked tail on the detector dummies.
     - Nothing yet. A whole-core run with the reference held, printing the sixteen tap crossings against uniform spacing with injection enabled and off, comes with the fix.
   * - R26
     - A pulse made from refp by a delay and a gate centres two gate delays and half its width after the crossing, about 20 ps at tt, 30 at ss and 14 at ff.
     - blocker
     - The pulse is the NOR of a lead and a trail branch of the same tree as refp and refn, from its input inverter.
     - ``loop`` row zero_work (pending): 1.20 to 2.95 ps before the crossing in the clean-clone CI run of f6aadc7, over 2 ps at four of the six cases. A one-fin gate load on each pulse branch brought five cases within 2 ps in a CI run of fc0da55 and was taken out again (doc/failures.md, Pulse delayed by gate loads).
   * - R27
     - Allowing 2 ps between the zero-work instant and the crossing and 2 ps between split and instant would absorb up to 4 ps a period against the spur budget's 0.3 ps systematic.
     - blocker
     - Not in this revision. Absorbed phase at the tracked code at most 0.3 ps a period and tap intervals within 0.5 ps of T/16, with the lock range chosen with the trim step.
     - ``loop`` rows tap_interval (pending, 0.85 to 1.20 ps in the clean-clone CI run of f6aadc7) and the figure absorbed_ps (0.15 to 0.57 ps).
   * - R28
     - A pulse that treats tap 0 and tap 8 alike holds the ring as firmly half a period off, where every detector decision inverts and tracking runs the trim to a rail or slips.
     - serious
     - Not in this revision. The core senses the state with a real detector on the tap 4 pair and corrects the decision, or slips the ring, before tracking.
     - Nothing yet.
   * - R29
     - Adler's sinusoid misstates a short pulse's correction near lock by 4 to 6 times, so the model would settle a T/16 step in about 25 cycles against 4 to 5 on transistors.
     - serious
     - In part. In the loop bench the model's ring takes Adler's exact map with a lock range through the edge runs' settled phases (transistor runs at fixed detunings, 0.4 to 0.8% of fref) and caps the correction of one reference edge at the largest that the phase-step run shows. The cap comes from the run that model_match compares with, and the model bench's ring is still uncapped, because its runs do not reach the saturation.
     - ``loop`` row model_match, met at every corner and both reference ends in the clean-clone CI run of f6aadc7 (7.01 to 9.10%, the model the faster), against 20.70 to 28.85% with the uncapped slope model in the CI run of 48530cd; ``tests/test_closed_loop.py`` and ``tests/test_model_run.py`` for the chord, the largest pull and the capped model. The pending row model-capture holds the model bench's part.
   * - R30
     - With both reference edges injecting, a 49/51 reference at 1 GHz moves the second injected edge by 10 ps, a 5 ps spacing step and a line near -33 dBc on its own.
     - serious
     - Not in this revision. Injection at the rising reference edge only, and the reference duty tolerated stated in the datasheet.
     - Nothing yet. One run at 45% reference duty comes with the fix.

Review of the cost landing
--------------------------

The landing that cut the sign-off's cost was read at commit c55874e, and the loop bench was run at references that no CI row runs. Of its findings, the benches now take up the injected runs' settle test and references off the range's ends, and they print the lane figures that the tapbuf fix will be judged by. The tapbuf fix itself is a circuit change and is not in this revision, and the presets and tracked code (R36, R38) follow the injection that replaces today's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The lane duty is 16 to 38% at every corner and both reference ends, because the tapbuf, an inverter on vdd, switches above the mid-swing of a tap that swings to vring only, so each combiner window narrows from T/8.
     - blocker
     - Not in this revision. The phase-step run prints, nominal, the worst spacing between adjacent lanes' rising crossings against a quarter output period, each lane's duty at vdd/2, and the worst line at k·fref (k from 1 to 7, not 4) against 4·fref from an FFT of each lane load over four reference periods, with the sixteen tap intervals against T/16.
     - ``loop`` bench figures lane_spacing_err_ps, lane_duty_min_pct, lane_duty_max_pct, lane_line_dbc and tap_interval_ps, with ``tests/test_lanes.py``: on the pair-crossing tapbuf the lanes read 49.2 to 50.2% duty at every case of the clean-clone CI run of this revision. The spur bench's rows over the seeds run outside the sign-off (``make spur``).
   * - R36
     - At all six loop cases the low preset runs 1.76 to 1.88% above fref, the floor below which a ring lost lock, so the floor and not the rule places it, 4.7 to 8.0 ps past the target. Where the floor lands short of the core's split, both ten-cycle runs decide the same way and loop_lock reads 0 for where the floor fell.
     - serious
     - Presets sit 2.5 codes either side of the code where the core's own decisions split, within a quarter of the lock range that ring-only edge runs establish, and the bench fails with the margin where that leaves a preset within one code of the split.
     - ``loop`` rows loop_lock_tt and loop_lock, met at all six cases in the clean-clone CI run of f6aadc7. In the CI run of 48530cd a decision that carried a sample of the pull-in, and a preset that ran just over a quarter of the range, read loop_lock 0 at ss and ff at 0.8 GHz; the bench now judges a decision by the edge whose sample it carries and places presets again on their own line (doc/failures.md, Lock lost at the ten-cycle preset at ss and 0.8 GHz).
   * - R38
     - The tracked code is where the line through the ten-cycle runs' phases reaches the offset bench's nominal split, so the phase-step run settles at that split by construction, while the core's own detector splits 1 to 5.5 ps later. static_err_ps leaves that lateness out.
     - blocker
     - The split run displaces single reference edges of an injected whole-core run and reads each cycle's decision against its own tap phase, and the split code is where the ten-cycle runs' phase line meets that split. It is not confirmed within one code by runs either side.
     - ``loop`` row static_phase, met at every corner and both reference ends in the clean-clone CI runs of 48530cd and f6aadc7 (1.84 to 3.75 ps), and 4.67 ps at ss and 0.93 GHz in a run outside CI (datasheet, Closed loop at ss and 0.93 GHz).
   * - R37
     - The injected runs' settle test allowed a spread of 0.1·T/16 over the judged edges, so a run at ff and 1.0 GHz, 1.03% above fref, whose phase rose 1.1 ps a cycle (18.35 to 22.87 ps), passed and gave a lock range of 55% where the ten-cycle runs read 78%. The loop bench corrected only its own copy of the model bench by setting that bench's pull-in from outside.
     - serious
     - An injected run counts as locked only when at least four judged edges agree within 0.1 ps, the mean of their first half against that of their second. The loop, model and ring benches take this test from one module, and each passes its own pull-in (12, 10 and 12 cycles) as an argument.
     - ``tests/test_injection.py`` (the ff run's phases fail, a flat run passes, three edges fail), and the injected runs of the loop, model and ring benches at every corner.
   * - R40
     - The reference buffer deck printed its stop, six periods, with four digits and checked the run's end against the unrounded stop, so at 0.93 and 0.86 GHz the loop bench stopped with "buffer: stopped at 6.452e-09 s of 6.452e-09 s" at every corner before any loop run.
     - serious
     - Every deck of the loop, model and polarity benches rounds its stop once and prints that value exactly, and the bench checks the run's end against the same value.
     - ``tests/test_deck_stops.py``, which builds each deck at 0.93 GHz and compares its printed stop with the checked one, and a loop run at ss and 0.93 GHz outside CI (datasheet, Closed loop at ss and 0.93 GHz).

Review of the pulsed injection plan
-----------------------------------

The plan was changed for the pulsed switch, the reference tree and the sampled detector (rows refbuf, inj, bbclk, bbpd and bbfront, and the text on tap loads), and the changed plan was read twice against the specification alone, by reading and hand calculation with no simulation. Their findings follow, merged. Two of them (R43, R44) came from plan text that described the circuits loosely, and the block table of the datasheet now gives their real structure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - A correction that saturates within 20 to 50 ps of gap, at the slope of a 2% Adler range, absorbs at most 2.5 to 8 ps a cycle, an edge lock range of 0.2 to 0.8% of fref. Counting windows of 0.5% leave 0.5 to 1% of residual error after quantisation and the synchroniser, as much as the range itself, and the detector gives no frequency information outside it.
     - blocker
     - Not in this revision. The lock range at its edges is to be stated at each corner from runs at the edges, and acquisition must end inside half of it, either by longer windows for the last trim steps or by a frequency-sign detector for them.
     - Nothing yet. The model's ring applies Adler's correction with the range that the phase slope reads, several times the range at the edges, so the model bench's cold starts overstate what acquisition reaches.
   * - R42
     - The sampling switch opens where its gate falls to the tap level plus its threshold, not at the midpoint of s, and the held node lags the tap by the switch's resistance times the hold capacitance. At ss both move the sampling instant several ps early against ff, and with vring they move with the code and temperature.
     - serious
     - The split in the core is measured against the zero-work instant at every corner and both reference ends rather than assumed from the tree. Temperature and trim ends are not run.
     - Development runs of the injection bench (doc/failures.md, Detector split set by the comparator's integration and Sampling instant against the pulse): the split lies -0.96 to +2.03 ps from the zero-work instant at tt, ss and ff and both reference ends. The loop bench's runs at every corner and both reference ends.
   * - R43
     - The plan gave refp and refn seven inversions each from one node, which makes them equal, not complementary, and left the pulse's centre in inversions undefined.
     - quality
     - refn runs through a pass gate and six inversions, aligned to refp by cross-coupled pairs, and the datasheet's block table says so. The pulse runs from the same node through four and seven stages.
     - ``loop`` bench figure zero_work_ps against the refp and refn crossing at every corner and both reference ends.
   * - R44
     - A NAND latch on sense nodes reset to vss would see both inputs low at every reset and lose the decision just as the retime flop samples.
     - quality
     - The latch sits behind output inverters, so reset drives both of its inputs high and it holds.
     - ``polarity`` row detector_polarity at tt, ss and ff.
   * - R45
     - The pulse branch and the sampling branch each have about seven unshared stages after node a. At about 0.45 ps sigma a stage their difference is about 1.7 ps sigma, and the worst of eight seeds about 3.2 ps against the 2 ps line for the skew between injection gate and detector clock.
     - serious
     - The detector offset bench draws refbuf, bbclk, bbpd and bbfront for every copy. The pulse branch's own draw against the sampling branch is not yet in a figure.
     - ``loop`` row static_phase (pending), through the offset bench's drawn copies. Nothing covers the pulse branch's draw yet.
   * - R46
     - A real sampler on the tap 4 pair for the half-period state holds while the other taps carry a fixed tracking copy, so the tap 4 edges see a different load, about 0.3 to 0.5 fF.
     - serious
     - Not in this revision, because the half-period state is not yet sensed. Its sensor is to load the taps as the others are loaded, or sense buffered taps.
     - Nothing yet.
   * - R47
     - In the half-period state the detector's voltage offset changes sign while its timing aperture does not, so that state's static error can be worse by twice the offset, and the definition's falling crossing is half a period away.
     - serious
     - Not in this revision. Every bench run starts in the intended state (the reference's first edge on a falling crossing of tap 0 over tap 8).
     - Nothing yet.
   * - R48
     - The comparator resets two inversions after its switches close, so the reset's kick reaches the held nodes once they are back on the taps, and the twin front end has no latch to copy that kick.
     - quality
     - A comparator clock that resets before the switches close was run and brought the tap intervals in lock no nearer T/16 (doc/failures.md, Held nodes return the comparator's kickback at the other crossing), so the clock was kept.
     - ``loop`` figure tap_interval_ps (row tap_interval, pending).
   * - R49
     - The samplers go on clocking while injection is off during band search and trim acquisition, and their held nodes share charge with the pair each cycle, a weak injection while the ring is counted.
     - serious
     - Not in this revision. A ring run with the enable low and the reference running 0.1 to 0.5% off is to bound the pull.
     - Nothing yet.
   * - R50
     - The idle switches have their gates on vss, so the real switch's gate feedthrough onto tap 0 and tap 8 is not copied on the other pairs.
     - quality
     - Not in this revision.
     - ``loop`` figure tap_interval_ps; with the reference held every interval lies within 0.11 ps of T/16 in the development runs.
   * - R51
     - The specification measures the static error from the reference at the injection pair, while the switch sees only the pulse, and the benches measure from the refp and refn crossing.
     - quality
     - The zero-work instant is read from the refp and refn crossing, so that figure bounds the pulse's placement against the crossing. The pulse's own centre is not printed.
     - ``loop`` figure zero_work_ps.
   * - R52
     - The specification names an NMOS injection pair, and the plan uses one NMOS switch across the tap 0 pair.
     - quality
     - The switch acts on the tap 0 pair as the specification's injection pair. One device across the pair draws nothing from vring and treats an early and a late pair alike, where two pull-downs to vss would each draw from vring.
     - Not a test. The reason stands beside the device in ``circuits/inj.sp``.
   * - R53
     - The loop run's cost of 25 ngspice CPU minutes does not add up with the instance count that the new rows bring.
     - quality
     - The loop bench prints its ngspice CPU and the datasheet's cost table gives it from the CI run.
     - Datasheet, Simulation cost.
   * - R54
     - At the falling reference edge the detector's held node rejoins the pair while its twin's leaves, and the rejoining node still holds the pair as it was at the rising edge. Where the reference's duty or the tree's rise and fall differ, the node rejoins off the pair's crossing and its charge pulls the crossing towards the falling reference edge, so the duty reaches the taps through the samplers, and the enable does not stop it.
     - serious
     - Not in this revision. The samplers are to be parked while injection is off (s high, sb low, the state of the fixed copies), and the handover bounded by runs at 45% and 52% reference duty.
     - Nothing yet. The reference-duty run of the datasheet is still to be made.
   * - R55
     - In the half-period state tap 0 rises at the sampling edge, so clk4, divided from tap 0, falls 30 to 50 ps after it, while the decision is still resolving, and the retime flop samples on the data edge.
     - quality
     - Not in this revision, with the half-period state (R28, R47).
     - Nothing yet.

Review of the logic-and-model landing
-------------------------------------

The landing of the logic and the model was read against the specification by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The model locks where the transistor core cannot: it applies one lock range on both sides through Adler's symmetric solution, while the core holds lock only near its free-running frequency, so trim acquisition's hand-over within about 0.4% of fref is not shown to lock on transistors.
     - blocker for lock_time
     - The model's measured correction against phase with its no-lock regions, and a transistor run from the state that trim acquisition leaves, at every corner.
     - Not in this revision. The open item ``model-capture`` stays listed.
   * - R32
     - track_bw reads the detector model's dead band, a coin within a fixed aperture that no bench measured.
     - serious
     - A detector model that decides by the measured input-referred noise, and the bandwidth from a fit of a step that leaves the dead band.
     - Not in this revision. track_bw is met in every CI run as the model defines it.
   * - R33
     - Warm start stays warm after lock, so a slip long after a warm lock turns injection off and stops the outputs for a whole band search.
     - serious
     - The warm flag cleared on entry to LOCK, and a slip after a warm lock that must not restart band search (R57).
     - ``logic`` bench cases warm_slip_normal, warm_slip_kept and warm_slip_hold in Icarus and Verilator, and ``tests/napec_ctrl_tb.sv`` cases warm_normal_slip and warm_hold_slip. The warm walk sized from the measured temperature coefficient and a warm case 30 codes off are not in this revision.
   * - R34
     - The settling agreement barely depends on injection strength where the lock range is near fref, since a T/16 step settles within a reference edge or two in model and transistors alike.
     - quality
     - The few-per-cent lock range of the pulsed switch, on which the T/16 step takes several cycles.
     - ``loop`` row model_match at every corner and both reference ends. The phase after each of the first edges is not printed yet.
   * - R35
     - The noise budget shapes the ring's noise with a continuous high-pass, while injection corrects once a reference period.
     - serious
     - The sampled transfer with the model's own discrete gain.
     - Not in this revision. rj_ps is met with the continuous form.

Review of the sign-off-cost landing, the model's lanes
------------------------------------------------------

One finding of the review of the sign-off-cost landing is kept here, since the table of that review above gives its others.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The model's lanes are ideal where the core's are not: every tap exactly T/16 after the last and every pulse 50%, while the transistor lanes were 16 to 24 ps off with 18 to 37% duty.
     - serious
     - The combiner model takes the tap intervals and lane duty that the loop bench's phase-step run measures, and the model bench prints the model's lane spacing and duty beside the transistors'.
     - Not in this revision. The pair-crossing tapbuf brings the transistor lanes to 49.5% duty nominal at tt (loop bench, phase-step run), but the model's lanes are still ideal.

Review of the pulsed-injection landing
--------------------------------------

The landing that replaced the injection was read at commit e139746 against the specification by reading and hand calculation, with no simulation, and each finding was checked against the code and the tables of the clean-clone CI run of f6aadc7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R56
     - No row sees the trim code move, and the DAC's coarse boundaries (one cell of eight units replacing 63 LSB every 64th code) reach the static error and the lanes: the worst step over the eight seeds is 20.8 to 26.8 LSB, and static_err_ps comes from one nominal code.
     - serious
     - A DAC monotonic by construction; until then the spur bench prints each seed's distance from its split code to the nearest coarse boundary and runs the code on the other side of a boundary under four codes away.
     - The spur bench's trim dither (``tests/test_spur.py``; at 0.8 GHz and seed 2 the split code lay 1.89 codes from a boundary and the bench ran codes 450 and 447). The DAC and the loop bench's reading either side of the split are not in this revision, and trim_step stays listed.
   * - R57
     - R33's fix is not in the logic, and hold restarts band search too: TRACK and LOCK take ``slip && warm`` to band search without ``restart_allowed``.
     - serious
     - The warm flag cleared on entry to LOCK, and the slip branch taken only where a restart is allowed.
     - ``logic`` bench cases warm_slip_normal, warm_slip_kept and warm_slip_hold in both simulators, which count band-search entries after the slip; each fails on the earlier sequencer.
   * - R58
     - The fourth fault is no longer caught: the model bench's faulted band at ff does not settle, and the bench stops before any row is judged.
     - serious
     - The model bench judges whatever band the faulted ring gives: injected runs that give no lock range mark the bands as not shown to lock, each start that ends there counts as the testbench's whole wait, and a fit with no operating point leaves the rows unprinted.
     - The fault band_cap_decimal in the fault check of CI: at ff the faulted copy reads lock_time_us 15 against 10 (``tests/test_model_fits.py``, ``tests/test_model_bench.py``), but at tt its band table puts the Verilator cross-check's cold start at a band boundary where the two simulators choose neighbouring bands, and the bench stops there, so the fault is not yet counted caught and stays listed.
   * - R59
     - The reference's duty reaches the taps through the samplers' held nodes, which rejoin the pair at the falling reference edge.
     - serious
     - Not in this revision.
     - Nothing yet. The reference-duty run of the datasheet has not been made.
   * - R60
     - A supply step in lock takes the tap towards the lock edge, since the ring moves 0.22 a volt at ss against a lock range of 0.4 to 0.8% a side.
     - serious
     - Not in this revision.
     - Nothing yet.
   * - R61
     - The sign-off's verdict depends on the machine: on a machine half as fast a core the flow bench, at the loop runs' niceness beside sixteen ngspice runs, was stopped at its 30-minute limit and the spec check erred.
     - blocker for landing
     - Every ngspice run at niceness 5 or 10 and the flow's tools at 0 with a 60-minute limit; ring-only fits that continue nearby fits; the spur bench outside the sign-off until it is cheaper.
     - The clean-clone CI run of this revision (datasheet, Simulation cost). The loop runs' CPU is still over its budget (open item ``loop-cost``), and no run on a machine half as fast has been made.
   * - R62
     - The preset rule cannot place its presets at some references inside the range: at ff and 0.9 GHz the split code and the window came from two lines 0.32 codes apart and the bench stopped.
     - serious
     - The split carried as a detuning and put on the presets' own line, and a preset too near the split moved to the outermost code inside a quarter of the established range.
     - ``tests/test_closed_loop.py`` on the logged ff 0.9 GHz case, and a loop run at ff and 0.9 GHz outside CI, which locked (datasheet, Closed loop at ff and 0.9 GHz).

Review of the start-up and static phase documents
-------------------------------------------------

The datasheet and the README were read against the specification's rows for reset to lock and static phase error. The findings came with runs made outside the project's benches, and none of those runs is committed. Both findings change the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R63
     - Reset to lock was given as met at every corner, but in the half-period state of R28 a late ring reads early. Tracking then walks the trim out of lock at the acquisition gain, the lock windows fail on the count, and band search starts again. Outside the lock range the decisions balance, because the beating ring passes through both states alike. A new start lands in either state by the ring's phase when injection is enabled, which nothing sets, and a part that lands in the second state at every restart ends in the failure state. The real ``napec_ctrl`` in Icarus, closed around a behavioural ring with both stable points, the detector's sign as measured on transistors, and band ends and a trim shape fitted to transistor runs, was started at 0.8, 0.9 and 1.0 GHz at tt, ss and ff from six ring phases at reset. More than half of those cold starts missed 10 us, and many raised no flag within four times that. After a short loss of the reference at tt and 1.0 GHz the flag did not rise again. A whole-core transistor run at ss and 1.0 GHz locked in the second state, with most of its decisions reading early while the tap sat late. The model's ring has one stable point, and every transistor bench starts in the intended state, so no project bench shows the failure.
     - blocker for lock_time
     - In the documents only: the datasheet's opening, Summary, Start-up timing and logic bench table, the README's results and the open item ``half-period-state`` say that reset to lock holds only for starts in the intended state. Sensing the state (R28) is not in this revision.
     - Nothing yet. The open item ``half-period-state`` stays listed, and the row lock_time is judged on the model's one stable point.
   * - R64
     - static_err_ps was given as tracking plus the worst seed, but the offset bench reads each drawn copy's split against the refp and refn crossing, not against the pulse, which is the specification's reference at the injection pair (R51), and the pulse moves against that crossing with its own branch's draws (R45). With draws on refbuf, bbclk, bbpd, bbfront and the switch at ss and 0.8 GHz, the pulse centre moved against the crossing by about as much as the split did, and the split read against the pulse centre spread wider than against the crossing. The row still holds its limit, but its figure covers less than its name.
     - quality
     - In the documents only: the Summary's and the README's static phase rows and the definition of static_err_ps say that the offset is read against the refp and refn crossing and leaves out the pulse branch's own mismatch (R45).
     - Nothing yet. The open item ``detector-aperture`` stays listed.
