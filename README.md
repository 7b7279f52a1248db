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

@RESULTS@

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
