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
     - None yet. The first ``napec_ctrl`` keeps ref4 in its own domain and never samples it as data. The logic bench cases (equal frequency at several phases, ±5%, ref4 stopped) come with ``napec_count`` and ``napec_lock``.
   * - R3
     - With 1 ps sigma a tap edge the worst of 160 spacings is 4.0 ps before any systematic part. At ss and 0.8 GHz one device's 15 mV moves a 78 ps tap edge by 2 ps, giving a worst spacing near 6.4 ps and a worst spur near -29 dBc.
     - blocker
     - Edge sigma of 0.7 ps at the lane load. Slow tap edges are sensed only in the ring stages and tapbufs, each group averaging 20 or more instances, and the combiners take restored tapbuf outputs.
     - Structure only: combiners take tapbuf outputs, and every averaged device group is written as separate instances so each draws its own threshold. The spur bench (rows spur, spacing, duty_min, duty_max at ss, both reference ends, eight seeds) is not built yet.
   * - R4
     - Reset to lock passed 10 us at 0.8 GHz. 1 us count windows leave 0.4% error, and dropping to tracking gain at the first reversal stalls pull-in, for 10.9 to 11.9 us in all.
     - serious
     - Graded count windows, bb ignored for 200 ns after injection is enabled, gain halved at each reversal down to the tracking gain.
     - Blanking and gain halving are in ``napec_track`` and its Icarus tests. The model row lock_time is not built yet.
   * - R5
     - A warm start one band off gives 51.8% of decisions one way, within a locked loop's dither, so a flag based on balance alone rises while the outputs run at 0.82 or 1.18 of 4 fref.
     - serious
     - Lock also needs clk4 and the reference counter to advance equally within one count. Warm start falls back to band search when that fails.
     - None yet. The loop bench reads lock from the measured phase, never from a flag. The logic bench cases of warm start with wrong codes come with ``napec_lock``.
   * - R6
     - A ring that does not oscillate leaves the logic with no clock, so reset is never released and no register write is acknowledged. In band 0 at ff the ring can run near 3 GHz, so clk4 reaches 750 MHz while the logic was timed at 250 MHz.
     - serious
     - A clk4 watchdog in the ref4 domain with a ring-failure bit readable without clk4, a time-out on the register handshake, and the flow timed at a quarter of the fastest measured ring frequency plus 10%.
     - None yet. The ring bench measures the fastest free-running frequency that the flow's clock will be set from. The watchdog, the handshake and the flow bench are not built yet.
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
     - None yet. Row static_phase stands in ``signoff/pending``.
   * - C3
     - A conductance DAC's drop goes as one over its conductance, so one LSB at the low end moves vring by 0.66 mV against a mean of 0.088 mV, 18 to 29 ps of injected phase. At ff a 100 mV drop gives a span of only 1.14 to 1.20, short of the 1.234 a band needs.
     - serious
     - A binary PMOS current DAC mirrored from vbp in parallel with the fixed PMOS, with the bands sized from frequency against vring at ss and ff.
     - None yet. Rows ring_fmin and band_overlap stand in ``signoff/pending``.
   * - C4
     - The specification asks for a current-DAC fine trim and for bias from a mirror off one input current. A conductance DAC with rail-switched gates is neither, and a bias block that feeds nothing leaves ibias a dead port.
     - serious
     - As C3.
     - None yet. The open item ``trim-current-dac`` stands in ``signoff/pending``.
   * - C5
     - One nfin=16 instance a detector input gives 21 mV sigma for the pair, 1.8 ps on an 80 ps tap edge, and a worst of eight seeds near 3.1 to 4.4 ps against the 3 ps allocation.
     - serious
     - Eight or more parallel instances a detector input, dummies alike.
     - The real detector already splits each input into four instances. The ``loop`` bench measures the detector offset over eight seeds on every run.
   * - C6
     - With en on the lower device, refp still switches the upper device of the injection pair, and its floating middle node shares charge into tap 0 every cycle, about 0.3 ps, which pulls a ring that lies within 0.03% of fref during an injection-off frequency run.
     - minor
     - Put en on the device at the tap, and tie the dummies' en gates so their loads match tap 0.
     - None yet. The open item ``inj-enable-order`` stands in ``signoff/pending``.

The review found that linear interpolation of a crossing at 2.5 ps errs by under 0.01 ps, that the detector dummies leave taps 0 and 8 about 0.4 ps apart from the others, inside the 0.5 ps systematic allowance, that the divider dummies equalise the buffered taps, and that the dividers and enable latches settle on their first clocks after a ``uic`` start. It also noted that a quiet start from an exact operating point grows only from solver residue, so the ring bench starts from a supply ramp, and that power must be the core's supply power, which is what the ``loop`` bench measures.
