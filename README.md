# NAPEC

NAPEC is a four-phase 4 GHz receive clock for four quarter-rate 16 Gb/s lanes, on the ASAP7 predictive FinFET kit at 0.7 V ±5% and -20 to 105 C. A 0.8 to 1.0 GHz reference injection-locks an eight-stage pseudo-differential ring, and four edge-combiners turn the ring's sixteen taps into four 3.2 to 4.0 GHz outputs 90 degrees apart. There is no loop filter and no feedback divider. A slow digital loop trims the ring's free-running frequency onto the reference, so that injection stays centred.

```
ref_in ─► refbuf ─┬─► inj ─────► ring (8 stages, capbank on every tap, vring from trimdac)
                  │                 │ 16 taps
                  │                 ├─► tapbuf x16 ─┬─► combiner x4 ─► driver x4 ─► ph0 to ph3
                  │                 │               └─► tspc_div4 on tap 0 ─► clk4 ───────┐
                  ├─► bbpd ◄────────┘ tap 0 pair                                          │
                  │     └─► retime on clk4 fall ─► bb ────────────────────────────────────┤
                  └─► tspc_div4 ─► ref4 ──────────────────────────────────────────────────┴─► logic ─► band_t, trim, inj_en, oe
ibias ─► bias ─► vbp, vbn
```

## Results

The figures below come from the schematic, in the ring bench of `.ci/run` on a clean clone of commit d3dc30b, run here on 2026-12-19. That sign-off run had not finished its closed-loop, ss and ff runs when this revision was committed, so the table holds only what had finished. The rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | Source |
|---|---|---|---|
| Free-running ring, lowest frequency of the slowest band | at most 0.8 GHz | 0.759 GHz | schematic, ring bench |
| Free-running ring, highest frequency of the fastest band | at least 1.0 GHz | 2.808 GHz | schematic, ring bench |
| Least overlap of adjacent bands | at least 20% | 23.3% | schematic, ring bench |
| Ring starts in every band, from a quiet supply ramp | 1 | 1 | schematic, ring bench |

The closed loop at tt and 1.0 GHz in the same run, read again by the loop bench's analysis of that run's waveforms after its trim and power-window fixes, locked: the tap-to-reference phase settled 1.86 ns after the T/16 step, the trim held at its preset, all four lane loads toggled, the phase error was 3.13 ps before the detector offset, the core drew 0.53 mW and phase 0 followed the reference input by 122.6 ps (schematic). At ss the loop locked at both ends (2.34 ps, 0.48 mW and 164.5 ps at 1.0 GHz, 7.66 ps, 0.40 mW and 175.4 ps at 0.8 GHz). At tt and 0.8 GHz it did not lock: band 7 at trim 0 runs above the reference by more than the lock range, so the ring beats and the bench stops without figures. At ff no band reaches the reference range. The loop rows therefore stay pending.

The whole sign-off table, `spec/table.md`, is written by every `signoff run` and `signoff sim`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `ring.sp` and `napec_core.sp` |
| `rtl/` | the logic in SystemVerilog (`napec_track`, `napec_ctrl`) |
| `benches/` | the sign-off benches (`ring.py`, `loop.py`), their library `napec/`, the d_cosim wrapper and the behavioural blocks |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, the RTL, the co-simulation and the circuit check |
| `tools/` | `check_circuits.py`, which fails any element in `circuits/` other than a transistor, capacitor, resistor or subcircuit call |
| `doc/` | datasheet, design review findings, design failures |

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

CI runs `.ci/run`, which installs what it needs, builds, runs `make test`, prints `signoff/pending`, runs `signoff run signoff/napec.toml` whole, prints the wall time of every part and fails on anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. While designing, one bench at one corner is run with `signoff sim signoff/napec.toml BENCH --corner tt`.
