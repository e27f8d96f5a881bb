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

RESULTS_TABLE

Figures marked *transistors* come from ngspice runs of the hand-written schematics with estimated wire loads (no layout exists). Nothing here is an extracted-layout figure, and no figure is yet from the model.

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
