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

This revision makes the ring, its trim and the detector hold at tt, ss and ff, and builds the closed loop's two-run form, which does not pass yet. The figures below are schematic simulations in ngspice 45 from one `.ci/run` on a clean clone of commit af2be20, with nothing beside it, an empty HOME and CI set, run here on 2026-12-19 (the CI run). The run ended SIGNOFF OPEN after 93 minutes, with the detector-swap fault caught. Later commits change the docs, the pending list and the loop bench's target phase, and no circuit or other bench. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.626 GHz | 0.532 GHz | 0.724 GHz | ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.471 GHz | 1.338 GHz | 1.546 GHz | ring bench |
| Least overlap of adjacent bands | at least 20% | 62.8% | 54.0% | 69.8% | ring bench |
| Ring starts in every band, from the quiet and the alternating latched state | 1 | 1 | 1 | 1 | ring bench |
| Trim step in injected phase, worst of eight draws (project row) | at most 4 ps | 1.20 ps | 0.92 ps | no value, the lock runs did not lock | ring bench |
| Detector decisions in the core against the measured sign (project row) | 1 | 1 | 1 | 1 | polarity bench |
| Closed loop locked, static phase error, power | | not reached | not reached | not reached | loop bench, see below |

The injection pair is strong against the current-fed ring. The ring bench's lock runs read a one-sided lock range of 98.2% (tt) and 85.2% (ss) of the free-running frequency, at ff they did not lock, and the ring does not hold lock with the reference at, above or just below its free-running frequency, so the loop bench's presets, which bracket tracking, sit 5 to 10% above the reference in free-running frequency.

The detector offset bench now drives taps that swing from vss to vring with the ring's own edges, as in the core. With them the nominal detector decides 10.41 ps after the refp and refn crossing at tt (CI run, loop bench), and 8.91 ps at ss and 11.43 ps at ff (the same bench functions run from a script on commit 646e82a), against the 2 ps aim, and the decisions of the loop bench's ten-cycle runs agree with that. The loop bench continues each ring-only fit's last state in the whole core from a held operating point, and the whole core then agrees with the ring-only fit within 0.02% at tt and at ff, 0.8 GHz. In every loop run it stopped before its phase-step and settling runs: at tt because the two presets' settled phases (+4.18 and -1.06 ps at 1.0 GHz, +8.10 and +3.42 ps at 0.8 GHz) do not bracket the phase at which the detector's decisions split, as at ff (+5.79 and +2.23 ps at 1.0 GHz, +9.91 and +5.61 ps at 0.8 GHz), and at ss because the fits' vring drifts 0.83 mV (1.0 GHz) and 1.20 mV (0.8 GHz) over their windows, against 0.5 mV. The loop bench also took the tracked code at the wrong sign of the detector offset. This revision corrects it, and one loop run at tt and 1.0 GHz on commit 0748f37 stopped at the same check, its presets settling at +3.49 and -4.93 ps against the +10.41 ps target.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `ring.sp` and `napec_core.sp` |
| `rtl/` | the logic in SystemVerilog (`napec_track`, `napec_ctrl`) |
| `benches/` | the sign-off benches (`ring.py`, `loop.py`, `polarity.py`), their library `napec/`, the d_cosim wrapper of the logic and the behavioural blocks |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, the RTL, the co-simulation and the circuit check, and the fault patches in `tests/faults/` |
| `tools/` | `check_circuits.py`, which fails any element in `circuits/` other than a transistor, capacitor, resistor or subcircuit call, and `plot_tuning.py`, which draws the tuning curves from a sign-off run's ring tables |
| `doc/` | datasheet, design review findings, design failures, tuning curves |

## Tools

The project needs the machine's `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, whose rows are printed by CI. The project also needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Icarus Verilog, Verilator, Yosys with `read_slang`, GNU make and Python 3 with the packages in `requirements.txt`, which the make targets install into `build/venv`.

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

CI runs `.ci/run`, which installs what it needs, builds, runs `make test`, prints `signoff/pending`, runs `signoff run signoff/napec.toml` whole, prints the wall time of every part and fails on anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. While designing, one bench at one corner is run with `signoff sim signoff/napec.toml BENCH --corner tt`.
