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

This revision refits the ring for tt, ss and ff, trims it with a current DAC mirrored from the one input current, clocks the detector from its own path off ref_in and builds the closed loop's two-run form. The figures below are schematic simulations of commit 6e90e28, and of 4fe46cb for the polarity run at ss (4fe46cb changes only the polarity analysis of a ring slower than the reference, which only that run met), each from `signoff sim signoff/napec.toml BENCH --corner CORNER` run here on 2026-12-19. The ff ring run had not finished bands 6 and 7 when this revision was committed. A whole `.ci/run` on a clean clone of the earlier commit ec0152e was stopped after 50 minutes, once its ring and polarity runs had shown the two bench faults that 6e90e28 mends (a six-cycle ring window too short for the latched start, and a polarity deck whose bias started unsettled), so this revision has no complete CI run of its own. The rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.626 GHz | 0.532 GHz | still running | ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 1.471 GHz | 1.340 GHz | 1.545 GHz | ring bench |
| Least overlap of adjacent bands | at least 20% | 62.8% | not printed | still running | ring bench |
| Ring starts in every band, from the quiet and the alternating latched state | 1 | 1 | 0 (bands 0 to 2 from the latched state) | bands 0 to 5 started | ring bench |
| Trim step in injected phase, worst of eight draws | at most 4 ps | no value | no value | no value | ring bench, lock-range runs did not lock at tt |
| Detector decisions in the core against the measured sign | 1 | 1 | 0 | 1 | polarity bench |
| Closed loop, static phase error, power | | not reached | not reached | not reached | loop bench, stops at its fit check |

The ring bench's lock-range runs inject at ±0.3% of the free-running frequency of one band at trim 0. In its run at tt on commit 8844d03 (same circuits) the injected ring did not lock, and ran at 0.594 GHz against a 0.894 GHz reference. The lock-range runs of 6e90e28 had not finished at tt when this revision was committed, and ss stopped before them. The cause is not shown yet. The 6-fin injection pair is strong against the ring, which now draws about 50 uA from its current source, so the lock range and the trim step have no value.

The loop bench stops at its check that the ring-only fits agree with the whole core within 0.5%. At tt the whole core read 11.4% (1.0 GHz) and 10.5% (0.8 GHz) above the fit at the same code, with vring drifting 5.4 mV over the window, because the whole-core deck starts from a supply ramp that kicks vbp through its 20 ns filter. At ss the fits themselves drifted 0.57 to 0.85 mV against a 0.5 mV limit, and at ff the whole-core run stopped with a timestep too small at 5 ps (same CI run, commit ec0152e). The ten-cycle, phase-step and settling runs were therefore not reached at any corner.

The detector's nominal offset, from its offset bench (nominal copy and eight drawn copies in one deck, commit 7c383ad), is +0.58 ps at tt, -2.73 ps at ss and +3.50 ps at ff, with a worst drawn copy of 2.29, 3.67 and 4.48 ps. The first cut sampled 7.7 to 14.2 ps late.

The whole sign-off table, `spec/table.md`, is written by every `signoff run` and `signoff sim`.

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
