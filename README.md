# FARIN

FARIN is a per-tile clock generator for a many-tile processor. It is a hybrid PLL that multiplies a 250 MHz reference by an integer N from 8 to 16, giving 2.0 to 4.0 GHz, and retunes the tile clock on voltage and frequency scaling requests. The proportional path is analog: a tri-state PFD drives a charge pump into the resistor R_L on the ring's latch-control node vc. The integral path is digital: a bang-bang sampling flop feeds an accumulator whose first-order sigma-delta output drives a 7-bit sinking current DAC on the same node. The oscillator is a nine-stage switched multiple-pass differential ring with sixteen bands. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C.

```
 ref_clk ─┬─► PFD ─► pulse guard ─► charge pump (Icp = N·Iu) ──┐
          │                                                     ▼ vc (R_L to VDD, C_p)
          └─► sampling flop ─► accumulator ─► ΣΔ ─► 7-bit sinking DAC ┘
                 ▲                                        │
                 │ retimed, 50% duty                      ▼ band {group, trim[2:0]}
 fb ◄── 2/3 divider chain ◄── buffer ◄── 9-stage switched multiple-pass ring
                                │
                                └─► synchroniser ─► latch clock gate ─► driver ─► clk_out (20 fF)
```

## Results

Every figure below comes from transistors (hand-written schematics with estimated wire loads, no layout) in the run named beside it. Run B is `make test` in a clean clone on 2026-12-22, whose `signoff run signoff/farin.toml` took 4486 s on 8 cores and ended SIGNOFF OPEN. Run A, the same on 2026-12-21 on another machine, is named in the design notes. Rows not listed here are open and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| lock phase error, last 32 cycles | ≤ 20 ps | 9.23 ps | 19.4 ps | no lock band | B, loop | met at tt and ss_hot, no figure at ff_cold |
| lock frequency error, last 32 cycles | ≤ 1000 ppm | 30.1 ppm | 304 ppm | no lock band | B, loop | met at tt and ss_hot, no figure at ff_cold |
| power of the locked loop at 4.0 GHz, driver and 20 fF included | ≤ 12 mW | 0.498 mW | | | B, loop | met |
| lowest frequency, slowest band at code 0 | ≤ 2.0 GHz | 1.257 GHz | 1.142 GHz | 0.584 GHz | B, ring | met |
| highest frequency, fastest band at code 127 | ≥ 4.0 GHz | 6.04 GHz | 4.53 GHz | 7.03 GHz | B, ring | met |
| smallest adjacent band overlap | ≥ 5 % | 3.50 % | −20.7 % | 12.8 % | B, ring | unmet |
| shortest output phase while gating | ≥ 90 ps | 124.9 ps | 123.8 ps | 124.6 ps | B, gate | met |
| vc below VDD at DAC code 0 (project row) | ≥ 80 mV | 101.0 mV | 98.3 mV | 104.9 mV | B, dac | met |
| UP to DN mismatch at code 0, N = 8 (project row) | ≤ 5 % | 1.15 % | 3.90 % | 0.74 % | B, pump | met |
| UP to DN mismatch at code 0, N = 16 (project row) | ≤ 5 % | 0.92 % | 2.78 % | 0.61 % | B, pump | met |

Other figures of run B: the tt loop locked on band 11 (fast group, trim 3) at lock code 46.34 with a DAC step of 7.55 MHz, started 99.5 ps from lock and half an LSB low, and its phase error stayed within 15 ps from 72 ns on. At ss_hot it locked on band 14 but was still outside 15 ps at the end of the run. The loop bench took 79.6 CPU minutes at tt (74.2 wall), over the 30 minutes past which the specification's two-run form should serve; that form is not built yet. At ff_cold no band holds 4.0 GHz between codes 32 and 96, so the bench stops at the lock band search. Kvco spans 1.79 to 5.27 GHz/V over the bands at tt, against a flat ±20 % target. At ff_cold the fast group's trim 0 band, started from rest at code 127, did not settle into the fundamental mode (one mode error); no other band at any corner started in a higher mode.

No random jitter, bandwidth, phase margin or relock figure exists yet, because the model is not built. ngspice's devices are silent in transient, so the loop run above says nothing about random jitter.

![Lock transient at tt](doc/lock_tt.png)

![Tuning curves at tt](doc/tuning_tt.png)

The plots are made by `make plots` (scripts/plots.py, which needs matplotlib) from the last ring and loop runs at tt, here run B.

## Sign-off

The project needs the `signoff` command, which is installed on the design machine and tested there. It judges every row of the specification from the benches in `signoff/farin.toml`, which includes the locked limits in `signoff/farin.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason and best figure.

## Use

Two commands do all set-up and work:

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at tt (`signoff sim signoff/farin.toml loop --corner tt`) |
| `make test` | the tests: pytest on the measurement code and the RTL, then `signoff run signoff/farin.toml` whole, then prints `signoff/pending` |

`.ci/run` installs what the tests use and calls `make test`. Other targets are `make ring`, `make bench BENCH=name CORNER=tt`, `make plots` and `make lock` (copies the locked limits from the shared lock).

The tools are ngspice 45 with the d_cosim code model and Icarus Verilog's ivlng library, Icarus Verilog 13, Python 3.11 with NumPy and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `vco.sp`, `divider.sp` and `farin_analog.sp` are parents |
| `rtl/` | synthesisable SystemVerilog |
| `benches/` | ngspice decks and command benches named in `signoff/farin.toml` |
| `farin/` | measurement code used by the benches |
| `model/` | the edge-by-edge loop model |
| `tests/` | pytest and Icarus tests |
| `doc/` | design review, design notes and plots |
