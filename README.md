# NAPEC

NAPEC is a four-phase 4 GHz receive clock for four quarter-rate 16 Gb/s lanes, on the ASAP7 predictive FinFET kit at 0.7 V ±5% and -20 to 105 C. A 0.8 to 1.0 GHz reference injection-locks an eight-stage pseudo-differential ring, and four edge-combiners turn the ring's sixteen taps into four 3.2 to 4.0 GHz outputs 90 degrees apart. There is no loop filter and no feedback divider. A slow digital loop trims the ring's free-running frequency onto the reference, so that injection stays centred.

```
ref_in ─┬─► refbuf ─┬─► inj ─────► ring (8 stages, capbank on every tap, vring from trimdac)
        │           │                 │ 16 taps
        │           │                 ├─► tapbuf x16 ─┬─► combiner x4 ─► driver x4 ─► ph0 to ph3
        │           │                 │               └─► tspc_div4 on tap 0 ─► clk4 ───────┐
        └─► bbclk ──┼─► bbpd ◄────────┘ tap 0 pair                                          │
                    │     └─► retime on clk4 fall ─► bb ────────────────────────────────────┤
                    └─► tspc_div4 ─► ref4 ──────────────────────────────────────────────────┴─► logic ─► band_t, trim, inj_en, oe
ibias ─► bias ─► vbp (trimdac), vbn
```

## Results

This revision senses each tap pair's crossing in the tapbuf, so the lanes run at 50% duty, builds the spur bench, lets the loop bench place its presets at any reference in the range, keeps a warm-started part out of band search after a slip, and gives the flow its cores beside the ngspice runs. The figures below are schematic simulations in ngspice 45, runs of the model and the logic, or the routed layout of the logic, from one `.ci/run` on a clean clone of commit 5c18e42, with nothing beside it, an empty HOME and CI set, run here on 2026-12-22 (the CI run). Its spec check ended OPEN. Rows that are not met, and every part not yet built or not yet in the sign-off, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.626 GHz | 0.532 GHz | 0.722 GHz | ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.475 GHz | 1.341 GHz | 1.546 GHz | ring bench |
| Least overlap of adjacent bands | at least 20% | 62.8% | 54.0% | 69.9% | ring bench |
| Ring starts in every band, from the quiet and the alternating latched state | 1 | 1 | 1 | 1 | ring bench |
| Trim step in injected phase, worst of eight draws (project row, open) | at most 4 ps | 14.31 ps | 9.65 ps | 18.85 ps | ring bench |
| Detector decisions in the core against the measured sign (project row) | 1 | 1 | 1 | 1 | polarity bench |
| Reference spur, spacing and duty over the eight seeds at ss | -32 dBc, 4 ps, 47 to 53% | | not in the sign-off | | spur bench, `make spur` (below) |
| Closed loop locked, 1.0 and 0.8 GHz | 1 | 1 and 1 | 1 and 1 | 1 and 1 | loop bench, two-run form |
| Power in lock, all four outputs loaded, 1.0 and 0.8 GHz | at most 10 mW (tt) | 0.501 and 0.420 mW | 0.475 and 0.396 mW | 0.554 and 0.474 mW | loop bench, phase-step run |
| Static phase error, tracking plus the worst seed, whose offset is read against the refp and refn crossing and leaves out the pulse branch's own mismatch (open item detector-aperture), 1.0 and 0.8 GHz | at most 10 ps | 2.45 and 2.93 ps | 4.45 and 3.53 ps | 2.43 and 1.55 ps | loop bench, phase-step run and detector offsets |
| Settling after a T/16 reference step, model against transistors, 1.0 and 0.8 GHz | at most 20% | 10.70 and 10.60% | 9.59 and 8.25% | 13.02 and 9.37% | loop bench, phase-step run and the model |
| Zero-work instant from the refp and refn crossing, 1.0 and 0.8 GHz (project row, open) | at most 2 ps | -2.90 and -2.31 ps | -2.97 and -2.64 ps | -2.19 and -2.02 ps | loop bench, split run and ten-cycle runs |
| Largest tap interval off T/16, 1.0 and 0.8 GHz (project row, open) | at most 0.5 ps | 0.87 and 0.71 ps | 1.05 and 0.93 ps | 0.81 and 1.01 ps | loop bench, phase-step run |
| Failed checks of the logic bench, Icarus and Verilator | 0 | 0 | | | logic bench |
| Outputs unknown after reset, Icarus | 0 | 0 | | | logic bench |
| Routing violations and opens of the logic after the OpenROAD flow | 0 | 0 | | | flow bench, layout |
| Worst setup slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0582 ns | | | flow bench, layout |
| Worst hold slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0225 ns | | | flow bench, layout |
| Core area of the routed logic (reported) | | 867.7 um2 | | | flow bench, layout |
| Reset to lock, worst over the reference range, starts in the intended state only; a start half a ring period off fails | at most 10 us | 5.21 us | 5.36 us | 5.31 us | model bench, model around the logic |
| Frequency-tracking bandwidth, widest of the steps | at most 1 MHz | 0.619 MHz | 0.592 MHz | 0.592 MHz | model bench, model around the logic |
| Random jitter from 1 MHz to fref/2, an estimate | at most 4 ps | 1.75 ps | 1.69 ps | 1.95 ps | model bench, noise budget |

The lanes now run at 49.2 to 50.2% duty at every corner and both reference ends in the loop bench's phase-step run, nominal, against 22 to 32% before, because one tapbuf on each tap pair flips both its outputs where tap j crosses tap j+8. The same runs read the worst adjacent spacing error at 0.26 to 0.87 ps and the worst line at k·fref at -51.5 to -58.7 dBc (datasheet, Lanes and injected phase). Those are nominal figures. The spur bench, which draws every device's threshold from a fixed seed and holds the core at the code where that seed's own decisions split, read -24.0 dBc, 9.59 ps and 46.1 to 54.8% at ss, 1.0 GHz and seed 1 on this core (development run), so mismatch, not the injection, now sets the lanes. Its sixteen runs cost three to five times their budget, so the bench runs outside the sign-off as `make spur` and the four rows stay open. static_phase, model_match, power and the ring's rows are met at every case; the zero-work instant (2.0 to 3.0 ps against 2) and the tap intervals (0.7 to 1.05 ps against 0.5) are not, nor is the trim step, which waits for the DAC.

The model bench's rows held at every corner. The logic bench passed every case in both simulators, among them three new cases in which a warm-started part slips after lock and must never visit band search, and the flow bench read the routed logic at 3,017 cells on a core of 867.7 um2 with no route violation, 58.2 ps of setup slack and 22.5 ps of hold slack. The fault check caught detector_swap, restart_dropped and slow_corner_fast_liberty. band_cap_decimal now fails lock_time at ff (15 us against 10) but stops the model bench's Verilator cross-check at tt, so it stays on the pending list. The CI run took 3,488 s (58 minutes) in all, and the loop runs cost 2,057 to 3,030 ngspice CPU seconds against a target of 1,500 (datasheet, Simulation cost).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `ring.sp` and `napec_core.sp` |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic, and `run.sh`, which runs the kit's stock flow on them |
| `rtl/` | the logic in SystemVerilog (`napec_ctrl`, the top, with `napec_seq`, `napec_count`, `napec_lock`, `napec_track` and `napec_regs`) |
| `model/` | the real-number SystemVerilog model of napec_core (one module a block), its testbench around the real logic, `run.py`, which builds and runs it in Icarus or Verilator, and `noise_budget.py`, the phase noise and jitter estimate |
| `benches/` | the sign-off benches (`ring.py`, `loop.py`, `polarity.py`, `model.py`, `logic.py`, `flow.py` with its OpenROAD and OpenSTA sessions), the spur bench `spur.py` with `spur.toml`, the configuration on which `make spur` runs it outside the sign-off, their library `napec/`, the d_cosim wrapper of the logic and the behavioural blocks |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, the RTL testbenches, the model runner, the co-simulation and the circuit check, the model's parameter files for the logic bench in `tests/cases/model/`, and the fault patches in `tests/faults/` |
| `tools/` | `check_circuits.py`, which fails any element in `circuits/` other than a transistor, capacitor, resistor or subcircuit call, `plot_tuning.py`, which draws the tuning curves from a sign-off run's ring tables, `plot_lock.py`, which draws the model's lock transient from the model bench's Verilator cold starts, `plot_phase_step.py`, which draws the tap phase of the loop bench's phase-step run at the tracked code from the bench's log, `labelled_runs.py`, the command line and size guard that the two plotting scripts share, and `plot_layout.py`, which draws the routed logic from the flow's GDS |
| `doc/` | datasheet, design review findings, design failures, tuning curves, phase noise by source, the model's lock transient and the loop's phase-step run |

## Tools

The project needs the machine's `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, whose rows are printed by CI. The project also needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Icarus Verilog, Verilator, Yosys with `read_slang`, GNU make and Python 3 with the packages in `requirements.txt`, which the make targets install into `build/venv`. The flow bench needs OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD, OpenSTA (`sta`) and KLayout, and `$PYTHON_EXE`, a Python with yaml for the flow's scripts and the klayout module for the layout picture.

## Use

On a fresh machine, the main job (build everything, then the whole sign-off run) is

```
make signoff
```

and the tests are

```
make test
```

The supply and temperature drift of one band and code, too long for every landing, is `make drift`. The spur bench's sixteen runs at ss (both reference ends, mcseed 1 to 8), which cost three to five times their budget, are `make spur`, and `make wires2x` runs the loop and spur benches at ss with every wire load doubled (`wscale = 2`).

CI runs `.ci/run`, which installs what it needs, builds, starts `make test` beside the sign-off run and fails if it fails, prints `signoff/pending`, runs `signoff run -j 17 signoff/napec.toml` whole (all seventeen bench runs at once on the 8 cores, every ngspice run at niceness 5 and the ring and model runs' at 10, the flow's two threads at 0), prints the wall time of every part and fails on anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. While designing, one bench at one corner is run with `signoff sim signoff/napec.toml BENCH --corner tt`.
