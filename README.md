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

This revision makes the sign-off cheaper without changing a circuit or a row. Nominal decks merge parallel transistors into one instance with a multiplier, the detector offsets come from one deck in which each copy's crossing follows its own decisions, the loop bench's ten-cycle runs leave out the combiners and drivers, the ring bench's first windows settle without continuations, and the loop bench places its band and presets by one rule from its own fits, injected runs and detector offset in place of a table of presets. The figures below are schematic simulations in ngspice 45, or runs of the model and the logic, from one `.ci/run` on a clean clone of commit 4eba3ac, with nothing beside it, an empty HOME and CI set, run here on 2026-12-21 (the CI run). Later commits change the docs, the run named in two reasons of `signoff/pending`, and the file that holds the model bench's planning values of band 4, which keep their values. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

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
| Routing violations and opens of the logic after the OpenROAD flow | 0 | 0 | | | flow bench, layout, development run of dc1e294 |
| Worst setup slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0477 ns | | | flow bench, layout, development run of dc1e294 |
| Worst hold slack, slow and fast Liberty with a 5% derate | at least 0 ns | 0.0234 ns | | | flow bench, layout, development run of dc1e294 |
| Core area of the routed logic (reported) | | 869.3 um2 | | | flow bench, layout, development run of dc1e294 |
| Reset to lock, worst over the reference range | at most 10 us | 5.62 us | 5.75 us | 5.61 us | model bench, model around the logic |
| Frequency-tracking bandwidth, widest of the steps | at most 1 MHz | 0.684 MHz | 0.370 MHz | 0.507 MHz | model bench, model around the logic |
| Random jitter from 1 MHz to fref/2, an estimate | at most 4 ps | 0.593 ps | 0.713 ps | 0.468 ps | model bench, noise budget |

Against the previous revision's CI run (of b69a7d9), every time lies within 0.25 ps (0.03 us for the lock time), every frequency within 0.15%, every percentage within 0.4 points and every power within 0.002 mW, except the tracking bandwidth, which samples the trim's dither at six steps and moves with the sixth digit of the band table (0.738 and 0.782 MHz there at ss and ff; see the design failures).

The loop bench runs the two-run form at every corner and both reference ends. At each, the ten-cycle runs from both presets decide towards the tracked code, the two behavioural settling runs hold it within a code and a half, and the phase-step run at the tracked code settles after the T/16 step with a settled spread under 0.1 ps, so locked is 1 at all six. At ff the one-sided lock range that the ring bench reads from quiet taps, 10% and 13% below the free-running frequency, is only 30.8%, so the DAC's worst step reads 5.56 ps, over the 4 ps of the trim step row.

The detector decides late. Its offset bench reads 8.9 to 12.4 ps after the refp and refn crossing, and the ten-cycle decisions place the split in the core later still, because the tap pair crosses near 0.1 V under the injection pair, where the NMOS input pair has almost no overdrive and where the bench does not cross its taps. Tracking therefore holds the tap 8 to 12 ps after the reference, and static_phase stays open.

The logic bench passed every case in both simulators. In the model bench every cold start locked at every corner, from eight ring phases at each of seven or eight references across the range, and every supply and temperature ramp after lock kept lock (datasheet, Model). The noise budget's estimates at the model's tracked points are 0.47 to 0.71 ps rms. The sign-off's fault check runs three faults on patched copies: detector_swap through the polarity bench, restart_dropped through the logic bench and band_cap_decimal (a band capacitor drawn ten times too large) through the model bench, where the cold starts at ff never lock and lock_time_us reads the 15 us wait.

All three faults were caught. The CI run took 2,036 s (34 minutes) in all and ended SIGNOFF OPEN, against 100 minutes for the CI run of f5da009, with 213 ngspice CPU minutes in its spec check against 664 (datasheet, Simulation cost).

The flow bench runs the logic through the kit's stock OpenROAD flow and times the routed layout in OpenSTA at the slow and fast Liberty, one at a time (datasheet, Logic, Layout). Its figures come from a development run of dc1e294 (`signoff sim signoff/napec.toml flow --corner tt`), not from the CI run, and its fault slow_corner_fast_liberty, in which the flow's slow corner is given the fast Liberty, read setup_slack_ns as -0.3287 on a patched copy.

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
| `tools/` | `check_circuits.py`, which fails any element in `circuits/` other than a transistor, capacitor, resistor or subcircuit call, `plot_tuning.py`, which draws the tuning curves from a sign-off run's ring tables, `plot_lock.py`, which draws the model's lock transient from the model bench's Verilator cold starts, and `plot_layout.py`, which draws the routed logic from the flow's GDS |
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
