# FARIN

FARIN is a per-tile clock generator for a many-tile processor. It is a hybrid PLL that multiplies a 250 MHz reference by an integer N from 8 to 16, giving 2.0 to 4.0 GHz, and retunes the tile clock on voltage and frequency scaling requests. The proportional path is analog: a tri-state PFD drives a charge pump (Icp = N·Iu·g, with a 3-bit gain code set from each band's Kvco) into the resistor R_L on the ring's latch-control node vc. The integral path is digital: a bang-bang sampling flop feeds an accumulator whose step scales with N and whose first-order sigma-delta output drives a 7-bit sinking current DAC of seven binary-weighted degenerated cells on the same node. The oscillator is a nine-stage switched multiple-pass differential ring with sixteen bands: diode-loaded NMOS pairs whose tail and load slices switch together, a vc-clamped PMOS latch, and skewed PMOS inputs from two stages back in normal or swapped polarity. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C.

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

The logic (`rtl/`) runs on ref_clk and holds the sequencer, the band table and search, the integral path with its gears, lock detection, the DVFS handler, the registers and the loss-of-reference watchdog, described under Logic below. It is verified in closed loop around a plant fitted to each corner's block benches. The analog benches drive the band, gain and division ratio bits directly, and the loop bench's transistor pair takes the logic's top in d_cosim, preset in its tracking state.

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
| tap_clk | out | divider's second cell, a rise every 4 ring cycles at N = 16, to the logic's watchdog |
| pfd_dn | out | PFD's DN, to the logic |
| gate_closed | out | high while the clock gate holds clk_out low, to the logic |
| clk_out | out | gated tile clock, 20 fF load |
| vc | inout | latch-control node, for test |

## Logic

The logic (rtl/farin_logic.sv and the modules it instantiates, one a file in rtl/) runs on ref_clk, except the edge counter, which runs on div_clk, and the loss-of-reference watchdog's flag, which runs on the divider's tap (tap_clk). It builds the band table at start-up, chooses and confirms a band for each N, runs the integral path's gears, declares lock, opens the clock gate and answers scaling requests.

| Module | Function |
|---|---|
| farin_logic | top: gate report synchroniser, div_clk reset synchroniser, pump_en and band outputs |
| sequencer | start-up, band table, band search and confirm, acquisition, lock, drift steps, loss of lock and reference |
| band_table | counts of every band at codes 32 and 96, table correction, pump gain of the present band |
| code_solver | DAC code for a frequency in a band, one quotient bit a cycle |
| gear_control | gear schedule, decision source, sign-change counts, lock count, phase-slip check |
| edge_counter | div_clk edge count in Gray code, read on ref_clk |
| reference_watchdog | loss-of-reference flag on tap_clk, its quiet limit set on ref_clk |
| dvfs_handler | scaling port: request detection, range check, dvfs_ack and dvfs_nack |
| register_block | register port, sticky bits, gear and gain settings |
| synchroniser | two-flop synchroniser |
| integral_path | accumulator and first-order sigma-delta modulator |

### Ports

| Port | Dir | Width | Clock | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | 250 MHz reference |
| rst_n | in | 1 | async | reset, active low |
| div_clk | in | 1 | | divider output, 50 % duty |
| tap_clk | in | 1 | | the divider's second cell, a rise every 4 ring cycles at N = 16 |
| pfd_dn | in | 1 | ref_clk | PFD DN output, sampled at the rising edge, 1 when the feedback leads |
| bb_q | in | 1 | ref_clk | sampling flop output, 1 when the feedback leads |
| gate_closed | in | 1 | async | the clock gate holds its output low |
| dvfs_req | in | 1 | async | scaling request, level |
| dvfs_n | in | 5 | async | requested N, stable while dvfs_req is high |
| dvfs_ack | out | 1 | | locked, gate open, div_n equal to dvfs_n and dvfs_req high |
| dvfs_nack | out | 1 | | request rejected or its search failed, until dvfs_req falls |
| reg_addr | in | 4 | ref_clk | register address |
| reg_wdata | in | 16 | ref_clk | write data |
| reg_we | in | 1 | ref_clk | write on the rising edge |
| reg_rdata | out | 16 | | combinational read of reg_addr |
| locked | out | 1 | ref_clk | lock declared |
| error | out | 1 | ref_clk | no band reaches N, or the neighbour band also railed |
| lor | out | 1 | tap_clk | loss of reference, sticky until the sequencer clears it |
| reject | out | 1 | ref_clk | an N outside 8 to 16 was requested, sticky |
| gate_en | out | 1 | ref_clk | clock gate enable |
| fast, slow, trim | out | 1, 1, 3 | ref_clk | band b: fast = (b >= 8), slow = !fast, trim = b % 8 |
| div_n | out | 5 | ref_clk | N to the divider and pump |
| pump_gain | out | 3 | ref_clk | pump gain code g of the present band |
| dac | out | 7 | ref_clk | DAC code |
| pump_en | out | 1 | | pump enable, also forced low by lor without ref_clk |
| guard | out | 1 | ref_clk | pulse guard enable, high in the flop gears and in lock |

dvfs_req and dvfs_n pass two-flop synchronisers, so a request is seen three ref_clk cycles after it is raised. A new dvfs_n while dvfs_req stays high is a new request once it has been stable for two cycles. dvfs_ack and dvfs_nack are gated by dvfs_req itself and fall with it.

After rst_n has been low for four ref_clk cycles with gate_closed high and div_clk running, every output is known: band 0, dac 0, pump_gain 4, div_n 16, and every status output, gate_en, guard and pump_en low. Band and DAC code take their reset values only once the gate reports closed, so a reset under an open gate leaves the ring alone until the gate has closed. A simulation must run div_clk while rst_n is low (or lower rst_n after time zero), since the div_clk flops are otherwise never reset.

### Sequence

From reset the gate is held closed. Once the gate reports closed, the band is set to 0 and the integral path is reset to code 0. Here and wherever the band changes, the report is trusted only after gate_en has been low for four cycles, so that a report from before a short opening is not taken. The pump stays off while the band table is built. Every band is set in turn, the DAC is loaded with code 32 and then 96, and after 16 cycles of settling the div_clk edges in 400 reference cycles are counted. The table is counted at N = 16 whatever N was requested, so a count C is the ring frequency in units of 10 MHz (C = 400·f/(16·fref)), and div_clk stays under twice fref for rings up to 8 GHz. Building the table takes 13,344 cycles (53.4 µs).

For an N the band is chosen from the table. The target is 25·N counts. A band reaches N when its line through the two counts reaches the target at a code from 0 to 127. Of the bands that reach N, one whose code lies between 24 and 104 and at least three codes from 32, 64 and 96 is preferred, and among equals the band whose code-64 frequency is nearest the target is taken. The code for the target is computed from the band's line, loaded, and confirmed by a count of div_clk edges over 32 reference cycles at the requested N, which is 32 when the band runs at N·fref. A count that differs from the table's prediction at the loaded code by more than 1.5 counts (4.7 %) moves every entry of the table by the measured error. The measured band is then taken again while its corrected line reaches N, and otherwise the band is chosen again from the corrected table. Keeping the band matters because a band's line through codes 32 and 96 can miss its curve by several percent mid-range, so the measured error belongs to that band, and another band moved by it can be off by as much in the other direction. The error flag is raised when no corrected band reaches N, or when the fourth confirm count in a search still disagrees. A search takes about 80 cycles (320 ns) with one confirm count.

Acquisition then starts with the pump on, in gear 0, and steps through the gears on counts of decision sign changes. Lock is declared only in the last gear, after its count of sign changes (16 by default), and the gate opens 64 cycles later. A single sign change comes while the phase is still settling, so it is not taken as lock. A code that sits at 0 or 127 for 16 cycles during acquisition loads the neighbouring band (one band faster at 127, one slower at 0) at the table's code for N and restarts the gears. A second railed code before lock, or a railed code with no band beyond it, raises the error flag. An acquisition that has not locked after 16,384 cycles searches again.

In lock the running code is watched. A code above 111 or below 16 closes the gate and releases the guard, steps the trim by one within its group, loads the new band at the table's code for the frequency of the old band at the running code, and runs the gears from gear 0. At the edge of a group (trim 7 going up, trim 0 going down) the table is first moved by the error that the locked code shows (the table's frequency at that code against N·fref), and the search runs again. Either way the gate reopens 64 cycles after lock. No step is taken where no band lies beyond the code, and the lock then holds with the gate open. That is band 0 going down, band 15 going up, and the edge of a group until the code has been from 24 to 104 in the present band, since the search that loaded the band chose it over the other group and would choose it again. A held code whose whole part stays at 0 or 127 for 16 cycles closes the gate. In band 0 or 15 it raises the error flag, and dvfs_nack while a port request is held, and at the edge of a group it moves the table by the locked code's error and searches again.

Loss of lock is judged on frequency. In lock the div_clk edges in every 256 reference cycles are counted, and a count more than 2 from 256 (0.8 %, or three slipped cycles) closes the gate and searches again. A phase-slip check (the PFD and flop decisions disagreeing for a set number of cycles) can be enabled in the LOCK register, and then reacquires in the same band. It is off by default, because a noiseless loop can settle with its phase between the two decisions' thresholds and hold them apart indefinitely.

A scaling request or a write of N starts a search when N is from 8 to 16 and differs from the N being sought or held, or when the error flag is set. The gate closes first, and div_n changes only after the gate has reported closed. A request during a search replaces the N being searched for, and dvfs_ack stays low until the new N is locked with the gate open (R14). A request during the start-up table is kept and searched for once the table is complete, and one during a table correction once the correction has reached every band. An N outside 8 to 16, through either path, leaves N, band, loop and gate as they are and sets the sticky reject bit. Through the port it also raises dvfs_nack until dvfs_req falls. A search that fails for a port request raises dvfs_nack in the same way. When both paths request N in the same cycle, the port's request is taken.

The watchdog runs on the divider's second cell (tap_clk), a ring over 4 at N = 16, so it stays above fref in band 0 while the table is counted. Reference edges reach tap_clk as a 5-bit Gray count through a two-flop synchroniser. A change from the last sample is registered and shifted into a 45-bit history, and the flag is set once no edge shows in the last limit + 1 samples, limit + 4 to limit + 5 tap cycles after the last reference edge. Counting starts at the first reference edge seen after reset or a clear.

The limit is set on ref_clk from the tap's rate W, the tap cycles in 16 reference periods. W is counted from a 4-bit Gray count of the tap, over four periods after reset (scaled by four) and over 16 periods afterwards, and a window that spans a band load or an outage is dropped. At each band load the sequencer's forecast of the new band's W replaces it at once: during the table the band's own code-96 count or the band below's code-32 count, either of which bounds the new ring from below, and in a search the band's line at the solved code (W = 0.16 C for a table count C). The limit is the smaller of about 2.75 reference periods of taps and (W − 12)/2, and 1 below W = 14, so the flag comes within 8 periods even when W reads two cycles high. It reaches the tap side as a mask of ones, loaded on a toggle through a two-flop synchroniser, and two loads are at least eight reference cycles apart. Until the first window after reset is measured the mask is full (45 taps), so a loss in the first periods after reset is flagged later. The flag forces pump_en low and holds the integral code without ref_clk, and the DAC keeps its last code. When the reference returns, the sequencer closes the gate, waits for the gate to report closed, clears the flag and searches again (or rebuilds the table, if the loss came before it was complete, or returns to the error state it was in).

### Pump gain

The pump's gain code g gives Icp = N·Iu·(3+g)/7, so g = 4 is Icp = N·Iu. For each band the slope S = C96 − C32 of the table is the Kvco in counts per 64 codes, and one count per 64 codes is 156.25 kHz of ring frequency per DAC code. The gain of the present band is the g from 0 to 7 that brings S·(3+g)/7 nearest the gain target (register 0x7), the lower g on a tie. The default target, 64 counts per 64 codes, gives a crossover near 4 MHz, since f_c = (Iu/I_lsb)·S·(3+g)/7·10 MHz/(128π) and I_lsb/Iu is 2.40 mV/6.04 mV (the tt fit). At tt the bands' slopes are 29 to 47 counts (model bench at tt on commit 7086bb0, 2026-12-24), so every N takes g = 7 there and the crossover stays below 4 MHz until the gain range is widened. The model bench applies the same rule (model/gain.py) to each band's own counts. The loop bench still ties g = 4 and gives the logic a code-96 count that makes it pick 4.

| S (counts per 64 codes) | Kvco per code | g |
|---|---|---|
| 46 | 7.2 MHz | 7 |
| 64 | 10.0 MHz | 4 |
| 90 | 14.1 MHz | 2 |
| 149 | 23.3 MHz | 0 |

### Gears and lock

A gear is one byte: KI in bits 3 to 0, the decision source in bit 4 (0: pfd_dn, 1: bb_q) and in bits 7 to 5 an exponent a, the gear advancing after 2^a sign changes of its decision. The integral step is 2^−KI·N/16 LSB a cycle. A sign change is counted when a decision taken in the gear differs from the one before it, from the gear's third cycle on. In the last gear the count is the lock count instead.

| Gear | KI | Decision | Step at N = 16 (LSB a cycle) | Sign changes to advance |
|---|---|---|---|---|
| 0 | 0 | pfd_dn | 1 | 1 |
| 1 | 2 | pfd_dn | 1/4 | 1 |
| 2 | 4 | bb_q | 1/16 | 2 |
| 3 | 6 | bb_q | 1/64 | 2 |
| 4 | 8 | bb_q | 1/256 | 2 |
| 5 | 10 | bb_q | 1/1024 | 2 |
| 6 | 12 | bb_q | 1/4096 | last gear, lock after 16 |
| 7 | 12 | bb_q | 1/4096 | not used by default |

guard is high in the gears whose decision is bb_q and in lock, and low from the moment a drift step or loss of lock closes the gate.

### Register map

Reads are combinational, and writes take effect on the rising edge of ref_clk with reg_we high. Bits not listed read as 0 and ignore writes.

| Address | Bits | Name | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | 4:0 | div_n | R | 16 | N in use by the divider and pump |
| 0x0 | 12:8 | n_target | R | 16 | N being searched for or held |
| 0x0 | 15:0 | n_request | W | | a write requests N = reg_wdata, from 8 to 16 only, and otherwise sets reject and changes nothing |
| 0x1 | 0 | locked | R | 0 | lock declared |
| 0x1 | 1 | error | R | 0 | search failed, cleared when a new request starts a search |
| 0x1 | 2 | lor | R | 0 | loss-of-reference flag, cleared by the sequencer during the relock |
| 0x1 | 3 | reject | R/W1C | 0 | an N outside 8 to 16 was requested, sticky until a 1 is written |
| 0x1 | 4 | lor_seen | R/W1C | 0 | the lor flag has been raised, sticky until a 1 is written |
| 0x1 | 5 | gate_en | R | 0 | clock gate enable |
| 0x1 | 6 | guard | R | 0 | pulse guard enable |
| 0x1 | 7 | pump_en | R | 0 | pump enable |
| 0x1 | 8 | table_done | R | 0 | the start-up table is complete |
| 0x1 | 9 | dvfs_nack | R | 0 | dvfs_nack output |
| 0x1 | 12:10 | gear | R | 0 | present gear |
| 0x2 | 3:0 | band | R | 0 | present band |
| 0x2 | 10:4 | dac | R | 0 | DAC code |
| 0x2 | 13:11 | pump_gain | R | 4 | pump gain code of the present band |
| 0x3 | 3:0 | table_index | R/W | 0 | band read through 0x4 to 0x6 |
| 0x4 | 10:0 | table_low | R | 0 | count C32 of the indexed band (10 MHz units) |
| 0x5 | 10:0 | table_high | R | 0 | count C96 of the indexed band |
| 0x6 | 15:0 | table_slope | R | 0 | C96 − C32, signed (counts per 64 codes) |
| 0x7 | 7:0 | gain_target | R/W | 64 | target of S·(3+g)/7 in counts per 64 codes, set for a 4 MHz crossover |
| 0x8 | 7:0, 15:8 | gear0, gear1 | R/W | 0x00, 0x02 | gear bytes |
| 0x9 | 7:0, 15:8 | gear2, gear3 | R/W | 0x34, 0x36 | gear bytes |
| 0xA | 7:0, 15:8 | gear4, gear5 | R/W | 0x38, 0x3A | gear bytes |
| 0xB | 7:0, 15:8 | gear6, gear7 | R/W | 0x1C, 0x1C | gear bytes |
| 0xC | 2:0 | last_gear | R/W | 6 | gear in which lock is declared |
| 0xC | 7:4 | slip_cycles | R/W | 0 | cycles of PFD and flop disagreement that reacquire in lock, 0 for off |
| 0xC | 15:8 | lock_changes | R/W | 16 | sign changes in the last gear before lock |
| 0xD | 6:0 | confirm_count | R | 0 | last confirm count, held at 127 above |
| 0xD | 8:7 | corrections | R | 0 | table corrections in the present search |
| 0xD | 13:9 | state | R | 0 | sequencer state (table below) |
| 0xE | 15:0 | correction | R | 0 | last table correction in counts, signed |
| 0xF | | | R | 0 | reserved |

Gear settings take effect at once, including in lock. The table is written only by the sequencer.

| State | Code | State | Code | State | Code |
|---|---|---|---|---|---|
| WAIT_CLOSED | 0 | SOLVE_WAIT | 8 | ACQUIRE | 16 |
| TABLE_SET | 1 | APPLY | 9 | LOCKED | 17 |
| TABLE_SETTLE | 2 | CONFIRM_SETTLE | 10 | DRIFT | 18 |
| TABLE_COUNT | 3 | CONFIRM_COUNT | 11 | CLOSE | 19 |
| SEARCH | 4 | CHECK | 12 | LOR | 20 |
| SELECT | 5 | JUDGE | 13 | ERROR | 21 |
| SELECTED | 6 | CORRECT | 14 | | |
| SOLVE | 7 | ACQUIRE_START | 15 | | |

### Clock domains

| Signal | From | To | Crossing |
|---|---|---|---|
| count enable | ref_clk | div_clk | two-flop synchroniser |
| edge count | div_clk | ref_clk | 11-bit Gray code, two-flop synchroniser |
| reference edges | ref_clk | tap_clk | 5-bit Gray code, two-flop synchroniser |
| tap cycles | tap_clk | ref_clk | 4-bit Gray code, two-flop synchroniser |
| quiet limit | ref_clk | tap_clk | 45-bit mask, taken on a toggle through a two-flop synchroniser and held eight reference cycles |
| lor flag | tap_clk | ref_clk | two-flop synchroniser for the sequencer |
| lor flag | tap_clk | pump_en, integral hold | direct, since the flag changes only while the reference is missing or on the sequencer's clear |
| lor clear | ref_clk | tap_clk | two-flop synchroniser, held until the flag reads clear |
| gate_closed, dvfs_req, dvfs_n | outside | ref_clk | two-flop synchronisers |
| rst_n release | outside | div_clk, tap_clk | two-flop reset synchronisers |

pfd_dn and bb_q are sampled by ref_clk flops directly, as decisions, without a synchroniser.

### Checks

`make unit` runs tests/test_logic_units.py (a unit bench of the logic's blocks with known answers) and tests/test_logic_reset.py beside the other tests. `make rtl-lint` compiles the top with `iverilog -g2012 -Wall`, lints it with `verilator --lint-only -Wall` and synthesises it with `yosys -p "read_slang rtl/*.sv --top farin_logic; synth -top farin_logic; check -assert"`, failing on any latch. The reset testbench benches/logic_reset_tb.sv holds rst_n low for four ref_clk cycles with gate_closed high and div_clk running, checks every output bit for x or z at the end of reset (over all 16 register addresses) and for 200 cycles after it, and prints `reset_unknowns = K`.

## Results

Every figure below comes from run AA, `.ci/run` (`make test`) in a clean clone of commit e3f8d78 on 2026-12-26 with HOME empty and CI=true. Transistor figures come from hand-written schematics with estimated wire loads and no layout; model figures come from the edge-by-edge model and the linearised loop fitted at the corner; jitter is an estimate. "No figure" means the bench stopped, could not reach the row's condition or was not run at that corner, and the reason stands in `signoff/pending`. Run AA took 53.0 wall minutes on eight AMD EPYC cores (the specification 3067 s, the faults 84 s) and about 375 CPU minutes, and ended SIGNOFF OPEN with 38 of the specification's 56 items passed. Run Z (9d63e98) took 121.8 wall minutes on eight 2.0 GHz cores, where the benches ran at about half this speed, and the project's CI stopped the tree of d5f7a04 at 7200 s. The table is printed by `python3 scripts/datasheet.py REPORT --run RUN --commit COMMIT --date DATE --readme`.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 2 GHz | 1.327 | 1.229 | 1.426 | 0.8166 | 2.208 | ring (transistors) | unmet at ff_hot |
| range_high | ≥ 4 GHz | 5.111 | 4.242 | 6.12 | 3.243 | 8.228 | ring (transistors) | unmet at ss_cold |
| band_overlap | ≥ 5 % | 10.44 | 6.024 | 18.47 | 18.05 | 12.57 | ring (transistors) | met |
| ref_spur | ≤ -35 dBc | -51.7 | -58.56 | -42.98 | -62.05 | -46.08 | pump (transistors) | met |
| gate_pulse | ≥ 90 ps | 124.8 | 123.7 | 124.6 | 124.5 | 124.3 | gate (transistors) | met |
| jitter | ≤ 5 ps rms |  | 8.336 |  | no figure |  | model bench (estimate) | unmet at ss_hot; no figure at ss_cold |
| jitter_stretch | ≤ 3.5 ps rms |  | 8.336 |  | no figure |  | model bench (estimate) | stretch: unmet at ss_hot; no figure at ss_cold |
| jitter_every_corner | ≤ 5 ps rms | 9.721 | 8.336 | 10.69 | no figure | 4.495 | model bench (estimate) | stretch: unmet at tt, ss_hot, ff_cold; no figure at ss_cold |
| bandwidth_low | ≥ 2 MHz | 2.71 | 1.528 | 3.791 | 2.704 | 4.031 | model bench (model) | unmet at ss_hot |
| bandwidth_high | ≤ 8 MHz | 4.536 | 2.354 | 5.191 | 3.579 | 5.034 | model bench (model) | met |
| phase_margin | ≥ 50 deg | 80.72 | 82.14 | 81.84 | 79.94 | 81.61 | model bench (model) | met |
| relock | ≤ 2 us | 0.508 | 0.564 | 1.112 | no figure | no figure | model bench (model) | no figure at ss_cold, ff_hot |
| relock_stretch | ≤ 1 us | 0.508 | 0.564 | 1.112 | no figure | no figure | model bench (model) | stretch: unmet at ff_cold; no figure at ss_cold, ff_hot |
| sequence_pulse | ≥ 90 ps | 124.8 | 124.9 | 124.7 | 166.3 | 124.5 | model bench (model) | met |
| lor_flag | ≤ 8 periods | 4.25 | 4.25 | 4.26 | no figure | 4.01 | model bench (model) | no figure at ss_cold |
| lor_hold | ≤ 1 % | 0.0216 | 0.0226 | 0.0971 | no figure | 0.0735 | model bench (model) | no figure at ss_cold |
| lock_typical_phase | ≤ 20 ps | 18.63 |  |  |  |  | loop settling run (ring and divider behavioural) | met |
| lock_typical_frequency | ≤ 1000 ppm | 126.5 |  |  |  |  | loop settling run (ring and divider behavioural) | met |
| lock_phase | ≤ 20 ps | 18.63 | no figure | no figure | no figure | no figure | loop settling run (ring and divider behavioural) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| lock_frequency | ≤ 1000 ppm | 126.5 | no figure | no figure | no figure | no figure | loop settling run (ring and divider behavioural) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| power | ≤ 12 mW | 1.927 |  |  |  |  | loop (transistors) | met |
| lock_cycles | ≥ 10 cycles | 10 | no figure | no figure | no figure | no figure | loop (transistors) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| lock_count | ≤ 0 | 0 | no figure | no figure | no figure | no figure | loop (transistors) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| lock_correction | ≤ 0 | 0 | no figure | no figure | no figure | no figure | loop (transistors) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| model_settling | ≤ 20 % | 12.07 | no figure | no figure | no figure | no figure | loop (transistors and model) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| model_overshoot | ≤ 20 % | 0 | no figure | no figure | no figure | no figure | loop (transistors and model) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| logic_bench | ≤ 0 | 0 |  |  |  |  | logic bench (Icarus) | met |
| logic_cases | ≥ 5 | 35 |  |  |  |  | logic bench (Icarus) | met |
| logic_reset | ≤ 0 | 0 |  |  |  |  | logic bench (Icarus) | met |
| flow_routing | ≤ 0 | 0 |  |  |  |  | stock flow | met |
| flow_setup | ≥ 0 ns | 0.0207 |  |  |  |  | stock flow | met |
| flow_hold | ≥ 0 ns | 0.0188 |  |  |  |  | stock flow | met |
| divider_count | ≤ 0 | 0 | 0 | 0 | 0 | 0 | divider (transistors) | met |
| divider_duty_low | ≥ 40 % | 44.32 | 44.21 | 44.36 | 44.32 | 44.32 | divider (transistors) | met |
| divider_duty_high | ≤ 60 % | 54.35 | 54.48 | 54.22 | 54.53 | 54.23 | divider (transistors) | met |
| divider_tap | ≤ 0 | 0 | 0 | 0 | 0 | 0 | divider (transistors) | met |
| gate_report | ≤ 0 | 0 | 0 | 0 | 0 | 0 | gate (transistors) | met |
| logic_drift | ≤ 0 | 0 |  |  |  |  | logic_drift (Icarus) | met |
| dn_headroom | ≥ 80 mV | 100.9 | 98.2 | 104.8 | 93.54 | 110.2 | dac (transistors) | met |
| pump_match_top_n8 | ≤ 5 % | 1.103 | 3.914 | 0.7144 | 0.4072 | 4.699 | pump_match (transistors) | met |
| pump_match_top_n16 | ≤ 5 % | 0.9084 | 2.785 | 0.6018 | 0.2838 | 3.705 | pump_match (transistors) | met |
| pump_guard_cutoff | ≤ 200 ps | 141.6 | 195.1 | 104.8 | 182.5 | 113.5 | pump (transistors) | met |
| pump_static_charge | ≤ 0.5 fC | 0.2817 | 0.1728 | 0.2307 | 0.1658 | 0.3912 | pump (transistors) | met |
| pump_stopped_reference | ≤ 0.7 % | 0.04156 | 0.02998 | 0.08974 | 0.07582 | 0.07596 | pump (transistors) | met |
| loop_pair_decay | ≤ 20 % | 2.04 | no figure | no figure | no figure | no figure | loop (transistors and model) | no figure at ss_hot, ff_cold, ss_cold, ff_hot |
| vc_pole | ≤ 8.6 ns | 6.46 | 8.502 | 4.684 | 8.506 | 4.677 | dac (transistors) | met |
| dac_monotonic | ≥ 0 LSB | -1.631 | -1.566 | -1.627 | -1.9 | -1.341 | dac (transistors) | unmet at tt, ss_hot, ff_cold, ss_cold, ff_hot |
| dac_carry_step | ≤ 3 LSB | 1.875 | 1.859 | 1.873 | 1.971 | 1.784 | dac (transistors) | met |
| pfd_reset_pulse | ≥ 0 ps | 10.18 | 22.05 | 2.408 | 21.21 | 2.064 | pfd (transistors) | met |
| pfd_reset_hold | ≥ 20 ps | 61.21 | 91.16 | 42.63 | 76.88 | 51.12 | pfd (transistors) | met |
| pfd_dead_zone | ≥ 80 % | 101.1 | 103 | 93.44 | 104.1 | 103.9 | pfd (transistors) | met |
| bbpd_offset | -3 to 3 ps | 0.95 | 0.94 | -0.09 | 0.91 | -0.075 | bbpd (transistors) | met |
| bbpd_single_flip | = 1 | 1 | 1 | 1 | 1 | 1 | bbpd (transistors) | met |
| bias_iu_rl | 6.2 to 7.5 mV | 6.815 | 6.667 | 7.068 | 6.253 | 7.507 | bias (transistors) | unmet at ff_hot |
| bias_power | ≤ 100 uW | 39.69 | 37.62 | 42.99 | 26.2 | 65.12 | bias (transistors) | met |
| ring_tail_headroom | ≥ 0.12 V | 0.1972 | 0.1692 | 0.2415 | 0.1761 | 0.2179 | ring (transistors) | met |
| ring_window_cover | ≥ 20 % | 33.11 | 0.48 | 121.1 | -1068 | -122.2 | ring (transistors) | unmet at ss_hot, ss_cold, ff_hot |
| ring_mode | ≤ 0 | 0 | 0 | 0 | 0 | 0 | ring (transistors) | met |
| lor_top_flags | ≥ 1 | 1 |  |  |  |  | logic bench (Icarus) | met |

The ring runs slower cold than hot, so at ss_cold no band reaches 4.0 GHz (band 15 reaches 3.25 GHz at code 127) and at ff_hot no band reaches 2.0 GHz (band 0 runs 2.21 GHz at code 0). The calibrated ring that holds both ends is not built yet. The pump bench judges its rows at ss_cold at N = 12, the fastest N·fref a band reaches there, and says so in its log. The ring bench and the pump's ring runs start each run from one operating point a DAC code and band group, solved once, since with the buffer's output low several of the divider cell's dynamic nodes are held by leakage alone, and a run's own operating point found none at ff_cold.

The logic bench's reference_loss_top case and the model bench's loss-of-reference case take each logic input from its port on the analog top, which brings out the divider's tap, the PFD's DN and the gate's closed report as tap_clk, pfd_dn and gate_closed, so a chip wired as shipped flags a lost reference. At ss_cold no band reaches N = 16, so the case ends start-up in error and gives no figure. The relock rows take every logic input from the plant.

The jitter is an estimate from simulated impulse sensitivities and device noise at the cycle's bias points, and ngspice's devices are silent in transient, so no loop run says anything about random jitter. At tt in run AA the bias gives 8.70 ps of the 9.72 ps, and the ring's own device noise 4.31 ps.

The settling run starts from an operating point with the DAC bits at their preset, so the bias and pump are settled before the phase step, and the overshoot is taken as the phase error's largest swing past zero as a share of the 100 ps step. Its ring and divider are behavioural, so it takes a 4 ps step against the 2 ps of the runs of the whole top. At tt the transistors' phase error ends at 18.63 ps over the last 32 cycles and settles within 15 ps in 232 ns against the model's 260 ns, with no overshoot in either. In CI the closed loop runs at tt alone, since at five corners the benches would not end within CI's 120 minutes on eight 2.0 GHz cores (loop_corners in `signoff/pending`). `make loop CORNER=ff_hot` runs it elsewhere: at ff_hot it gave 5.25 ps, 71.8 ppm, model_settling 8.82 % and model_overshoot 4.54 %, with every pair row met (settle4 run, 2026-12-26). Earlier whole runs stopped with "timestep too small" at a divider edge at ff_cold and ss_hot, and at ss_cold no band brackets 4.0 GHz.

![Settling run at tt against the model, run T](doc/lock_tt.png)

![Tuning curves at tt, run T](doc/tuning_tt.png)

![Phase noise by source at ss_hot, an estimate from the model bench](doc/phase_noise_ss_hot.png)

The first two plots are made by `make plots` (scripts/plots.py) from the ring and loop runs at tt, here run T. The phase noise plot is made by `python3 model/plot_phase_noise.py` from a model bench run at ss_hot on the ring with the filtered bias (2026-12-22).

## Sign-off

The project needs the `signoff` command, which is installed on the design machine (under /opt/signoff) and tested there. It judges every row of the specification from the benches in `signoff/farin.toml`, which includes the locked limits in `signoff/farin.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason and best figure. The ASAP7 kit is found under `$PDK_ROOT` (/opt/pdk when unset).

Planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the repository, whose row must then fail.

| Fault | What it plants | Caught by |
|---|---|---|
| bias_reference_resistor | the bias cell's reference resistor entered at half its value (182.3 kOhm) | bias_iu_rl (at tt, ss_hot and ff_cold in run D); pending since run T, where the row already misses at ff_hot without the fault |
| logic_port_range | the scaling port's range check accepting N = 17 | logic_bench (the reject case) |
| pump_unit_resistor | the pump's sixteen-unit degeneration resistor given the eight-unit value | bandwidth_low at tt in one model bench run (2026-12-23); not yet entered as a fault, since its three model runs would follow the whole specification in CI |

The specification asks for a fourth fault in the layout, where there is one. Nothing analog is drawn on ASAP7 in this project and the logic's layout is the stock flow's, so there is no layout fault. The faults are two in circuits, one in the logic and none in a layout.

## Use

`make loop` and `make test` do all set-up and work, and both install the Python packages of `requirements.txt` first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the main job: the loop bench in its two-run form at CORNER (tt unless given), which CI runs at tt alone (`LOOP_ALL_CORNERS=1 signoff sim signoff/farin.toml loop --corner tt`) | 37.5 wall and 59.5 CPU minutes at tt in run AA beside every other bench |
| `make test` | the tests: pytest on the measurement code, the model and the RTL, then `signoff run signoff/farin.toml` whole at five corners, then prints `signoff/pending` | 53.0 wall minutes in run AA (the specification 3067 s, the faults 84 s, about 375 CPU minutes) |
| `make datasheet REPORT=path RUN=label COMMIT=hash DATE=day` | writes doc/datasheet.rst from a run's sign-off report, with the area estimate (scripts/datasheet.py, scripts/area.py) | seconds |

`.ci/run` installs what the tests use (apt and pip packages) and calls `make test`. `make rtl-lint` lints and synthesises the logic, and `make flow` runs it through the stock OpenROAD flow for asap7 (21.7 wall and 37.4 CPU minutes beside the other benches in run AA). The logic bench takes 5.7 CPU minutes in run AA, its cases in four simulator processes with the longest started first, and its two long cases (the code drift and the temperature ramp) run beside it as the logic_drift bench (5.5 CPU minutes). Other targets are `make ring` (11.3 to 20.4 CPU minutes a corner in run AA), `make model CORNER=ss_hot` (the model bench, 11.8 to 14.3 CPU minutes a corner in run AA), `make loop-whole` (the whole transistor loop at tt, over an hour), `make bench BENCH=name CORNER=tt`, `make plots` and `make lock` (copies the locked limits from the shared lock).

The tools are ngspice 45 with the d_cosim code model and Icarus Verilog's ivlng library, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `vco.sp`, `divider.sp` and `farin_analog.sp` are parents |
| `rtl/` | synthesisable SystemVerilog, one module a file |
| `flow/` | the logic's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks and command benches named in `signoff/farin.toml` |
| `farin/` | measurement code used by the benches |
| `model/` | the edge-by-edge loop model, the linearised loop and the noise estimate |
| `tests/` | pytest and Icarus tests |
| `doc/` | design review, design notes and plots |
