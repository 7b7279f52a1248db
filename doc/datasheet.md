# NAPEC datasheet (draft)

NAPEC generates four 3.2 to 4.0 GHz clock phases, 90 degrees apart, from a 0.8 to 1.0 GHz reference. A short pulse at each rising reference edge closes one NMOS switch across tap 0 and tap 8 of an eight-stage pseudo-differential ring, so the ring runs at the reference frequency and its sixteen taps sit T/16 apart. Four edge-combiners each AND tap k+4m with the inverse of tap k+4m+2 (m = 0 to 3) into one node, which gives four pulses of T/8 a ring period and so an output at four times the ring with 50% duty. Output k starts at tap k. A sampled bang-bang detector holds the tap 0 pair at each rising reference edge on a gate from the same inverter tree as the pulse, a retime flop passes every fourth decision to the logic, and the logic steps a 10-bit current DAC that feeds the ring's supply node until the detector's decisions split. A 7-bit thermometer code selects one of eight bands of a geometric capacitor bank on every tap.

The ring covers the reference range at every corner, and the closed loop locks at tt, ss and ff at both ends of the reference range with its static phase error inside the specification's limit. A start that the injection takes half a ring period off does not lock (Start-up timing). One tapbuf on each tap pair senses the pair's crossing, so the lanes run at 50% duty, nominal, at every corner. Three of the project's own rows are not met: the trim step, because one LSB of the present DAC moves the injected phase far when the lock range is this narrow, the zero-work instant, and the tap intervals at the injected crossing. The spur bench is built but runs outside the sign-off, because its sixteen runs cost three to five times their budget, and its first runs show spacing and spur set by mismatch. Every figure is a schematic simulation in ngspice 45 unless its table says otherwise, and names the run that made it.

## Ports of napec_core

| Port | Direction | Function |
|---|---|---|
| ref_in | in | reference, 0.8 to 1.0 GHz, CMOS levels, into the input inverter of the reference buffer |
| ibias | in | bias current, 10 uA sunk by the chip |
| ph0 to ph3 | out | output phases, each into 200 ohm of wire and a 30 fF lane load |
| band0 to band6 | in | thermometer code of the band, from the logic (band b sets band0 to band(b-1)), a higher band being slower |
| trim0 to trim9 | in | binary trim code from the logic, trim0 the LSB. A higher code adds current to vring and speeds the ring |
| inj_en | in | injection enable |
| oe0 to oe3 | in | output enables, latched while each phase is low |
| clk4 | out | buffered tap 0 divided by four, the logic's clock |
| ref4 | out | refp divided by four |
| bb | out | detector decision, retimed on the falling edge of clk4, 1 for a late ring |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | Design |
|---|---|
| refbuf | a 4-fin input inverter (node a) drives a tree of equal 3-fin inverters. The true path (seven inversions) and the complement path (a pass gate and six inversions) end in 4-fin drivers at refp and refn, aligned by cross-coupled pairs. The injection pulse is the NOR of a lead branch of four inverters and a trail branch of six inverters and a NAND with inj_en, high for 12 to 22 ps over the corners as the reference rises. A copy of the divider's clock buffer loads refn as tspc_div4 loads refp |
| bbclk | the detector's sampling gates and clocks, from node a of refbuf through 3-fin tree inverters. s, a copy of the refn branch, opens the detector's sampling switches at the refp and refn crossing, and sb, a copy of the refp branch, closes its twin's. clk and clkb follow two inversions later |
| inj | one lvt NMOS fin (L = 30 nm) across the tap 0 pair, on while the pulse is high, so the pair is pulled together at the rising reference edge only and no current is drawn from vring. The seven other pairs carry the same switch with its gate on vss |
| ring_stage | two lvt inverters and a cross-coupled pair at half their drive, L = 40 nm, every device four parallel instances |
| ring | eight ring_stage cells, stage k driving tap k+1 from tap k+8 and tap k+9 from tap k, with a capbank and a 0.5 fF wire load on each of the sixteen taps |
| capbank | seven switched capacitors from 0.5 to 0.9 fF, each about 10% of the tap load below it, one-fin switches |
| trimdac | PMOS current DAC from vdd into vring, mirrored from vbp. A fixed current of eight 35-fin devices, bits 0 to 2 as single long devices (1/8 to 1/2 of a unit), bits 3 to 5 as one, two and four unit instances, and bits 6 to 9 as fifteen thermometer cells of eight units behind a 4-to-15 decoder. Unit nfin = 1, L = 800 nm, 0.5 pF on vring |
| bias | four 16-fin diode PMOS at L = 800 nm on ibias, the trim DAC's device type, an RC filter to vbp (20 kOhm, 1 pF), and a 1:1 PMOS mirror into four 2-fin NMOS diodes (L = 100 nm) for vbn |
| bbpd | sampled detector. Two 2-fin lvt switches hold tap 0 and tap 8 on two nodes as s falls, and a StrongARM with pmos slvt inputs (four one-fin instances a side), a pmos tail and sense nodes reset to vss resolves the held difference once clk falls. Output inverters and a NAND latch hold the decision |
| bbfront | the detector's sampler and comparator input stage without the latch, on the same pair, clocked in antiphase by sb and clkb, so the pair carries one tracking and one holding sampler at every instant |
| retime | master-slave transistor flop with pass gates, capturing on the falling edge of clk4 |
| tspc_div4 | two TSPC flops with an inverter between them, a two-bit Johnson counter that has no dead state, behind a two-inverter clock buffer and with a two-inverter output buffer |
| tapbuf | one on each tap pair (tap j and tap j+8): an inverter on each tap of eight 1-fin NMOS and four 1-fin PMOS instances, a latch of three 1-fin devices a side across the two inverter outputs, so that both flip together at the pair's crossing, and output inverters of three NMOS and five PMOS fins with a 1-fin latch across out and outb |
| combiner | four NMOS and four PMOS series branches into one node, three one-fin lines a device in the NMOS branches and four in the PMOS branches |
| driver | five-inversion taper to a 36-fin output stage a side, enable latched while the phase is low |

Every tap net carries one tapbuf input, one injection switch (real on the tap 0 pair) and one detector input. The tap 0 pair carries the detector and its twin, and each other tap a tracking and a holding sampling switch into a copy of the held node and the comparator's input devices, as the real inputs sit in reset while their switches track. Buffered tap 0 also drives the ring divider, and each other buffered tap carries an equal dummy inverter. The top, napec_core, holds these dummies and the local wire loads besides the blocks.

## Logic

The logic is `napec_ctrl` in `rtl/`, clocked by clk4. The chip reset rst_n is asynchronous and each clock domain releases it through its own two-flop synchroniser. ref4 clocks an 8-bit Gray-coded reference cycle counter and the clk4 watchdog, and pclk clocks the APB3 register port. ref4 is never sampled as data, because in lock it has the frequency of clk4 and a fixed phase to it. The Gray count passes into clk4 through two flops and is decoded there, and every wait of the sequence is counted in its advances, so that the sequence keeps the reference's time and not the ring's.

| Module | Function |
|---|---|
| napec_ctrl | top, reset synchronisers and output enables |
| napec_seq | start-up sequencer and modes |
| napec_count | reference cycle counter and frequency count with injection off |
| napec_lock | lock flag, cycle-slip check and loss of reference |
| napec_track | bang-bang tracking accumulator |
| napec_regs | APB3 registers, toggle handshake into clk4, status snapshot into pclk, clk4 watchdog |

| Port | Direction | Width | Function |
|---|---|---|---|
| clk4 | in | 1 | ring / 4, the logic clock |
| ref4 | in | 1 | reference / 4, used only as a clock |
| bb | in | 1 | retimed detector decision, 1 for a late tap |
| rst_n | in | 1 | chip reset, active low |
| band_t | out | 7 | thermometer code of the band |
| trim | out | 10 | trim code |
| inj_en | out | 1 | injection enable |
| oe | out | 4 | output enables, changed only on a rising clk4 edge |
| lock | out | 1 | lock flag |
| pclk, presetn | in | 1 each | register clock (50 to 200 MHz) and its reset, active low |
| psel, penable, pwrite | in | 1 each | APB3 transfer control |
| paddr, pwdata | in | 5, 32 | byte address (word aligned) and write data |
| prdata, pready, pslverr | out | 32, 1, 1 | APB3 response |

### Start-up

After reset the sequencer waits 128 reference-counter advances for the bias, with injection off and the band and trim taken from the BAND and TRIM registers. Band search and trim acquisition then count clk4 against the reference with injection off. A count opens on an advance and closes on the advance that completes its window of W advances, and it returns the clk4 cycles counted less the advances counted. That is the ring's relative frequency error times W, to within one count, and the advances counted are W except when clk4 runs slower than ref4 and its last cycle saw two of them. Every count starts 4 advances after the codes last changed.

Band search counts over 32 advances (3.1% a count) at trim 512. It tries the bands as the bits of a binary search for the slowest band still faster than the reference (4, then 2 or 6, then an odd band), so the last fast and the last slow band tried are neighbours, and it keeps the one whose count lies nearer zero. Band 0 is counted as a fourth window only when no other band was fast.

Trim acquisition starts from 512 in the chosen band, first with the count that band search took there and then with counts over 64, 128 and 256 advances. Each step moves the trim against the count by 112, 56, 28 and 14 codes a count, which corrects the whole error of a band that spans 28.6% over the trim. A band is expected to span about 25%, and the gain is set a little higher so that a steep band falls short of the reference rather than passing it. The last window resolves 0.39%. If its step asks for a code within 4 codes of either end, calibration has failed.

Injection is then enabled at the acquired code. `napec_track` ignores bb for 50 clk4 cycles (200 ns at 250 MHz), then steps the trim by 80/256 of a code a decision and halves the step at each reversal of the decisions down to the tracking gain of 5/256, about 51 consistent decisions a code. Its accumulator has 8 fraction bits and saturates at both ends. The lock detector starts its windows once the tracking gain is reached, or 512 advances after injection was enabled.

### Lock and loss of reference

A lock window is 256 advances long. It passes when clk4 and the reference counter advanced by the same count within one, the decisions were balanced (ups less downs within ±64) and the trim stayed from 4 to 1019. The counts are compared on every cycle, and a difference of two ends the window at once as a cycle slip. The flag rises at the end of a passing window. Once it is high, a window of one-sided decisions still passes, because tracking slews the trim one way after a reference or drift step while the ring stays injection-locked, so the flag falls only on a slip, a trim at a rail or a lost reference. Balanced decisions alone can come from a ring beating far outside the lock range, which is why the count must agree as well. In hold the trim is frozen, so a ring drifting inside the lock range gives one-sided decisions, and the flag then needs only the count and the reference.

The reference is lost when 32 clk4 cycles pass without an advance, and it is present again after 16 advances. Loss of the reference clears the lock flag at once.

### States

STATUS[11:8] reads the sequencer state. The state follows the lock flag by one clk4 cycle.

| STATUS[11:8] | State | Codes and injection | Next |
|---|---|---|---|
| 0 | bias wait | band and trim from BAND and TRIM, injection off | band search after 128 advances, trim acquisition in band override, tracking start after one cycle in warm start |
| 1 | band search | trim 512, injection off | trim acquisition |
| 2 | trim acquisition | injection off | tracking start, or failure when the last step asks for a code within 4 of either end |
| 3 | tracking start | injection on, blanking and gain halving | tracking at the tracking gain (after blanking alone in hold), or after 512 advances |
| 4 | tracking | injection on, lock flag low | locked on a passing window, band search or failure only in normal and warm start modes, as shown under Modes |
| 5 | locked | injection on, lock flag high | tracking on a failing window, a slip included |
| 6 | loss of reference | codes and injection held, tracking frozen | bias wait once the reference is present |
| 7 | failure | injection off, cal_fail set, outputs low unless forced | bias wait on restart |

Every state other than failure goes to loss of reference when the reference is lost, and CTRL.restart returns every state to the bias wait.

### Modes

| CTRL.mode | Mode | Behaviour |
|---|---|---|
| 0 | normal | The whole sequence runs. After two failing lock windows in a row with the reference present, for example once the trim has run to a rail under drift, band search starts again on its own. A slip ends its window as a failing one, so a ring that relocks by the next window stays in tracking and band search does not start. |
| 1 | hold | Tracking is frozen and injection left on. The lock flag needs only the count and the reference, and a lost lock starts nothing. A slip clears the flag and leaves the sequencer in tracking, after a cold or a warm start. |
| 2 | band override | The band comes from BAND and band search is skipped. Trim acquisition and tracking run as in normal mode. |
| 3 | warm start | The band comes from BAND and the trim from TRIM, and the sequence goes straight to tracking with injection on and the tracking gain, skipping the bias wait. Until the first lock, a cycle slip or three failing lock windows in a row (about 15 codes of walk at the tracking gain) fall back to band search. Once the flag has risen, the sequence runs as in normal mode. |

Hold takes effect on the clk4 edge at which the new mode arrives. Band override and warm start choose the path of the sequence when it starts, so they are written together with CTRL.restart. Warm start assumes that the bias has settled, as it has when a chip relocks from codes it read back earlier. Three restarts from a lost lock are allowed without a passing window in between, and the next lost lock stops the sequencer in the failure state.

An output runs when its enable bit is set and the lock flag is high, or when its force bit is set (oe[k] = (CTRL.oe[k] and lock) or CTRL.force[k]). The rule holds in every mode. oe is a flop on clk4, so it changes only on a clk4 edge and the driver's latch never cuts a pulse. The lock flag is low in failure and on loss of the reference, and the outputs stop there unless forced.

### Registers

| Offset | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | [1:0] | mode | rw | 0 | 0 normal, 1 hold, 2 band override, 3 warm start |
| 0x00 | CTRL | [7:4] | oe | rw | 4'hF | output enable per phase |
| 0x00 | CTRL | [11:8] | force | rw | 0 | output forced on per phase |
| 0x00 | CTRL | [16] | restart | w | 0 | write 1 to restart the sequence from the bias wait, reads 0 |
| 0x04 | BAND | [2:0] | band | rw | 3 | band for band override and warm start |
| 0x08 | TRIM | [9:0] | trim | rw | 512 | trim preset for warm start |
| 0x0C | STATUS | [0] | lock | ro | 0 | lock flag |
| 0x0C | STATUS | [1] | ref_lost | ro | 0 | reference lost |
| 0x0C | STATUS | [2] | cal_fail | ro | 0 | calibration failed (failure state) |
| 0x0C | STATUS | [3] | ring_fail | ro | 0 | clk4 watchdog in the ref4 domain, readable without clk4 |
| 0x0C | STATUS | [4] | timeout | ro, write 1 to clear | 0 | sticky, a write whose handshake into clk4 timed out |
| 0x0C | STATUS | [11:8] | state | ro | 0 | sequencer state |
| 0x10 | CODES | [9:0] | trim | ro | 0 | trim in use |
| 0x10 | CODES | [18:16] | band | ro | 0 | band in use |

A write to CTRL, BAND or TRIM updates the register in pclk and toggles a request into clk4, where the fields are taken from the pclk flops, which hold still until the acknowledge returns. pready rises when the acknowledge arrives, a few cycles later, or after 64 pclk cycles with pslverr = 1 and STATUS.timeout set. A write that times out stays pending and reaches clk4 when the ring runs again, and a later write meanwhile sends no toggle of its own, because a second toggle would cancel the first. After a clk4 reset the clk4 side takes the registers again, so rst_n alone does not leave it on reset values. Writes to STATUS bit 4 and to CODES complete at once (CODES ignores them), and an unmapped or unaligned address answers pslverr = 1.

Reads complete at once from a snapshot of the clk4 status. clk4 takes a new snapshot only once pclk has acknowledged the last, so every read returns fields from one clk4 cycle, at most some tens of nanoseconds old. ring_fail comes from a watchdog in the ref4 domain. A heartbeat in clk4 changes level every eighth clk4 cycle, and ring_fail is set while 64 ref4 cycles pass without a change. A toggle on every clk4 cycle would alias to a constant in ref4 whenever clk4 runs at twice ref4, as it can during band search. ring_fail passes into pclk through two flops and reads without clk4.

### Parameters

| Parameter | Value | At 0.8 GHz |
|---|---|---|
| bias wait | 128 advances | 0.64 us |
| settling before a count | 4 advances | 20 ns |
| band search window | 32 advances, 3.1% a count | 0.16 us |
| trim acquisition windows | 32 (from band search), 64, 128, 256 advances | 0.32, 0.64 and 1.28 us after band search |
| trim gain | 112, 56, 28 and 14 codes a count | |
| blanking after injection on | 50 clk4 cycles | 0.25 us |
| tracking start limit | 512 advances | 2.56 us |
| lock window | 256 advances | 1.28 us |
| balance | ups less downs within ±64 a window | |
| trim rails | codes 0 to 3 and 1020 to 1023 | |
| cycle slip | counts apart by 2 | |
| loss of reference | 32 clk4 cycles without an advance | |
| reference present again | 16 advances | |
| restart on lost lock (normal mode) | 2 failing windows in a row, 3 restarts before failure | |
| warm start fall-back | a slip, or 3 failing windows in a row, before the first lock | |
| handshake time-out | 64 pclk cycles | |
| clk4 watchdog | 64 ref4 cycles without a heartbeat change | 0.32 us |

### Verification

Self-checking Icarus testbenches in `tests/` run from `tests/test_rtl.py`, each check printing PASS or FAIL, and the test fails on any FAIL or a missing verdict. `napec_ctrl_tb` closes the whole logic around a behavioural ring whose band b runs at 1.25 GHz / 1.085^b at trim 512 and spans 27% over the trim (21% and 33% in some cases), with a lock range of 1% of fref on each side. Injected within that range the ring runs at fref and the detector decides by the sign of the detuning, random within 0.05%. Outside it the ring beats at Adler's rate and the decisions follow the beat. This ring locks at once, so pull-in on the ring's phase is not exercised here. Every case passed when `make test` ran on this revision.

| Testbench | Cases |
|---|---|
| napec_count_tb | equal frequency at six fixed phases, ±5%, twice and 0.6 times ref4, advances against reference edges, ref4 stopped and restarted, one Gray bit a reference cycle |
| napec_lock_tb | lock at equal frequency with balanced decisions, one-sided decisions after lock holding the flag until the trim reaches a rail, beating at 5% and 1% with balanced decisions, one-sided decisions, hold with one-sided decisions, a slip in hold, trim at and inside the rails, reference lost and back |
| napec_regs_tb | reset values, writes and read-back, restart, status and codes, snapshot coherence, time-out and watchdog with clk4 stopped, recovery, watchdog at clk4 of 2, 1, 3 and 0.53 times ref4, clk4 reset, unmapped and unaligned addresses, writes to CODES |
| napec_ctrl_tb | outputs known in reset, the lock timer on known edges, cold starts, a sweep of cold starts, references at 1.6 and 0.5 GHz, reference lost and returned, warm start with the locked codes and one band off, band override, restart after a lost lock in normal mode, hold with drift, a slip after a warm lock in normal mode and in hold, a detector stuck late until the restarts run out, output enables and forces, the output rule on every cycle |

The transistor loop runs the same logic in ngspice d_cosim through `benches/cosim/napec_logic_cosim.sv`, in warm start with the register port idle. With +release it starts the logic in tracking at the presets with the outputs forced on, injection off and the reset synchroniser held until the release.

### Layout

The logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform asap7). `flow/run.sh` hands `flow/config.mk` and `flow/constraint.sdc` to the flow's own Makefile and keeps the flow's logs, reports and results in the bench's run folder. Synthesis reads the SystemVerilog through slang and maps at the slow Liberty. Placement, the clock tree and routing repair timing at the slow and fast Liberty together, with a 20 ps hold margin. The flow bench then times the routed netlist with the flow's extracted parasitics in OpenSTA, one Liberty corner a session, because one session with both corners mixes a clock's latencies. The flow's `make lvs` target fails as installed and is not run, so the routed logic has the detailed router's checks and no LVS.

| Clock | Period | Reason |
|---|---|---|
| clk4 | 2,354 ps (425 MHz) | a quarter of the fastest free-running ring at ff plus 10%, set from the 1.545 GHz of the CI run of 4eba3ac. The present ring reaches 1.553 GHz at ff (Summary), which leaves 9.4% |
| ref4 | 3,636 ps (275 MHz) | a quarter of the highest reference (1.0 GHz), plus 10% |
| pclk | 5,000 ps (200 MHz) | the register port's highest clock |

The three clocks are asynchronous to one another. Every path between two of them passes the Gray count, a toggle handshake or a two-flop synchroniser, and is bounded by `set_max_delay -ignore_clock_latency` (OpenSTA's form of `-datapath_only`) at one period of the faster clock of the pair, with no hold check. Clock groups are not used, because they would remove the bound. rst_n, which reaches only the clear pins of the clk4 and ref4 reset synchronisers, is bounded the same way at one clk4 period. bb leaves the core's retime flop on the falling edge of clk4 and is allowed 235 ps (a tenth of the period) for its clock to output and wire. band_t, trim and inj_en drive circuits that settle within the sequencer's waits, oe is taken by each driver while its phase is low and lock is a status flag, so these outputs need only leave the logic within the clk4 cycle (an output delay of 0). The APB inputs arrive 1,500 ps after the rising edge of pclk and the APB outputs must be valid 1,500 ps before the next. Cell delays are derated by 5%, early (0.95) and late (1.05).

The figures below are from the flow bench of the CI run (Results), a layout of the logic with parasitics extracted by the flow.

| Figure | Value |
|---|---|
| cells, fillers, decaps and well taps aside | 3,017 |
| registers | 371 |
| cell area and utilisation | 378.6 um2, 43.6% of a 29.48 by 29.43 um core (Area) |

| Liberty corner | Check | Slack | Start | End |
|---|---|---|---|---|
| slow (SS 0.63 V 100 C) | setup | 58.2 ps | bb (input, clk4 falling edge) | lock_detector.window_pass |
| slow | hold | 50.4 ps | count.gray_meta[3] | count.gray_sync[3] |
| fast (FF 0.77 V 0 C) | setup | 531.5 ps | bb (input, clk4 falling edge) | lock_detector.window_pass |
| fast | hold | 22.5 ps | count.gray_meta[6] | count.gray_sync[6] |

The worst setup path is the half cycle from bb through the lock detector's count of late decisions to its window's pass flag. The worst hold path is the Gray count's synchroniser, from its first flop to its second with no logic between.

The kit's Liberty corners stop at 100 C and 0 C, short of the IP's 105 C and -20 C. Their supplies, 0.63 and 0.77 V, lie 35 mV beyond the IP's 0.665 and 0.735 V, so the timing at the ends of the temperature range rests on that supply margin and has not been characterised.

![Routed logic](logic_layout.png)

The picture is drawn by `tools/plot_layout.py` from the GDS of the CI run of 8879479 and has not been redrawn for this revision's sequencer.

The fault slow_corner_fast_liberty gives the flow's slow corner the fast Liberty, a copy of the line below it in `flow/config.mk`. The flow still routes the logic, with repairs against the fast corner alone. In the fault check of the CI run of 8879479 the patched copy's flow bench read setup_slack_ns as -0.3287 at the slow Liberty (count.difference[11] to seq.total[2]) with no route violation, so the fault fails setup_slack and was caught, as it was again in the clean-clone CI runs of f6aadc7 and 5c208f9.

## Start-up timing

From the release of rst_n the sequence runs the bias wait, band search and trim acquisition with injection off, then tracking start and one passing lock window (Logic, Start-up). Every wait counts reference-counter advances, so the time to lock goes nearly as the reference period.

In `napec_ctrl_tb`, around the behavioural ring of Verification (span 27%, Icarus, `make test` on this revision), the phases took these times from the release of rst_n to the rising lock flag:

| Reference | Bias wait | Band search | Trim acquisition | Tracking start | Lock window | Reset to lock |
|---|---|---|---|---|---|---|
| 0.8 GHz | 0.66 us | 0.59 us | 2.35 us | 0.35 us | 1.29 us | 5.23 us |
| 0.9 GHz | 0.59 us | 0.52 us | 2.08 us | 0.35 us | 1.15 us | 4.68 us |
| 1.0 GHz | 0.53 us | 0.47 us | 1.88 us | 0.37 us | 1.03 us | 4.27 us |

A sweep of 189 cold starts in the same testbench, from 0.80 to 1.00 GHz in 10 MHz steps with spans of 21, 27 and 33% and the bands placed 3% slow, nominal and 3% fast, locked in every run, the slowest in 5.33 us. The largest detuning left by trim acquisition was 0.57%. A reference at 1.6 GHz or 0.5 GHz ends in the failure state with the outputs and injection low.

The reset-to-lock row is judged on the model bench's cold starts, the real logic around the model with the parameters that the bench measured at the corner (Model). Each reference of the cold starts (both ends and the middle of the range, and every band edge inside it) starts from eight ring phases.

| Corner | Worst reset to lock, the CI run (model) | Cold starts, development runs of 544a07f (model) | Widest hand-over to injection | Starts handed over more than 0.3% off |
|---|---|---|---|---|
| tt | 5.21 us | 4.21 to 5.30 us | -0.58% | 30 of 72 |
| ss | 5.36 us | 4.19 to 5.32 us | +0.52% | 29 of 56 |
| ff | 5.31 us | 4.19 to 5.20 us | -0.66% | 23 of 56 |

These times count starts that the injection takes to the intended state, with tap 0 falling at the pulse. A start that it takes half a ring period off does not lock, because every detector decision inverts there: tracking walks the trim out of lock and band search starts again, so reset to lock then exceeds 10 us, and a part that lands there at every restart ends in the failure state. The same holds when the reference returns after a loss. The model's ring has one stable point and does not show this state.

In the development runs of 544a07f every cold start locked and every drift ramp kept lock, and Verilator agreed with Icarus on the 0.9 GHz start within 0.04 us. The model's ring pulls in by Adler's relation with the lock range of the phase slope, 7.1 to 8.0% of fref, so it locks every hand-over in the table. The loop bench's edge runs show the core holding lock 0.39 to 0.77% either side of fref (lower bounds, Closed loop), and no transistor run has started injection at an arbitrary phase that far off, so these lock times describe starts that the core is not shown to make (design review R29, R41).

![Lock transient](lock_transient.png)

`doc/lock_transient.png` is drawn by `tools/plot_lock.py` from the Verilator cold starts at 0.9 GHz of the CI run of b69a7d9, and shows the trim, the band and the lock flag from the release of reset at each corner. That run's model carried the parameters of the first injection (Design failures, Earlier cores). The logic has not changed since, and the plot has not been redrawn from a run of the present core.

## Results

The figures of this section come from one `.ci/run` on a clean clone of commit 5c18e42, with nothing beside it, an empty HOME and CI set (the CI run), unless a table names another run. Its spec check ended OPEN, and its fault check caught detector_swap, restart_dropped and slow_corner_fast_liberty, with band_cap_decimal open (Design failures, band_cap_decimal caught again). Every row that is not met, and every part not yet built or not yet in the sign-off, stands on the sign-off's list of open items, which CI prints.

### Summary

Every row of the specification and the project's own rows, from the CI run. Rows at two references give 1.0 GHz first. The logic's rows run once.

| Row | Limit | tt | ss | ff | Bench and form |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.626 GHz | 0.532 GHz | 0.722 GHz | ring, schematic |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.475 GHz | 1.341 GHz | 1.546 GHz | ring, schematic |
| Least overlap of adjacent bands | at least 20% | 62.8% | 54.0% | 69.9% | ring, schematic |
| Ring starts in every band from the quiet and the alternating latched state | 1 | 1 | 1 | 1 | ring, schematic |
| Trim step in injected phase, worst of eight draws (project row) | at most 4 ps | 14.31 ps | 9.65 ps | 18.85 ps | ring, schematic |
| Detector decisions in the core against the measured sign (project row) | 1 | 1 | 1 | 1 | polarity, schematic |
| Reference spur after tracking, worst seed | at most -32 dBc (stretch -35 dBc), at ss | | not in the sign-off; -24.04 dBc at 1.0 GHz, seed 1 (Spur bench) | | spur, schematic |
| Adjacent-phase spacing error, worst seed | at most 4 ps, at ss | | not in the sign-off; 9.59 ps at 1.0 GHz, seed 1 (Spur bench) | | spur, schematic |
| Duty cycle of the narrowest pulse, worst seed | at least 47%, at ss | | not in the sign-off; 46.12% at 1.0 GHz, seed 1 (Spur bench) | | spur, schematic |
| Duty cycle of the widest pulse, worst seed | at most 53%, at ss | | not in the sign-off; 54.84% at 1.0 GHz, seed 1 (Spur bench) | | spur, schematic |
| Spacing, spur and static phase error with every wire load doubled | reported, at ss | | not run | | `make wires2x` (Doubled wire loads) |
| Closed loop locked, 1.0 and 0.8 GHz (rows at tt alone and at every corner) | 1 | 1 and 1 | 1 and 1 | 1 and 1 | loop, two-run form, schematic |
| Static phase error, tracking plus the worst seed, whose offset is read against the refp and refn crossing and leaves out the pulse branch's own mismatch (open item detector-aperture), 1.0 and 0.8 GHz | at most 10 ps | 2.45 and 2.93 ps | 4.45 and 3.53 ps | 2.43 and 1.55 ps | loop, phase-step run and detector offsets, schematic |
| Settling after a T/16 reference step, model against transistors, 1.0 and 0.8 GHz | at most 20% | 10.70 and 10.60% | 9.59 and 8.25% | 13.02 and 9.37% | loop, phase-step run and the model |
| Power in lock, all four outputs loaded, 1.0 and 0.8 GHz | at most 10 mW at tt | 0.501 and 0.420 mW | 0.475 and 0.396 mW | 0.554 and 0.474 mW | loop, phase-step run, schematic |
| Delay from the reference to phase 0 | reported | | table under Delay from the reference to phase 0 | | loop, phase-step run, schematic |
| Zero-work instant from the refp and refn crossing, magnitude, 1.0 and 0.8 GHz (project row) | at most 2 ps | 2.90 and 2.31 ps | 2.97 and 2.64 ps | 2.19 and 2.02 ps | loop, split run and ten-cycle runs, schematic |
| Largest tap interval off T/16, 1.0 and 0.8 GHz (project row) | at most 0.5 ps | 0.87 and 0.71 ps | 1.05 and 0.93 ps | 0.81 and 1.01 ps | loop, phase-step run, schematic |
| Reset to lock flag, worst over the reference range, starts in the intended state only; a start half a ring period off fails | at most 10 us | 5.21 us | 5.36 us | 5.31 us | model, around the logic |
| Frequency-tracking bandwidth, widest of the steps | at most 1 MHz | 0.619 MHz | 0.592 MHz | 0.592 MHz | model, around the logic |
| Random jitter from 1 MHz to fref/2, an estimate | at most 4 ps | 1.75 ps | 1.69 ps | 1.95 ps | model, noise budget |
| Failed checks of the logic bench, Icarus and Verilator | 0 | 0 | | | logic, model around the logic |
| Outputs unknown after reset, Icarus | 0 | 0 | | | logic, RTL |
| Routing violations and opens of the logic | 0 | 0 | | | flow, layout |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.0582 ns | | | flow, layout |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.0225 ns | | | flow, layout |
| Core area of the routed logic | reported | table under Area | | | flow, layout |

The zero-work instant lies before the refp and refn crossing in every case.

### Ring

The ring bench runs every band at the trim's two ends, trim 0 from the alternating latched state and trim 1023 from the quiet start, and every run oscillated with full swing. The table gives the bench's other figures from development runs of 3beaafd (`signoff sim signoff/napec.toml ring --corner C`), whose ring figures the CI run printed to the same digits.

| Figure (development runs of 3beaafd, schematic) | tt | ss | ff |
|---|---|---|---|
| largest vring drift over a window (mV) | 0.15 | 0.19 | 0.08 |
| band of the injected runs at trim 0, free-running (GHz) | 3, 0.8941 | 2, 0.8776 | 4, 0.9107 |
| injected delay at -0.15% and +0.15% of detuning (ps) | -6.78, -0.12 | -7.17, -0.21 | -5.38, +0.29 |
| phase slope (ps a MHz of detuning) | 2.48 | 2.64 | 2.07 |
| lock range from the slope through Adler's relation (% of fref) | 8.03 | 7.82 | 9.25 |
| worst DAC step over eight draws (LSB) | 20.84 | 14.51 | 26.82 |

The injected runs continue the free run of the band nearest 0.9 GHz at trim 0, with the reference placed so that its first refp and refn crossing meets the free-running tap 0 fall, and each is judged over six reference edges after twelve cycles. Both runs held lock at every corner, their phase still moving by 0.01 to 0.03 ps a cycle in the same direction on both sides, within the 0.1 ps that the drift test allows between the halves. The delay is the mean time from the refp and refn crossing to the tap 0 fall. The lock range from the slope is the detuning at which Adler's relation with the same slope at the centre would lose lock. The switch corrects only while the pair switches, so the core loses lock far inside that range (the injection bench did not hold the ring 1.25% off at tt), and these runs show only that lock holds 0.15% either side.

The trim step is the worst draw's DAC step at its frequency through the trim gain, times the phase slope, at both ends of the reference range in every band that holds them. The DAC's current is solved in DC for eight mismatch draws, with vring held at the mean of the ring runs, and its worst steps lie at boundaries of the thermometer cells (codes 575 to 576 at tt, 511 to 512 at ff), whose one-fin units run near weak inversion. The trim step row therefore reads 2.4 to 4.7 times its 4 ps and stays open until the trim DAC is redrawn. On the pair-crossing tapbuf the CI run read the slope's lock range as 8.24, 8.14 and 9.11% of fref and the worst vring drift over a window as 0.07, 0.03 and 0.003 mV at tt, ss and ff, with the same worst DAC steps.

![Tuning curves](tuning.png)

`doc/tuning.png` is drawn by `tools/plot_tuning.py` from the ring tables of the CI run of 79f4d77. That run had the present ring stage, band bank and trim DAC, with the first injection pair and detector on the taps, and the present ring bench reads the band ends within 0.5% of it. The plot has not been redrawn from a run of the present core.

The drift of one band and code over the supply and the temperature range (`make drift`) has not been run on the present core. Its one run, on the first core, is kept under Design failures, Earlier cores. The model bench's supply and temperature coefficients (Model) give the present core's drift at the model's fitted codes.

### Detector

The detector offset bench runs the nominal detector and eight drawn copies in one deck. Each copy has its own reference buffer with the enable tied high, detector clocks from the buffer's root, detector, antiphase twin and injection switch on its own tap pair, driven by its own pulse. A positive offset means that the detector calls the tap late while it still crosses before the refp and refn crossing. The figures come from `offsets(corner, folder)` of the offset bench at commit 48968c2, called from a short script with a header like the one that signoff writes (development runs, schematic). The deck cost 304 to 415 s of CPU for nine copies.

| Corner, fref | Nominal (ps) | Drawn copies 1 to 8 (ps) | Largest copy less the nominal (ps) |
|---|---|---|---|
| tt, 1.0 GHz | 1.46 | 1.76 0.76 0.34 0.97 1.43 2.70 0.85 0.38 | 1.24 |
| tt, 0.8 GHz | 1.72 | 2.03 0.54 0.12 0.75 1.70 2.96 0.63 0.16 | 1.60 |
| ss, 1.0 GHz | 2.42 | 2.51 1.52 0.84 1.46 3.19 4.14 1.86 1.67 | 1.72 |
| ss, 0.8 GHz | 2.67 | 2.77 1.78 0.62 1.71 2.96 3.91 1.64 1.44 | 2.06 |
| ff, 1.0 GHz | 0.92 | 0.68 0.17 0.52 0.75 0.87 1.98 -0.30 -0.50 | 1.43 |
| ff, 0.8 GHz | 0.71 | 0.48 -0.04 0.31 1.01 1.13 1.76 -0.51 -0.71 | 1.43 |

The pulse branch's own mismatch against the sampling branch is not in any figure (design review R45).

The detector's polarity in the core is shown by the polarity bench, which finds a code 10 to 16% off the reference on the ring-only deck, continues its state in the whole core with injection off and the reference running, and compares every latched decision with the measured sign of the tap 0 to reference time over twelve reference edges. The figures are development runs of 48968c2 at tt and of 3beaafd at ss and ff (`signoff sim signoff/napec.toml polarity --corner C`, the same bench and circuits), and the CI run printed the same judged and wrong counts.

| Figure (development runs, schematic) | tt | ss | ff |
|---|---|---|---|
| decisions judged, wrong | 11, 0 | 11, 0 | 12, 0 |
| late, early | 7, 4 | 7, 4 | 4, 8 |
| phase turned in the sweep (cycles) | 1.26 | 1.26 | 1.38 |
| detuning in the sweep | -12.60% | -12.60% | -12.54% |

With tap 0 and tap 8 swapped at the sampled detector (the fault detector_swap, applied to a copy of 2ff659a), the polarity bench at tt read agree 0.

### Closed loop

The loop bench runs the check's two-run form and places its presets about the code at which the core's own decisions split. Span pairs of ring-only fits choose the band, starting at band 3, 1 and 4 at tt, ss and ff for 1.0 GHz. Ring-only fits at the code nearest zero detuning and at codes 0.6% below and above fref give the trim line. A ring-only injected run from each outer fit, judged after twelve cycles of pull-in by its drift (at least four judged edges, halves within 0.1 ps), establishes a lower bound of the lock range on that side, and a run that loses lock is repeated at 0.4%. The split run holds the tap-only cut at the middle code with constant codes. It pulls in for eight cycles from the tap aligned to the refp and refn crossing, judges four, and then moves ten single reference edges by ±0.5 to ±5 ps in alternating sign. Each cycle's decision is read against that cycle's own tap phase, and the split is the phase where the decisions turn from early to late.

The edge runs' phase line gives a first split code, and the presets sit 2.5 codes below and above it, held within a quarter of the established range of fref and of the split, and never nearer the split than one code. The split is carried as a detuning, so that the split code and the presets' window come from one trim line, and a preset that the window leaves nearer the split than the margin goes to the outermost code inside it. Where a preset's own fit runs over a quarter of its side's established range, both presets are placed again on the presets' own trim line and fitted again, on each new line until both lie inside, at most three times. Ten reference cycles with the real logic in d_cosim then run from each preset, continued from its fit's state, and must decide with opposite signs, each decision moving the accumulator towards the split code. A decision is judged only when the reference edge whose sample it carries lies within the judged cycles, because the logic takes bb at a rising clk4 edge after the retimer took it at the falling edge two cycles earlier, so the bench judges decisions from 3.5 cycles after the end of blanking (one or two a run). Beside them, a whole-core run with injection off at the middle fit's code must agree with that fit within 0.5%, and the tap-only cut run from the same state must keep its tap 0 and tap 8 crossings within 0.1 ps of the whole core's. The split code is read where the ten-cycle runs' phase line meets the split phase. Two behavioural settling runs start four codes below and above it and must hold it within a code and a half (the mean code over the last 64 decisions). The phase-step run, on the whole core, starts at the split code from its own fit, settles for 32 cycles from the sixth reference edge and then takes a T/16 reference step. locked is 1 when the settling runs hold, every judged ten-cycle decision moves towards the split code, no run slips, and the phase-step run settles within 10% of the step with eight cycles to spare, all four lanes toggling and vring within 0.5 mV over its settled cycles. The split was not confirmed within one code by runs at the codes either side of it.

| Figure | Definition |
|---|---|
| zero_work_ps | magnitude of the split run's settled phase from the refp and refn crossing, moved to zero detuning on the ten-cycle runs' slope (the log gives the sign) |
| static_err_ps | magnitude of the phase-step run's settled phase, plus the offset bench's worst seed less its nominal. The seeds' offsets are read against the refp and refn crossing and leave out the pulse branch's own mismatch, which moves the pulse against that crossing (open item detector-aperture) |
| tap_interval_ps | worst deviation of the sixteen tap intervals from T/16 over the phase-step run's 32 settled cycles |
| settle_err_pct | the model's settling after the same T/16 step against the phase-step run's, settling being the time until the phase stays within 10% of the step |

For the model's step the loop bench writes the model's parameters from its own runs: the band's trim line from the presets' fits, the zero-work instant, the core's split, and the injection's pull. The pull's lock range is Adler's exact map through each edge run's settled phase and detuning, the mean of the two sides. Its cap is the phase-step run's largest correction of one reference edge after the step, with the ring's own drift a period taken out. The cap is read from the run that the model's settling is compared with, so settle_err_pct judges the shape of the model's recovery from two measured figures, and the edge runs do not reach the saturation (design review R29).

| Figure (CI run, schematic and model) | tt 1.0 | tt 0.8 | ss 1.0 | ss 0.8 | ff 1.0 | ff 0.8 |
|---|---|---|---|---|---|---|
| core's split from the refp and refn crossing (ps) | -1.30 | -1.54 | -2.93 | -1.99 | -0.65 | -0.33 |
| split code | 390.90 | 545.06 | 511.91 | 401.17 | 579.53 | 323.46 |
| lock range held below, above (% of fref, lower bounds) | 0.59, 0.64 | 0.43, 0.63 | 0.43, 0.76 | 0.46, 0.40 | 0.60, 0.61 | 0.52, 0.59 |
| lock range from the ten-cycle runs' slope (% of fref) | 8.80 | 7.12 | 8.02 | 6.93 | 8.83 | 7.80 |
| settling after the step, model and transistors (ns) | 5.593, 6.264 | 9.173, 10.260 | 6.331, 7.002 | 9.133, 9.954 | 5.539, 6.368 | 8.184, 9.030 |
| model's pull, lock range (MHz) and cap (ps) | 126.22, 11.42 | 67.39, 11.45 | 103.48, 10.97 | 70.49, 11.60 | 128.56, 11.42 | 75.44, 12.06 |

The core's split lies 0.04 to 1.69 ps after the zero-work instant, so the split code runs the ring within about 0.9 MHz of fref. The phase-step run's largest correction of one reference edge, 11.0 to 12.1 ps, is 1.1 to 1.2% of the period, close to the 1.25% at which the ring lost lock in the injection bench. Each refit moves the line by a few hundredths of a per cent, which is why the presets are placed again on each new line; in the CI run they were placed again once at tt and 1.0 GHz and at ff and 0.8 GHz, and twice at tt and 0.8 GHz. `doc/phase_step.png` is drawn by `tools/plot_phase_step.py` from the loop logs of the clean-clone CI run of f6aadc7, on the inverter tapbuf, and has not been redrawn.

![Phase-step runs](phase_step.png)

### Closed loop at ss and 0.93 GHz

A loop run outside CI at a reference inside the range (development run of 2ff659a, `signoff sim signoff/napec.toml loop --corner ss --at fref_ghz=0.93`, schematic, on a machine shared with other runs) chose band 3, held lock 0.46% below and 0.71% above fref in the edge runs, split at -2.73 ps with the zero-work instant at -2.66 ps, placed the presets at 636 and 642 about a split code of 638.38 and read locked 1, static_err_ps 4.67, settle_err_pct 8.16 (7.51 ns against 8.17 ns), zero_work_ps 2.66, tap_interval_ps 0.95, lane spacing 1.39 ps, duty 32.9 to 33.1%, the worst line -44.4 dBc and power 0.418 mW, for 1,888 s of ngspice CPU. Its static error is the phase-step run's 2.61 ps plus 2.06 ps, the offset bench's worst drawn copy (0.60 ps) against its nominal copy (2.66 ps).

### Closed loop at ff and 0.9 GHz

At ff and 0.9 GHz the preset rule used to stop, because the split code and the window came from two trim lines 0.32 codes apart. The rule now carries the split as a detuning onto the presets' own line and moves a preset that lies too near the split to the outermost code inside a quarter of the established range. A loop run there (development run of f91d14d, `signoff sim signoff/napec.toml loop --corner ff --at fref_ghz=0.9`, schematic, on the inverter tapbuf, on a machine shared with other runs) held lock 0.46% below and 0.62% above fref in the edge runs, split at -0.01 ps, placed the low preset at 445, 0.84 codes below the split code of 445.88, and read locked 1, static_err_ps 1.39, settle_err_pct 4.88 (6.915 ns against 7.270 ns), zero_work_ps 2.05, tap_interval_ps 1.04, lane spacing 0.51 ps, the worst line -47.2 dBc, power 0.447 mW and ref_to_p0_ps 146.4, for 2,845 s of ngspice CPU.

### Lanes and injected phase

The phase-step run also saves all sixteen taps and the four lane loads and prints, over its 32 settled cycles and nominal, the figures below. They carry no row, because the spur bench will hold spacing, duty and spur over the mismatch seeds.

| Figure | Definition |
|---|---|
| lane_spacing_err_ps | worst deviation from a quarter output period of the time from a rising crossing of one lane load at vdd/2 to the next rising crossing of the following lane, lane 3 to lane 0 included |
| lane_duty_min_pct, lane_duty_max_pct | least and greatest of the lanes' mean high time at vdd/2 over the output period |
| lane_line_dbc | largest line at k·fref (k from 1 to 7, not 4) against the line at 4·fref, over the lanes, from an FFT of each lane load over the last four reference periods before the step |
| absorbed_ps | free-running detuning of the split code on the presets' trim line, as a share of fref, times the period, positive where the ring runs fast |

| Figure (CI run, schematic) | tt 1.0 | tt 0.8 | ss 1.0 | ss 0.8 | ff 1.0 | ff 0.8 |
|---|---|---|---|---|---|---|
| lane_spacing_err_ps | 0.49 | 0.26 | 0.54 | 0.27 | 0.53 | 0.87 |
| lane_duty_min_pct, max | 49.46, 49.60 | 49.58, 49.64 | 50.18, 50.24 | 50.06, 50.11 | 49.16, 49.35 | 49.26, 49.33 |
| lane_line_dbc | -51.52 | -58.75 | -51.67 | -58.09 | -52.46 | -54.65 |
| absorbed_ps | -0.88 | -0.39 | 0.08 | -0.14 | -0.82 | -0.79 |

The lanes' duty lies within 0.9 points of 50% at every case, against 22 to 32% on the inverter tapbuf of the CI run of f6aadc7, because the tapbuf's latch flips both its outputs at the pair's crossing, which does not move with vring. These are nominal figures; the spur bench holds spacing, duty and spur over the mismatch seeds.

### Spur bench

The spur bench (`benches/spur.py`) holds the rows spur, spacing, duty_min and duty_max at ss for each of the eight mismatch seeds at both ends of the reference range. Every transistor instance carries its seed's 15 mV sigma threshold draw, and every cut of the core keeps the whole core's device order, so that each device draws the same offset in every deck. A ring-only fit in the band that the ring bench's lines put nearest fref, and a second fit that continues its state, give the trim line. The split run, on the tap-only cut at the code nearest zero detuning, pulls in for eight cycles and then displaces sixteen single reference edges by ±1 to ±15 ps, reading each bbq decision against that cycle's tap phase, and a slope run towards the split gives the code at which the seed's own decisions split. Where that code lies under four codes from a coarse cell boundary of the trim DAC, the code on the other side of the boundary runs too and the worse figures are printed. The whole core, with the detector, both dividers and all four lane loads, then continues the slope run's state at the split code for three cycles and is read over four whole reference periods.

| Figure | Definition |
|---|---|
| spur_dbc | largest line at k·fref (k from 1 to 7, not 4) against the line at 4·fref, over the four lanes, from an FFT of each lane load over the four periods |
| spacing_err_ps | worst deviation from a quarter output period of the time between adjacent lanes' rising crossings at vdd/2 over the four periods |
| duty_min_pct, duty_max_pct | narrowest and widest single high pulse of any lane at vdd/2 over the four periods, as a share of the output period |

Its sixteen runs cost about 12 to 20 ngspice CPU minutes each, three to five times the 60 minutes that the plan allows for all sixteen, so the bench runs outside the sign-off as `make spur` and the four rows stand on the list of open items. The runs below are schematic, at ss, the development runs by `signoff sim signoff/napec.toml spur --corner ss --at fref_ghz=F --at mcseed=S` before the bench left the sign-off's configuration.

| Run | Tapbuf | spur_dbc | spacing_err_ps | duty_min_pct, max | Split code, distance to a boundary | ngspice CPU |
|---|---|---|---|---|---|---|
| 1.0 GHz, seed 1, development run of ca66319 | inverter | -20.81 (3·fref, lane 2) | 9.61 | 26.48, 35.76 | 744.53, 23.47 codes | 695 s |
| 0.8 GHz, seed 2, development run of dd861b6 | inverter | -25.42 (5·fref, lane 2) | 12.86 | 31.24, 36.02 | 449.89, 1.89 codes (450 and 447 run) | 1,205 s |
| 1.0 GHz, seed 1, development run of 74be9b9 | pair crossing | -24.04 | 9.59 | 46.12, 54.84 | 736.78, 31.22 codes | 787 s |
| 1.0 GHz, seed 3, `make spur` on 5c18e42 | pair crossing | -19.36 | 10.47 | 46.18, 55.70 | | 880 s |

In the first `make spur` (on the CI clone of 5c18e42, not finished when this section was written) five of the sixteen runs, 0.8 GHz seeds 5 and 6 and 1.0 GHz seeds 2, 5 and 6, stopped in the split run because the decisions' flip was not bracketed by the displaced edges, so the bench does not yet serve every seed (Design failures, Split not bracketed on some seeds). The nominal lanes of the loop bench's phase-step run sit within 0.5 to 1.6 ps of a quarter period, so nearly all of the spacing error is the seed's. The lines are largest at 3 and 5 times fref, from lane edges that repeat a pattern once a reference period. The ring stages, combiners and drivers that sense slow edges are not yet averaged to the 20 instances that the spacing budget assumes, and at 0.8 GHz and seed 2 the code across the boundary (447) had not settled after three cycles (spread 1.30 ps), although its figures were not the worse.

### Delay from the reference to phase 0

The delay is the mean time from a rising crossing of ref_in at vdd/2 to the next rising crossing of phase 0 at its lane load, over the phase-step run's settled cycles before the step. Phase 0 runs at four times the reference, so the figure is defined modulo one output period (250 ps at 1.0 GHz and 312.5 ps at 0.8 GHz).

| ref_to_p0_ps (CI run, schematic) | 1.0 GHz | 0.8 GHz |
|---|---|---|
| tt | 154.2 ps | 160.4 ps |
| ss | 202.1 ps | 211.7 ps |
| ff | 119.6 ps | 126.2 ps |

### Reference duty

The reference duty that NAPEC tolerates has not been run. The pulse and the sampling gates act at the rising reference edge, and whether the falling edge reaches the taps through the detector's samplers has not been measured. A ten-cycle run at 45% reference duty at tt and 1.0 GHz is planned outside CI.

### Doubled wire loads

The slow corner rerun with every wire load doubled (`wscale = 2`), the make target `make wires2x`, has not yet been run, and this revision has no bench for it. Its figures will be entered in the table below with the run that makes them.

| Figure at ss | fref | Single wire loads | Doubled wire loads | Change |
|---|---|---|---|---|
| spacing_err_ps, worst seed | 1.0 and 0.8 GHz | no bench in this revision | not run | |
| spur_dbc, worst seed | 1.0 and 0.8 GHz | no bench in this revision | not run | |
| static_err_ps | 1.0 and 0.8 GHz | Summary | not run | |

### Model

The real-number model in `model/` has one SystemVerilog module a block (refbuf, the injected ring, the combiners with their drivers, the detector with its retime flop, and the divide-by-four) under `napec_core_model`, which has the logic-side ports of napec_core. It reads its parameters from a plain text file named by the plusarg `+params`, and a missing file or key stops the run. The ring advances its phase at every rising reference edge by the exact solution of Adler's equation over that period, capped at pull_cap_s, the largest correction of one reference edge, where the parameter file gives one. Its free-running frequency comes from the band and trim table, scaled by the supply and temperature coefficients, and injection acts only while inj_en is high. The detector decides bb = 1 when the phase lies above its split and at random (fixed seed) within its aperture, and the retime flop passes the latest decision on the falling edge of clk4. Every driver latches its enable while its phase is low. The model asserts that band and trim are legal codes, that the running phases lie 90 degrees apart and that no pulse is shorter than 40% of an output period. `model/tb/napec_model_tb.sv` closes the model around the real `napec_ctrl` with a reference generator, a 100 MHz pclk with an APB3 driver, and the supply and temperature as real signals. It checks in every case that the ring never slips while the lock flag is high, that oe changes only at a clk4 edge and that the outputs stay low without lock unless forced. `model/run.py` builds it with Icarus or Verilator and runs one case, and both simulators give the same lock times and codes.

The model bench measures its parameters at each corner from block runs of its own. It fits the ring-only core at two codes of the band nearest 0.9 GHz and at one code of the next band for the band ratio, carries the other bands by that ratio, and fits the same band and code at the supply 5% higher and at the other end of the temperature range. Two injected ring-only runs continue the first fit at references 0.15% above and below the ring's free-running frequency and pull in for ten cycles, and the lock range and the phase at zero detuning come from their settled phases through Adler's relation. The detector's split comes from the offset bench's nominal copy, and the delays from tap 0 to clk4, from refp to ref4 and from a tap to its lane load come from a short deck of the output path, which drives the switch and both samplers from the reference tree with the pair held at mid-swing. The bench then runs the cold starts of Start-up timing, drift ramps of the supply and temperature over 20 us after lock at 0.9 GHz, and reference frequency steps of four trim steps at 0.8, 0.9 and 1.0 GHz, each made at 1,000 and at 2,000 pclk cycles (10 and 20 us) after the testbench's lock wait. lock_time_us is the longest reset-to-lock time of the cold starts, and a start that does not lock within the testbench's 15 us wait counts as that wait, so the figure is then a lower bound that fails the row. track_bw_mhz is the widest 10 to 90% bandwidth of the frequency steps (0.35 over the rise), and rj_ps the noise budget's estimate at the trim and band to which the 0.9 GHz cold start from ring phase 0 tracked.

The parameters below are from development runs of 544a07f, each `signoff sim signoff/napec.toml model --corner C` on two cores, whose rows read as the CI run's. Runs of 976ea12 and 42b6ce5 gave the same figures to their printed digits. They are schematic block runs.

| Parameter (development runs of 544a07f) | tt | ss | ff |
|---|---|---|---|
| measured band, frequency at trim 512, slope | band 4, 0.94784 GHz, 239.14 kHz a code | band 3, 0.90446 GHz, 203.18 kHz a code | band 6, 0.91578 GHz, 246.70 kHz a code |
| band ratio | 1.09166 | 1.10449 | 1.08059 |
| lock range from the phase slope | 71.18 MHz (7.73% of 0.921 GHz) | 62.76 MHz (7.12% of 0.882 GHz) | 70.93 MHz (7.99% of 0.888 GHz) |
| phase at zero detuning | -2.26 ps | -3.08 ps | -1.56 ps |
| detector split | -1.59 ps | -2.55 ps | -0.59 ps |
| refbuf, clk4, ref4 and phase delays | 46.1, 95.5, 36.4, 119.4 ps | 62.2, 107.7, 51.9, 144.6 ps | 35.9, 95.4, 27.0, 111.1 ps |
| supply coefficient | 0.082 a volt | 0.220 a volt | 0.072 a volt |
| temperature coefficient | -2.0e-5 a kelvin (to 105 C) | -2.3e-4 a kelvin (to -20 C) | +1.4e-4 a kelvin (to 105 C) |
| switch on a period (noise budget) | 15.5 ps | 22.1 ps | 11.8 ps |

The six frequency steps read 0.16 to 0.62 MHz at tt, 0.36 to 0.50 MHz at ss and 0.10 to 0.62 MHz at ff. The trim dithers by about a code around its tracked value and goes on creeping for tens of microseconds after lock as tracking's gain falls, so a step's rise depends on when it comes. track_bw_mhz is therefore the widest of six samples of that dither, not a bound over every instant.

The core holds lock over a much narrower range than the phase slope gives, because the pulse corrects only while the pair switches and its correction saturates within tens of picoseconds. The model's ring applies Adler's correction with the slope's range, so its settling, tracking and the noise budget's high-pass follow the small-signal slope, while its pull-in from a large detuning is optimistic (Start-up timing). The model bench's runs show no saturation, so its parameter file leaves pull_cap_s at zero, which keeps Adler's correction whole. The loop bench sets the cap from its phase-step run for the model's step (Closed loop). A correction curve measured from transistor runs at fixed detunings (design review R29) is not built.

### Noise budget

`model/noise_budget.py` estimates the random jitter from device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse sensitivity comes from one free-running ring-only transient with 20 charge kicks (16 of 50 aC on tap 0 across the cycle, two of twice that charge one period after their twins to check linearity within 10%, and two into vring), read against the same run without kicks. Charge put on tap 0 while it is high flows into vring, which relaxes with a time constant of about 1 ns and drags the phase, so each kick is fitted as an immediate phase step plus a vring step with one shared gain. The noise sources come from `.noise` at 32 points of the cycle, with one stage's terminals held at the transient's voltages, PMOS and NMOS drain noise read apart. The ring's phase noise follows from the two in the Hajimiri and Lee form, and is shaped by the injection's first-order high-pass with its corner at the lock range. The switch's noise is read with the switch on at tap 0's falling crossing and weighted by the pulse's share of the period. The reference buffer, tapbuf, combiner and driver each add a jitter from their `.noise` output density over their slew at the crossing, with every other node held at that instant's voltage. Every source is integrated from 1 MHz to fref/2. The BSIM-CMG model card gives no noise parameters of its own, so the compiled defaults apply.

Inside the model bench the budget runs at the model's tracked point at 0.9 GHz, with the lock range that the bench measured. With the high-pass corner at the slope's 63 to 71 MHz, the ring (1.08, 1.29 and 1.12 ps at tt, ss and ff) and the trim DAC with the bias (1.18, 0.98 and 1.52 ps) lead the estimate (development runs of 544a07f). The other sources' shares on the pulsed switch are not recorded from any run, and the budget by source has not been drawn for the present core. The budget keeps the continuous first-order high-pass, which at this lock range reads about 1.6 times less power at low offsets than the sampled form of design review R35. The held-bias edge method counts noise at the crossing bias for longer than a real transition lasts, so the shares of the buffers, combiners and drivers are pessimistic. The capacitor bank switches, gate noise, the detector and the dividers are not counted.

### Logic bench

The logic bench runs the model's testbench around the real logic in Verilator and in Icarus, 21 cases in each, and the Icarus reset test. It takes the model's parameters from `tests/cases/model/tt.params`, written from the typical corner's figures of the CI run of 79f4d77, on the first injection, and for the lock-lost case from `tt_narrow.params`, the same file with the Injection budget's planned lock range of 2% of fref, because that file's range of 0.72 of fref holds an 8% reference step without a slip. The parameter files have not been rewritten from the pulsed switch's figures.

| Case | What must hold |
|---|---|
| cold starts at 0.8, 0.9 and 1.0 GHz, and at 1.0 GHz from the ring's other half phase (the model's ring has one stable point, so this start does not exercise the half-period state) | lock flag within 10 us, outputs only after lock |
| references at 0.6 and 1.6 GHz | failure state, cal_fail set, outputs and injection low |
| reference lost and returned | ref_lost set, trim frozen, relock after the return |
| clk4 stopped | ring_fail reads without clk4 |
| register write while clk4 is stopped | pslverr after 64 pclk cycles, timeout bit set and cleared |
| warm start one band off, and 400 codes off | fall-back to band search and lock in the right band within 10 us |
| hold with the ring drifting 0.1% | lock flag and all four outputs keep running, trim frozen |
| band override | the register's band, trim acquired in it |
| each output enable and force switched | the output rule, no cut pulse |
| drift ramps after lock to 0.665 V and 105 C, and to 0.735 V and -20 C, over 10 us | lock kept or regained |
| slips after a warm lock in normal mode, with warm start kept, and in hold (an 8% reference step on the planned lock range) | lock from the warm start without band search; in normal and warm start modes the ring relocks in tracking within 10 us of the reference's return; in hold the flag stays low through 10 us of slipping with the trim frozen; after the slip band search is never entered and injection never goes off |
| an 8% reference step on the planned lock range | flag falls within 12 slips, band search restarts, relock within 10 us |
| reset test (Icarus) | no output unknown at the release of reset or in the first clk4 cycles |

The fault restart_dropped, in which the sequencer restarts band search after lost lock windows in warm start only, fails the lock-lost case in both simulators, and was caught in the CI runs of f6aadc7 and 5c208f9.

### Area

Area is reported, not bounded. The routed logic's core is 867.7 um2, 29.48 by 29.43 um (flow bench, layout, the CI run). The analog blocks are not laid out, because nothing analog is drawn on ASAP7 here, so their area is not known. Their transistor and fin counts below are counted from the netlists in `circuits/` for one napec_core. Fins do not weigh length, and the current sources of the trim DAC and the bias are 800 nm to 6.4 um long. The ideal capacitors and resistors (the bias filter's 20 kOhm and 1 pF, 1 pF on vbn, 0.5 pF on vring, the band capacitors and every wire load) are not counted.

| Block | Instances in napec_core | Transistors | Fins |
|---|---|---|---|
| refbuf | 1 | 70 | 210 |
| bbclk | 1 | 44 | 116 |
| bbpd | 1 | 41 | 98 |
| bbfront | 1 | 17 | 56 |
| inj | 8 | 8 | 8 |
| ring_stage | 8 | 256 | 384 |
| capbank | 16 | 112 | 112 |
| trimdac | 1 | 281 | 553 |
| bias | 1 | 12 | 136 |
| tapbuf | 8 | 448 | 448 |
| combiner | 4 | 224 | 224 |
| driver | 4 | 288 | 720 |
| tspc_div4 | 2 | 56 | 124 |
| retime | 1 | 20 | 30 |
| detector and divider dummies in napec_core | | 72 | 172 |
| napec_core | | 1,949 | 3,391 |

### Simulation cost

The CI run started every bench run at once on 8 cores, with `make test` beside them, and took 3,488 s (58 minutes) in all: spec check 3,036 s, fault check 432 s, and the tests 281 s (995 passed and the one listed miss) beside the spec check. The ngspice CPU of the spec check was 20,834 s (347 minutes), 14,902 s of it in the six loop runs. CPU time is the bench's own count of its ngspice children, or for the flow of its tools, with every core busy.

| Bench run (the CI run) | What ran | Wall time | CPU time |
|---|---|---|---|
| ring, tt, ss, ff | 16 free runs, two injected runs and the trim step, eight DAC draws, three at a time | 2,650, 2,685 and 2,738 s | 1,133, 1,248 and 1,408 s |
| polarity, tt, ss, ff | one ring-only search run and a 12-edge whole-core sweep | 445, 517 and 637 s | 117, 134 and 168 s |
| model, tt, ss, ff | block fits, two injected runs, the delay deck, the detector split, the model cases in Icarus and Verilator and the noise budget | 1,634, 1,581 and 2,524 s | 455, 443 and 826 s |
| logic | both simulators, 21 cases each, and the reset test | 82 s | |
| flow | the stock OpenROAD flow from synthesis to a routed GDS, the layout session and OpenSTA at the slow and fast Liberty, at niceness 0 | 603 s | 645 s of Yosys, OpenROAD, KLayout and OpenSTA |
| loop, tt, 1.0 and 0.8 GHz | span pairs, ring-only fits, two edge runs, the split run, the offset deck, fits at the presets and the split code, two ten-cycle runs, the agreement run and its tap-only comparison, two settling runs, the phase-step run and the model's step | 2,642 and 2,891 s | 2,170 and 2,619 s |
| loop, ss, 1.0 and 0.8 GHz | as tt | 2,519 and 2,919 s | 2,057 and 2,548 s |
| loop, ff, 1.0 and 0.8 GHz | as tt at 2.5 ps | 2,766 and 3,035 s | 2,478 and 3,030 s |

A loop run costs 34 to 51 ngspice CPU minutes against a target of 25, and the spec check's total lies 5 minutes over the 342 of the CI run of f6aadc7, without the spur bench. Fits that continue a nearby fit's state take 30 to 35% fewer time points than fits from an operating point, but the pair-crossing tapbufs (448 instances against 160) add to every deck with the output path, and the phase-step run (about 755 s at ff and 0.8 GHz) and the detector deck (about 409 s) are most of what remains. The chain is serial (the span pairs, the fits, the edge runs and the split run, the fits at the presets, the ten-cycle pair and the phase-step run), with the offset deck beside it, and its wall time is close to its CPU time, so the spec check's 3,036 s lie near the 2,700 s that its CPU over eight cores allows.

A clean-clone CI run of e139746 took 118 minutes on a machine of the same kind about half as fast a core (loop runs 2.0 to 2.1 times the CPU), and its flow bench, on two threads at the loop runs' niceness beside sixteen ngspice runs, did not finish detailed routing within its 30-minute limit. Every bench's ngspice now runs at niceness 5 or 10 with the flow's tools at 0, and the flow bench took 603 s in the CI run against 1,250 s in that of f6aadc7. This revision has not been run on the slower machine. At twice the time its spec and fault checks would take about 116 minutes, inside CI's 120 by only a few minutes, so the loop runs' CPU must still come down (open item loop-cost).

## Simulation method

Ring decks (the ring bench, the loop bench's fits and the polarity bench's search) hold the core less its dividers, retime flop and output path, with the reference buffer and the detector's clocks kept, because the pulse and the sampling gates come from the reference tree. The ring bench starts from an operating point with vbp, vring and the sixteen taps held by `.ic`, either all at zero (the quiet start) or in the alternating latched state, in which both taps of each pair are equal and successive pairs alternate. The loop and model benches' fits start as a running ring holds its taps at one instant (taps 0 to 7 at vring, their complements at zero) with the reference tree, the sampling gates, the detector clocks and the pulse at their levels under a held reference, because from the alternating state the comparator sits on its balance point and finds no operating point. A ring bench start whose operating point fails is built again with vring and the high taps 1 mV and then 2 mV lower. A ring run is read as latched when its last cycle has no full swing, and as unsettled when it has started but its window's two halves differ by more than 0.1%, in which case it continues from its end state at most three times. The first window of every start is sized, by corner, as a settling time and a count of cycles, so that a latched start settles without a continuation. Every run fails above 0.5 mV of vring drift over its measuring window. Frequency runs step at 5 ps at tt and ss. At ff, where the kit's gate-tunnelling model fails ngspice's Newton step at 4 ps and more on full-swing edges, latched starts step at 3.3 ps and quiet starts at 2.5 ps, each repeated at a shorter step if it stops, and injected runs step at 2.5 ps. An injected ring-only run counts as locked only when at least four judged edges agree half against half within 0.1 ps. Nominal decks merge parallel transistors of one subcircuit (same nodes, model and sizes) into one instance with a multiplier, which is exact without mismatch, and decks with threshold draws keep every instance.

The whole core has no operating point of its own, because its dividers and enable latches hold dynamic or bistable nodes, and a start under `uic` kicks vbp and vring through the kit's internal device nodes. Whole-core decks therefore continue a ring-only run's last state at the same band and code from an operating point in which every node of the core is held by `.ic`, the nodes that the ring-only cut lacks at zero. Closed-loop decks run under trap at a 2.5 ps step, and a whole-core run that stops with a timestep too small is repeated at 2 ps and then 1.5 ps. The loop bench's ten-cycle runs hold the core less its combiners, their loads and the drivers (the tap-only cut), with each combiner input as an inverter of the fins it drives (three nmos and four pmos) into a 0.15 fF wire load, about three fifths of the whole core's cost a time point.

The behavioural oscillator of the settling runs pulls its phase once a reference cycle by the exact solution of Adler's equation without detuning over that period, from the error sampled at refp's crossing, which stays monotonic at any lock range. The behavioural detector samples the tap pair at the middle of the reference edge. The trim DAC's current is solved in DC at 22 basis codes for each of eight mismatch draws, and every code's current follows by superposition. The detector offset bench drives each copy's tap pair from vss to the corner's vring with the ring's own edges (a 0.056-period fall and a 0.075-period rise, 10 to 90%), moves each copy's crossing between cycles by a successive approximation driven by that copy's own decisions, over -12 to +52 ps in seven cycles down to the 0.5 ps resolution, then sweeps eight points 0.5 ps apart around the result, all in one deck, and reads each decision at 0.9 of a period, just before the retime flop takes it at the next reference edge. Mismatch is a 15 mV sigma threshold draw on every transistor instance.
