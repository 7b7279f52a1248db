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

This revision replaces the injection. Tap 0 and tap 8 are shorted by one NMOS switch for a short pulse at the rising reference edge, launched from the root of the reference tree, and the detector samples the pair at the same instant through gates from the same tree (datasheet, Blocks). The loop bench reads the lock range on both sides of fref from ring-only edge runs, the core's own split from displaced reference edges, places its presets about that split and starts the phase-step run there, and prints the zero-work instant, the tap intervals, the absorbed phase and the lane figures. The model's injection now takes its small-signal pull from the edge runs and saturates at the largest correction of one reference edge that the phase-step run shows. The figures below are schematic simulations in ngspice 45, runs of the model and the logic, or the routed layout of the logic, from one `.ci/run` on a clean clone of commit f6aadc7, with nothing beside it, an empty HOME and CI set, run here on 2026-12-22 (the CI run). Its spec check ended OPEN; its fault check could not apply detector_swap to the new core and stopped on band_cap_decimal at ff, which the commits after it address (below). Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.627 GHz | 0.531 GHz | 0.726 GHz | ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.475 GHz | 1.337 GHz | 1.553 GHz | ring bench |
| Least overlap of adjacent bands | at least 20% | 62.7% | 54.0% | 69.6% | ring bench |
| Ring starts in every band, from the quiet and the alternating latched state | 1 | 1 | 1 | 1 | ring bench |
| Trim step in injected phase, worst of eight draws (project row, open) | at most 4 ps | 14.68 ps | 9.97 ps | 18.59 ps | ring bench |
| Detector decisions in the core against the measured sign (project row) | 1 | 1 | 1 | 1 | polarity bench |
| Closed loop locked, 1.0 and 0.8 GHz | 1 | 1 and 1 | 1 and 1 | 1 and 1 | loop bench, two-run form |
| Power in lock, all four outputs loaded, 1.0 and 0.8 GHz | at most 10 mW (tt) | 0.457 and 0.380 mW | 0.440 and 0.369 mW | 0.486 and 0.409 mW | loop bench, phase-step run |
| Static phase error, tracking plus the worst seed, 1.0 and 0.8 GHz | at most 10 ps | 2.46 and 2.31 ps | 3.75 and 3.65 ps | 1.84 and 2.05 ps | loop bench, phase-step run and detector offsets |
| Settling after a T/16 reference step, model against transistors, 1.0 and 0.8 GHz | at most 20% | 7.69 and 8.25% | 7.26 and 9.10% | 8.78 and 7.01% | loop bench, phase-step run and the model |
| Zero-work instant from the refp and refn crossing, 1.0 and 0.8 GHz (project row, open) | at most 2 ps | -2.51 and -1.83 ps | -2.95 and -2.32 ps | -2.03 and -1.20 ps | loop bench, split run and ten-cycle runs |
| Largest tap interval off T/16, 1.0 and 0.8 GHz (project row, open) | at most 0.5 ps | 0.85 and 0.86 ps | 0.89 and 0.92 ps | 0.93 and 1.20 ps | loop bench, phase-step run |
| Failed checks of the logic bench, Icarus and Verilator | 0 | 0 | | | logic bench |
| Outputs unknown after reset, Icarus | 0 | 0 | | | logic bench |
| Routing violations and opens of the logic after the OpenROAD flow | 0 | 0 | | | flow bench, layout |
| Worst setup slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0477 ns | | | flow bench, layout |
| Worst hold slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0234 ns | | | flow bench, layout |
| Core area of the routed logic (reported) | | 869.3 um2 | | | flow bench, layout |
| Reset to lock, worst over the reference range | at most 10 us | 5.30 us | 5.32 us | 5.20 us | model bench, model around the logic |
| Frequency-tracking bandwidth, widest of the steps | at most 1 MHz | 0.617 MHz | 0.503 MHz | 0.617 MHz | model bench, model around the logic |
| Random jitter from 1 MHz to fref/2, an estimate | at most 4 ps | 1.70 ps | 1.77 ps | 1.96 ps | model bench, noise budget |

The injection no longer works hard in lock. The ring-only edge runs hold lock 0.39 to 0.63% below and 0.40 to 0.77% above fref (lower bounds), the zero-work instant lies 1.20 to 2.95 ps before the refp and refn crossing and the core's split 0.57 to 1.35 ps after it, so the tracked code runs within 0.57 MHz of fref and the injected stage absorbs 0.15 to 0.57 ps a period, against 41 to 55 ps on the first injection. At the lane loads of the phase-step run, nominal, the worst adjacent spacing error is 0.58 to 1.55 ps and the worst line at k·fref -41.0 to -51.8 dBc, against 16 to 24 ps and about -19 dBc before; the duty, 22 to 32%, is still the tapbuf's (datasheet, Clean-clone CI run of the pulsed switch). These are figures, not rows: the spur bench will hold spur, spacing and duty over the mismatch seeds. static_phase is met at every corner and both reference ends. The zero-work instant is over its 2 ps at four of the six cases and every tap interval at the injected crossing is 0.85 to 1.20 ps off T/16, against 0.5, so both project rows stay open. The trim step reads 10 to 19 ps, because one LSB of today's DAC moves the tap much further when the lock range is this narrow; the DAC is the next part to change.

The model bench's rows held at every corner. Its noise estimate rose to 1.70 to 1.96 ps, because the injection's high-pass now has its corner near 60 to 70 MHz rather than near fref. The logic bench passed every case in both simulators, and the flow bench read the routed logic as before: 2,988 cells on a core of 869.3 um2 with no route violation, 47.7 ps of setup slack at the slow Liberty and 23.4 ps of hold slack at the fast one.

After the CI run, detector_swap swaps the sampled detector's inputs (the polarity bench then read agree 0 at tt on a patched copy), the model bench restarts a ring-only fit from the state that gave an operating point where a faulted band's continuation finds none, and the benches share their log and CPU helpers. band_cap_decimal is on the pending list: on the new core the model bench's first band at ff is itself the faulted band, where its injected runs have not settled after ten cycles and its supply fit finds no operating point, so the bench stops before the model runs (doc/failures.md, Fault check on the pulsed switch). The CI run took 3,323 s (55 minutes) in all, with 3,099 ngspice CPU seconds in the costliest loop run against a target of 25 minutes (datasheet, Simulation cost). A later `.ci/run` on a clean clone of commit 5c208f9, which holds all of this revision's code, took 3,026 s (50 minutes) and ended SIGNOFF OPEN: every figure of its spec check equals the first run's to its printed digits, its fault check caught detector_swap, restart_dropped and slow_corner_fast_liberty with band_cap_decimal open, `make test` passed 912 tests with the one listed miss, and its loop runs cost 1,735 to 2,757 ngspice CPU seconds (29 to 46 minutes). Later commits change only the docs.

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
