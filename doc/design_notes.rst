Design notes
============

Each entry records a failure met while building the first loop: what
failed, its cause and its fix. Figures name the bench and corner that made
them.

Loop bench
----------

No operating point for the whole top
   The DC operating point of the assembled analog top failed at tt, with
   gmin and source stepping. The TSPC divider, the PFD and the clock gate
   hold dynamic nodes that have no DC solution (the divider and the gate
   also fail alone, the gate at ff_cold). The loop decks now start with
   ``uic`` from the operating point of the bias block, the DAC and vc,
   computed in a small deck at the same code, and kick the ring with an
   asymmetric initial state on two stages.

Bias outputs missed by the start state
   The first start state took only nodes inside the bias and DAC
   instances. The bias outputs are the parent's nets (vref, vbp, vbn), so
   they started at zero and vc ran 70 mV towards code 0. The start state
   now takes every node of the small deck.

Pump started from zero
   The second closed-loop run still drifted to -1.3 ns. The pump was not
   in the start state, so under uic its matching loop (2.5 pF on the DN
   gate line) and the vx follower started from zero and took tens of
   nanoseconds to settle, with DN mismatched meanwhile and vx 50 mV under
   vc. The start state now comes from an operating point of the bias, the
   DAC, the idle pump, the ring and its buffer, with the ring's kick nodes
   left out. The next run decayed from 100 ps to 15 ps in 15 cycles.

Time step too small at 4 ps
   With a 4 ps maximum step the closed-loop deck stopped at 2.9 to 6.4 ns
   with "timestep too small", with and without d_cosim, while 1 ps and
   2 ps ran. The loop runs trap with a 2 ps maximum step. A lock band deck
   at tt (band 11, code 96) fails the same way at 4 and 10 ps, always on
   the band line ``fast``, which gates the eighteen switches of the skewed
   inputs. It still failed with the tie cell replaced by a kit inverter
   or by a source through 1 Ohm to 100 kOhm, with 20 fF on the band lines,
   with gear integration, with a larger gmin and with looser tolerances.

d_cosim output delay
   d_cosim's outputs followed their inputs by its default 1 ns, which put
   a nanosecond of latency in the integral path and left the DAC at code
   0 for the first nanosecond. The model line sets ``delay=10p``.

d_cosim passes changes only
   The wrapper's initial DAC code never reached ngspice, because d_cosim
   reports only output changes, so the DAC sat at code 0 until the second
   reference edge. The loop wrapper holds its output at zero during the
   bench's power-on reset and puts the preset's integer part out at the
   reset release (20 ps), so the change is reported.

Repeated time rows
   ngspice writes two rows with one time at XSPICE breakpoints, which the
   waveform reader rejected as time not increasing. The reader takes
   ``repeated_times`` to keep the later row, and still rejects time that
   goes backwards.

vc moves when the ring runs
   With the ring oscillating, vc settles 3 to 4 mV (1.5 LSB) below its
   static bias point within about 8 ns (loop bench at tt, code 64). A
   count over 4 to 10 ns put the lock code up to half an LSB off. The lock
   band runs last 16 ns and count over the last 6 ns.

Gear of the loop run
   The first edge model had one cycle of decision latency and no pole on
   vc, and chose KI = 6 (136 ns to settle from half an LSB and 100 ps). At
   KI = 6 the transistor loop at tt crossed zero at cycle 21 and swung to
   -37 ps at cycle 45, so lock_phase_ps was 36.6 ps. The model now has the
   three cycles from the sampling flop's edge to the DAC bits and the
   R_L*C_p lag on both paths. With 0.8 of the lock band's Kvco and the
   closed-loop lock code at the start code, it follows that run within
   8.8 ps rms and gives 11 ps over the last 32 cycles at KI = 8. The
   closed-loop lock code sits below the open-loop one because the pump
   sinks about 0.3 fC a cycle at zero phase error. ``python3
   model/edge_loop.py`` prints the sweep.

Lock code taken at the loop's step
   With the lock band runs at the loop run's 2 ps step in place of 1 ps,
   the lock code at tt came out 0.46 LSB higher (46.81) and the loop,
   started half an LSB below it, did not settle. Its phase error passed
   zero at cycle 12 and ran on to -155 ps at 300 ns, with the frequency
   still 379 ppm high (``signoff sim ... loop --corner tt`` of
   2026-12-22, 77 CPU minutes). The closed-loop code sits about 1 LSB
   below the open-loop code at the same step (run A locked from 45.85),
   and the pump's net charge at zero phase error accounts for about 0.36
   LSB of that. The KI = 8 gear moves the code by 1/256 LSB a reference
   cycle, about 0.3 LSB in the whole run. The edge model agrees: started
   1 LSB either side of the lock code, no gear from 4 to 8 ends the run
   within 20 ps. The lock band runs went
   back to 1 ps, the method of run A. The gear's reach is an open item
   for the logic's acquisition gears (listed in ``signoff/pending``).

Tie cells in the loop decks
   At ff_cold the start-state operating point ended in nan at code 96,
   and the lock band runs stopped with "timestep too small" on the inner
   gate node of the TIEHI cell driving ``fast``, and on a kit inverter in
   its place. The static bits now come from sources through 1 kOhm, as in
   the ring bench, which also made a lock band run 16 % faster at tt. The
   start-state deck carries ``rshunt`` of 10 GOhm. At ff_cold and code 96
   1 TOhm was enough in band 9 but not in band 11, and 10 GOhm moved vc
   by 0.02 mV against 100 GOhm.

CI time of the transistor benches
   The project's first CI run failed after 4552 s, close to the loop
   bench's limit of 75 minutes. A repeat in a clean clone on 2026-12-22
   showed that the loop bench could not finish in that time. On that machine a 16 ns lock band run took 2.5 to 4.5 CPU
   minutes, where run A's whole tt loop bench had taken 15.1, and the
   ring bench's twelve workers, the loop's six and the short decks kept
   about twenty ngspice runs on 8 cores, so the tt closed-loop run started
   only after 41 minutes. The repeat was stopped there. The ring bench
   then ran one 70 ns transient a band, with code 0 for 10 ns and code 127
   after 60 ns for the DAC's filter. It now runs each code from its own
   operating point for 10 ns on two workers (11 CPU minutes at tt, the
   band figures within 0.014 % of a 16 ns count). The DAC's 2^k units of
   a bit share gate, drain and ground and are simulated as one sink (a
   lock band run 17 % faster, lock frequency within 0.007 %). The lock
   band search starts at the band found last, and the loop bench's limit
   is 110 minutes.

CPU time of the loop bench
   In run B (the clean-clone ``make test`` of 2026-12-22) the loop bench
   took 79.6 CPU minutes and 74.2 wall minutes at tt, and 78.1 CPU minutes
   at ss_hot, with all three corners, the ring and the short benches
   sharing 8 cores. That covers the lock band (four pairs of 16 ns runs at
   a 1 ps step on two workers), the 18 ns start run and the 312 ns closed
   loop at a 2 ps maximum step, which alone took 53 wall minutes. This is
   over the 30 minutes past which the specification's two-run form should
   serve, and that form is not built yet (listed in ``signoff/pending``).
   Run A had taken 15.1 CPU minutes at tt for the same work on another
   machine. On a machine with two cores the whole sign-off run would not
   fit CI's time.

Start state at ff_cold
   At ff_cold the operating point of the start-state deck failed with the
   charge pump in it, while bias and DAC alone converged, and every node
   came out as nan. Nodesets, rshunt, gmin and raised iteration limits did
   not help. The cause is in the pump's gating logic. While the pump is
   disabled and the guard is low, the nodes between the en (or guard)
   device and the one below it sit between two off rvt devices, and at
   -40 °C two off nfin-3 rvt devices leave the node about 16 pS (880 pS at
   tt). The devices on en and guard are lvt now, and the start-state deck
   converges at ff_cold. The pump bench's mismatch figures did not move at
   any corner and the guard cut-off came 0.5 to 2 ps earlier.

Charge pump idle nodes
   In the first closed-loop run at tt the phase error went from +100 ps
   through zero to -330 ps and was still there at 300 ns. A pump sweep with
   the PFD at fixed skews showed 0.9 fC a cycle of net sink charge at zero
   phase error, as much as 80 ps of UP current. The DN idle current was
   dumped into a diode near 0.41 V, so each DN pulse first charged the
   large steering node hd from there up to vc, and the UP idle current
   went to VDD. Both idle currents now go to vx, a copy of vc made by a
   five-transistor follower. In the same skew sweep with the final pump
   the offset is 0.34 fC a cycle (about 31 ps of equivalent phase), the
   pump bench's 40 ps pair charge went from 0.62 to 0.28 fC, and UP to DN
   mismatch stayed under 1.2 % at tt. Steering the idle currents into the
   matching replica's node was tried first and failed: with DN held on,
   the replica loop lost the DN idle current and raised DN to 177 uA.

Weak vx follower
   The first follower had a one-unit tail (about 0.9 uA). With one side of
   the pump held on, it could not absorb the other side's idle current,
   vx ran away from vc and the pump bench's mismatch at N = 8 with vc at
   the top reached 5.44 % at ss_hot. A 16-fin tail with wider pair and
   loads brought it to 3.90 % at ss_hot and 1.15 % at tt.

Oscillator
----------

Ring far too fast
   With minimum-length devices the first stage ran 7.7 to 19.6 GHz with
   about 40 GHz/V (vco_quick at tt). The stage acted as a rail-to-rail
   latch and the vc clamp moved the PMOS gate one for one. The pair and
   loads went to l = 40n, the latch was split into a vc-controlled half
   and a fixed half, and the control devices were made small.

Slow group stopped at high vc
   The swapped skewed pull-ups fought the pair while the latch was at full
   strength, and the tail could not flip the stage. A 24-fin tail slice is
   switched in by slow.

Gap between fast trim 0 and 1
   The first trim gave a -6.2 % overlap. Frequency is strongly concave in
   tail current, because the PMOS pull-up and not the tail sets the rise
   time, so equal binary current steps give unequal frequency steps.
   Halving the trim unit to 3 fins narrowed it to +3.05 % at tt, still
   under the 5 % row. Run B reads 3.50 % for the same pair, with each code
   started from its own operating point, where run A reached code 127
   from a running ring at code 0; the cause of the difference has not
   been traced. A stage whose frequency follows the tail, or
   non-binary trim weights, is needed (listed in ``signoff/pending``).

Bias start at ff_cold
   The ring decks stopped with "timestep too small" on vbn at ff_cold. The
   ring bench sets a nodeset on vbn. Once each code started from its own
   operating point, the one at code 127 failed at ff_cold (run of
   2026-12-22, slow group trim 0) with every node nan. The ring decks carry
   a 10 GOhm shunt on every node, which moved band 0's top at tt by
   0.012 %.

Slow start of the fast trim 0 band at ff_cold
   Started from rest at code 127, the fast group's trim 0 band at ff_cold
   does not settle into the fundamental mode. Between 2 and 24 ns its
   stage phase wanders from 10.7 to 27 degrees (20 in the fundamental)
   and its frequency creeps from 3.32 to 3.60 GHz, so the ring bench
   counts one mode error there. Run A reached code 127 from a ring already
   running at code 0 and saw none. Not fixed yet (listed in
   ``signoff/pending``).

Few edges in slow bands
   The slowest bands run below 1 GHz at ss_hot and ff_cold, and the
   frequency count found too few edges. The count uses a 6 ns window and
   at least three cycles.

Current blocks
--------------

DN current moved with vc
   A plain PMOS source lost 22 % between 0.4 V and 0.1 V of drain-source
   voltage even at l = 160n. A replica UP and DN branch is held at vc by a
   matching amplifier that moves the DN gates.

Matching amplifier offset
   The first amplifier, with resistor loads and a source follower, held
   the replica 15 to 30 mV off vc, giving 5 to 13 % mismatch. A symmetric
   amplifier with mirror loads and a series RC on the DN gate line
   replaced it.

DN leakage at ss_hot
   Unselected DN cells leaked through lvt select switches at 125 °C, adding
   about 9 % at N = 8. The select switches are rvt.

Guard cut-off at ss_hot
   The pulse guard's RC timer cuts off at 317 to 337 ps at ss_hot against
   200 ps, because the timer scales with rscale and cscale and the gates
   slow down. Not fixed yet (listed in ``signoff/pending``).

Timing blocks
-------------

Sampling flop on the wrong edge
   The capture clock of the sampling flop had five inverters and so
   sampled on the inverted reference. It has an even count now.

Sampling flop offset
   The capture came about 47 ps after the reference edge, before the
   nfin-1 master had settled, giving -4.5 ps of offset. Two l = 40n delay
   stages and an nfin-2 master with a matched dummy brought it to -0.5 ps
   (bbpd bench at tt).

PFD reset pulse
   Two extra reset delay inverters made the overlap pulse 58 ps at tt. They
   were removed, giving 46 ps at tt and 70 ps at ss_hot.

Divider and PFD operating point
   The divider has no DC operating point at any corner, the PFD and the
   sampling flop none at ff_cold. Their benches start with uic, a nodeset,
   or both.

Divider clock edge
   The divider bench stopped with "timestep too small" in the kit inverter
   driving its clock at ff_cold. The clock is driven through 1 kOhm with
   20 ps edges and the step is capped at 2 ps.

Output path
-----------

Clock gate operating point at ff_cold
   The clock gate has no DC solution at ff_cold, because with clk high and
   en low its stack nodes float between off devices. The gate bench starts
   from initial conditions with the gate closed.

Integral path and co-simulation
-------------------------------

Preset never loaded
   The first co-simulation wrapper held its internal reset low from time
   zero, so the flops never saw a falling edge, the power-on counter stayed
   unknown and the code ran up from 0. The cosim bench's wrapper starts its
   reset high and pulls it low at 5 ps. The loop bench's wrapper takes its
   reset from the bench instead.

Time step too small with d_cosim at 100 ps
   With a 100 ps maximum step the cosim bench stopped at 19 ns on a kit
   inverter node next to a d_cosim output edge, while the same deck without
   d_cosim ran. The maximum step is 10 ps or less.

Double clocking through the bridge
   With the adc_bridge's low and high thresholds apart, an edge passes
   through an unknown state and Verilog counts 0 to x and x to 1 as two
   rising edges. Both thresholds sit at VDD/2.
