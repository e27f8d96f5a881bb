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

Every figure below comes from transistors (hand-written schematics with estimated wire loads, no layout) unless marked as a model figure or an estimate. Run D is `.ci/run` (`make test`) in a clean clone of commit 9315210 on 2026-12-22, with HOME empty and CI=true. In run D the ring, DAC, pump and loop benches found no operating point at ff_cold, because the bias cell's multiplier node now sits behind the vbn filter and the benches' hint stayed on vbn. The two commits after it add the hint on that node and a 10 GOhm shunt in the DAC bench's decks. The ff_cold figures marked "check" come from `signoff sim` of that bench alone on the mended commit, on the same day. Rows not met stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| lowest frequency, slowest band at code 0 | ≤ 2.0 GHz | 1.327 GHz | 1.229 GHz | 1.426 GHz | D, ring; check at ff_cold | met |
| highest frequency, fastest band at code 127 | ≥ 4.0 GHz | 5.122 GHz | 4.247 GHz | 6.137 GHz | D, ring; check at ff_cold | met |
| smallest adjacent band overlap | ≥ 5 % | 10.5 % | 6.05 % | 18.5 % | D, ring; check at ff_cold | met |
| lock window margin over 2.0 to 4.0 GHz (project row) | ≥ 20 % of a step | 33.3 % | 0.76 % | 121 % | D, ring; check at ff_cold | unmet at ss_hot |
| ring tail node, lowest band and code (project row) | ≥ 0.12 V | 0.197 V | 0.169 V | 0.241 V | D, ring; check at ff_cold | met |
| ring mode errors, from rest and seeded (project row) | 0 | 0 | 0 | 0 | D, ring; check at ff_cold | met |
| shortest output phase while gating | ≥ 90 ps | 124.9 ps | 123.8 ps | 124.6 ps | D, gate | met |
| closed-loop bandwidth, lowest over N (model) | ≥ 2.0 MHz | 2.64 MHz | 1.64 MHz | refused | D, model | unmet at ss_hot |
| closed-loop bandwidth, highest over N (model) | ≤ 8.0 MHz | 3.47 MHz | 2.56 MHz | refused | D, model | refused at ff_cold |
| phase margin, lowest over N (model) | ≥ 50° | 82.2° | 81.0° | refused | D, model | refused at ff_cold |
| random jitter 10 kHz to 100 MHz at 4.0 GHz (estimate) | ≤ 5.0 ps | | 5.49 ps | | D, model | unmet |
| reference spur, worst of five seeds | ≤ −35 dBc | −57.7 dBc | −65.5 dBc | −50.2 dBc | D, pump; check at ff_cold | met |
| pulse guard cut-off (project row) | ≤ 200 ps | 141.6 ps | 195.1 ps | 104.8 ps | D, pump | met |
| static pump charge at zero error (project row) | ≤ 0.5 fC | 0.285 fC | 0.176 fC | 0.347 fC | D, pump; check at ff_cold | met |
| frequency error with the reference stopped (project row) | ≤ 0.7 % | 0.048 % | 0.033 % | 0.064 % | D, pump; check at ff_cold | met |
| power of the locked loop at 4.0 GHz, driver and 20 fF included | ≤ 12 mW | 1.92 mW | | | D, loop (transistor pair) | met |
| lock phase error, last 32 cycles | ≤ 20 ps | 15.3 ps | 23.9 ps | 6.2 ps, bench stopped | D, loop (settling run); check at ff_cold | unmet at ss_hot, no figure at ff_cold |
| lock frequency error, last 32 cycles | ≤ 1000 ppm | 123 ppm | 292 ppm | about 50 ppm, bench stopped | D, loop (settling run); check at ff_cold | no figure at ff_cold |
| settling time against the model | ≤ 20 % | 47.9 % | 11.8 % | about 6 %, bench stopped | D, loop (settling run and model) | unmet at tt, no figure at ff_cold |
| overshoot against the model | ≤ 20 % | 13.0 % | 0.17 % | about 22 %, bench stopped | D, loop (settling run and model) | unmet at ff_cold |
| cycles judged in each transistor run | ≥ 10 | 12 | 12 | bench stopped | D, loop (transistor pair) | met at tt and ss_hot |
| count errors / correction errors | 0 / 0 | 0 / 0 | 0 / 0 | bench stopped | D, loop (transistor pair) | met at tt and ss_hot |
| pair decay against the model (project row) | ≤ 20 % | 6.45 % | 5.95 % | bench stopped | D, loop (pair and model) | met at tt and ss_hot |
| vc below VDD at DAC code 0 (project row) | ≥ 80 mV | 101.0 mV | 98.3 mV | 104.9 mV | D, dac; check at ff_cold | met |
| R_L·C_p, measured (project row) | ≤ 8.6 ns | 6.46 ns | 8.50 ns | 4.68 ns | D, dac; check at ff_cold | met |
| smallest DAC step, worst of five seeds (project row) | ≥ 0 LSB | 0.30 | 0.32 | 0.30 | D, dac; check at ff_cold | met |
| largest step near a carry, five seeds (project row) | ≤ 3 LSB | 2.61 | 2.59 | 2.60 | D, dac; check at ff_cold | met |
| UP to DN mismatch, N = 8 / 16 (project rows) | ≤ 5 % | 1.10 / 0.91 % | 3.91 / 2.79 % | 0.71 / 0.60 % | D, pump_match | met |
| PFD reset margin over the pump's turn-on (project row) | ≥ 0 ps | 10.4 ps | 22.4 ps | 2.47 ps | D, pfd | met |
| flop offset (project row) | ±3 ps | −0.06 ps | −0.08 ps | −0.03 ps | D, bbpd | met |
| Iu·R_L of the bias (project row) | 6.2 to 7.5 mV | 6.81 mV | 6.67 mV | 7.07 mV | D, bias | met |
| divider count errors, N = 8 to 16 at 1.2·N·fref (project row) | 0 | 0 | 0 | 0 | D, divider | met |
| divider duty, lowest / highest (project rows) | ≥ 40 / ≤ 60 % | 44.3 / 54.3 % | 44.2 / 54.5 % | 44.4 / 54.2 % | D, divider | met |

"Refused" marks a model figure that was printed but not accepted by `signoff`, because the model bench ran some of its ring decks again at a finer step after ngspice reported "timestep too small", and a run whose log holds that message counts as a failed simulation. The jitter is an estimate from simulated impulse sensitivities and device noise at the cycle's bias points, and ngspice's devices are silent in transient, so no loop run says anything about random jitter. At ss_hot the ring's own device noise gives 4.56 ps of the 5.49 ps, and the bias on vbn 2.56 ps. At tt the same estimate is 9.44 ps, 8.45 ps of it the bias on vbn, which the ring converts with a larger Kvco there (not a row, since the specification gives jitter at the slow corner).

The settling run holds its phase within 20 ps over the last 32 cycles at tt and ff_cold but not at ss_hot (23.9 ps), and at tt it settles more slowly than the model (292 against 152 ns). The transistor models' internal nodes take no `.ic` and start at 0 V under `uic`, which kicks the bias replica at the first step; this start is described in the design notes. At ff_cold the loop bench stops in its transistor pair, whose late run ends with "timestep too small", so no loop row has a figure there; the ff_cold settling figures marked "about" were read from that run's settling_phase.csv with the bench's own measures.

![Settling run at tt against the model, run C](doc/lock_tt.png)

![Tuning curves at tt, run C](doc/tuning_tt.png)

![Phase noise by source at ss_hot, an estimate from the model bench](doc/phase_noise_ss_hot.png)

The first two plots are made by `make plots` (scripts/plots.py) from the ring and loop runs at tt, here run C. The phase noise plot is made by `python3 model/plot_phase_noise.py` from a model bench run at ss_hot on the present ring with the filtered bias (2026-12-22).

## Sign-off

The project needs the `signoff` command, which is installed on the design machine (under /opt/signoff) and tested there. It judges every row of the specification from the benches in `signoff/farin.toml`, which includes the locked limits in `signoff/farin.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason and best figure. The ASAP7 kit is found under `$PDK_ROOT` (/opt/pdk when unset).

## Use

Two commands do all set-up and work. Both install the Python packages of `requirements.txt` first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the main job: the loop bench at tt in its two-run form (`signoff sim signoff/farin.toml loop --corner tt`) | about 60 to 100 minutes (104 CPU minutes in run D) |
| `make test` | the tests: pytest on the measurement code, the model and the RTL, then `signoff run signoff/farin.toml` whole, then prints `signoff/pending` | about 100 minutes (run D: 122 minutes with extra runs beside it) |

`.ci/run` installs what the tests use (apt and pip packages) and calls `make test`. Other targets are `make ring` (87 to 106 CPU minutes a corner in run D and its checks), `make model CORNER=ss_hot` (the model bench, 16 to 22 CPU minutes a corner in run D), `make loop-whole` (the whole transistor loop at tt, over an hour), `make bench BENCH=name CORNER=tt`, `make plots` and `make lock` (copies the locked limits from the shared lock).

The tools are ngspice 45 with the d_cosim code model and Icarus Verilog's ivlng library, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `vco.sp`, `divider.sp` and `farin_analog.sp` are parents; `dac.sp` is made by `scripts/dac_netlist.py` |
| `rtl/` | synthesisable SystemVerilog |
| `benches/` | ngspice decks and command benches named in `signoff/farin.toml` |
| `farin/` | measurement code used by the benches |
| `model/` | the edge-by-edge loop model, the linearised loop and the noise estimate |
| `tests/` | pytest and Icarus tests |
| `doc/` | design review, design notes and plots |
