# FARIN

FARIN is a per-tile clock generator for a many-tile processor. It is a hybrid PLL that multiplies a 250 MHz reference by an integer N from 8 to 16, giving 2.0 to 4.0 GHz, and retunes the tile clock on voltage and frequency scaling requests. The proportional path is analog: a tri-state PFD drives a charge pump (Icp = N·Iu·g, with a 3-bit gain code set from each band's Kvco) into the resistor R_L on the ring's latch-control node vc. The integral path is digital: a bang-bang sampling flop feeds an accumulator whose step scales with N and whose first-order sigma-delta output drives a 7-bit sinking current DAC of 127 degenerated unit cells on the same node. The oscillator is a nine-stage switched multiple-pass differential ring with sixteen bands: diode-loaded NMOS pairs whose tail and load slices switch together, a vc-clamped PMOS latch, and skewed PMOS inputs from two stages back in normal or swapped polarity. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C.

```
 ref_clk ─┬─► PFD ─► pulse guard ─► charge pump (Icp = N·Iu·g) ─┐
          │                                                      ▼ vc (R_L to VDD, C_p)
          └─► sampling flop ─► accumulator ─► ΣΔ ─► 7-bit sinking DAC ┘
                 ▲                                        │
                 │ retimed                                ▼ band {group, trim[2:0]}
 fb ◄── 2/3 divider chain ◄── buffer ◄── 9-stage switched multiple-pass ring
                                │
                                └─► synchroniser ─► latch clock gate ─► driver ─► clk_out (20 fF)
```

The logic around this core (sequencer, band table and search, gears, lock detection, DVFS handler, registers and watchdog) is not built yet. The integral path RTL (`rtl/integral_path.sv`) is the only logic so far, and the benches drive the band, gain and division ratio bits directly.

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5% |
| ref | in | 250 MHz reference |
| fast, slow, trim0..trim2 | in | band: group (speed-up or slow-down) and tail trim |
| n0..n4 | in | division ratio N, 8 to 16 |
| g0..g2 | in | pump gain code k, g = (3 + k)/7 |
| d0..d6 | in | DAC code from the integral path |
| pump_en | in | enables the charge pump |
| guard | in | arms the pulse guard (asserted in lock) |
| gate_en | in | opens the output clock gate |
| q | out | sampling flop decision |
| fb | out | divider output to the PFD and flop |
| clk_out | out | gated tile clock, 20 fF load |
| vc | inout | latch-control node, for test |

## Results

Every figure below comes from transistors (hand-written schematics with estimated wire loads, no layout) unless marked as a model figure or an estimate. Run C is `make test` in a clean clone on 2026-12-22 (commit 3a9523e, HOME empty, CI=true); its `signoff run signoff/farin.toml` took 89 minutes on 8 cores (4867 s for the benches) and ended SIGNOFF FAIL, because its pending list had been written before the run and the pfd bench still used the pump's old port list. The commits after it change `signoff/pending` (every row that failed in run C is now listed), `benches/pfd.sp` (the pump's gain ports), the plots and the documents. The pfd bench was rerun on the mended deck at each corner (2026-12-22), giving the pfd figures below. Rows not met stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| lowest frequency, slowest band at code 0 | ≤ 2.0 GHz | 1.328 GHz | 1.230 GHz | 1.427 GHz | C, ring | met |
| highest frequency, fastest band at code 127 | ≥ 4.0 GHz | 5.123 GHz | 4.248 GHz | 6.137 GHz | C, ring | met |
| smallest adjacent band overlap | ≥ 5 % | 10.5 % | 6.06 % | 18.6 % | C, ring | met |
| lock window margin over 2.0 to 4.0 GHz (project row) | ≥ 20 % of a step | 33.5 % | 0.84 % | 122 % | C, ring | unmet at ss_hot |
| ring tail node, lowest band and code (project row) | ≥ 0.12 V | 0.197 V | 0.169 V | 0.242 V | C, ring | met |
| ring mode errors, from rest and seeded (project row) | 0 | 0 | 0 | 0 | C, ring | met |
| shortest output phase while gating | ≥ 90 ps | 124.9 ps | 123.8 ps | 124.6 ps | C, gate | met |
| power of the locked loop at 4.0 GHz, driver and 20 fF included | ≤ 12 mW | 1.91 mW | | | C, loop (transistor pair) | met |
| lock phase error, last 32 cycles | ≤ 20 ps | 240.5 ps | 125.6 ps | no figure | C, loop (settling run) | unmet |
| lock frequency error, last 32 cycles | ≤ 1000 ppm | 369 ppm | 132 ppm | no figure | C, loop (settling run) | met at tt, no figure at ff_cold |
| cycles judged in each transistor run | ≥ 10 | 12 | 12 | no figure | C, loop (transistor pair) | no figure at ff_cold |
| count errors / correction errors | 0 / 0 | 0 / 0 | 0 / 0 | no figure | C, loop (transistor pair) | no figure at ff_cold |
| pair decay against the model (project row) | ≤ 20 % | 17.0 % | 4.2 % | no figure | C, loop (pair and model) | no figure at ff_cold |
| vc below VDD at DAC code 0 (project row) | ≥ 80 mV | 101.0 mV | 98.3 mV | 104.9 mV | C, dac | met |
| R_L·C_p, measured (project row) | ≤ 8.6 ns | 6.46 ns | 8.50 ns | 4.69 ns | C, dac | met |
| smallest DAC step, worst of five seeds (project row) | ≥ 0 LSB | 0.30 | 0.32 | 0.30 | C, dac | met |
| largest step near a carry, five seeds (project row) | ≤ 3 LSB | 2.61 | 2.59 | 2.60 | C, dac | met |
| UP to DN mismatch, N = 8 / 16 (project rows) | ≤ 5 % | 1.10 / 0.91 % | 3.91 / 2.79 % | 0.71 / 0.60 % | C, pump_match | met |
| flop offset (project row) | ±3 ps | −0.51 ps | −0.51 ps | −0.50 ps | C, bbpd | met |
| Iu·R_L of the bias (project row) | 6.2 to 7.5 mV | 6.85 mV | 6.67 mV | 7.12 mV | C, bias | met |
| divider count errors, N = 8 to 16 at 1.2·N·fref (project row) | 0 | 0 | 0 | 0 | C, divider | met |
| divider duty, lowest (project row) | ≥ 40 % | 26.7 % | 26.6 % | 26.7 % | C, divider | unmet |
| PFD reset margin over the pump's turn-on (project row) | ≥ 0 ps | 10.3 ps | 22.5 ps | no operating point | pfd rerun | unmet at ff_cold |

The pump bench (guard cut-off, static charge, stopped reference and the reference spur) gave no figure in run C, because its lock band runs lack two cells in its cell list. Its figures outside CI, the model's bandwidth, phase margin and jitter estimate (run by `make model`, on the first-cut ring) and the measured fix of the pulse guard are in `doc/design_notes.rst`. No random jitter figure of the present ring exists yet. ngspice's devices are silent in transient, so the loop runs say nothing about random jitter.

The settling run does not lock. The pulse guard times the PFD's reset overlap together with the error and cuts the UP pulse of the 100 ps start, and the loop bench's start state leaves vdd at zero under uic, which kicks the pump's matching loop. Both are described, with their fixes, in the design notes.

![Settling run at tt against the model, run C](doc/lock_tt.png)

![Tuning curves at tt, run C](doc/tuning_tt.png)

![Phase noise by source at ss_hot, an estimate from the first-cut ring](doc/phase_noise_ss_hot.png)

The first two plots are made by `make plots` (scripts/plots.py) from the ring and loop runs at tt, here run C. The phase noise plot is made by `python3 model/plot_phase_noise.py` from a model bench run at ss_hot on the first-cut ring.

## Sign-off

The project needs the `signoff` command, which is installed on the design machine (under /opt/signoff) and tested there. It judges every row of the specification from the benches in `signoff/farin.toml`, which includes the locked limits in `signoff/farin.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason and best figure. The ASAP7 kit is found under `$PDK_ROOT` (/opt/pdk when unset).

## Use

Two commands do all set-up and work. Both install the Python packages of `requirements.txt` first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the main job: the loop bench at tt in its two-run form (`signoff sim signoff/farin.toml loop --corner tt`) | about 60 to 80 minutes (73 CPU minutes in run C) |
| `make test` | the tests: pytest on the measurement code, the model and the RTL, then `signoff run signoff/farin.toml` whole, then prints `signoff/pending` | about 90 minutes (run C) |

`.ci/run` installs what the tests use (apt and pip packages) and calls `make test`. Other targets are `make ring` (about 30 CPU minutes unloaded, 90 to 96 in run C beside the other benches), `make model CORNER=ss_hot` (the model bench, outside CI, about 45 CPU minutes), `make loop-whole` (the whole transistor loop at tt, over an hour), `make bench BENCH=name CORNER=tt`, `make plots` and `make lock` (copies the locked limits from the shared lock).

The tools are ngspice 45 with the d_cosim code model and Icarus Verilog's ivlng library, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `vco.sp`, `divider.sp` and `farin_analog.sp` are parents; `dac.sp` is made by `scripts/dac_netlist.py` |
| `rtl/` | synthesisable SystemVerilog |
| `benches/` | ngspice decks and command benches named in `signoff/farin.toml`, and the model bench of `sweeps/model.toml` |
| `farin/` | measurement code used by the benches |
| `model/` | the edge-by-edge loop model, the linearised loop and the noise estimate |
| `tests/` | pytest and Icarus tests |
| `doc/` | design review, design notes and plots |
