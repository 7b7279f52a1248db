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
