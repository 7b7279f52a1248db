# NAPEC datasheet (draft)

NAPEC generates four 3.2 to 4.0 GHz clock phases, 90 degrees apart, from a 0.8 to 1.0 GHz reference. A short pulse at each rising reference edge pulls tap 0 and tap 8 of an eight-stage pseudo-differential ring together, so the ring runs at the reference frequency and its sixteen taps sit T/16 apart. Four edge-combiners each AND tap k+4m with the inverse of tap k+4m+2 (m = 0 to 3) into one node, which gives four pulses of T/8 a ring period and so an output at four times the ring with 50% duty. Output k starts at tap k. A bang-bang detector holds the tap 0 pair at each rising reference edge, on a sampling gate from the same inverter tree as the pulse, a retime flop passes every fourth decision to the logic, and the logic steps a 10-bit current DAC that feeds the ring's supply node until injection sits centred. A 7-bit thermometer code selects one of eight bands of a geometric capacitor bank on every tap.

In this revision the ring, its bands and its current-DAC trim meet their rows at tt, ss and ff, the detector's polarity in the core holds at every corner, and the closed loop's two-run form locks at tt, ss and ff at both ends of the reference range. The detector still decides 9 to 12 ps after the reference crossing, so the static phase error misses its limit, and at ff one trim step can move the injected phase by more than 4 ps. Every figure below is a schematic simulation in ngspice 45 unless its row says otherwise, and names the run that made it.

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
| refbuf | one input inverter (node a) drives a tree of equal 3-fin inverters: the true path (seven inversions) and the complement path (a pass gate and six inversions) to refp and refn, aligned by cross-coupled pairs, and the injection pulse, the NOR of a four-inverter lead branch and a six-inverter trail branch gated by inj_en, high for 12 to 22 ps over the corners as the reference rises; a balanced copy of the divider's clock buffer loads refn |
| bbclk | the detector's sampling gates and clocks, from node a of refbuf: s, a copy of the refn branch, opens the detector's sampling switches at the refp and refn crossing, and sb, a copy of the refp branch, closes its twin's; clk and clkb follow two inversions later |
| inj | one lvt NMOS fin (L = 30 nm) across the tap 0 pair, on while the pulse is high, so the pair is pulled together at the rising reference edge only and no current is drawn from vring; the seven other pairs carry the same switch with its gate on vss |
| ring_stage | two lvt inverters and a cross-coupled pair at half their drive, L = 40 nm, every device four parallel instances |
| capbank | seven switched capacitors from 0.5 to 0.9 fF, each about 10% of the tap load below it, one-fin switches |
| trimdac | PMOS current DAC from vdd into vring, mirrored from vbp: a fixed current of eight 35-fin devices, bits 0 to 2 as single long devices (1/8 to 1/2 of a unit), bits 3 to 5 as one, two and four unit instances, and bits 6 to 9 as fifteen thermometer cells of eight units behind a 4-to-15 decoder; unit nfin = 1, L = 800 nm, 0.5 pF on vring |
| bias | four 16-fin diode PMOS at L = 800 nm on ibias, the trim DAC's own device, RC filter to vbp (20 kOhm, 1 pF), mirror into an NMOS diode for vbn |
| bbpd | sampled detector: two 2-fin lvt switches hold tap 0 and tap 8 on two nodes as s falls, and a StrongARM with pmos slvt inputs (four one-fin instances a side), a pmos tail and sense nodes reset to vss resolves the held difference once clk falls; output inverters and a NAND latch hold the decision |
| bbfront | the detector's sampler and comparator input stage without the latch, on the same pair, clocked in antiphase by sb and clkb, so the pair carries one tracking and one holding sampler at every instant |
| retime | transistor flop capturing on the falling edge of clk4 |
| tspc_div4 | two TSPC flops as a divide-by-four with an input clock inverter, self-starting |
| tapbuf | inverter pair on vdd, input inverter four parallel instances a device |
| combiner | four NMOS and four PMOS series branches into one node, one-fin instances |
| driver | five-inversion taper to a 36-fin output, enable latched while the phase is low |

Every tap net carries one tapbuf, one injection switch (real on the tap 0 pair) and one detector input. The tap 0 pair carries the detector and its twin, and each other tap a tracking and a holding sampling switch into a copy of the held node and the comparator's input devices, as the real inputs sit in reset while their switches track. Buffered tap 0 also drives the ring divider, and each other buffered tap carries an equal dummy inverter.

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
| 4 | tracking | injection on, lock flag low | locked on a passing window, band search as shown under Modes |
| 5 | locked | injection on, lock flag high | tracking on a failing window |
| 6 | loss of reference | codes and injection held, tracking frozen | bias wait once the reference is present |
| 7 | failure | injection off, cal_fail set, outputs low unless forced | bias wait on restart |

Every state other than failure goes to loss of reference when the reference is lost, and CTRL.restart returns every state to the bias wait.

### Modes

| CTRL.mode | Mode | Behaviour |
|---|---|---|
| 0 | normal | The whole sequence runs. After two failing lock windows in a row with the reference present, for example once the trim has run to a rail under drift, band search starts again on its own. |
| 1 | hold | Tracking is frozen and injection left on. The lock flag needs only the count and the reference, and a lost lock starts nothing. |
| 2 | band override | The band comes from BAND and band search is skipped. Trim acquisition and tracking run as in normal mode. |
| 3 | warm start | The band comes from BAND and the trim from TRIM, and the sequence goes straight to tracking with injection on and the tracking gain, skipping the bias wait. A cycle slip, or three failing lock windows in a row (about 15 codes of walk at the tracking gain), falls back to band search, after which the sequence runs as in normal mode. |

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
| warm start fall-back | a slip, or 3 failing windows in a row | |
| handshake time-out | 64 pclk cycles | |
| clk4 watchdog | 64 ref4 cycles without a heartbeat change | 0.32 us |

### Verification

Self-checking Icarus testbenches in `tests/` run from `tests/test_rtl.py`, each check printing PASS or FAIL, and the test fails on any FAIL or a missing verdict. `napec_ctrl_tb` closes the whole logic around a behavioural ring whose band b runs at 1.25 GHz / 1.085^b at trim 512 and spans 27% over the trim (21% and 33% in some cases), with a lock range of 1% of fref on each side. Injected within that range the ring runs at fref and the detector decides by the sign of the detuning, random within 0.05%. Outside it the ring beats at Adler's rate and the decisions follow the beat. This ring locks at once, so pull-in on the ring's phase is not exercised here. Every case passed when `make test` ran on this revision.

| Testbench | Cases |
|---|---|
| napec_count_tb | equal frequency at six fixed phases, ±5%, twice and 0.6 times ref4, advances against reference edges, ref4 stopped and restarted, one Gray bit a reference cycle |
| napec_lock_tb | lock at equal frequency with balanced decisions, one-sided decisions after lock holding the flag until the trim reaches a rail, beating at 5% and 1% with balanced decisions, one-sided decisions, hold with one-sided decisions, a slip in hold, trim at and inside the rails, reference lost and back |
| napec_regs_tb | reset values, writes and read-back, restart, status and codes, snapshot coherence, time-out and watchdog with clk4 stopped, recovery, watchdog at clk4 of 2, 1, 3 and 0.53 times ref4, clk4 reset, unmapped and unaligned addresses, writes to CODES |
| napec_ctrl_tb | outputs known in reset, the lock timer on known edges, cold starts, a sweep of cold starts, references at 1.6 and 0.5 GHz, reference lost and returned, warm start with the locked codes and one band off, band override, restart after a lost lock in normal mode, hold with drift, a detector stuck late until the restarts run out, output enables and forces, the output rule on every cycle |

Reset to lock flag in `napec_ctrl_tb`, from the release of rst_n to the rising lock flag (behavioural ring, span 27%, Icarus):

| Reference | Bias wait | Band search | Trim acquisition | Tracking start | Lock window | Reset to lock |
|---|---|---|---|---|---|---|
| 0.8 GHz | 0.66 us | 0.59 us | 2.35 us | 0.35 us | 1.29 us | 5.23 us |
| 0.9 GHz | 0.59 us | 0.52 us | 2.08 us | 0.35 us | 1.15 us | 4.68 us |
| 1.0 GHz | 0.53 us | 0.47 us | 1.88 us | 0.37 us | 1.03 us | 4.27 us |

A sweep of 189 cold starts, from 0.80 to 1.00 GHz in 10 MHz steps with spans of 21, 27 and 33% and the bands placed 3% slow, nominal and 3% fast, locked in every run, the slowest in 5.33 us, against the specification's 10 us. The largest detuning left by trim acquisition was 0.57%. A reference at 1.6 GHz or 0.5 GHz ends in the failure state with the outputs and injection low. The reset-to-lock row of the specification is judged on the model bench's cold starts (Model, below).

The transistor loop runs the same logic in ngspice d_cosim through `benches/cosim/napec_logic_cosim.sv`, in warm start with the register port idle. With +release it starts the logic in tracking at the presets with the outputs forced on, injection off and the reset synchroniser held until the release.

### Layout

The logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform asap7). `flow/run.sh` hands `flow/config.mk` and `flow/constraint.sdc` to the flow's own Makefile and keeps the flow's logs, reports and results in the bench's run folder. Synthesis reads the SystemVerilog through slang and maps at the slow Liberty. Placement, the clock tree and routing repair timing at the slow and fast Liberty together, with a 20 ps hold margin. The flow bench then times the routed netlist with the flow's extracted parasitics in OpenSTA, one Liberty corner a session, because one session with both corners mixes a clock's latencies. The flow's `make lvs` target fails as installed and is not run, so the routed logic has the detailed router's checks and no LVS.

| Clock | Period | Reason |
|---|---|---|
| clk4 | 2,354 ps (425 MHz) | a quarter of the fastest free-running ring that the ring bench measures at ff (1.545 GHz in the CI run of 4eba3ac), plus 10% |
| ref4 | 3,636 ps (275 MHz) | a quarter of the highest reference (1.0 GHz), plus 10% |
| pclk | 5,000 ps (200 MHz) | the register port's highest clock |

The three clocks are asynchronous to one another. Every path between two of them passes the Gray count, a toggle handshake or a two-flop synchroniser, and is bounded by `set_max_delay -ignore_clock_latency` (OpenSTA's form of `-datapath_only`) at one period of the faster clock of the pair, with no hold check. Clock groups are not used, because they would remove the bound. rst_n, which reaches only the clear pins of the clk4 and ref4 reset synchronisers, is bounded the same way at one clk4 period. bb leaves the core's retime flop on the falling edge of clk4 and is allowed 235 ps (a tenth of the period) for its clock to output and wire. band_t, trim and inj_en drive circuits that settle within the sequencer's waits, oe is taken by each driver while its phase is low and lock is a status flag, so these outputs need only leave the logic within the clk4 cycle (an output delay of 0). The APB inputs arrive 1,500 ps after the rising edge of pclk and the APB outputs must be valid 1,500 ps before the next. Cell delays are derated by 5%, early (0.95) and late (1.05).

The figures below are from the CI run of 8879479, a layout of the logic with parasitics extracted by the flow. A development run of dc1e294 (`signoff sim signoff/napec.toml flow --corner tt`) gave the same figures.

| Figure | Value |
|---|---|
| cells, fillers, decaps and well taps aside | 2,988 (373 of them tie cells on the registers' unused set pins) |
| registers | 371 |
| core | 29.54 by 29.43 um, 869.3 um2 |
| cell area and utilisation | 379.2 um2, 43.6% |
| detailed router violations and unrouted nets | 0 and 0 |

| Liberty corner | Check | Slack | Start | End |
|---|---|---|---|---|
| slow (SS 0.63 V 100 C) | setup | 47.7 ps | bb (input, clk4 falling edge) | lock_detector.lock |
| slow | hold | 52.0 ps | count.gray_meta[3] | count.gray_sync[3] |
| fast (FF 0.77 V 0 C) | setup | 525.5 ps | bb (input, clk4 falling edge) | lock_detector.lock |
| fast | hold | 23.4 ps | count.gray_meta[3] | count.gray_sync[3] |

The worst setup path is the half cycle from bb through the lock detector's count of late decisions and its balance test to the lock flag. The worst hold path is the Gray count's synchroniser, from its first flop to its second with no logic between.

The kit's Liberty corners stop at 100 C and 0 C, short of the IP's 105 C and -20 C. Their supplies, 0.63 and 0.77 V, lie 35 mV beyond the IP's 0.665 and 0.735 V, so the timing at the ends of the temperature range rests on that supply margin and has not been characterised.

![Routed logic](logic_layout.png)

The picture is drawn by `tools/plot_layout.py` from the GDS of the CI run of 8879479.

The fault slow_corner_fast_liberty gives the flow's slow corner the fast Liberty, a copy of the line below it in `flow/config.mk`. The flow still routes the logic, with repairs against the fast corner alone, and in the fault check of the CI run of 8879479 the patched copy's flow bench read setup_slack_ns as -0.3287 at the slow Liberty (count.difference[11] to seq.total[2]) with no route violation, so the fault fails setup_slack and was caught.

## Results

Every figure in the ring, detector and closed-loop tables is a schematic simulation in ngspice 45 from one `.ci/run` on a clean clone of commit 79f4d77, unless its sentence names another run. The CI runs of 8d5e5bc, with the new logic, and of b69a7d9, with the model bench complete, reran the same circuits and gave the same ring, polarity, locked, power and static phase figures. So did the CI run of 8879479, whose model figures are given in the section Lanes and injected phase. Their model and logic figures are given below with the run's name.

### Ring

The ring bench runs every band at the trim's two ends, trim 0 from the alternating latched state and trim 1023 from the quiet start. Every run oscillated with full swing. A latched start leaves its state within 1.5 to 5.7 ns, and its swing and period then settle over about 10 ns, so the first window of each start is sized to cover that settling. Frequencies are in GHz.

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
| one-sided lock range, from injected runs below the free-running frequency (%) | 98.2 | 85.2 | 30.5 |
| worst trim step over eight draws, in injected phase (ps) | 1.20 | 0.92 | 5.62 |

The tuning curves at the three corners are drawn in `doc/tuning.png` by `tools/plot_tuning.py` from the CI run's ring tables. Each band spans 26 to 32% over the trim, and a band step is 6 to 10%, so the 0.8 to 1.0 GHz range falls inside two or more bands at every corner.

The trim DAC's current is solved in DC for eight mismatch draws, with vring held at the mean of the ring runs. At tt it gave 44.18 uA at code 0 and 64.29 uA at code 1023, and the worst step over the draws was 20.84 LSB (codes 575 to 576, draw 5), at a boundary of the thermometer cells.

The lock range comes from two injected runs of the band nearest 0.9 GHz at trim 0, continued from its free run, with injection enabled once the reference runs, at -4% and -7% of the free-running frequency (-10% and -13% at ff, where -7% from quiet taps did not lock). The injection pair fights the current-fed ring and draws vring down, so the ring does not hold lock with the reference at, above or just below its free-running frequency, and the range is one-sided and very wide. That is why one trim step moves the injected phase by only about 1 ps at tt and ss, although the DAC's worst step is 14.5 to 20.8 LSB there. At ff the ring from quiet taps locks only 10% and more below its free-running frequency, two points that far out read the one-sided lock range as 30.5%, and the DAC's worst step of 26.82 LSB (codes 511 to 512, draw 6) reads 5.62 ps at 0.8 GHz in band 6, over the 4 ps of the project's trim step row.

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

The detector offset bench runs the nominal detector and eight drawn copies in one deck, each with its own 100 ohm source, reference buffer, detector clock, injection load, divider and retime flop, and a tap pair that swings from vss to the corner's vring (0.405, 0.418 and 0.400 V at tt, ss and ff) with the ring's own edges. A positive offset means that the tap settles early, so a negative one is the time by which the detector decides after the refp and refn crossing. Every loop run of the CI run printed these. Each decision is read at 0.9 of a period after its clock edge, just before the retime flop takes it, because close to its split a latch can set and then reset within the first half period.

| Corner, fref | Nominal (ps) | Drawn copies 1 to 8 (ps) | Largest copy less the nominal (ps) |
|---|---|---|---|
| tt, 1.0 GHz | -10.45 | -9.07 -8.28 -10.74 -13.07 -7.71 -10.69 -13.20 -7.43 | 3.02 |
| tt, 0.8 GHz | -11.69 | -10.28 -9.00 -11.98 -14.79 -8.41 -11.90 -14.41 -8.66 | 3.28 |
| ss, 1.0 GHz | -8.90 | -7.49 -6.13 -9.87 -12.14 -6.22 -9.17 -12.02 -4.85 | 4.05 |
| ss, 0.8 GHz | -9.56 | -8.28 -6.84 -10.64 -13.42 -6.40 -10.45 -13.28 -6.12 | 3.86 |
| ff, 1.0 GHz | -11.10 | -10.08 -9.18 -11.63 -14.03 -8.74 -11.66 -13.75 -8.85 | 2.93 |
| ff, 0.8 GHz | -12.42 | -11.19 -10.42 -12.82 -15.18 -9.54 -12.40 -15.43 -10.07 | 3.01 |

In the core the detector decides later still. The ten-cycle runs call the tap early at a settled phase of 11.39 ps and late at 14.76 ps (tt, 1.0 GHz, runs of the loop bench on c841d8a and 22cc571), early 2.2 ps past the bench's split at ss and 1.0 GHz and during pull-in 5.5 ps past it (a CI run of 792814b), and they place the split about 5 ps past the bench's at ff and 0.8 GHz. The waveforms of those runs show the tap pair crossing at 0.09 to 0.11 V, because refn's injection device holds tap 8 near 55 mV until the reference edge and refp's then pulls tap 0 down, while the bench crosses its taps at half of vring. At 0.1 V the NMOS input pair has almost no overdrive, which is why the detector decides late. The loop bench's presets therefore sit 7 ps past and 3 ps short of the bench's target phase, which leaves 1.5 ps beyond the latest split seen (5.5 ps at ss and 1.0 GHz). A detector with a PMOS input pair, clocked by three inversions and driven on the bench through the injection pair with the core's tap skew, read within 1.5 ps of the crossing at every corner and reference end in offset bench runs during design, but its heavier tap loads slowed the ring by about 8.5%, so it is not in this revision.

The detector's polarity in the core is shown by the polarity bench, which finds a code 10 to 16% off the reference on the ring-only deck, continues its state in the whole core with injection off and the reference running, and compares every latched decision with the measured sign of the tap 0 to reference time over twelve reference edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| agree | 1 | 1 | 1 |
| decisions judged, wrong | 11, 0 | 12, 0 | 11, 0 |
| late, early | 4, 7 | 5, 7 | 7, 4 |
| phase turned in the sweep (cycles) | 1.43 | 1.39 | 1.45 |
| detuning in the sweep | -12.99% | -12.68% | -13.21% |

With the detector's inputs swapped in napec_core (the fault patch, applied to a copy of commit 78a10d2 and run through the polarity bench at tt), 11 of the 12 judged decisions were wrong, so agree was 0.

### Ring, detector offset and polarity on the sampled detector

These are development runs of the schematic on the core with the injection switch and the sampled detector, not a CI run. The ring figures come from `signoff sim signoff/napec.toml ring --corner C` on commit 3beaafd, and the polarity figures from `signoff sim signoff/napec.toml polarity --corner C` on 48968c2 at tt and on 3beaafd at ss and ff, whose polarity bench and circuits are the same. The detector figures come from `offsets(corner, folder)` of the offset bench at commit 48968c2, called from a short script with a header like the one that signoff writes, at fref 1.0 and 0.8 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency, band 7 at trim 0 (GHz) | 0.627 | 0.531 | 0.726 |
| highest frequency, band 0 at trim 1023 (GHz) | 1.475 | 1.337 | 1.553 |
| least overlap of adjacent bands (%) | 62.7 | 54.0 | 69.6 |
| start from both states in every band | 1 | 1 | 1 |
| largest vring drift over a window (mV) | 0.15 | 0.19 | 0.08 |
| band of the injected runs at trim 0, free-running (GHz) | 3, 0.8941 | 2, 0.8776 | 4, 0.9107 |
| injected delay at -0.15% and +0.15% of detuning (ps) | -6.78, -0.12 | -7.17, -0.21 | -5.38, +0.29 |
| phase slope (ps a MHz of detuning) | 2.48 | 2.64 | 2.07 |
| lock range from the slope through Adler's relation (% of fref) | 8.03 | 7.82 | 9.25 |
| worst DAC step over eight draws (LSB) | 20.84 | 14.51 | 26.82 |
| worst trim step in injected phase (ps) | 14.68 | 9.97 | 18.59 |

The free-running frequencies lie within 0.5% of the CI run of 8879479. The injected runs continue the free run of the band nearest 0.9 GHz at trim 0, with the reference placed so that its first refp and refn crossing meets the free-running tap 0 fall, and each is judged over six reference edges after twelve cycles. Both runs held lock at every corner, their phase still moving by 0.01 to 0.03 ps a cycle in the same direction on both sides, within the 0.1 ps that the drift test allows between the halves. The delay is the mean time from the refp and refn crossing to the tap 0 fall. The trim step is the worst draw's DAC step at its frequency through the trim gain, times the phase slope, at both ends of the reference range in every band that holds them. The lock range from the slope is the detuning at which Adler's relation with the same slope at the centre would lose lock. The development runs of the injection lost lock far inside it (the ring did not hold 1.25% off at tt), because the pulse corrects only while the pair switches, so these runs show only that lock holds 0.15% either side. The trim step row therefore reads 2.5 to 4.6 times its 4 ps and stays pending until the trim DAC is redrawn.

| Corner, fref | Nominal (ps) | Drawn copies 1 to 8 (ps) | Largest copy less the nominal (ps) |
|---|---|---|---|
| tt, 1.0 GHz | 1.46 | 1.76 0.76 0.34 0.97 1.43 2.70 0.85 0.38 | 1.24 |
| tt, 0.8 GHz | 1.72 | 2.03 0.54 0.12 0.75 1.70 2.96 0.63 0.16 | 1.60 |
| ss, 1.0 GHz | 2.42 | 2.51 1.52 0.84 1.46 3.19 4.14 1.86 1.67 | 1.72 |
| ss, 0.8 GHz | 2.67 | 2.77 1.78 0.62 1.71 2.96 3.91 1.64 1.44 | 2.06 |
| ff, 1.0 GHz | 0.92 | 0.68 0.17 0.52 0.75 0.87 1.98 -0.30 -0.50 | 1.43 |
| ff, 0.8 GHz | 0.71 | 0.48 -0.04 0.31 1.01 1.13 1.76 -0.51 -0.71 | 1.43 |

Each copy of the offset bench has its own reference buffer with the enable tied high, detector clocks from the buffer's root, detector, antiphase twin and injection switch on its own tap pair, driven by its own pulse. A positive offset means that the detector calls the tap late while it still crosses before the refp and refn crossing. The deck cost 304 to 415 s of CPU for nine copies.

| Figure | tt | ss | ff |
|---|---|---|---|
| agree | 1 | 1 | 1 |
| decisions judged, wrong | 11, 0 | 11, 0 | 12, 0 |
| late, early | 7, 4 | 7, 4 | 4, 8 |
| phase turned in the sweep (cycles) | 1.26 | 1.26 | 1.38 |
| detuning in the sweep | -12.60% | -12.60% | -12.54% |

On 3beaafd the ring bench cost 1,397, 1,421 and 2,183 s of ngspice CPU at tt, ss and ff with two runs at a time. At ff every latched start found its operating point only 1 mV lower, after failing at each of its three steps, so a start from scratch now tries its first step alone before it is moved. The ff run of 485154c (same command) read the same figures for 1,417 s, which is still over the 20 CPU minutes a corner of the plan. The polarity bench cost 116, 103 and 155 s.

### Closed loop

The loop bench runs the check's two-run form, with its band and codes placed by one rule from the run's own measurements, so that it holds at any reference in the range. Span pairs of ring-only fits at trims 256 and 768, read 5 ns in over three cycles, choose the band: the search starts at band 4 and moves by the band ratio (1.09 until a second band is fitted) to the band whose mid trim runs nearest the lock fits, where the codes that run the ring 1.8% and 6% above the reference lie inside the trim range. Ring-only fits at those two codes, each followed by the model bench's ring-only injected run, give the trim line, the lock range and the phase at zero detuning. With the target phase (minus the offset bench's nominal), Adler's relation then places the two presets where the settled phase lies 7 ps past and 3 ps short of the target, neither less than 1.8% above the reference, and the rule's tracked code. A pair that does not bracket the target is placed once more from its own phases. The bench fits the ring-only core at both presets and at the rule's code over 8 or 9 cycles from 8 ns in (11 ns at ss; a fit whose vring drifts past 0.5 mV continues from its end state, at most twice), checks one preset's fit against the whole core with injection off over four or five cycles at a 2.5 ps step (at most 0.5%), and runs ten reference cycles with the real logic from each preset, continued from its fit's state, after five cycles of pull-in with blanking. The ten-cycle runs hold the core less its output path, with each combiner input modelled as an inverter of the same fins on its buffered tap, and the bench runs that cut beside the agreement run, from the same state, and requires its tap 0 and tap 8 crossings within 0.1 ps of the whole core's. The tracked code is where a line through the two settled phases meets the target. Two behavioural settling runs start four codes below and above it, and the phase-step run, on the whole core, starts from the ring-only fit at the rule's code when that line puts the code within 0.25 ps of the target, and otherwise from its own fit at the tracked code, with 32 settled cycles from the sixth reference edge and then a T/16 step. locked is 1 when both settling runs hold the tracked code within a code and a half (the mean code over the last 64 decisions, since a held trim dithers between two codes), every ten-cycle decision moves the accumulator towards the tracked code, no run slips, and the phase-step run settles within 10% of the step with eight cycles to spare, all four lanes toggling and vring within 0.5 mV over its settled cycles. The lanes are checked in the phase-step run only, since the ten-cycle runs carry no output path.

| Corner, fref | Band, presets (free-running detuning) | Ten-cycle settled phase, low then high preset | Tracked code (rule's code), lock range | Settling runs, start to held code | Phase-step run | locked | power_mw | static_err_ps |
|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | band 3, 466 (+18.61 MHz) and 616 (+57.05 MHz) | 15.47 and 7.03 ps | 553.54 (558), 72.61% of fref | 550 to 553.52, 558 to 553.53 | trim 554, 10.30 ps, spread 0.03 ps, settled 1.41 ns, drift -0.04 mV | 1 | 0.447 | 13.33 |
| tt, 0.8 GHz | band 5, 276 (+14.68 MHz) and 412 (+45.36 MHz) | 17.94 and 8.25 ps | 362.64 (366), 78.83% of fref | 359 to 361.53, 367 to 363.03 | trim 366, 11.16 ps, spread 0.06 ps, settled 1.77 ns, drift -0.04 mV | 1 | 0.372 | 14.69 |
| ss, 1.0 GHz | band 1, 177 (+17.58 MHz) and 360 (+64.04 MHz) | 16.40 and 5.63 ps | 304.43 (303), 68.74% of fref | 300 to 305.38, 308 to 305.50 | trim 303, 8.41 ps, spread 0.07 ps, settled 1.43 ns, drift -0.08 mV | 1 | 0.426 | 12.37 |
| ss, 0.8 GHz | band 4, 482 (+14.92 MHz) and 642 (+43.77 MHz) | 17.62 and 6.41 ps | 596.13 (594), 64.14% of fref | 592 to 596.50, 600 to 596.50 | trim 594, 9.20 ps, spread 0.09 ps, settled 1.79 ns, drift -0.07 mV | 1 | 0.363 | 13.16 |
| ff, 1.0 GHz | band 4, 378 (+18.75 MHz) and 520 (+59.01 MHz) | 15.91 and 7.93 ps | 462.23 (466), 80.41% of fref | 458 to 462.62, 466 to 462.70 | trim 466, 10.44 ps, spread 0.03 ps, settled 1.39 ns, drift +0.01 mV | 1 | 0.476 | 13.29 |
| ff, 0.8 GHz | band 7, 382 (+14.94 MHz) and 516 (+45.71 MHz) | 17.96 and 9.09 ps | 465.99 (470), 86.30% of fref | 462 to 466.39, 470 to 466.48 | trim 466, 12.02 ps, spread 0.01 ps, settled 1.76 ns, drift +0.00 mV | 1 | 0.400 | 15.10 |

The table is from the CI run of 4eba3ac. locked is 1 at every corner and both reference ends. The low preset's decisions call the tap late and the high preset's early, so both move the accumulator towards the tracked code, both settling runs hold it within a code and a half, and the phase-step run settles 1.39 to 1.79 ns after the step with its settled phase spread under 0.1 ps and vring within 0.08 mV. The phase-step run started from the rule's fit at tt and 0.8 GHz, at ss and at ff and 1.0 GHz, where the ten-cycle runs' line put the rule's code 0.08 to 0.24 ps from the target, and from its own fit at the tracked code at tt and 1.0 GHz and at ff and 0.8 GHz (0.25 and 0.27 ps off). At ff and 0.8 GHz the rule chose band 7, where the presets of the previous table lay in band 6. Power is 0.36 to 0.48 mW with all four outputs loaded, well inside the 10 mW limit. The static phase error is the settled phase of the phase-step run, 8.41 to 12.02 ps, plus each seed's offset less the nominal one, 2.9 to 4.1 ps, which gives 12.4 to 15.1 ps against 10 ps, because the detector decides late (see Detector). The CI run of b69a7d9, whose presets came from a table of earlier runs, read the same rows within 0.25 ps, 0.002 mW and 0.4 points.

The behavioural oscillator pulls its phase once a reference cycle by the exact solution of Adler's equation without detuning over that period, from the error sampled at refp's crossing, so it corrects a small error by 1 - exp(-2 pi flock / fref) of itself each period and stays stable at the measured lock ranges of 0.6 to 0.9 of fref, where a pull of flock T sin(error) rang and slipped. The behavioural detector samples the tap pair at the middle of the reference edge, which has a PWL point every sixteenth of its 25 ps, so that at the settling run's 20 ps step the split lies within 0.3 ps of the crossing (0.25 ps a code at tt).

Before that CI run, the placement by rule was run outside CI at the corners below, with schematic netlists, each run given three cores (the bench's three ngspice workers). The ss run at 0.9 GHz, a reference that no CI row runs, shared its three cores with the tt run, and the ff run ran alone. The tt and ss runs placed their lower lock fit 1% above the reference, and the ff run, on the final rule, 1.8%. A row's rule code is the code that Adler's relation gives from the ring-only injected runs, and the phase-step run starts from its fit when the ten-cycle runs' line puts it within 0.25 ps of the target, and otherwise from a fit at the tracked code.

| Corner, fref, commit | Band, presets (free-running detuning) | Ten-cycle settled phase, low then high preset | Rule's code, tracked code | Phase-step run | locked | power_mw | static_err_ps | settle_err_pct | ref_to_p0_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz, f02fefe | band 3, 466 (+18.61 MHz) and 620 (+58.09 MHz) | 15.47 and 6.87 ps | 566.22 (9.88 ps on the line), 555.77 | trim 556, 10.21 ps, spread 0.02 ps, settled 1.41 ns | 1 | 0.447 | 13.23 | 9.45 | 169.74 |
| ss, 0.9 GHz, f02fefe | band 3, 563 (+16.05 MHz) and 736 (+49.62 MHz) | 16.65 and 6.03 ps | 683.74 (9.22 ps on the line), 683.73 | trim 684, 8.71 ps, spread 0.08 ps, settled 1.60 ns | 1 | 0.398 | 12.68 | 8.03 | 204.72 |
| ff, 1.0 GHz, 974d9ad | band 4, 378 (+18.75 MHz) and 521 (+59.31 MHz) | 15.91 and 7.89 ps | 467.48 (10.92 ps on the line), 463.85 | trim 467, 10.39 ps, spread 0.02 ps, settled 1.40 ns | 1 | 0.476 | 13.32 | 10.25 | 158.80 |

In these runs, at tt and 1.0 GHz the figures lie within 0.05 ps, 0.001 mW and 0.34 points of the CI run of b69a7d9, with presets 4 and 10 codes above that run's and the tracked code 0.72 codes above its 555.05. The rule's code there lay 0.57 ps short of the target on the ten-cycle runs' line, because the ring-only injected runs settle about 0.6 ps later than the whole core's ten-cycle runs at the same detuning (see Design failures), so the phase-step run waited for its own fit. At ss and 0.9 GHz the rule's code lay 0.02 ps off, and the phase-step run started from its fit beside the presets'. At ff and 1.0 GHz it lay 0.18 ps off, so the phase-step run started from the rule's fit at 467, 3.2 codes above the tracked code, and settled at 10.39 ps against the CI run's 10.61 ps at 463, which puts static_err_ps 0.22 ps below that run's 13.54, with power 0.1% and settle_err_pct 0.03 points below. The tap-only cut's tap 0 and tap 8 crossings lay within 0.011 ps (tt), 0.044 ps (ss) and 0.045 ps (ff, at the earlier table's presets on 00340ae) of the whole core's.

### Lanes and injected phase

The phase-step run also saves all sixteen taps and prints, over its 32 settled cycles and nominal, the figures below. They carry no row, because the spur bench will own the spacing, duty and spur rows over the mismatch seeds, and the rows on tap intervals, absorbed phase and the zero-work instant come with the pulsed injection.

| Figure | Definition |
|---|---|
| lane_spacing_err_ps | worst deviation from a quarter output period of the time from a rising crossing of one lane load at vdd/2 to the next rising crossing of the following lane, lane 3 to lane 0 included |
| lane_duty_min_pct, lane_duty_max_pct | least and greatest of the lanes' mean high time at vdd/2 over the output period |
| lane_line_dbc | largest line at k·fref (k from 1 to 7, not 4) against the line at 4·fref, over the lanes, from an FFT of each lane load over the last four reference periods before the step |
| tap_interval_ps | worst deviation from T/16 of the time from the falling crossing of tap j over tap j+8 to that of tap j+1 over tap j+9, all sixteen taps |
| absorbed_ps | free-running detuning of the tracked code on the presets' trim line, as a share of fref, times the period, positive where the ring runs fast |
| zero_work_ps | phase at zero detuning of the ring-only injected runs, from the refp and refn crossing to the falling crossing of tap 0 over tap 8 |

| Corner, fref | lane_spacing_err_ps | lane_duty_min_pct, max | lane_line_dbc | tap_interval_ps | absorbed_ps | zero_work_ps | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | 16.26 | 25.86, 30.62 | -20.80 | 5.93 | 41.04 | 19.01 | 1,265 s |
| tt, 0.8 GHz | 20.88 | 24.99, 29.82 | -20.27 | 6.85 | 53.47 | 22.02 | 1,377 s |
| ff, 1.0 GHz | 17.02 | 19.59, 23.77 | -19.43 | 9.72 | 42.63 | 19.67 | 1,362 s |
| ff, 0.8 GHz | 20.12 | 20.30, 24.34 | -20.40 | 10.60 | 53.48 | 22.25 | 1,740 s |
| ss, 1.0 GHz | 21.48 | 26.36, 33.59 | -16.84 | 12.60 | 49.93 | 19.35 | 1,151 s |
| ss, 0.93 GHz | 22.22 | 27.84, 34.43 | -17.72 | 13.02 | 51.31 | 19.90 | 1,252 s |
| ss, 0.8 GHz | 23.71 | 29.85, 35.63 | -19.12 | 13.60 | 55.46 | 21.99 | 1,224 s |

The CI run of 8879479 printed the same figures at the six CI cases, to every printed digit. The table itself comes from development runs of abbd344 (schematic), the one at tt of 70e0f5b, whose settling runs' stop kept six digits rather than seven, each `taskset -c 2,3,4 signoff sim signoff/napec.toml loop --corner CORNER --at fref_ghz=FREF` on three cores of a machine shared with other work. At the CI cases every row read as in the CI run of 4eba3ac to its printed digits, with the same presets and tracked codes. The run at ss and 0.93 GHz, a reference that no CI row runs and at which the bench used to stop at its reference buffer deck, locked with band 2, presets 275 and 449, tracked code 399.67, static_err_ps 12.56, settle_err_pct 8.23 and power 0.406 mW. The worst lane spacing falls every reference period from lane 3 to lane 0, the largest line lies at 2·fref (at ss and 0.8 GHz the 6·fref line of lane 0 and the 2·fref line of lane 3 lie within 0.01 dB), and the widest tap interval lies at the injected stage (tap 0 to tap 1 at tt and ff, tap 7 to tap 8 at ss), because the injection pair pulls tap 0 and tap 8 for half a period each and the ring runs 4 to 5% fast. The lane loads at ss do not reach the rail (R22 of the design review findings).

The loop runs' ngspice CPU of 1,151 to 1,740 s lies below the 1,279 to 1,923 s of the CI run, which had every core busy. Two more judged edges in each of the two injected runs add about 15 s, about 1% of a run. The cost of the phase-step run's fourteen more tap probes was not measured apart.

The model bench, run the same way on abbd344 (`signoff sim signoff/napec.toml model --corner CORNER`), read lock_time_us 5.66, 5.81 and 5.59, track_bw_mhz 0.687, 0.375 and 0.504 and rj_ps 0.583, 0.730 and 0.449 at tt, ss and ff. Its injected runs, now read after six cycles of pull-in, gave lock ranges of 87.4, 73.1 and 97.7% of the reference and phases at zero detuning of 19.68, 19.86 and 19.00 ps, with the two halves of the judged edges within 0.013, 0.040 and 0.007 ps. The longer injected runs add about 40 to 56 s, estimated from their length, to the bench's 244 to 390 s of ngspice CPU.

### Closed loop on the pulsed switch

On the pulsed switch and the sampled detector the loop bench places its presets about the code at which the core's own decisions split, not about the offset bench's figure. Span pairs choose the band, starting at band 3, 1 and 4 at tt, ss and ff for 1.0 GHz. Ring-only fits at the code nearest zero detuning and at codes 0.6% below and above fref give the trim line. A ring-only injected run from each outer fit, judged after twelve cycles of pull-in by its drift (at least four judged edges, halves within 0.1 ps), establishes a lower bound of the lock range on that side, and a run that loses lock is repeated at 0.4%. The split run holds the tap-only cut at the middle code with constant codes. It pulls in for eight cycles from the tap aligned to the refp and refn crossing, judges four, and then moves ten single reference edges by ±0.5 to ±5 ps in alternating sign. Each cycle's bbq decision is read against that cycle's own tap phase, and the split is the phase where the decisions turn from early to late. The edge runs' phase line gives a first split code, and the presets sit 2.5 codes below and above it, held within a quarter of the established range of fref and of the split, and never nearer the split than one code. The split code is then read where the ten-cycle runs' phase line meets the split phase, and the phase-step run starts there from its own fit. The ten-cycle runs must decide with opposite signs, each moving the accumulator towards that code. The split was not confirmed within one code by runs at the codes either side of it.

| Figure | Definition |
|---|---|
| zero_work_ps | magnitude of the split run's settled phase from the refp and refn crossing, moved to zero detuning on the ten-cycle runs' slope (the log gives the sign) |
| static_err_ps | magnitude of the phase-step run's settled phase, plus the offset bench's worst seed less its nominal |
| tap_interval_ps | worst deviation of the sixteen tap intervals from T/16 over the phase-step run's 32 settled cycles |

A decision is judged only when the reference edge whose sample it carries lies within the judged cycles: the logic decides at a rising clk4 edge on bb, which the retimer took at the falling edge two cycles earlier from the detector's latest sample, so the bench judges decisions from 3.5 cycles after the end of blanking (one or two a run). Where a preset's own fit runs over a quarter of its side's established range, both presets are placed again on the presets' own trim line and fitted again; at ff and 0.8 GHz in the CI run below the first line put the low preset at -0.159% against a quarter of 0.158%, and the bench moved it from 302 to 303. Every fault is printed where it is found.

For the model's phase step the loop bench writes the model's parameters from its own runs: the band's trim line from the presets' fits, the zero-work instant, the core's split, and the injection's pull. The pull's lock range is Adler's exact map through each edge run's settled phase and detuning, the mean of the two sides, which spans the errors of the step's tail better than the ten-cycle runs' slope near zero; its cap is the phase-step run's largest correction of one reference edge after the step, with the ring's own drift a period taken out. The cap is read from the run that the model's settling is compared with, so model_match judges the shape of the model's recovery from two measured figures; the edge runs do not reach the saturation (design review R29).

### Closed loop at ss and 0.93 GHz

A loop run outside CI at a reference inside the range (development run of 2ff659a, `signoff sim signoff/napec.toml loop --corner ss --at fref_ghz=0.93`, schematic, on a machine shared with other runs) chose band 3, held lock 0.46% below and 0.71% above fref in the edge runs, split at -2.73 ps with the zero-work instant at -2.66 ps, placed the presets at 636 and 642 about a split code of 638.38 and read locked 1, static_err_ps 4.67, settle_err_pct 8.16 (7.51 ns against 8.17 ns), zero_work_ps 2.66, tap_interval_ps 0.95, lane spacing 1.39 ps, duty 32.9 to 33.1%, the worst line -44.4 dBc and power 0.418 mW, for 1,888 s of ngspice CPU. Its static error is the phase-step run's 2.61 ps plus 2.06 ps, the offset bench's worst drawn copy (0.60 ps) against its nominal copy (2.66 ps).

### Clean-clone CI run of the pulsed switch

One `.ci/run` on a clean clone of commit f6aadc7, with an empty HOME and CI=true, ran every bench on the pulsed switch and the sampled detector (schematic, ngspice 45). Its spec check ended OPEN with 18 of 25 items met, and every loop case locked. Its fault check failed: detector_swap's patch still named the first core's detector line, and band_cap_decimal stopped the model bench at ff (see Design failures, Fault check on the pulsed switch). The figures are those of the loop bench's logs.

| Figure | tt 1.0 | tt 0.8 | ss 1.0 | ss 0.8 | ff 1.0 | ff 0.8 |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| static_err_ps | 2.46 | 2.31 | 3.75 | 3.65 | 1.84 | 2.05 |
| settle_err_pct (model, transistors in ns) | 7.69 (5.70, 6.17) | 8.25 (9.05, 9.87) | 7.26 (6.28, 6.77) | 9.10 (8.98, 9.88) | 8.78 (5.55, 6.09) | 7.01 (8.12, 8.73) |
| model's pull: lock range (MHz), cap (ps) | 123.5, 11.55 | 65.2, 11.95 | 99.4, 10.91 | 67.8, 11.90 | 115.2, 11.85 | 80.7, 12.92 |
| zero_work_ps (signed) | -2.51 | -1.83 | -2.95 | -2.32 | -2.03 | -1.20 |
| core's split (ps) | -1.55 | -1.26 | -2.00 | -1.67 | -0.68 | -0.49 |
| split code | 384.35 | 538.33 | 516.74 | 404.77 | 557.47 | 304.49 |
| tap_interval_ps | 0.85 | 0.86 | 0.89 | 0.92 | 0.93 | 1.20 |
| lane_spacing_err_ps | 1.16 | 0.67 | 1.55 | 0.58 | 0.72 | 0.80 |
| lane_duty_min_pct, max | 27.7, 28.0 | 28.8, 29.0 | 31.9, 32.2 | 32.3, 32.3 | 23.2, 23.4 | 22.0, 22.1 |
| lane_line_dbc | -41.0 | -49.6 | -42.0 | -51.8 | -44.5 | -46.2 |
| absorbed_ps | -0.49 | -0.19 | -0.34 | -0.15 | -0.57 | -0.31 |
| lock range held below, above (% of fref); slope's figure | 0.58, 0.65; 8.65 | 0.40, 0.63; 6.70 | 0.41, 0.77; 8.06 | 0.39, 0.40; 6.74 | 0.48, 0.61; 6.41 | 0.63, 0.60; 7.75 |
| power_mw | 0.457 | 0.380 | 0.440 | 0.369 | 0.486 | 0.409 |
| ref_to_p0_ps | 163.5 | 171.4 | 203.5 | 214.5 | 139.6 | 155.3 |
| loop bench wall, ngspice CPU (s) | 2,027, 1,930 | 2,337, 2,378 | 2,032, 1,973 | 2,460, 2,518 | 2,762, 3,051 | 2,807, 3,099 |

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz, fmax_ghz | 0.627, 1.475 | 0.531, 1.337 | 0.726, 1.553 |
| overlap_pct, start_ok | 62.7, 1 | 54.0, 1 | 69.6, 1 |
| trim_step_ps (slope's lock range, % of fref) | 14.68 (8.03) | 9.97 (7.82) | 18.59 (9.25) |
| detector_polarity (judged, wrong) | 1 (11, 0) | 1 (11, 0) | 1 (12, 0) |
| lock_time_us, track_bw_mhz, rj_ps (model) | 5.30, 0.617, 1.70 | 5.32, 0.503, 1.77 | 5.20, 0.617, 1.96 |

Against the first injection the lane spacing fell from 16 to 24 ps to 0.58 to 1.55 ps, the worst line from about -19 dBc to -41 to -52 dBc, the absorbed phase from 41 to 55 ps to under 0.6 ps a period and static_err_ps from 12.4 to 15.1 ps to 1.8 to 3.8 ps. The phase-step run's largest correction of one reference edge is 10.9 to 12.9 ps, about 1.1 to 1.2% of the period, where the ring lost lock at 1.25% in the injection bench. The lock transient at the tracked code and the T/16 step of every case is drawn in `doc/phase_step.png` by `tools/plot_phase_step.py` from this run's loop logs.

![Phase-step runs](phase_step.png)

### Model

The real-number model in `model/` has one SystemVerilog module a block (refbuf, the injected ring, the combiners with their drivers, the detector with its retime flop, and the divide-by-four) under `napec_core_model`, which has the logic-side ports of napec_core. It reads its parameters from a plain text file named by the plusarg `+params`, and a missing file or key stops the run. The ring advances its phase at every rising reference edge by the exact solution of Adler's equation over that period, with its free-running frequency taken from the band and trim table and scaled by the supply and temperature coefficients, and injection acts only while inj_en is high. The detector decides bb = 1 when the phase lies above its split and at random (fixed seed) within its aperture, and the retime flop passes the latest decision on the falling edge of clk4. Every driver latches its enable while its phase is low. The model asserts that band and trim are legal codes, that the running phases lie 90 degrees apart and that no pulse is shorter than 40% of an output period. `model/tb/napec_model_tb.sv` closes the model around the real `napec_ctrl` with a reference generator, a 100 MHz pclk with an APB3 driver, and the supply and temperature as real signals. It checks in every case that the ring never slips while the lock flag is high, that oe changes only at a clk4 edge and that the outputs stay low without lock unless forced. `model/run.py` builds it with Icarus or Verilator and runs one case, and both simulators give the same lock times and codes.

The model bench measures its parameters at each corner from block runs of its own. It fits the ring-only core at two codes of the band nearest 0.9 GHz and at one code of the next band for the band ratio, carries the other bands by that ratio, fits the same band and code at the supply 5% higher and at the other end of the temperature range, reads the lock range and the phase at zero detuning from two injected ring-only runs, the nominal detector's split from the offset bench, and the delays from tap 0 to clk4, from refp to ref4 and from a tap to its lane load from a short deck of the output path. A fit whose ring runs far slower than its guess, too slow for its window to hold three falls, continues once from its end state at the pace of its falls. The bench then runs cold starts at both ends and the middle of the reference range and at every band edge inside it, each from eight ring phases at the release of reset, drift ramps of the supply and temperature over 20 us after lock at 0.9 GHz, and reference frequency steps of four trim steps at 0.8, 0.9 and 1.0 GHz, each made at 1,000 and at 2,000 pclk cycles (10 and 20 us) after the testbench's lock wait. lock_time_us is the longest reset-to-lock time of the cold starts, and a start that does not lock within the testbench's 15 us wait counts as that wait, so the figure is then a lower bound that fails the row. track_bw_mhz is the widest 10 to 90% bandwidth of the frequency steps (0.35 over the rise), and rj_ps the noise budget's estimate at the trim and band to which the 0.9 GHz cold start from ring phase 0 tracked.

In the CI run of b69a7d9 every cold start locked at every corner, the worst after 5.62 us at tt (0.824 GHz), 5.77 us at ss and 5.60 us at ff (both at 0.80 GHz), against the specification's 10 us. Verilator and Icarus agreed on the 0.9 GHz cold start within 0.01 us at every corner. Every drift ramp kept lock throughout, with no restart, at every corner: at ss, locked at 0.665 V and 105 C, the supply rising to 0.735 V and the temperature falling to -20 C. These are the parameters that the bench measured there.

| Parameter | tt | ss | ff |
|---|---|---|---|
| measured band, frequency at trim 512, slope | band 4, 0.94570 GHz, 238.15 kHz a code | band 2, 0.99921 GHz, 222.38 kHz a code | band 5, 0.98318 GHz, 263.54 kHz a code |
| band ratio | 1.09142 | 1.10389 | 1.07805 |
| lock range | 808.4 MHz (90.6% of 0.892 GHz) | 715.3 MHz (75.6% of 0.946 GHz) | 926.9 MHz (100.1% of 0.926 GHz) |
| phase at zero detuning | 18.99 ps | 18.88 ps | 18.63 ps |
| detector split | 10.82 ps | 9.20 ps | 11.92 ps |
| refbuf, clk4, ref4 and phase delays | 29.2, 95.5, 36.0, 119.4 ps | 36.9, 107.7, 51.8, 144.5 ps | 23.9, 95.4, 26.7, 111.2 ps |
| supply coefficient | 0.097 a volt | 0.228 a volt | 0.080 a volt |
| temperature coefficient | -2.1e-5 a kelvin (to 105 C) | -2.3e-4 a kelvin (to 25 C) | +1.2e-4 a kelvin (to 105 C) |

At ss the ring-only deck has no operating point at -20 C, so the temperature fit there runs at 25 C and the ramp to -20 C follows that coefficient. The trim dithers by about a code around its tracked value and goes on creeping for tens of microseconds after lock as tracking's gain falls, so a step's rise depends on when it comes: over the two instants and three references the bandwidths read 0.14 to 0.68 MHz at tt, 0.06 to 0.74 MHz at ss and 0.06 to 0.78 MHz at ff, the widest at 1.0 GHz at every corner, against the specification's 1 MHz. The figure is the widest of six steps, not a bound over every instant.

| Row (model, CI run of b69a7d9) | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_us, worst of the cold starts | at most 10 us | 5.62 | 5.77 | 5.60 |
| track_bw_mhz, widest of the frequency steps | at most 1 MHz | 0.684 | 0.738 | 0.782 |
| rj_ps, noise budget at the tracked point of 0.9 GHz (estimate) | at most 4 ps | 0.577 | 0.711 | 0.457 |

The CI run of 4eba3ac read lock_time_us as 5.62, 5.75 and 5.61 us, track_bw_mhz as 0.684, 0.370 and 0.507 MHz and rj_ps as 0.593, 0.713 and 0.468 ps at tt, ss and ff, from its own block runs. The CI run of 8879479, whose injected runs are read after six cycles of pull-in and judged by their drift, read 5.66, 5.81 and 5.59 us, 0.687, 0.375 and 0.504 MHz and 0.583, 0.730 and 0.449 ps. The tracking bandwidth samples the trim's dither at six steps, and moved with the sixth digit of the band table (see Design failures). The tables of this section are from the CI run of b69a7d9.

Start-up timing from the model, reset release to the lock flag, over the eight ring phases at each reference of the cold starts (CI run of b69a7d9):

| Corner | Reference (GHz) | Lock time (us) | Band | Trim |
|---|---|---|---|---|
| tt | 0.80000 | 5.59 to 5.62 | 6 | 568 |
| tt | 0.82101 | 5.38 to 5.40 | 6 | 675 |
| tt | 0.82376 | 5.37 to 5.62 | 5 or 6 | 341 or 689 |
| tt | 0.89607 | 4.96 to 5.20 | 4 or 5 | 331 or 677 |
| tt | 0.89908 | 4.99 to 5.03 | 4 | 344 |
| tt | 0.97799 | 4.58 to 4.60 | 4 | 680 |
| tt | 0.98127 | 4.57 to 4.76 | 3 or 4 | 347 or 695 |
| tt | 1.00000 | 4.55 to 4.58 | 3 | 419 |
| ss | 0.80000 | 5.51 to 5.77 | 4 | 436 |
| ss | 0.80203 | 5.66 to 5.70 | 4 | 447 to 448 |
| ss | 0.82730 | 5.28 to 5.52 | 4 | 588 |
| ss | 0.88535 | 5.20 to 5.39 | 3 | 451 |
| ss | 0.90000 | 5.15 to 5.17 | 3 | 524 |
| ss | 0.91324 | 5.03 to 5.07 | 3 | 591 |
| ss | 0.97733 | 4.75 to 4.78 | 2 | 454 to 455 |
| ss | 1.00000 | 4.54 to 4.75 | 2 | 558 to 559 |
| ff | 0.80000 | 5.34 to 5.60 | 7 | 328 |
| ff | 0.84825 | 5.11 to 5.13 | 7 | 543 |
| ff | 0.90000 | 4.99 to 5.03 | 6 | 485 |
| ff | 0.91446 | 4.77 to 4.80 | 6 | 545 to 546 |
| ff | 0.96185 | 4.63 to 4.67 | 5 | 454 to 455 |
| ff | 0.98584 | 4.44 to 4.66 | 5 | 546 to 547 |
| ff | 1.00000 | 4.37 to 4.44 | 5 | 601 to 602 |

The references other than the ends and 0.9 GHz lie just inside and outside each edge of a band's trim range in the model's band table, where band search may take either neighbour, as it does at three of them at tt. The bias wait, band search, trim acquisition and lock windows count fixed numbers of reference-counter advances, so the lock time goes nearly as the reference period: 5.6 us at 0.8 GHz and 4.4 to 4.8 us at 1.0 GHz.

`doc/lock_transient.png`, drawn by `tools/plot_lock.py` from the Verilator cold starts at 0.9 GHz of the same CI run, shows the trim, the band and the lock flag from the release of reset at each corner.

The loop bench runs the same T/16 reference step in the model as in its phase-step run, with the parameters of its own run (the fitted band, the lock range and phase at zero detuning of the ten-cycle runs, the offset bench's split and the buffer delay), and prints settle_err_pct, the model's settling against the transistors' in per cent. In the CI run of 8d5e5bc the model settled 8.2 to 10.3% later than the transistors at the six cases, because its first stepped cycle leaves a few per cent of the step where the transistor ring leaves almost none.

| Corner, fref | Model settling | Phase-step run settling | settle_err_pct |
|---|---|---|---|
| tt, 1.0 GHz | 1.544 ns | 1.407 ns | 9.79 |
| tt, 0.8 GHz | 1.927 ns | 1.770 ns | 8.85 |
| ss, 1.0 GHz | 1.552 ns | 1.432 ns | 8.37 |
| ss, 0.8 GHz | 1.942 ns | 1.795 ns | 8.18 |
| ff, 1.0 GHz | 1.541 ns | 1.397 ns | 10.28 |
| ff, 0.8 GHz | 1.921 ns | 1.752 ns | 9.66 |

### Model on the pulsed switch

On the core with the pulsed switch and the sampled detector the model bench drives the switch and both samplers from the reference tree in its delay deck, with the pair held at mid-swing. Its two injected ring-only runs continue the first fit at references 0.15% above and below the ring's free-running frequency and pull in for ten cycles, and lock_range_hz and centre_s come from their settled phases through Adler's relation. That figure is the phase slope near lock, 7.1 to 8.0% of fref. The core holds lock over a much narrower range, because the pulse corrects only while the pair switches and its correction saturates within tens of picoseconds: the injection bench held the ring 0.3% off on both sides at every corner and lost it 1.25% off at tt (development runs, schematic). The model's ring still applies Adler's exact correction with the slope's range, so its settling, tracking and the noise budget's high-pass follow the small-signal slope, while its pull-in from a large detuning is optimistic. A correction curve measured from transistor runs at fixed detunings (design review R29) is not built. The model's parameter file carries pull_cap_s, the largest correction of one reference edge; the loop bench sets it from its phase-step run for the model's step (Closed loop on the pulsed switch), while this bench's runs show no saturation and set it to zero, which leaves Adler's correction whole.

Trim acquisition hands the ring to injection 0.52 to 0.66% off the reference in the widest case at each corner, and 23 to 30 starts a corner hand over more than 0.3% off. The model locks every one of them. No transistor run has shown lock from that far, so the lock times below describe starts that the core is not shown to make.

The figures are development runs of 544a07f, each `signoff sim signoff/napec.toml model --corner tt` (or ss, ff) on two cores from a copy whose pools ran two jobs at a time, and runs of 976ea12 and 42b6ce5 gave the same figures to their printed digits. The bench took 8.3, 8.6 and 15.0 CPU minutes of ngspice at tt, ss and ff, so ff is over the bench's budget of 12. They are schematic block runs and the model around the logic, and rj_ps is an estimate.

| Parameter | tt | ss | ff |
|---|---|---|---|
| measured band, frequency at trim 512, slope | band 4, 0.94784 GHz, 239.14 kHz a code | band 3, 0.90446 GHz, 203.18 kHz a code | band 6, 0.91578 GHz, 246.70 kHz a code |
| band ratio | 1.09166 | 1.10449 | 1.08059 |
| lock range from the phase slope | 71.18 MHz (7.73% of 0.921 GHz) | 62.76 MHz (7.12% of 0.882 GHz) | 70.93 MHz (7.99% of 0.888 GHz) |
| phase at zero detuning | -2.26 ps | -3.08 ps | -1.56 ps |
| detector split | -1.59 ps | -2.55 ps | -0.59 ps |
| refbuf, clk4, ref4 and phase delays | 46.1, 95.5, 36.4, 119.4 ps | 62.2, 107.7, 51.9, 144.6 ps | 35.9, 95.4, 27.0, 111.1 ps |
| supply coefficient | 0.082 a volt | 0.220 a volt | 0.072 a volt |
| temperature coefficient | -2.0e-5 a kelvin (to 105 C) | -2.3e-4 a kelvin (to -20 C) | +1.4e-4 a kelvin (to 105 C) |
| widest hand-over to injection, starts over 0.3% | -0.58%, 30 of 72 | +0.52%, 29 of 56 | -0.66%, 23 of 56 |
| switch on a period (noise budget) | 15.5 ps | 22.1 ps | 11.8 ps |

| Row (model, development runs of 544a07f) | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_us, worst of the cold starts | at most 10 us | 5.30 | 5.32 | 5.20 |
| track_bw_mhz, widest of the frequency steps | at most 1 MHz | 0.617 | 0.503 | 0.617 |
| rj_ps, noise budget at the tracked point of 0.9 GHz (estimate) | at most 4 ps | 1.70 | 1.77 | 1.96 |

Every cold start locked, in 4.21 to 5.30 us at tt, 4.19 to 5.32 us at ss and 4.19 to 5.20 us at ff, every drift ramp kept lock, and Verilator agreed with Icarus on the 0.9 GHz start within 0.04 us. The six frequency steps read 0.16 to 0.62 MHz at tt, 0.36 to 0.50 MHz at ss and 0.10 to 0.62 MHz at ff. The noise budget's estimate rose from the 0.45 to 0.73 ps of the CI run of 8879479 because the injection's high-pass now has its corner at about 71 MHz, not 0.7 to 0.9 GHz, so the ring (1.08, 1.29 and 1.12 ps) and the trim DAC with the bias (1.18, 0.98 and 1.52 ps) lead it. The budget keeps the continuous first-order high-pass, which at this lock range reads about 1.6 times less power at low offsets than the sampled form of design review R35, and the switch's noise is read with the switch on at tap 0's falling crossing and weighted by the pulse's share of the period.

### Noise budget

`model/noise_budget.py` estimates the random jitter from device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse sensitivity comes from one free-running ring-only transient with 20 charge kicks (16 of 50 aC on tap 0 across the cycle, two of twice that charge one period after their twins to check linearity within 10%, and two into vring), read against the same run without kicks. Charge put on tap 0 while it is high flows into vring, which relaxes with a time constant of about 1 ns and drags the phase, so each kick is fitted as an immediate phase step plus a vring step with one shared gain. The noise sources come from `.noise` at 32 points of the cycle, with one stage's terminals held at the transient's voltages, PMOS and NMOS drain noise read apart. The ring's phase noise follows from the two in the Hajimiri and Lee form, and is shaped by the injection's first-order high-pass with its corner at the lock range. The reference buffer, tapbuf, combiner and driver each add a jitter from their `.noise` output density over their slew at the crossing, with every other node held at that instant's voltage. Every source is integrated from 1 MHz to fref/2. The BSIM-CMG model card gives no noise parameters of its own, so the compiled defaults apply.

The figures below are estimates from the budget's development runs at 1.0 GHz (band 3 trim 393 at tt, band 1 trim 108 at ss, band 4 trim 312 at ff, lock range 0.806 of fref, schematic), not from a CI run. `doc/noise_budget.png` draws the phase noise by source of the model bench's budgets in the CI run of b69a7d9 (the table below), by `model/noise_budget.py plot` from their noise_budget.json.

| Source (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring | 0.197 | 0.258 | 0.234 |
| injection pair | 0.056 | 0.076 | 0.080 |
| trim DAC and bias | 0.134 | 0.101 | 0.172 |
| refbuf | 0.158 | 0.292 | 0.111 |
| tapbuf | 0.475 | 0.584 | 0.501 |
| combiner | 0.047 | 0.101 | 0.028 |
| driver | 0.090 | 0.156 | 0.054 |
| total | 0.567 | 0.737 | 0.598 |

The held-bias edge method counts noise at the crossing bias for longer than a real transition lasts, so the tapbuf's share, the largest, is pessimistic. The capacitor bank switches, gate noise, the detector and the dividers are not counted. Inside the model bench the budget runs at the model's tracked point at 0.9 GHz, with the lock range that the bench measured. In the CI run of b69a7d9 it gave these estimates (schematic block runs, the model's codes):

| Source (ps rms, estimate) | tt, band 4 trim 344 | ss, band 3 trim 524 | ff, band 6 trim 485 |
|---|---|---|---|
| ring | 0.223 | 0.253 | 0.187 |
| injection pair | 0.071 | 0.072 | 0.066 |
| trim DAC and bias | 0.135 | 0.109 | 0.149 |
| refbuf | 0.158 | 0.292 | 0.111 |
| tapbuf | 0.473 | 0.555 | 0.363 |
| combiner | 0.047 | 0.098 | 0.028 |
| driver | 0.095 | 0.147 | 0.054 |
| rj_ps | 0.577 | 0.711 | 0.457 |

### Logic bench

The logic bench runs the model's testbench around the real logic in Verilator and in Icarus, 18 cases in each, and the Icarus reset test. It takes the model's parameters from `tests/cases/model/tt.params`, written from the typical corner's figures of the CI run of 79f4d77, and for the lock-lost case from `tt_narrow.params`, the same file with the Injection budget's planned lock range of 2% of fref, because the measured range of 0.72 of fref holds an 8% reference step without a slip.

| Case | What must hold |
|---|---|
| cold starts at 0.8, 0.9 and 1.0 GHz, and at 1.0 GHz from the ring's other half phase | lock flag within 10 us, outputs only after lock |
| references at 0.6 and 1.6 GHz | failure state, cal_fail set, outputs and injection low |
| reference lost and returned | ref_lost set, trim frozen, relock after the return |
| clk4 stopped | ring_fail reads without clk4 |
| register write while clk4 is stopped | pslverr after 64 pclk cycles, timeout bit set and cleared |
| warm start one band off, and 400 codes off | fall-back to band search and lock in the right band within 10 us |
| hold with the ring drifting 0.1% | lock flag and all four outputs keep running, trim frozen |
| band override | the register's band, trim acquired in it |
| each output enable and force switched | the output rule, no cut pulse |
| drift ramps after lock to 0.665 V and 105 C, and to 0.735 V and -20 C, over 10 us | lock kept or regained |
| an 8% reference step on the planned lock range | flag falls within 12 slips, band search restarts, relock within 10 us |
| reset test (Icarus) | no output unknown at the release of reset or in the first clk4 cycles |

In the CI run the logic bench printed failures = 0 and unknown_outputs = 0. The fault restart_dropped, in which the sequencer restarts band search after lost lock windows in warm start only, fails the lock-lost case in both simulators.

### Simulation cost

The clean-clone CI run of f6aadc7 started every bench run at once on 8 cores, with `make test` beside them, and took 3,323 s (55 minutes) in all: packages 13 s, build 1 s, spec check 2,862 s, fault check 446 s (cut short by the two faults that did not run, see Design failures) and the tests 358 s beside the spec check (906 passed and the one listed miss). The ngspice CPU of the spec check was 20,543 s (342 minutes), 14,949 s of it in the six loop runs, with the flow's tools beside it. The CPU time is the bench's own count of its ngspice children, or for the flow of its tools, with every core busy.

| Bench run | What ran | Wall time | CPU time |
|---|---|---|---|
| ring, tt, ss, ff | 16 free runs, two lock runs and the injected runs of the trim step, eight DAC draws, three at a time | 2,784, 2,808 and 2,861 s | 1,121, 1,189 and 1,335 s |
| polarity, tt, ss, ff | one ring-only search run and a 12-edge whole-core sweep | 331, 279 and 467 s | 108, 90 and 154 s |
| model, tt, ss, ff | block fits, two injected runs, the delay deck, the detector split, the model cases in Icarus and Verilator and the noise budget | 2,414, 2,381 and 2,682 s | 421, 413 and 763 s |
| logic | both simulators, 18 cases each, and the reset test | 195 s | |
| flow | the stock OpenROAD flow from synthesis to a routed GDS, the layout session and OpenSTA at the slow and fast Liberty | 1,250 s | 757 s of Yosys, OpenROAD, KLayout and OpenSTA |
| loop, tt, 1.0 and 0.8 GHz | span pairs, three lock fits, two edge runs, the split run, the offset deck, three fits at the presets and the rule's code, the agreement run and its tap-only cut, two ten-cycle runs, two settling runs, a fit at the split code where it differs, the phase-step run and the model's step | 2,027 and 2,337 s | 1,930 and 2,378 s |
| loop, ss, 1.0 and 0.8 GHz | as tt | 2,032 and 2,460 s | 1,973 and 2,518 s |
| loop, ff, 1.0 and 0.8 GHz | as tt at 2.5 ps, with a second round of presets at 1.0 GHz and presets placed again at 0.8 GHz | 2,762 and 2,807 s | 3,051 and 3,099 s |

A loop run costs 32 to 52 ngspice CPU minutes against a target of 25, and the run at tt and 1.0 GHz spent 766 s in its phase-step run, 695 s of wall time in the offset deck beside the chain and 368 s in the split run. Its chain is serial: the band's span pairs, the lock fits, the edge runs and the split run, the fits at the presets, the ten-cycle pair and the phase-step run, with the offset deck beside it. Two later clean-clone CI runs, of 806c711 and of 5c208f9 (this revision's code), took 3,133 s and 3,026 s (52 and 50 minutes); every spec figure equalled the first run's, and their loop runs cost 1,644 to 2,648 s and 1,735 to 2,757 s of ngspice CPU. In the first run's fault check restart_dropped's logic bench took 54 s and slow_corner_fast_liberty's flow bench 443 s wall and 684 s of CPU, both caught; the band_cap_decimal copy's model bench ran 241 to 252 s at each corner before ff stopped.

## Simulation method

Ring decks (the ring bench, the loop bench's fits and the polarity bench's search) hold the core less its dividers, retime flop and output path, with the reference buffer kept, because a held reference leaves refn at vdd and turns on the tap 8 injection device as in the whole core. They start from an operating point with vbp, vring and the sixteen taps held by `.ic`, either all at zero (the quiet start) or in the alternating latched state, in which both taps of each pair are equal and successive pairs alternate. A ring run is read as latched when its last cycle has no full swing, and as unsettled when it has started but its window's two halves differ by more than 0.1%, in which case it continues from its end state at most three times. The first window of every start is sized, by corner, as a settling time and a count of cycles, so that a latched start settles without a continuation. Every run fails above 0.5 mV of vring drift over its measuring window. Frequency runs step at 5 ps at tt and ss. At ff, where the kit's gate-tunnelling model fails ngspice's Newton step at 4 ps and more on full-swing edges, latched starts step at 3.3 ps and quiet starts at 2.5 ps, each repeated at a shorter step if it stops, and injected runs step at 2.5 ps. An injected ring-only run, in the model bench and the loop bench alike, is read over four reference edges after six cycles of pull-in, and counts as locked only when the mean phase of its first two judged edges and that of its last two agree within 0.1 ps. Nominal decks merge parallel transistors of one subcircuit (same nodes, model and sizes) into one instance with a multiplier, which is exact without mismatch; decks with threshold draws keep every instance.

The whole core has no operating point of its own, because its dividers and enable latches hold dynamic or bistable nodes, and a start under `uic` kicks vbp and vring through the kit's internal device nodes. Whole-core decks therefore continue a ring-only run's last state at the same band and code from an operating point in which every node of the core is held by `.ic`, the nodes that the ring-only cut lacks at zero. Closed-loop decks run under trap at a 2.5 ps step, and a whole-core run that stops with a timestep too small is repeated at 2 ps and then 1.5 ps. The loop bench's ten-cycle runs hold the core less its combiners, their loads and the drivers, with each combiner input as an inverter of the fins it drives (three nmos and four pmos) into a 0.15 fF wire load, about three fifths of the whole core's cost a time point. The trim DAC's current is solved in DC at 22 basis codes for each of eight mismatch draws, and every code's current follows by superposition. The detector offset bench drives each copy's tap pair from vss to the corner's vring with the ring's own edges (a 0.056-period fall and a 0.075-period rise, 10 to 90%), moves each copy's crossing between cycles by a successive approximation driven by that copy's own decisions, over -12 to +52 ps in seven cycles down to the 0.5 ps resolution, then sweeps eight points 0.5 ps apart around the result, all in one deck, and reads each decision at 0.9 of a period, just before the retime flop takes it at the next reference edge. Mismatch is a 15 mV sigma threshold draw on every transistor instance.

The logic's timing at 105 C and -20 C rests on the supply margin of the kit's Liberty corners (SS 0.63 V 100 C and FF 0.77 V 0 C), which stop short of the IP's temperature range (Logic, Layout).
