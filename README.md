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

This revision adds the logic's layout and the loop bench's figures of the lanes and the injected phase, without changing a circuit. The logic goes through the kit's stock OpenROAD flow and is timed on its routed layout at the slow and fast Liberty, with a fourth fault in the flow's inputs. The loop bench's phase-step run prints, nominal, the lanes' spacing, duty and lines at k·fref and the sixteen tap intervals, with the phase absorbed a period and the phase at zero detuning. Injected runs count as locked only when their phase no longer drifts, and every deck prints the stop that it checks, so the loop bench runs at any reference in the range. The figures below are schematic simulations in ngspice 45, runs of the model and the logic, or the routed layout of the logic, from one `.ci/run` on a clean clone of commit 8879479, with nothing beside it, an empty HOME and CI set, run here on 2026-12-22 (the CI run). Later commits change only the docs. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.626 GHz | 0.532 GHz | 0.723 GHz | ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.471 GHz | 1.338 GHz | 1.545 GHz | ring bench |
| Least overlap of adjacent bands | at least 20% | 62.9% | 53.9% | 69.7% | ring bench |
| Ring starts in every band, from the quiet and the alternating latched state | 1 | 1 | 1 | 1 | ring bench |
| Trim step in injected phase, worst of eight draws (project row) | at most 4 ps | 1.20 ps | 0.92 ps | 5.56 ps | ring bench |
| Detector decisions in the core against the measured sign (project row) | 1 | 1 | 1 | 1 | polarity bench |
| Closed loop locked, 1.0 and 0.8 GHz | 1 | 1 and 1 | 1 and 1 | 1 and 1 | loop bench, two-run form |
| Power in lock, all four outputs loaded, 1.0 and 0.8 GHz | at most 10 mW (tt) | 0.447 and 0.372 mW | 0.426 and 0.363 mW | 0.476 and 0.400 mW | loop bench, phase-step run |
| Static phase error, tracking plus the worst seed, 1.0 and 0.8 GHz | at most 10 ps | 13.33 and 14.69 ps | 12.37 and 13.16 ps | 13.29 and 15.10 ps | loop bench, phase-step run and detector offsets |
| Settling after a T/16 reference step, model against transistors, 1.0 and 0.8 GHz | at most 20% | 9.73 and 8.61% | 8.27 and 8.17% | 10.43 and 9.27% | loop bench, phase-step run and the model |
| Failed checks of the logic bench, Icarus and Verilator | 0 | 0 | | | logic bench |
| Outputs unknown after reset, Icarus | 0 | 0 | | | logic bench |
| Routing violations and opens of the logic after the OpenROAD flow | 0 | 0 | | | flow bench, layout |
| Worst setup slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0477 ns | | | flow bench, layout |
| Worst hold slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0234 ns | | | flow bench, layout |
| Core area of the routed logic (reported) | | 869.3 um2 | | | flow bench, layout |
| Reset to lock, worst over the reference range | at most 10 us | 5.66 us | 5.81 us | 5.59 us | model bench, model around the logic |
| Frequency-tracking bandwidth, widest of the steps | at most 1 MHz | 0.687 MHz | 0.375 MHz | 0.504 MHz | model bench, model around the logic |
| Random jitter from 1 MHz to fref/2, an estimate | at most 4 ps | 0.583 ps | 0.730 ps | 0.449 ps | model bench, noise budget |

Against the previous revision's CI run (of 4eba3ac), every ring, polarity and loop figure is the same to its printed digits. The model bench's figures moved by up to 0.06 us, 0.005 MHz and 0.02 ps, because its injected runs are now read after six cycles of pull-in, not two.

The loop bench runs the two-run form at every corner and both reference ends. At each, the ten-cycle runs from both presets decide towards the tracked code, the two behavioural settling runs hold it within a code and a half, and the phase-step run at the tracked code settles after the T/16 step with a settled spread under 0.1 ps, so locked is 1 at all six. At ff the one-sided lock range that the ring bench reads from quiet taps, 10% and 13% below the free-running frequency, is only 30.8%, so the DAC's worst step reads 5.56 ps, over the 4 ps of the trim step row.

The injection works hardest where the loop holds it. The phase-step run reads the pair's phase at zero detuning 19.0 to 22.3 ps after the refp and refn crossing, the tracked code 41 to 55 ps of phase a period fast (absorbed_ps), the widest tap interval 5.9 to 13.6 ps off T/16, and at the lane loads a worst adjacent spacing error of 16.3 to 23.7 ps, duty of 19.6 to 35.6% and a worst line at k·fref of -16.8 to -20.8 dBc, against the 4 ps, 50 ± 3% and -32 dBc that the spur bench will hold over the mismatch seeds (datasheet, Lanes and injected phase). These are figures, not rows. The detector decides late. Its offset bench reads 8.9 to 12.4 ps after the refp and refn crossing, and the ten-cycle decisions place the split in the core later still, because the tap pair crosses near 0.1 V under the injection pair, where the NMOS input pair has almost no overdrive. Tracking therefore holds the tap 8 to 12 ps after the reference, and static_phase stays open.

The logic bench passed every case in both simulators. In the model bench every cold start locked at every corner, from eight ring phases at each of seven or eight references across the range, and every supply and temperature ramp after lock kept lock (datasheet, Model). The noise budget's estimates at the model's tracked points are 0.45 to 0.73 ps rms. The flow bench runs the logic through the kit's stock OpenROAD flow and times the routed layout in OpenSTA at the slow and fast Liberty, one at a time (datasheet, Logic, Layout): 2,988 cells and 371 registers on a core of 869.3 um2 at 43.6% utilisation, with no route violation, 47.7 ps of setup slack at the slow Liberty and 23.4 ps of hold slack at the fast one.

The sign-off's fault check runs four faults on patched copies: detector_swap through the polarity bench, restart_dropped through the logic bench, band_cap_decimal (a band capacitor drawn ten times too large) through the model bench, where the cold starts at ff never lock and lock_time_us reads the 15 us wait, and slow_corner_fast_liberty (the flow's slow corner given the fast Liberty) through the flow bench, whose setup_slack_ns reads -0.3287. All four faults were caught. The CI run took 2,735 s (46 minutes) in all and ended SIGNOFF OPEN, with 252 ngspice CPU minutes in its spec check and each loop run 25 to 38 CPU minutes (datasheet, Simulation cost).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `ring.sp` and `napec_core.sp` |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic, and `run.sh`, which runs the kit's stock flow on them |
| `rtl/` | the logic in SystemVerilog (`napec_ctrl`, the top, with `napec_seq`, `napec_count`, `napec_lock`, `napec_track` and `napec_regs`) |
| `model/` | the real-number SystemVerilog model of napec_core (one module a block), its testbench around the real logic, `run.py`, which builds and runs it in Icarus or Verilator, and `noise_budget.py`, the phase noise and jitter estimate |
| `benches/` | the sign-off benches (`ring.py`, `loop.py`, `polarity.py`, `model.py`, `logic.py`, `flow.py` with its OpenROAD and OpenSTA sessions), their library `napec/`, the d_cosim wrapper of the logic and the behavioural blocks |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, the RTL testbenches, the model runner, the co-simulation and the circuit check, the model's parameter files for the logic bench in `tests/cases/model/`, and the fault patches in `tests/faults/` |
| `tools/` | `check_circuits.py`, which fails any element in `circuits/` other than a transistor, capacitor, resistor or subcircuit call, `plot_tuning.py`, which draws the tuning curves from a sign-off run's ring tables, `plot_lock.py`, which draws the model's lock transient from the model bench's Verilator cold starts, `plot_phase_step.py`, which draws the tap phase of the loop bench's phase-step run at the tracked code from the bench's log, and `plot_layout.py`, which draws the routed logic from the flow's GDS |
| `doc/` | datasheet, design review findings, design failures, tuning curves, phase noise by source, the lock transient |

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

The supply and temperature drift of one band and code, too long for every landing, is `make drift`.

CI runs `.ci/run`, which installs what it needs, builds, starts `make test` beside the sign-off run and fails if it fails, prints `signoff/pending`, runs `signoff run -j 17 signoff/napec.toml` whole (all seventeen bench runs at once on the 8 cores, the ring and model runs' ngspice at a higher niceness, the flow on two threads), prints the wall time of every part and fails on anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. While designing, one bench at one corner is run with `signoff sim signoff/napec.toml BENCH --corner tt`.
