Design notes
============

Each entry records a failure met while building the loop: what failed,
its cause and its fix. Figures name the bench, corner and date of the run
that made them. The first sections cover the first loop (run A and run B of
the README's earlier results); the sections after them cover the second
ring, the pump's gain bits and guard, the DAC with its units apart, the
block benches' rows, the loop model and the loop bench in its two-run
form. The vco_quick and cosim benches named in the first sections were
removed later: the ring bench and the loop bench cover them.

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

Ring oscillator redesign
------------------------

Design
~~~~~~

Each of the nine stages is an NMOS pair (nfin 48) over a tail mirrored from
vbn at about 10 uA a fin, with diode-connected PMOS loads. Every tail slice has
a load slice of 1.5 fins a tail fin, so every band runs at the same current
density and swing. A load slice is a diode whose drain reaches the output
through an slvt NMOS switch on the same bit as its tail slice. The switch only
has to pass the low half of the swing, where the diode carries current, so the
stage needs no inverted bits.

============  ==============  ===============
slice         tail fins       load fins
============  ==============  ===============
base          10              15
fast group    12              18
trim0         2               3
trim1         4               6
trim2         8               12
============  ==============  ===============

A fixed 6 fF capacitor on each output ({cscale}) sets the band step. The
vc-controlled latch is one size in every band (slvt PMOS nfin 4, l 40n). Its
gates reach the far output through slvt NMOS control devices on vc, with a
200 kOhm bleed to ground so the clamp follows vc. Over the DAC's range the
clamp moves the latch from a weak latch (code 0) to a load (code 127), so the
frequency rises as vc falls. The skewed inputs (PMOS nfin 4, l 40n) are driven
from the stage two places earlier through slvt NMOS group switches, normal
polarity when fast = 1, swapped when slow = 1.

The buffer now has a differential pair front end for each polarity. The
ring's common mode moves between about 0.45 and 0.65 V with band, code and
corner, and the old inverter front end stopped toggling at band 0, code 127.

Design failures
~~~~~~~~~~~~~~~

Triode PMOS loads do not track the tail (build/dev runs, 2026-12-22)
   PMOS loads with their gates on vss, switched with the trim by inverted
   bits, made the frequency follow the band (tt: 3.26 GHz at band 0 to
   12.2 GHz at band 7 without a delay capacitor). Across corners the load
   conductance moved 2.5 to 1 against a bias-set tail current. At band 15 the
   ring ran 2.5 GHz at ss_hot with the tail at 0.11 V and 9.6 GHz at ff_cold
   with the swing collapsing to zero. Diode loads set their own swing and
   replaced them.

Current-limited latch had no effect
   A PMOS mirror fed from an NMOS control device on vc, setting the latch's
   common source current, left the frequency unchanged over codes 0 to 127
   (1.699, 1.702, 1.710 GHz at band 0, tt). The latch's high side sits at
   VDD, so the latch draws current only during the transitions, from the
   charge on its common source, and the limit never bites.

Latch clamp floated at high vc
   Without a bleed, the latch gates sat near vc at codes 0 and 32, pumped
   through the gate-drain capacitance, and the frequency did not move from
   code 0 to 32. A 200 kOhm bleed to ground made the clamp follow vc.

Band 15 stopped at code 0 (tt and ff_cold)
   With a 32-fin pair the gain at band 15 fell under one at code 0 and the
   ring settled to a DC state (outputs at 0.41 V, tail at 0.09 V). A 48-fin
   pair and slvt control devices, which let the latch act as a latch at
   code 0, restarted it.

Swing collapse at band 0, code 127, ff_cold
   With a 6-fin vc latch, band 0 ran 1.54 to 5.49 GHz at ff_cold, the swing
   fell to 0.11 V around a 0.68 V common mode and the buffer output stuck
   high. The latch went to 4 fins (band 0, code 127: 3.63 GHz, 0.21 V
   swing, 44 % duty at ff_cold) and the buffer got a pair front end.

Kvco is not flat
   The vc latch acts partly as a conductance in parallel with the diode
   loads, whose own capacitance grows with the band, so the band span falls
   from about 1.4 GHz at band 0 to 0.4 to 0.9 GHz at band 15 and the gain
   bends over the codes. Not fixed. The per-band pump gain from the band
   table carries the difference.

Attempts (scratch decks under build/dev, 2026-12-22, tt unless named)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========================================  ====================================================
change                                    figure
========================================  ====================================================
diode loads 8 fins l 40n, pair 16         tail 0.03 to 0.09 V, loads too weak for the tail
slvt diode loads 32 fins, no capacitor    10 to 13.7 GHz, vc moves 0.3 GHz
triode loads switched, 8 fF               band 0 1.70 GHz, band 7 6.91 GHz, vc no effect
NMOS clamp on latch gates, lvt            band 0 2.05 to 3.57 GHz over codes 0 to 127
slvt latch, lvt clamp, bleed              band 0 2.43, 2.75, 3.01, 3.23, 3.39 GHz (5 codes)
same at three corners, band 15            2.5 (ss_hot) to 9.6 GHz (ff_cold), rejected
diode slices, pair 48, latch 8            band 0 1.43 to 3.92, band 15 4.51 to 5.90 GHz
latch 6, group slice 16                   band 7 2.95 to 3.94, band 8 3.51 to 4.35 GHz
latch 4, group slice 12                   band 15 code 127: 5.05 (tt), 4.32 GHz (ss_hot)
switches half the slice, latch 4 (E1)     windows: band 7 0.21, band 15 0.12 GHz
switches half, latch 6 (E2)               windows: band 7 0.53, band 15 0.45 GHz
E2 with group slice 14 (E3), ff_cold      band 0 code 32 2.06 GHz, code 127 swing 0.11 V, buffer stuck
latch 8 with 2 kOhm source resistors      ff_cold band 0 code 127 2.47 GHz, band 15 window 0.17 GHz
latch 8 with 1 kOhm, 7 fF (E5)            tt band 15 window 0.32 GHz, ff_cold band 0 code 127 3.65 GHz
latch 12 with 700 Ohm (E6), ff_cold       band 0 code 96 swing 0.13 V, buffer stuck
========================================  ====================================================

Ring bench runs
~~~~~~~~~~~~~~~

Run 1 (ring bench, tt, 2026-12-22, latch 4, switches as large as the slices,
6 fF): f_low 1.448 GHz, f_high 5.054 GHz, overlap_min 5.52 %, window margin
-10.5 % (band 9 to 10), tail 0.187 V (lowest over bands and codes), Kvco 0.75
to 2.93 GHz/V, 0 mode errors from rest and from the seed, ring power at
4.0 GHz 1.53 mW, 49.4 CPU minutes (8 ns from rest, 10 ns seeded). The fast
group's spans were 0.35 to 0.45 GHz against steps of about 0.21 GHz, so its
code 32 to 96 windows did not reach each other. Every seeded run was in the
fundamental within 0.5 ns. This led to E1 to E5.

Run 2 (ring bench, tt, 2026-12-22, commit c65ef46, E5 with group slice 14):
f_low 1.323 GHz, f_high 5.185 GHz, overlap_min 10.52 %, window margin 16.4 %
(band 7 to 8, every other handover 37 % or more, bottom 253 %, top 621 %),
tail 0.195 V, Kvco 1.91 to 3.78 GHz/V over bands and codes (spread 32.9 %),
0 mode errors, ring power at 4.0 GHz 1.65 mW (0.64 mW at band 0 to 2.14 mW at
band 15, code 64), 51.5 CPU minutes (5 ns from rest, 6 ns seeded). The step
from band 7 to band 8 was 0.28 GHz against about 0.21 GHz inside the groups.
The group slice went to 13 tail fins and 20 load fins (commit a488b0a).

Run 3 (ring bench, ss_hot, 2026-12-22, commit a488b0a): f_low 1.230 GHz,
f_high 4.247 GHz, overlap_min 6.06 %, window margin 0.85 % (band 9 to 10;
handovers from 0.85 to 30.7 %, bottom 347 %, top 114 %), tail 0.169 V, Kvco
1.13 to 1.94 GHz/V (spread 26.3 %), 0 mode errors, ring power at 4.0 GHz
1.68 mW, 58.3 CPU minutes. No window leaves a gap, but the vc span at ss_hot
is about half of tt's (band 0: 0.44 against 0.91 GHz), because the clamp
level vc less the slvt threshold moves the latch less at 125 C. Not fixed:
the vc latch needs a corner-steady span, for example a larger latch with
source resistors sized at ss_hot, or one more vc latch slice in the speed-up
group.

Not run: ff_cold with commit a488b0a (the scratch runs E3 to E5 at ff_cold
put band 0's code 32 at 1.58 to 2.06 GHz and its code 127 at 2.47 to
3.65 GHz), tt with a488b0a, and every crossing.

CPU
~~~

A ring bench run has 80 runs from rest (16 bands, codes 0, 32, 64, 96, 127,
5 ns each) and 16 seeded runs (code 64, 6 ns) on about 550 devices (ring
about 370, divider cell 50, clock gate 58, DAC, bias and buffer). Run 1
(8 ns and 10 ns) took 49.4 CPU minutes at tt and run 2 (5 ns and 6 ns)
51.5, against about 35 aimed at, because the machine was shared and the
stage has 41 devices against 22 in the first cut.

Charge pump
-----------

Gain bits and the pump's current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's current is Icp = N*Iu*g with g = (3 + k)/7 from the gain code k
on g0 (LSB), g1 and g2, so that k = 4 gives g = 1. The ports are
``vdd vss up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vbn vbp vc``, and the
analog top passes g0 to g2 after n4.

The unit current comes from 3 + k copies of the DAC's unit cell (nfin 1,
l = 40n, 625 kOhm, gate on vref, which the top ties to the pump's vbn
port), switched in groups of 1, 2 and 4 by the gain bits. Their sum feeds a
PMOS mirror (l = 320n) into a degenerated NMOS diode (vbg) that biases the
UP unit sinks and the matching replica at 3/8 of its density, so DN follows
the gain through the matching loop as before. Iu*R_L at k = 4 is set near
6.1 mV, which puts f_c = Iu*g*R_L*Kvco/(2*pi) at 2.9 MHz for a ring of
3.0 GHz/V (the first cut had 6.9 mV).

Gain reference
   Hand decks of the bias and pump alone at N = 1 gave, with the
   l = 80n mirror first and then l = 320n (2026-12-22):

   ======================  =======  =======  =======  ========
   Iu*R_L (mV)             k = 0    k = 4    k = 7    g ratios
   ======================  =======  =======  =======  ========
   tt                      2.84     6.27     8.66     3.16, 9.66 sevenths
   ss 0.665 V 125 C        2.98     6.29     8.51     3.32, 9.47
   ss 0.665 V -40 C        2.55     5.68     7.85     3.14, 9.67
   ff 0.735 V -40 C        2.92     6.50     9.03     3.15, 9.72
   ======================  =======  =======  =======  ========

   Iu*R_L does not move with rscale (tt at rscale 1.15: 6.30 mV), but it
   moves about 10 % between ss at 125 C and ss at -40 C. The causes are the
   drain voltages of the two PMOS copies: the bias cell's copy into vref
   loses 2.5 % at ss -40 C, and the pump's mirror from pg to vbg is 1.5 %
   high at ss 125 C and 2 % low at ss -40 C, because vbg and pg move in
   opposite directions with temperature. A longer mirror (l = 320n against
   80n) did not change it. The same drain difference makes g 3.16/7 at
   k = 0 and 9.66/7 at k = 7 in place of 3/7 and 10/7. A cascode does not
   fit at 0.665 V. Not fixed; the band table's Kvco count takes it out of
   f_c, and the residue is listed in the report.

Node name clash
   The first netlist with the gain ports failed to turn UP on at k = 0
   and 4, with allow at 0.24 V and guard low. The guard's stack node was
   named g1, which became the gain port. It is gk now.

Pulse guard
~~~~~~~~~~~

The guard's cut-off (from the 50 % edge of a long UP or DN pulse to the
time the pump current last falls below half its on level, guard asserted,
N = 16, k = 4) was 236 ps (UP) and 252 ps (DN) at tt and 334 and 358 ps at
ss_hot. The 40 kOhm by 4 fF timer was half of it, the rvt gates of the
detector, the timer's charging device and the gating the other half, so
a smaller RC alone still left about 205 ps at ss_hot with no resistor
(15 kOhm gave 170 ps at tt and 253 ps at ss_hot).

The detector's pull-downs, the timer's charging PMOS (nfin 2), the allow
pull-down and the devices on the cut-off path of the UP and DN gating are
lvt now, and the timer is 20 kOhm by 4 fF. Tuning runs of the guard deck
(2026-12-22):

===========================  =========  =========  =========
timer, gates                 tt (ps)    ss_hot     ff_cold
===========================  =========  =========  =========
40k 4f, rvt (first cut)      252        358        180
40k 4f, lvt                  194        262        143
25k 3f, lvt                  128        174        95
20k 4f, lvt (kept)           133        183        99
===========================  =========  =========  =========

The shortest cut-off (UP, ff_cold) is 87 ps against a PFD reset pulse of
about 46 ps at tt and 70 ps at ss_hot, where the UP cut-off is 164 ps.

Pump bench
~~~~~~~~~~

The pump bench is a command bench (``benches/pump.py``). It measures the
currents and mismatch at k = 4, 0 and 7 (N = 8 and 16, vc at VDD - 0.1,
0.25 and 0.4 V), the guard cut-off, the lock band and its Kvco at 4.0 GHz
from the ring bench's ``measure``, the static charge with vc held at the
lock point, and then the spur over five mismatch seeds and the stopped
reference.

The spur deck holds the bias, PFD, pump and DAC on transistors, N = 16,
k = 4, guard asserted, with the reference and feedback clocks identical and
driven through kit inverters. The DAC toggles between the codes either
side of the lock code 200 ps after every reference edge. The ring is a
measured load on vc: its capacitance from an AC analysis at its operating
point in the lock band, and its mean conductance from the drop of vc under
the running ring against the DAC alone at the same code. delvtrand is drawn
at sigma_vt for every device of the PFD, pump and DAC in a copy of the
netlist (one-device check: delvtrand = 30 mV moves the model's vth by
exactly 30 mV for nmos_lvt and pmos_lvt). V1 is the fref component of vc
over four reference periods after a linear drift is removed.

Time step on vbn
   The first spur decks stopped at the first reference edge with
   "timestep too small" on the bias cell's vbn, with and without the
   mismatch seed, the DAC or the vbn nodeset, and under gear. A 5 ps
   maximum step in place of 10 ps runs (43.7 CPU seconds for 49 ns at tt).

Lock code from the window secant
   The lock code first came from codes 32 and 96 (43.1 at tt), which put
   the DAC 12 mV of vc away from the ring's lock point. The lock code is
   now interpolated between the two codes 8 apart that Kvco is read from
   (48.0 at tt), and the DAC alone sits within 0.2 mV of the running
   ring's vc there.

Stopped reference and operating points at the crossings
   At ss_hot with temp = -40 (run of 2026-12-22, 15:44) the spur deck of
   seed 1 found no operating point ("timestep too small" on vbn), and seeds
   1 to 5 tried by hand each failed in at least one of three forms: with
   the vbn nodeset, without it, and with a 10 GOhm shunt. Seed 4 failed in
   all three and with a vc and vref nodeset (nan on every node). At ff_cold
   with rscale = cscale = 1.15 (16:03) the static-charge deck stopped at the
   first edge on vbn at a 5 ps step, and ran at 2 ps and under gear. The
   bench now retries a failed transient at a 2 ps step, then with a
   10 GOhm shunt and no vbn nodeset, and logs every failure.

No lock band at ff_cold
   At ff_cold (15:41) band 11 starts at 4.066 GHz at code 32 and band 10
   ends at 3.890 GHz at code 96, so no window brackets 4.0 GHz and the
   bench fails there, as the loop bench's band search does (the first-cut
   ring's T5). The spur and stopped-reference rows have no figure at
   ff_cold until the ring is redesigned. The bench prints the figures it
   measured before the failure.

Results
~~~~~~~

Pump bench (``signoff sim signoff/farin.toml pump``), 2026-12-22. Iu*R_L is
Iu at N = 16 and vc = VDD - 0.25 V times the DAC's R_L. Mismatch is at
k = 4, vc at VDD - 0.1 V. Static charge is the charge sunk from vc a
reference cycle with vc held at the lock point (the tt run at 15:28 held
vc at VDD - 0.25 V and gave 0.320 fC).

=====================  ========  ========  ========  ========  =========
figure                 tt        ss_hot    ss -40 C  ff hot,   ss, rc
                                                     0.665 V   0.85
=====================  ========  ========  ========  ========  =========
run start              16:11     15:34     15:44     15:50     15:57
Iu*R_L k = 0 (mV)      2.77      2.83      below     2.93      2.77
Iu*R_L k = 4 (mV)      6.11      6.04                6.18      5.93
Iu*R_L k = 7 (mV)      8.42      8.19                8.39      7.97
mismatch N = 8 (%)     1.10      3.91                4.32      3.78
mismatch N = 16 (%)    0.91      2.79                3.26      2.63
worst at k = 0, 7 (%)  1.25      4.93                5.44      4.26
guard cut-off (ps)     133.5     183.3               111.8     136.1
static charge (fC)     0.371     0.198               0.309     0.242
lock band, code        11, 48.0  14, 89.5  12, 78.1  10, 58.5  12, 88.1
Kvco (GHz/V)           2.83      4.80      4.45      2.74      4.62
spur seeds 1 to 5      -75.9     -82.6               -82.3     -76.4
(dBc)                  -60.9     -60.4               -61.3     -60.6
                       -55.2     -54.5               -55.1     -51.5
                       -67.5     -68.8               -66.9     -62.7
                       -84.8     -76.8               -87.9     -80.8
spur, worst (dBc)      -55.2     -54.5               -55.1     -51.5
stopped ref. (%)       0.037     0.098               0.042     0.087
CPU minutes            6.82      7.08      (failed)  6.78      5.72
=====================  ========  ========  ========  ========  =========

The ss_hot and crossing runs held vc at VDD - 0.25 V for the static charge
only at tt (15:28), the others at the lock point. At ss -40 C the bench
stopped in the spur seeds. At ff_cold the hand tuning deck of the guard
gave 99 ps (DN) and 87 ps (UP), and the currents deck of the ff_cold run
(15:41) gave Iu*R_L of 2.85, 6.33 and 8.78 mV at k = 0, 4 and 7 and
mismatch of 0.71 % (N = 8) and 0.60 % (N = 16) at the top.

The worst mismatch at k = 0 exceeds 5 % at the ff crossing (hot, 0.665 V,
5.44 % at N = 8, vc at the top) and is 4.93 % at ss_hot. Those checks are
not rows. The rows at k = 4 hold at every corner run.

The excursion behind the stopped-reference figure is mostly the DAC held
at one code for 32 ns (half an LSB, about 0.5 mV at tt). The DN pulse cut
by the guard moved vc by about 0.8 mV at tt.

Matching rows in their own bench
   With the matching rows read from the full pump bench, a corner with no
   lock band (ff_cold) left them unmeasured, although the currents do not
   depend on the ring. They are read from ``pump_match``
   (``python3 benches/pump.py match``), the currents deck alone, which took
   0.71 CPU minutes at ff_cold and gave 0.71 % (N = 8) and 0.60 % (N = 16)
   there (16:20). The first cut's 40 ps pair charge is no longer printed;
   the static charge and the seeded spur take its place.

CPU time
   The full pump bench runs one ngspice at a time and took 6.8 CPU minutes
   at tt and 7.1 at ss_hot: about 2.5 for the five seeds, 1 for the
   stopped-reference run, 0.7 for the currents and 2 to 3 for the ring
   runs of the band search, which grows by 40 s for every band stepped
   from band 11.

Spur seeds without an operating point
   At ff_cold with rscale = cscale = 1.15 (run of 16:18, with the retries)
   the currents, guard (138.9 ps), static charge (0.226 fC at vc =
   0.417 V, band 13, code 85.6, Kvco 2.49 GHz/V) and seeds 1 to 3 ran after
   a retry, but seeds 4 and 5 found no operating point in any of the three
   forms, so the bench failed there after 16.0 CPU minutes. The spur deck's
   start (PFD without a DC solution, pump and DAC with mismatch) needs a
   start state of its own, as the loop decks have (an operating point
   without the PFD, then uic). Not fixed.

   At ss_hot with temp = -40 (run of 16:34, with the retries) seed 1 found
   no operating point in any form and the bench failed after 8.9 CPU
   minutes. Its currents deck gave Iu*R_L of 2.49, 5.53 and 7.63 mV at
   k = 0, 4 and 7 and mismatch of 0.41 % (N = 8) and 0.28 % (N = 16), its
   guard 156 ps (UP) and 171 ps (DN), and its static charge 0.237 fC at
   vc = 0.432 V (band 12, code 78.1, Kvco 4.45 GHz/V).

DAC, PFD, sampling flop, divider and bias benches
-------------------------------------------------

All runs below were made on 2026-12-22 with ``signoff sim signoff/farin.toml
BENCH --corner C`` two at a time on a machine shared
with other benches (load average near 8), so wall time is close to CPU time.

Loop filter pole
~~~~~~~~~~~~~~~~

R_L stays at 10 kOhm. C_p went from 1 pF to 0.65 pF, which puts the element
product at 8.60 ns with both passives at +15 %. The dac bench fits the time
constant of vc after the 63 to 64 step (a single-pole fit from 3 ns after the
step, since the carry glitch lasts about 1 ns). With 0.65 pF it read 8.89 ns
at ss_hot, because the DAC's 127 steering drains, the offset sink and the
20 fF of ring gates add about 25 fF to vc. C_p is now 0.62 pF.

================  =========  =========  =========
dac bench         tt         ss_hot     ff_cold
================  =========  =========  =========
step_tau_ns       6.46       8.50       4.69
pole_mhz          24.6       18.7       34.0
ripple, mV p-p    0.743      0.586      1.017
ripple, LSB p-p   0.31       0.26       0.41
================  =========  =========  =========

The ripple is vc's peak-to-peak with the code alternating 64 and 65 once a
reference cycle, the first-order modulator's pattern at a fraction of one
half. The first loop's 1 pF left about 0.2 LSB at tt. The 63 to 64 carry
glitch lifts vc by about 1.2 mV (0.5 LSB) for about 1 ns at tt. The row
vc_pole (dac.step_tau_ns at most 8.6 ns) holds the measured time constant.

DAC unit cells apart
~~~~~~~~~~~~~~~~~~~~

spice/dac.sp is now generated by scripts/dac_netlist.py. Each of the 127 unit
cells has its own one-fin steering pair, its nfin-1 l-40n sink and its 625 kOhm
degeneration resistor, with a wire load on both of its local nets (t and s).
The offset sink and the per-bit complement inverters are unchanged, so the
cell has 397 transistors.

delvtrand was checked on one nmos_lvt device (l = 40n, nfin = 1, 0.35 V on the
gate, tt): 4.14 uA with none, 5.08 uA with +15 mV and 3.30 uA with -15 mV, so
the OSDI model honours it (a positive value lowers the threshold).

benches/dac.py replaces benches/dac.sp. It runs one operating point a code
(kit inverters drive d0 to d6 from DC sources), then the step and ripple
transient, then the same 128 operating points for seeds 1 to 5 with delvtrand
on every DAC transistor in a copy of the netlist. Each fin draws sigma_vt, so
a device of n fins takes sigma_vt/sqrt(n). A DC sweep of the code through
behavioural bit sources was tried and took 79 s against about 55 s for the
operating points at tt. For the model bench, ``seed_curves(workdir, header,
netlist, vdd, sigma_vt)`` returns ``{seed: vc for codes 0 to 127}`` and
``worst_seed`` picks the seed with the smallest step.

Nominal figures:

==================  =======  =======  =======
figure              tt       ss_hot   ff_cold
==================  =======  =======  =======
drop_code0_mv       101.0    98.3     104.9
drop_code127_mv     400.8    386.8    --
lsb_mv              2.361    2.272    2.465
smallest step, LSB  0.958    0.921    0.971
largest step, LSB   1.018    1.030    1.025
==================  =======  =======  =======

Steps over the seeds in LSB of each seed's own end-point line (smallest and
largest over the whole range, then the smallest and largest within two codes
of each carry). The tt figures are below; ss_hot and ff_cold differ by 0.03
LSB or less.

====  =====  =====  ===========  ===========  ===========
seed  min    max    31/32        63/64        95/96
====  =====  =====  ===========  ===========  ===========
1     0.30   1.64   0.97..1.44   0.96..1.64   0.95..1.41
2     0.87   1.41   1.00..1.09   0.99..1.41   0.97..1.07
3     0.77   2.61   0.85..2.61   0.84..1.79   0.83..2.55
4     0.87   1.53   0.95..1.14   0.94..1.53   0.93..1.10
5     0.66   2.30   0.98..2.12   0.97..2.30   0.95..2.06
====  =====  =====  ===========  ===========  ===========

Worst seed by the smallest step is seed 1 (0.30 LSB at 111/112 at tt, 0.32 at
ss_hot, 0.30 at ff_cold). The largest carry step is seed 3's 2.61 LSB at
31/32. Every DAC is monotonic, so dac_monotonic (step_min_lsb at least 0) is
met at the three corners. The smallest steps sit near the top codes, because
the sinks compress as vc falls to 0.3 V (the nominal steps fall from 1.02 to
0.96 LSB, and bit 6 weighs 1.02 units a unit on every seed). The carry
steps are all above 1 LSB with these five seeds, consistent with the
expected 0.8 LSB spread at mid code.

The row dac_carry_step has mid_step_max_lsb at most 3 LSB, where the first
loop's review measured 36 to 43 degrees of phase margin for 3 to 4 LSB steps.
It is met (2.61 LSB at tt, 2.59 at ss_hot, 2.60 at ff_cold). The phase margin
with the worst seed's curve remains the model's row.

Crossings (dac bench):

==========================================  =========  =====  ========  =========  =====
corner and crossing                         drop0, mV  tau    min step  carry max  CPU
==========================================  =========  =====  ========  =========  =====
ss_hot, temp = -40                          93.7       8.51   0.236     2.76       9.9
ff_cold, vdd = 0.665, temp = 125            99.3       4.67   0.321     2.58       8.3
ss_hot, rscale = cscale = 0.85              97.8       4.65   0.322     2.58       8.7
ff_cold, rscale = cscale = 1.15             105.1      8.56   0.299     2.61       12.4
==========================================  =========  =====  ========  =========  =====

Failures met:

- The first transfer deck set the bit levels from a control vector made in
  the first operating point's plot. The next operating point made a new plot,
  the vector was gone and the alters failed while ngspice exited 0, so the
  top codes repeated. The levels are now written as numbers, and any line
  starting with "Error" fails the sweep.
- At ff_cold seed 4 the sweep was stopped on a "singular matrix" warning
  that gmin stepping had recovered (the point was in line with its
  neighbours). Such warnings no longer fail the sweep, while "no
  convergence", "iteration limit", "aborted" and "timestep too small" do.
- The first tau read the 63.2 % point of the step and gave 9.54 ns at tt,
  because the carry glitch first moves vc the wrong way. A fit of a single
  exponential with a free final level from 3 ns after the step gave 6.54 ns
  for the same waveform.

PFD reset pulse
~~~~~~~~~~~~~~~

The pfd bench now loads the PFD with the charge pump itself (bias, pump at
N = 16, en high, guard low, vc held 0.25 V below VDD) and the acquisition
flop (a kit DFFHQNx1 clocked by ref with DN on D), in place of 1 fF. It
measures the pump's turn-on as the time from UP or DN rising (50 %) to the
pump's output current reaching half its value 120 ps later.

With the pump as load the reset pulse was 40.5 ps at tt (46 ps against 1 fF
in the design notes), while the DN turn-on (nand3, two inverters and the PMOS
switch) was 50.0 ps and UP's 23.1 ps, a margin of -9.5 ps. Two nfin-1 l-20n
inverters in the reset path gave 52.8 ps (+2.8 ps). With l = 40n they give
60.9 ps at tt.

=====================  =======  =======  =======
pfd bench              tt       ss_hot   ff_cold
=====================  =======  =======  =======
reset_pulse_ps (UP)    60.9     90.6     42.5
pump_on_up_ps          23.2     31.7     17.0
pump_on_dn_ps          49.5     66.8     39.6
reset_margin_ps        11.4     23.8     2.9
pump_gain_1ps_pct      101.1    102.0    100.6
=====================  =======  =======  =======

The margin at ff_cold is thin. The pump's charge gain at
+-1 ps is within 2 % of its gain at +-20 ps at every corner, so no dead zone
shows in charge. The kit flop's hold is at most 19.4 ps in its slow-corner
tables, against a reset pulse of 42.5 ps or more.

Failures met:

- A run started with UP high from the operating point at a skew of -150 ps
  paired each fb edge with the previous reference edge, so UP stayed high
  3.8 ns a cycle and the DN turn-on read 37.9 ps from the wrong edge. Holding
  UP and DN low with .ic fixed tt and ss_hot but made the operating point
  fail at ff_cold with any .ic. The turn-on runs now give the other input
  one edge at 0.5 ns and then hold it, so the output under test stays high
  from its last rise whatever the start state, and the operating point at
  ff_cold converges with nodesets, itl1 = itl2 = 1000 and a 1 TOhm shunt.

Sampling flop
~~~~~~~~~~~~~

The bbpd bench is unchanged (kit inverters on its inputs and its output).

==============  =======  =======  =======
bbpd bench      tt       ss_hot   ff_cold
==============  =======  =======  =======
offset_ps       -0.51    -0.51    -0.50
flips           1        1        1
clk_to_q_ps     75.6     114.9    52.0
==============  =======  =======  =======

Divider
~~~~~~~

The divider bench now counts N = 8 to 16 at 1.2 N fref (2.4 to 4.8 GHz),
three output periods each, and keeps the 2 GHz run at N = 16. A period that
is not N input periods within 0.25 of one, or a run that stops early, is a
count error. The 5, 7 and 10 GHz runs were dropped. The output still drives
three kit inverters in place of the PFD, flop and watchdog inputs.

================  ======  ======  =======
divider bench     tt      ss_hot  ff_cold
================  ======  ======  =======
count_errors      0       0       0
duty N = 8, %     50.0    49.9    50.0
duty N = 12, %    33.3    33.3    33.3
duty N = 15, %    26.7    26.6    26.7
duty N = 16, %    50.0    49.9    50.0
power, uW         16.8    15.2    19.3
================  ======  ======  =======

The 2 GHz run at N = 16 counted right at every corner. At ss_hot with
temp = -40 (838 s) and at ff_cold with vdd = 0.665 and temp = 125 the divider
also counted every N (0 errors, duty 26.6 to 50.0 %). The divider was not run
at the two passive crossings.

The duty is 4/N below N = 16, because the retiming flop passes the last cell's
output, which is high for four input periods. The rows divider_duty_low (at
least 40 %) and divider_duty_high (at most 60 %) therefore fail below N = 10
at every corner (R12, open).

Bias
~~~~

===============  =======  =======  =======
bias bench       tt       ss_hot   ff_cold
===============  =======  =======  =======
iu_rl_mv         6.850    6.671    7.122
i_unit_ua        0.240    0.202    0.294
power_uw         38.3     35.1     42.8
===============  =======  =======  =======

CPU minutes a corner
~~~~~~~~~~~~~~~~~~~~

===========  =====  ======  =======
bench        tt     ss_hot  ff_cold
===========  =====  ======  =======
dac          7.2    6.9     11.5
divider      10.5   11.5    14.5
pfd          2.6    2.6     0.7
bbpd         1.7    2.0     1.9
bias         0.02   0.02    0.02
===========  =====  ======  =======

The dac figures are printed by the bench. The others are wall times of
single-threaded runs on the loaded machine.

Loop model
~~~~~~~~~~

The model bench (``python3 benches/model.py``, bench ``model``) measures
the blocks at the corner through the signoff header and netlist and fits
the loop model to them. Every block instance is built from the port list
read from the netlist, so the pump with or without its gain bits
(``g0 g1 g2``) and a changed DAC are driven without an edit.

Measurements
   * Ring: every band at codes 32 and 96 (the ring bench's ``measure``),
     then the band that the band choice takes at each N from 8 to 16
     (window 32 to 96 holding N*fref, nearest band centre first, a lock
     code within 2 of 32, 64 or 96 given up for another band) at its lock
     code plus and minus 3 codes. Kvco is the slope of frequency against
     the measured vc across those six codes, the LSB a sixth of that step.
   * DAC: vc at all 128 codes with the bias block (operating points), the
     small-signal resistance on vc (a 1 uA probe) and the capacitance on
     vc (AC admittance between 1 and 100 MHz), which give R_L*C_p as
     simulated. The noise on vc (R_L, DAC units, vref) and on vbn comes
     from ``.noise`` of the same deck.
   * Pump: UP and DN currents at every N with vc held at that N's lock
     voltage, at every gain code where the pump has gain bits, else at
     the present pump with g = (3 + k)/7 as a factor on Iu. The gain code
     of each N is the one whose crossover lies nearest 2.9 MHz with the
     band's local Kvco. The UP source's noise comes from ``.noise``.
   * PFD: reset pulse width at zero skew and the pump's static charge a
     cycle, PFD driving the pump, both inputs through two kit inverters.
   * Flop: offset by a 1 ps vernier and clock to q on a second, toggling
     flop, each loaded by a kit inverter.
   * Divider: delay from the input edge to the output edge at N = 16 (the
     output edge's distance from the preceding input edge).

Linearised loop
   Phase error is time at the reference. With kp = Iu*g*R*|Kvco| and
   ki = step*K_bb*LSB/N the open loop is
   L(s) = (kp + ki*exp(-s*D)/s)/(s*(1 + s*tau)), with tau = R*C on vc and
   D = 3.5 reference cycles (three from the flop's edge to the DAC bits
   and half a cycle for the DAC's hold). The tracking step is
   2^-12*N/16 LSB. K_bb = sqrt(2/pi)/sigma_phi, with sigma_phi the rms
   phase error at the flop from the model's own noise budget, the flop's
   and reference buffer's edge noise and the noiseless limit cycle of the
   edge model at N = 16, iterated five times. Bandwidth is the highest
   frequency at which L/(1+L) falls through -3 dB, phase margin is read
   at the unity-gain frequency.

Jitter
   The jitter is an estimate from simulated impulse sensitivities and
   device noise. ngspice's devices are silent in a transient and it has no
   periodic noise analysis. One transient of the ring at the N = 16 lock
   band and code, with one stage flattened to the top level, takes 30
   charge kicks of 0.5 fC, 20 on the stage's positive output and 10 on its
   tail node, alternating in sign, 3.37 cycles apart. The step of the
   output edges across each kick gives the sensitivity (rad/C) at the
   kick's place in the cycle. The negative output's sensitivity is the
   positive one's half a cycle on. The same transient steps vbn by 5 mV
   at its end for the ring's gain from the bias. The bias points of the
   stage's 27 devices at 16 points of a cycle go into a ``.noise`` deck
   of lone devices on ideal sources, giving each device's white and
   flicker drain noise there. Each device's current acts through the
   sensitivity of its drain less that of its source (nodes without kicks
   count as zero), and the nine stages add. The other sources are the
   noise on vc (R_L, the DAC, vref), the bias through vbn, the pump's UP
   and DN sources during the reset pulses, the sigma-delta's quantisation
   from a 16384-cycle run of the edge model with the flop seeing the noise
   of the budget (seed 7), and kT/C edge noise on the reference buffer
   and the flop input, taken on the wire load alone. Each is shaped by the
   linearised loop at N = 16 and integrated from 10 kHz to 100 MHz at
   4.0 GHz.

Edge model
   ``model/edge_loop.py`` steps one reference cycle at a time. At each
   edge the pump moves Icp*e on C_p (Icp = N*Iu*g, UP sinks), vc relaxes
   through R_L*C_p towards the DAC's voltage for the present code in eight
   sub-steps, and the ring runs at f(vc) of the lock band's measured curve
   (shifted so the lock code gives N*fref exactly). The feedback edge
   comes after N ring cycles. The flop's sign decision moves the
   accumulator (7-bit integer, 12-bit fraction) by 2^-KI*N/16 LSB three
   cycles later, and a first-order sigma-delta turns the fraction into
   the DAC's LSB. Without measured curves it uses straight lines of slope
   Kvco and LSB/Kvco, the small-signal loop.

Functions for the loop bench
   ``from_measurements(n, iu, gain, r_l, c_p, kvco, lsb_hz, ki, latency=3,
   fref=250e6, flop_offset=0.0, static_charge=0.0, lock_code=64.0,
   curve=None, dac_vc=None)`` returns ``LoopParams``. ``run(params,
   code_error_lsb, phase0, cycles, flop_noise=None)`` returns a
   ``LoopRun`` with lists ``time``, ``phase`` (s, feedback minus
   reference), ``freq_error`` (Hz of ring frequency against N*fref, mean
   over each cycle), ``code`` and ``dac``. ``settle_time(run, band)`` and
   ``overshoot_pct(run)`` read it as the loop bench defines settling and
   overshoot. ``choose_gear(params, run_time=300e-9, settle_by=150e-9,
   band=15e-12, limit=10e-12, starts=((0.0, 100e-12), (0.0, -100e-12)),
   gears=range(4, 13))`` returns ``(ki, table)``.

Design failures
~~~~~~~~~~~~~~~

Reference noise on vc through the DAC
   What: at ss_hot (run 1, old DAC and pump) the bias share of the jitter
   was 19.9 ps against a 1.0 ps budget for pump, bias, PFD and flop, and
   it set sigma_phi at 20 ps. Cause: the DAC's unit currents are vref over
   resistors, so vref's noise reaches vc as (VDD - vc)*dvref/vref with no
   filter. ``.noise`` on the DAC deck gave 0.25 uV/sqrt(Hz) on vc at
   100 kHz and 0.14 uV/sqrt(Hz) at 1 MHz with the bias block, against
   24 nV/sqrt(Hz) with vref and vbn from ideal sources (R_L and the DAC's
   own units). Fix (proposed to the bias and DAC owner, not made here): an
   RC low-pass on vref at the DAC and the pump, well below 10 kHz, or a
   quieter reference. The model keeps the measured noise.

No lock window for N = 8 to 10 at ss_hot
   What: no band's window of codes 32 to 96 holds 2.0, 2.25 or 2.5 GHz at
   ss_hot on the first-cut ring (slow group 1.19 to 1.66 GHz, fast group
   2.55 to 4.15 GHz). Cause: the gap between the groups (T2). Fix: the
   ring redesign. The bench fits those N on the nearest band with the code
   extrapolated, prints every figure and then exits non-zero, so the rows
   stay unmeasured there.

No fixed gear from 0.2 LSB off
   What: with the first loop's tt figures, and with the ss_hot fit of N =
   16, no KI from 4 to 12 settles within 150 ns from a 0.2 LSB code error
   and 100 ps with a limit cycle under 10 ps. From the closed-loop code
   (0 LSB) and +-100 ps, KI = 8 settles in 92 ns (tt figures) and 88 ns
   (ss_hot fit) with a limit cycle of 8.9 and 8.2 ps. Cause: a fixed gear
   fine enough for the limit cycle moves the code 1/256 LSB a cycle. Fix:
   the settling run starts at the closed-loop code, and ``choose_gear``
   takes the starts as an argument.

Divider operating point at tt
   What: the tt run of 16:06 stopped at the divider deck with "Transient
   op failed, timestep too small" after 24 CPU minutes. Cause: the TSPC
   cells' dynamic nodes have no DC solution at tt (ss_hot ran). Fix: the
   divider deck starts with ``uic``. The first output edge is early and
   is skipped, the later ones come every 16 input cycles.

Ring runs slowed by the DAC with its units apart
   What: after merging the DAC whose 127 units are drawn apart (397
   devices), each ring run of the ring bench's ``measure`` took about 55 s
   in place of 15 to 20 s, because its deck holds the DAC, so the model
   bench's 48 ring runs would take about 45 CPU minutes a corner against
   20. Cause: the ring deck carries the whole DAC to set vc. Fix: none in
   this bench, which must use the ring bench's ``measure``. The runs
   below were made with the DAC netlist of before that merge (1 pF C_p,
   each bit's units as one sink), noted with each run.

Bench faults met while building
   * ``benches/model.py`` shares its name with the ``model`` package. With
     ``model/`` as a namespace package the script imported itself. The
     package has an ``__init__.py``, and the ring bench is loaded by path.
   * ngspice names plots by one global count, so ``noise1`` is not the
     first noise plot after 130 operating points, and a vector made by
     ``let`` belongs to the plot that was current. The decks run
     ``.noise`` first and write each operating point with
     ``print ... >> file``.
   * The flop's q moves once over the vernier sweep, so a clock-to-q read
     there found no rising edge. A second, toggling flop gives clock to q.
   * The divider needs the kit cells OR2x2, AO22x1, DFFHQNx1 and INVx2,
     which are listed in the bench's cells.
   * The first sensitivity transient (3 ns warm-up, 0.1 fC kicks of one
     sign) gave steps of 0.1 ps with a common drift of the same size,
     because the ring's period was still settling. The warm-up is 8 ns,
     the kicks 0.5 fC alternating in sign, and the mean step is removed.

Runs
~~~~
Every run is ``signoff sim signoff/farin.toml model --corner CORNER`` on
2026-12-22 with the first-cut ring of commit 66251dc (no usable ring
commit was named by the ring's status). The bench exits non-zero at
ss_hot because no window holds N = 8, 9 and 10, after printing every
figure. Figures for those N are fitted on the nearest band with the code
extrapolated (band 7 at code 127, band 8 at codes 0 and 20.6).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot run 1 (15:12)
     - ss_hot run 3 (16:13)
   * - blocks
     - pump without gain bits (g a factor), DAC 1 pF
     - pump with gain bits, PFD of the blocks merge, DAC netlist of before its merge (1 pF)
   * - f_c over the N with a window (11 to 16), MHz
     - 2.64 to 3.14
     - 2.74 to 3.13
   * - f_c over all N, MHz
     - 0.79 to 3.20
     - 0.69 to 3.19
   * - bw_min_mhz, bw_max_mhz
     - 0.874, 4.202
     - 0.758, 4.193
   * - bandwidth over N = 11 to 16, MHz
     - 3.34 to 4.08
     - 3.48 to 4.08
   * - pm_min_deg
     - 74.5
     - 74.4
   * - R*C on vc, ns
     - 13.03 (11.25 kOhm, 1.158 pF)
     - 13.03
   * - sigma_phi at the flop, ps
     - 20.2
     - 18.2
   * - jitter_ps (estimate)
     - 20.1
     - 18.2
   * - ring (thermal, flicker)
     - 2.74 (2.71, 0.42)
     - 2.56 (2.53, 0.37)
   * - sigma-delta
     - 1.02
     - 1.03
   * - pump
     - 1.25
     - 0.69
   * - bias (vc through the DAC, vbn of the ring)
     - 19.9
     - 17.9 (17.3, 4.6)
   * - reference, flop
     - 0.021, 0.015
     - 0.029, 0.021
   * - PFD reset, ps
     - 58.6
     - 90.1
   * - pump static charge, fC
     - 0.196
     - 0.208
   * - flop offset, clock to q, ps
     - -0.50, 114.1
     - -0.50, 114.1
   * - divider delay, ps
     - 136.6
     - 136.6
   * - cpu_minutes
     - 21.5
     - 26.6 (machine load 6 to 8)

The tt run of 15:45 stopped at the divider's operating point after about
24 CPU minutes and printed no figure (see the design failures). No run
was made at ff_cold, nor at any corner with the DAC whose units are
drawn apart, for the CPU reason given above.

Gear for the settling run (``choose_gear``, starts at the closed-loop
code with +-100 ps): KI = 8 on the first loop's tt figures (92 ns, limit
cycle 8.9 ps) and on the ss_hot run 1 fit at N = 16 (88 ns, 8.2 ps).

``doc/phase_noise_ss_hot.png`` is made by ``python3
model/plot_phase_noise.py`` from run 3's ``phase_noise.csv``.

The ring redesign (commit a488b0a on branch ring) was merged into the
model branch after run 3, with the pump's gain bits and the DAC with its
units apart. No model run has been made on that state. The bench's
flattening of a ring stage reads the new stage (39 devices, input pair
and tail found), and the unit tests pass on it.

Loop bench in the two-run form
------------------------------

The loop bench (``python3 benches/loop.py``, bench ``loop``) runs the
specification's two-run form at every corner. ``LOOP_FORM=whole`` selects
the whole transistor loop instead, and ``make loop-whole`` runs that form at
tt. signoff passes the environment through to the bench's command.

Design of the bench
~~~~~~~~~~~~~~~~~~~

Lock band and code
   The ring bench's ``measure`` gives the band whose codes 32 and 96
   bracket N*fref = 4.0 GHz, then four codes about the bracketing pair
   (floor - 3, floor, floor + 1, floor + 4), repeated about the new
   bracket when the curve bends. One 16 ns run of the whole analog top at
   the nearest code (1 ps step, pump off) shifts the ring's curve to the
   top, which gives the lock code on transistors.

Settling run
   The oscillator is a phase integrator: a B-source current of
   f(vc) - N*fref into 1 nF gives the ring's phase less N*fref*time in
   cycles, with f(vc) a quadratic fitted through the ring bench's points
   within four codes of the lock code and shifted to the top's run. The
   divider is a B-source edge every N cycles of that phase, late by the
   divider's delay (measured in a 14 ns divider run loaded by the PFD and
   flop) less the 10 ps of the kit inverter (INVx2) that drives the PFD and
   the flop. The ring's gate load on vc is a capacitor equal to the
   difference of vc's AC admittance at 10 MHz with and without the still
   ring (1.3 fF at tt). Bias, PFD, pump (gain code 4), DAC and flop are on
   transistors, the integral path RTL runs in d_cosim, the guard is
   asserted, N = 16.

   The ring is held at N*fref for the first 40 ns while the reference is
   aligned with the feedback, so the pump's inner nodes and vc settle with
   the pulses of zero phase error. At the enable the ring is released, the
   integral path starts, and the reference steps 100 ps earlier. A trial
   run up to the enable measures the frequency left by the settled pump
   and the residual alignment, and the start code and the reference are
   corrected once by them. The gear is the finest of KI = 4 to 10 that the
   model settles within 150 ns with a limit cycle under 10 ps, or the
   fastest one when none does. The model's run starts from the measured
   state (the fit's frequency at the mean vc of the last held period, and
   the first phase error).

   The behavioural part leaves out the ring's own pull on vc (vc sits
   about 3 mV lower with the ring running than at the static operating
   point at tt), the ring's and buffer's supply current and coupling, the
   divider's dependence on the ring's edge shape and its supply, and the
   frequency dependence of the divider's delay. None of these is in the
   model either, which is why the transistor pair is compared with the
   model too.

Transistor pair
   Two runs of the whole top on transistors (ring, buffer, divider, PFD,
   pump, DAC, flop, gate, driver, 20 fF) started at the lock code found on
   transistors, one with the feedback 40 ps late and one 40 ps early, guard
   asserted, integral path in d_cosim at KI = 12. A 17 ns start run finds
   the reference delays. Each run judges the reference cycles after the
   enable that have a following feedback edge (at least ten, or the bench
   fails). The pump's current is read through a 0 V source between the
   pump's output pin and vc in a copy of the top built from
   ``farin_analog``.

Figures and their runs
~~~~~~~~~~~~~~~~~~~~~~

Each figure's run is named in the bench's log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - lock_band, lock_code, lsb_mhz
     - ring curve and one 16 ns run of the whole top
   * - start_code, start_phase_ps, start_step_lsb, lock_phase_ps,
       lock_freq_ppm, settling_ns, overshoot_pct
     - settling run
   * - settling_error_pct, overshoot_error_pct
     - settling run against the model's run from the same state
   * - static_charge_fc
     - pump runs at zero phase error
   * - power_mw, cycles_run, count_errors, correction_errors,
       pair_decay_pct
     - transistor pair
   * - pair_decay_error_pct
     - transistor pair against the model's runs from the pair's start

Results
~~~~~~~

All figures below are from ``signoff sim signoff/farin.toml loop --corner
tt`` of 2026-12-22 on the loop branch after the merge of the gain-bit pump
and of the DAC with 127 unit cells, C_p of 0.65 pF and the PFD with the
longer reset (the ring is the first-cut ring). ss_hot and ff_cold were not
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Run
   * - lock band, lock code
     - 11, 47.82 on the ring's curve, top 11.6 MHz faster at code 48
     - ring curve and one 16 ns top run
   * - LSB
     - 7.22 MHz
     - ring runs at codes 47 and 48
   * - vc load
     - 9.93 kOhm, 630 fF (ring gates 1.3 fF), R_L*C_p 6.26 ns
     - AC admittance of vc at 10 MHz
   * - divider delay
     - 91.5 ps
     - divider run at N = 16
   * - static charge
     - -1.419 fC a cycle (1.48 LSB)
     - pump runs at zero phase error
   * - pump charge at -40, 0, +40 ps
     - -1.389, -1.419, -1.739 fC; Icp 4.4 uA over +-40 ps
     - pump runs
   * - pump charge at +100 ps
     - -1.028 fC
     - pump deck at +100 ps, run by hand from the bench's deck
   * - settle_ki
     - 8 (no gear settles within 150 ns on the model)
     - model
   * - start_step_lsb, start_phase_ps
     - -0.254, +101.9
     - settling run
   * - lock_phase_ps
     - 532 (limit 20)
     - settling run
   * - lock_freq_ppm
     - 1442 (limit 1000)
     - settling run
   * - settling_ns
     - none, the error grew from +101.9 to +532 ps
     - settling run
   * - overshoot_pct
     - 0 (model 146)
     - settling run and model
   * - settling_error_pct, overshoot_error_pct
     - no figure, 1459
     - settling run against the model

The bench run itself printed lock_phase_ps = 3468, lock_freq_ppm = 1429.5,
model_overshoot_pct = 177.4 and overshoot_error_pct = 1773.7, because it
judged a reference edge 10 ps before the run's end, paired with the
previous feedback edge. The figures above were recomputed from the run's
waveform with the edge rule that the bench now has (a reference edge needs
its feedback edge inside the run). Both sets fail the same rows.

The same bench run gave these figures from the transistor pair (lock code
46.26 on transistors, KI = 12, guard asserted, gain code 4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Run
   * - power_mw
     - 0.502 (limit 12)
     - transistor pair, mean of both runs over the judged cycles
   * - cycles_run
     - 12 (at least 10)
     - transistor pair
   * - count_errors
     - 0
     - transistor pair
   * - correction_errors
     - 0
     - transistor pair
   * - pair_decay_pct
     - 30.9 (model 32.6)
     - transistor pair and the model's runs from its start
   * - pair_decay_error_pct
     - 5.46 (project row, at most 20)
     - transistor pair against the model

The late run went from +38.2 ps to -15.2 ps and the early run from
-41.8 ps to -70.5 ps in twelve cycles. The early run stops near -70 ps,
where the pump's weak early side balances its static sink, so each run
alone would show the drift that the pair's difference cancels. The
difference fell from 80.0 ps to 54.0 ps, and the charge difference
(-0.24 to -0.36 fC a cycle) opposed it in every cycle. Every flop decision
beyond 5 ps was right and every cycle counted 16 ring edges.

The model's figures for the pair use the ring's local Kvco at the top's
vc (transistor ring), Iu*R_L from the pump runs' +-40 ps charge and the
measured R*C of vc. The pair's decay agrees with the model within 5.5 %,
which says the model's proportional path and the pump's mean gain are
consistent for errors within +-80 ps.

Design failures met
~~~~~~~~~~~~~~~~~~~

Linear lock code estimate between codes 32 and 96
   At tt the ring's band 11 runs 3.899 GHz at code 32 and 4.479 GHz at
   code 96, and the straight line through them put 4.0 GHz at code 43.1.
   The curve bends, and the bracketing pair was 47 and 48 (lock code 47.9
   on the ring bench's curve). The search now measures about the new
   bracket until a measured adjacent pair holds it.

Ring bench curve against the top
   The whole top at code 48 ran 11.9 MHz (1.6 LSB) faster than the ring
   bench's curve at the same code (the ring bench counts at a 2 ps step
   with a 1 fF load, the top's run at 1 ps with the divider and gate). The
   fit is shifted by the top's run, and the lock code comes from the
   shifted curve.

Pump inner nodes after the enable
   From the operating point with the pump disabled, the pump's charge a
   cycle at zero phase error ran -2.6, -3.3, -3.2, -2.6, -1.8, -1.5 fC and
   settled at -1.43 fC only after six cycles of pulses (pump runs at tt,
   first pump). The pump runs measure after seven cycles, and the settling
   run holds the ring at N*fref for 40 ns with the pump running at zero
   error before the step.

Start code of the settling run
   The first settling run started from the closed-loop code computed from
   the pump runs' static charge (1.48 LSB) less 0.2 LSB, and began
   +0.76 LSB fast instead of 0.2 LSB slow. vc sat 8 mV below the static
   operating point while the pump settled, against 4.7 mV expected from the
   static charge, the sigma-delta's fraction and an 11.8 ps alignment error.
   The phase error went from +100 ps through zero to -135 ps at 300 ns.
   The reference's alignment had taken the reference buffer as 25 ps where
   it is 15 ps, and the feedback inverter as 8 ps where it is 10 ps. Both
   are corrected, and a trial run up to the enable now sets the start code
   (after the merge of the gain-bit pump, the trial from code 44.648 found
   +0.406 LSB and -0.22 ps, and the code moved to 44.04).

Pump gain at +-40 ps
   The pump runs give the pump's charge a cycle at -40, 0 and +40 ps as
   -1.389, -1.419 and -1.739 fC at tt (gain-bit pump, PFD with the longer
   reset, guard asserted, gain code 4). The late side gives 8 uA, the
   early side 0.75 uA, and the mean over +-40 ps is 4.4 uA against about
   11 uA of N*Iu, so Iu*R_L for the model is 2.7 mV against 6.9 mV
   designed. On the early side the UP current's fast start outweighs the
   DN current, whose turn-on is slower. With that gain no gear from 4 to 10
   settles within 150 ns on the model.

Pulse guard against the settling run's start
   In the settling run at tt the phase error grew from +101.9 ps to +532 ps
   in 300 ns, with vc 1 mV higher after the step than before it. With the
   guard asserted, the pump's charge a cycle was -1.419 fC at zero error,
   -1.739 fC at +40 ps and -1.028 fC at +100 ps (feedback late, both
   inputs through two kit inverters, gain code 4). An UP pulse of a 100 ps
   error plus the PFD's reset outlasts the guard's timer, so the guard cuts
   it and the pump then sinks less than at zero error. The proportional
   path therefore pushes the wrong way for errors beyond a point between
   40 and 100 ps at tt, and the integral path at KI = 8 (1/256 LSB a cycle) cannot
   recover it. The guard's cut-off must lie above the largest
   proportional pulse of a locked or settling loop (the start error plus
   the reset pulse) at every corner and below 200 ps. This is not fixed
   here. The settling run is kept with the guard asserted.

CPU time
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part (tt, 2026-12-22)
     - CPU minutes
   * - ring curve (ring bench's measure, 8 runs of 10 ns)
     - 8.35
   * - lock code (one 16 ns run of the whole top at 1 ps, with its operating point)
     - 6.11
   * - fit (two AC admittances and the divider run)
     - 1.36
   * - pump runs (three of 10 cycles, and two operating points)
     - 6.49
   * - settling run (one trial of 40 ns and the 340 ns run)
     - 10.76
   * - transistor pair (17 ns start run and two runs of 62 ns at 2 ps)
     - 38.70
   * - whole bench
     - 71.76 (56.6 wall minutes, two ngspice at a time)

The bench is over the 45 CPU minutes a corner budgeted for it. The pair
takes more than half of it, after the DAC with 127 unit cells roughly
doubled the device count of the whole top. The whole transistor loop
(``make loop-whole``) was not run on this design, and the ss_hot and
ff_cold corners of the two-run form were not run.

Open
~~~~

* The settling run does not settle at tt because the pulse guard cuts the
  UP pulses of the 100 ps start (see above); lock_phase_ps,
  lock_freq_ppm, settling_error_pct and overshoot_error_pct fail.
* The pump's early side gives 0.75 uA over 0 to -40 ps against 8 uA on the
  late side, and its static charge at zero error is -1.42 fC a cycle
  against the project's 0.5 fC row, in the loop's own deck.
* With the measured pump gain no gear settles within 150 ns on the model,
  so the gear is the fastest one (KI = 8).
* The ring branch has not been merged (no usable commit was named), and
  the model's fit function and gear chooser are not used by the bench yet.
* ss_hot and ff_cold, and the whole transistor loop at tt, were not run.
* The bench takes 72 CPU minutes at tt against a budget of 45.

Pump pulse guard on the phase error alone
-----------------------------------------

This change was made and measured after the sign-off run of this design
had started, so it is not in spice/charge_pump.sp yet. The figures of the
README and ``signoff/pending`` are those of the guard on NOR(up, dn). The
runs below were made on a copy of the design with the change.

The pulse guard's timer ran on NOR(up, dn), so it counted the PFD's reset
overlap as part of every pulse. With the guard asserted, an error plus the
reset pulse that outlasted the timer was cut, and at tt the pump's charge a
reference cycle was -1.028 fC at +100 ps against -1.739 fC at +40 ps. The
timer now charges only while exactly one of UP and DN is high. A static
CMOS XNOR of up and dn (net ``same``, two one-fin inverters for the
complements) drives the timer's charging PMOS and its reset NMOS, so the
timer is cleared while both inputs agree. A cut pulse therefore keeps the
correction it delivered before the cut, and the pump is enabled again for
the balanced overlap once the late edge arrives. The guard input, the
allow gate and the UP and DN gating are unchanged.

Scratch runs are made with the cells of the loop bench's
netlist and the charge pump swapped in, and the signoff header rewritten
for each corner (model file, temperature, VDD, rscale and cscale).

Guard cut-off
~~~~~~~~~~~~~

The guard deck is the pump bench's own (``guard_deck`` and
``pulse_cutoff`` of the pump bench, lone 1 ns UP then DN pulses, guard
asserted, N = 16, gain code 4, vc held at VDD - 0.25 V), 2026-12-22:

========================================  ==========  ==========  ==========
guard, timer                              tt (ps)     ss_hot      ff_cold
========================================  ==========  ==========  ==========
NOR(up, dn), 20k 4f (before)              119 / 133   not run     87 / 99
XNOR(up, dn), 20k 4f                      125 / 139   172 / 191   91 / 102
XNOR(up, dn), 21k 4f (kept)               128 / 142   176 / 195   93 / 105
========================================  ==========  ==========  ==========

Figures are UP / DN. DN is cut 14 to 19 ps later than UP because the DN
gating has one inverter more than the UP gating.

22k gave 181 / 199 ps at ss_hot, too close to the 200 ps limit, so the
timer is 21 kOhm by 4 fF. The 2:1 spread of the RC and the gates between
ss_hot and ff_cold leaves 93 ps for UP at ff_cold.

Failure: the guard still cut +100 ps pulses at tt
   With the 20 kOhm timer the +100 ps point of the pump charge run at tt
   (2026-12-22, run charge_a1_tt) gave -1.085 fC against -1.791 fC at +40
   ps. The waveforms show the UP pulse cut 120 ps after its edge, because
   the timer sees the error plus the 20 ps that the late edge takes through
   the DN inverter and the XNOR to clear it. The DN pulse is then gated off
   for the whole reset overlap, since allow returns after the reset has
   ended. The correction of a cut pulse is that of the cut-off, so the
   charge saturates there and no longer falls. The remaining fall below
   the zero-error charge came from the start state of the run (next item).

Failure: the pump charge run starts with the matching loop kicked
   In the loop bench's pump charge deck at tt the follower's output vx sat
   52 mV below vc (0.428 against 0.480 V) after the seven settling cycles,
   so every switch of UP and DN onto vc shared charge between vc and the
   idle nodes hd and hu, with spikes of -44 and -31 uA on the meter. That
   gave the -1.42 fC a cycle at zero error, and the early side's DN pulse
   was lost in the spikes (-1.435 fC at -40 ps against -1.424 fC at 0).
   The cause is the deck's start, not the pump: the run uses uic with .ic
   on the top's nodes from the operating point, but with no .ic on vdd, so
   vdd starts at 0 and the capacitor Cz (2.5 pF from vz to vdd) starts at
   0.48 V. When vdd rises, vbl is thrown to 1.01 V and the matching loop,
   whose dominant pole is on vbl, takes tens of nanoseconds to pull the DN
   sources back on. A 12 ns run of the same deck with
   ``.ic v(vdd)=0.7 v(vddl)=0.7`` added had vbl back at 0.48 V within 1 ns
   and vx within 5 mV of vc after 2 ns. The pump bench's static charge
   deck starts from a true operating point, which is why it gives 0.371 fC
   with vc held. The loop bench's pair runs start the same way (uic from
   the bias point with no .ic on vdd) and carry the same kick.

Pump charge against phase error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck is the loop bench's ``pump_charge`` (bias, PFD, pump, DAC and
flop of the analog top on transistors, reference and feedback each through
INVx1 and INVx2, guard asserted, gain code 4, N = 16, charge a cycle
averaged over cycles 7 to 9), run from a scratch script with the skews
-100, -40, 0, +40 and +100 ps, band 11 and DAC code 48 at every corner. The
runs marked "vdd .ic" add ``.ic v(vdd) v(vddl)`` at the corner's VDD to
the deck's start state, so that the matching loop is not kicked. Negative
charge is sunk from vc (UP).

==========================  =======  =======  =======  =======  =======  ========
run (2026-12-22)            -100 ps  -40 ps   0        +40 ps   +100 ps  CPU min
==========================  =======  =======  =======  =======  =======  ========
tt, 20k, deck as built      -0.825   -1.435   -1.424   -1.791   -1.085   12.6
tt, 21k, vdd .ic            +0.751   +0.082   -0.317   -0.683   -1.085   13.5
==========================  =======  =======  =======  =======  =======  ========

At tt with the vdd .ic the slope is 10.7 uA from -100 to -40 ps, 10.0 uA
from -40 to 0 ps and 9.1 uA from 0 to +40 ps against N*Iu*g of about
10 uA (the pump bench's 9.7 to 9.9 uA at N = 16). The +100 ps point adds
7.7 uA over 100 ps, because the guard cuts that UP pulse near 110 ps
(the cut-off less the 20 ps the late edge takes to clear the timer). That
equal -1.0847 fC for both tt runs at +100 ps is a coincidence; the two
meter waveforms differ in their switching spikes.

At ss_hot (vdd .ic, 21k, run charge_a2ic_ss_hot, 12.3 CPU minutes) the
charge is +0.564, +0.059, -0.285, -0.603 and -1.089 fC at -100, -40, 0,
+40 and +100 ps. The slope is 8.4, 8.6, 8.0 and 8.0 uA over the four
steps, and the +100 ps pulse is not cut (its lone time is below the
176 ps UP cut-off).

Pump bench
~~~~~~~~~~

The pump bench at tt (``signoff sim signoff/farin.toml pump --corner tt``,
2026-12-22 17:15 to 17:34, 19.2 CPU minutes) first stopped at the lock
band: the ring's lock-band runs now instantiate div23_cell and
clock_gate, which the pump bench's cell list lacked ("unknown subckt"
for xdiv). Both cells are added to the pump bench's list in the signoff
configuration. The second run gave:

=============================  ===========  ==============
figure                         tt           limit
=============================  ===========  ==============
guard_cutoff_ps (UP / DN)      128 / 142    200
static_charge_fc (sink)        0.285        0.5
lock band, code, Kvco          11, 64.19,   
                               1.858 GHz/V
spur, seeds 1, 2, 4 (dBc)      -59.9,
                               -57.7,
                               -61.6
spur, nominal (dBc)            -65.8
stopped reference (% of f)     0.047        0.7
=============================  ===========  ==============

Seed 3's spur deck found no operating point in any of the bench's three
forms ("timestep too small" on vbn at the initial point), so the bench
exited with 1 and printed none of the later figures. The stopped-reference
run had finished before that, and the figures above from it and from seeds
1, 2 and 4 are computed with the bench's own functions (``tone_amplitude``,
``spur_dbc``, ``largest_excursion``) from the waveforms it left. The
excursion of vc while the reference is stopped is 1.02 mV.

Matching
~~~~~~~~

``signoff sim signoff/farin.toml pump_match`` at each corner
(2026-12-22, 17:35 to 17:38), worst of top and bottom rows, limit 5 %:

==========  ==========  ==========
corner      N = 8 top   N = 16 top
==========  ==========  ==========
tt          1.10 %      0.91 %
ss_hot      3.91 %      2.79 %
ff_cold     0.71 %      0.60 %
==========  ==========  ==========

These are the same as before the change at tt (1.10 and 0.91 %), since
the guard is off in the current sweeps.

At ff_cold (vdd .ic, 21k, run charge_a2ic_ff_cold, 10.9 CPU minutes) the
charge is +0.550, +0.112, -0.360, -0.799 and -0.949 fC at -100, -40, 0,
+40 and +100 ps. The slope is 11.8 uA from -40 to 0 ps and 11.0 uA from
0 to +40 ps, but only 7.3 uA from -100 to -40 ps and 2.5 uA from +40 to
+100 ps, because the guard cuts a lone pulse after about 75 ps of error
there (93 ps UP and 105 ps DN cut-off, less the 20 ps clear). The charge
is still monotonic, and +100 ps gives more correction than +40 ps at every
corner.

Static charge with vc held (the pump bench's ``static_charge`` deck from
the scratch script, vc held at the DAC's code-48 operating point,
2026-12-22): 0.285 fC at tt (from the pump bench, vc at its lock point),
0.299 fC at ss_hot (drop 0.210 V) and 0.396 fC at ff_cold (drop 0.225 V,
which stopped at 5 ns as written and ran on the bench's retry).
All sink, against a limit of 0.5 fC.

Open
~~~~

* The guard's cut-off can be at most 200 ps at ss_hot, and the 2:1 spread
  of the timer and the gates leaves 93 ps at ff_cold. Errors beyond about
  75 ps at ff_cold and 105 ps at tt get the cut-off's correction only.
* The loop bench's pump charge and pair decks start with uic and no .ic on
  vdd, which kicks vbl to 1.01 V through Cz. Adding the .ic to the loop
  bench's start state is left to the loop bench (the figures above with
  "vdd .ic" are from the scratch copy).
* The loop bench and tests/test_loop_decks.py fail to import in this
  branch: benches/model.py shadows the model package once benches/ is
  first on sys.path ("cannot import name 'edge_loop'").
* The pump bench's spur seed 3 at tt finds no operating point in any of
  its three forms, so the bench exits with 1 at tt. The pump bench was not
  run at ss_hot or ff_cold in this change.

Clean-clone run C
-----------------

Run C is ``make test`` in a clean clone on 2026-12-22 (commit 3a9523e), with
the model bench outside CI. ``signoff run`` took 4867 s for the benches and
89 minutes in all on 8 cores. CPU minutes a corner, as the benches printed
them beside each other on the loaded machine:

=========  ======  ======  =======
bench      tt      ss_hot  ff_cold
=========  ======  ======  =======
ring       90.5    96.1    94.4
loop       73.0    73.1    stopped
dac        8.3     8.2     11.3
=========  ======  ======  =======

The loop bench at ff_cold stopped in its second settling trial with
"timestep too small". The pump bench stopped at every corner in its lock
band runs, whose ring deck now holds div23_cell and clock_gate, two cells
missing from the pump bench's cell list. The pfd bench failed at every
corner because its deck still used the pump's port list without the gain
bits. Its deck now ties the gain code to 4. Rerun on that deck
(``signoff sim ... pfd``, 2026-12-22) it gives a reset margin of 10.3 ps
at tt and 22.5 ps at ss_hot, and at ff_cold its operating point fails
with "timestep too small" (listed).

Settling run in run C
   The settling run started 100.8 ps late at tt and ran away to 240.5 ps
   (125.6 ps at ss_hot), while the model from the same state settled. The
   loop bench measured -1.28 fC a cycle at zero error and 4.5 uA of
   proportional current against about 10 uA designed. Both come from the
   two causes found in the pulse guard section below: the guard's timer
   counts the reset overlap, and the loop decks start with vdd at zero.


Charge pump bench with the pulse guard on UP XOR DN
-----------------------------------------------------

The pump's guard timer (21 kOhm by 4 fF) now runs only while exactly one of
UP and DN is high, so the PFD's reset overlap never charges it. The pump
bench lists the divider cell and the clock gate that the ring's lock band
runs need. This note covers the runs of the pump bench on that design and
the start state of its PFD decks. Every run below is ``signoff sim
signoff/farin.toml BENCH --corner C`` on 2026-12-22, with two ngspice runs at
a time on a machine shared with a full sign-off run (load average 12 to 17).

Start state of the PFD decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No operating point for spur seed 3 at tt
   With the ring's cells in the cell list, the pump bench reached its spur
   decks, and the deck of mismatch seed 3 at tt found no operating point.
   While ref and fb are low the PFD's TSPC nodes are held only by keepers,
   so its DC solution is not unique, and the whole deck's operating point
   rested on nodesets.

   The spur, stopped-reference and static-charge decks now start in two
   steps. An operating point is first solved for the deck's own circuit,
   with two kit inverters holding UP and DN low in place of the PFD. The
   transient then carries ``.ic`` on every node of that solution and puts
   the PFD's nodes in their reset state (upb, dnb, the arm nodes and rd2 at
   VDD, rst, rd1 and the evaluate nodes at zero). If the first operating
   point fails, it is retried with a 10 GOhm shunt on every node and no vbn
   nodeset, and each failure is logged. The first form converged for every
   seed, the stopped reference and the static charge at every corner below,
   with no retry.

Kick from the devices' inner nodes under uic
   The first form ran the transient with ``uic``. The transistors' inner
   drain and thermal nodes cannot take an ``.ic`` (ngspice ignores them as
   non-existent nodes), so under ``uic`` they started at zero, and their
   charge pulled vc 6 mV down within 20 ps of the start (seed 3 at tt, code
   48, by hand under build/dev). Without ``uic`` the transient's own
   operating point holds every named node at its ``.ic`` value and solves
   only the inner nodes, and vc starts within 0.01 mV of the first
   solution and stays there until the first reference edge. Seed 3 gave
   -53.4 dBc with the kick and -53.6 dBc without it in that hand deck.
   Since no node is left to start at zero, v(vdd) and every source node
   start at their own values as well.

Results
~~~~~~~

Pump bench (``signoff sim signoff/farin.toml pump``), commit 07eda14, two
workers. The reruns on commit 8aeb055 (tt 21:58, ss_hot 21:46, ff_cold
21:30) gave the same figures to the last printed digit. Spur figures are
for N = 16, k = 4, the guard asserted and the DAC toggling between the
codes either side of the lock code.

=============================  ==========  ==========  ==========
figure                         tt          ss_hot      ff_cold
=============================  ==========  ==========  ==========
run start                      20:35       20:47       20:58
guard cut-off UP, DN (ps)      128.0       176.5       93.2
                               141.6       195.1       104.8
static charge (fC)             0.285       0.175       0.347
lock band, code                11, 64.19   14, 86.61   9, 57.69
Kvco (GHz/V)                   1.858       1.079       3.021
vc at lock (V)                 0.4445      0.3668      0.4866
ring load on vc (fF)           0.62        0.56        0.71
spur seeds 1 to 5 (dBc)        -59.9       -68.8       -52.6
                               -57.7       -67.6       -50.2
                               -57.8       -65.5       -51.5
                               -61.6       -70.6       -54.7
                               -60.8       -66.9       -56.5
spur, no mismatch (dBc)        -65.9       -76.2       -58.9
ref_spur, worst seed (dBc)     -57.7       -65.5       -50.2
stopped ref. excursion (mV)    1.03        1.24        0.84
stopped ref. error (%)         0.048       0.033       0.064
Iu*R_L k = 0, 4, 7 (mV)        2.77        2.83        2.85
                               6.11        6.04        6.33
                               8.42        8.19        8.78
gain ratios k = 0, 7 (/7)      3.17, 9.65  3.28, 9.49  3.16, 9.71
mismatch N = 8, 16, top (%)    1.10, 0.91  3.91, 2.79  0.71, 0.60
CPU minutes                    13.38       19.39       26.03
wall minutes                   7.9         10.8        14.7
=============================  ==========  ==========  ==========

Every row of the bench is met at every corner: ref_spur (at most -35 dBc),
pump_guard_cutoff (at most 200 ps), pump_static_charge (at most 0.5 fC) and
pump_stopped_reference (at most 0.7 %). The guard's cut-offs agree with
those measured on a copy of the design before the merge (128/142, 176/195
and 93/105 ps UP/DN), and the currents with those before the guard moved.
The smallest margin is the DN cut-off at ss_hot, 4.9 ps under the limit.

The ring's capacitance on vc, from the AC analysis at its operating point,
is under 1 fF at every corner, far below the 20 fF of ring gates in the
budget of the vc pole (design notes, Loop filter pole). A larger load would only lower the spur, so
the figure errs on the safe side.

Time step at ff_cold
   At ff_cold every transient with the PFD (static charge, the five seeds
   and the stopped reference) stopped at its first reference edge
   (1.0325 ns) with "timestep too small" on the bias cell's vbn at the
   5 ps maximum step, and ran on the bench's first retry at 2 ps. This is
   the failure already met at the crossings with the first start state, so
   the start state does not cause it. A hand deck of seed 1 with 20 fF on
   vbn failed at the same time, so the node's own capacitance is not the
   cause, and so did the same deck with a 10 GOhm shunt and under gear at
   5 ps (22:09). Not fixed. Each failed attempt stops after 1 ns (5 ns for seed
   4), so the retry itself costs little, but every run at ff_cold takes
   the 2 ps step.

No lock band at ss with -40 C
   At ss_hot with temp = -40 (21:21) the guard cut off at 168.2 ps (UP)
   and 182.5 ps (DN), and the lock band search failed: band 15 reaches only
   3.07 GHz at code 96 (2.32 to 2.63 GHz in band 11), so no spur, static
   charge or stopped-reference figure exists at that crossing. The cause is
   the ring's range at that crossing, not the pump. The bench stopped after
   11.2 CPU minutes.

CPU time
~~~~~~~~

The bench runs two simulations at a time. In the first runs (commit
07eda14) it took 13.38 CPU minutes at tt, 19.39 at ss_hot and 26.03 at
ff_cold. The lock band search then measured codes 32 and 96 of every band
it tried, from band 11: ten ring runs at ss_hot (bands 11 to 14 and the
two Kvco codes), eight at ff_cold (bands 11 to 9) and four at tt. At
ff_cold the ring runs took about 9 of the 26 CPU minutes, the currents and
guard decks about 2, the static charge 1 and the five seeds and the
stopped reference about 15, at the 2 ps step.

Once the search has stepped, it knows on which side of 4.0 GHz the target
lies, so it now measures the near window code of a band first and runs the
far code only when the near one passes the target (commit 8aeb055). The
band, code and every figure came out the same at each corner, with two
ring runs fewer at ss_hot and one fewer at ff_cold:

==============  =========  ==========  ===========  ============
corner          ring runs  CPU min.    wall min.    run start
==============  =========  ==========  ===========  ============
tt              4          11.70       6.8          21:58
ss_hot          8          17.35       12.2         21:46
ff_cold         7          21.60       13.6         21:30
==============  =========  ==========  ===========  ============

The load on the machine changed between the runs, so only part of the
4.4 minutes saved at ff_cold is the ring run. Wall time rises by about a
minute, since a lone ring run leaves one worker idle. What remains above
20 minutes at ff_cold is the 2 ps step of its PFD decks. No case was
dropped.

Matching rows
~~~~~~~~~~~~~

``pump_match`` (the currents deck alone) after the merge of the guard:

==========================  ========  ========  ========
pump_match                  tt        ss_hot    ff_cold
==========================  ========  ========  ========
run start                   21:18     21:19     21:20
mismatch N = 8, top (%)     1.104     3.914     0.715
mismatch N = 16, top (%)    0.908     2.785     0.602
CPU minutes                 0.73      0.56      0.80
==========================  ========  ========  ========

The figures equal those of the pump bench's own currents deck and those
measured before the guard moved onto UP XOR DN. The guard's gates load UP
and DN and VDD but sit on no current path, and with guard low the allow
node stays high whatever the timer holds.

Loop bench: start state and settling run
----------------------------------------

Start state of the loop decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop deck that starts with ``uic`` (the lock band code runs, the
divider delay run, the pump charge runs, the settling run and its trials,
the start run, the transistor pair and the whole loop) now starts its
driven nets at the level they are driven to at time zero. ``.ic`` lines
put vdd and vddl at VDD, each register tie and its source at its level,
and the inverter chains of the reference, the skewed feedback of the pump
runs, the divider run's clock, the loop enable and the seven DAC bits at
their complementary levels. The behavioural divider's edge in the settling
run starts at the level its expression gives at time zero. The analog
blocks' own nodes keep the start state from the operating point of the
bias, DAC, idle pump and still ring, as before.

Without these lines vdd started at 0 V and ramped on the first step. The
pump's Cz (2.5 pF from vz to vdd) then threw vbl to about 1.0 V and the
matching loop took tens of nanoseconds to come back, which gave the
-1.28 to -1.42 fC a cycle at zero phase error of the earlier loop runs.

The start levels are checked by ``tests/test_loop_decks.py``, which builds
the pair and settling decks and requires a start level on every source-driven
net, equal levels across every tie resistor and complementary levels across
every inverter.

Settling run start
~~~~~~~~~~~~~~~~~~

The settling run's trials now aim at a frequency step of -0.15 LSB at the
enable, within 0.05 LSB, with up to three trials, so that the step stays
within the 0.2 LSB that a fixed gear can take up. The bench logs the
step when it lies beyond 0.2 LSB. ``LOOP_WORKERS`` sets the number of
parallel ngspice runs of the bench (two by default).

Design failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Static charge at zero error with the supplies started
   The loop bench's pump runs at tt (``signoff sim signoff/farin.toml loop
   --corner tt``, 2026-12-22 20:30, commit 5736a43) gave
   -0.253 fC a cycle at zero error (cycles 7 to 9; the first cycle already
   -0.334 fC), +0.157 fC at -40 ps and -0.624 fC at +40 ps, so Icp is
   9.77 uA against 4.4 uA before. At ff_cold (same date, first run) the
   pump runs gave -0.313 fC at zero error and Icp 11.62 uA. Before the start
   state the same deck gave -1.419 fC a cycle at tt.

Time step too small at ff_cold in the settling trial
   The first ff_cold run (2026-12-22 20:30) stopped in its second settling
   trial at 8.066 ns with "timestep too small". A copy of the deck saving
   every node showed the sampling flop's arbiter (cross-coupled NAND nodes
   ``ar1`` and ``d1`` of the bbpd) stepping 0.2 V in one step while the
   reference edge met the feedback edge within about a picosecond, which is
   where the trial puts them after correcting the residual alignment (the
   first trial, 1.75 ps apart, ran). Copies of the deck (build/dev, ff_cold,
   to 11 ns or to the trial's 38.9 ns):

   ==================================  ======================================
   change                              result
   ==================================  ======================================
   as built, 5 ps maximum step         stopped at 8.066 ns
   ``.option method=gear``             stopped at 2.064 ns
   ``.option rshunt=1e10``             stopped at 4.066 ns
   ``.option reltol=1e-4``             stopped at 4.128 ns
   3 ps maximum step                   ran to 38.9 ns (80 CPU s)
   2 ps maximum step                   ran to 38.9 ns (126 CPU s)
   ==================================  ======================================

   The settling run and its trials now take the 2 ps maximum step of the
   other loop runs.

Settling run at tt still short of lock
   Run tt1 (``signoff sim signoff/farin.toml loop --corner tt``,
   2026-12-22 20:30, commit 5736a43, settling run at a 5 ps maximum step):
   lock band 11, ring lock code 64.205, top 12.8 MHz faster than the ring's
   curve at code 64, vc load 9.876 kOhm and 635.4 fF, divider delay
   91.5 ps. The model chose KI = 7 (156 ns, no gear within 150 ns). The
   trials moved the start code from 60.876 (+0.542 LSB at the enable) to
   60.184 (-0.180 LSB, -0.00 ps). The phase error then fell without
   overshoot from +101 ps to 13.9 ps at 300 ns (lock_phase 33.6 ps over
   the last 32 cycles, limit 20 ps).

   A copy of the deck saving the DAC pins, q and the run net (build/dev,
   same date) shows that the integral path works as designed: the flop
   calls late in every cycle and the mean code rises from 60.25 to 60.75
   over 72 cycles (1/128 LSB a cycle). The frequency error read from the
   phase is about 0.4 LSB below what the code and the pump's +-40 ps gain
   give, from the first cycles after the enable on (0.44, 0.22 and
   0.14 LSB against 0.84, 0.55 and 0.56 LSB over cycles 0 to 8, 32 to 40
   and 64 to 72), so the transistor run follows the model without its
   integral path.

   Cause: the start state still kicks the bias block. BSIM-CMG's internal
   nodes (1784 of the 2474 nodes of the tt bias point, for example
   ``n.xpll.xbias.nmi2#t``) cannot take an ``.ic`` (ngspice: "IC on
   non-existent node", they are made after the deck is read), so under
   ``uic`` they start at 0 V. In a copy of the settling deck saving every
   node, vbp is 0.810 V at the first step against 0.489 V at the operating
   point, vbn 0.473 against 0.397 V, and vbp falls to 0.350 V at 0.1 ns
   before it returns. That charges vref (2 pF) from 0.3803 V to 0.3859 V
   within 1 ns, and vref is still 1.05 mV high at 35 ns (0.38135 V), where
   the bias's x node is back at its start value. The DAC's units carry
   vref over resistors, so vc sits low and rises through the hold and the
   whole run as vref returns, which opposes the integral path. vc's cycle
   mean in the hold phase rose from 451.1 to 452.9 mV over 32 ns against
   about 454.1 mV expected from the operating point (455.16 mV at code
   60), the static charge and the sigma-delta's fraction.

   Tried and not kept: ``.ic`` on the internal nodes (ignored, see above),
   and the settling deck without ``uic`` (operating point with every
   start node held): the operating point ran, but the DAC pins went to
   code 127 at 10 ns and vc fell from 455 to 300 mV in 20 ns, so the
   co-simulated integral path does not start correctly from an operating
   point without more work.

   Not done: a start that settles the bias block's slow nodes (vref with
   2 pF, x with 2 pF and 364.6 kOhm) before the hold, for example a bias
   point taken from a settled transient of the bias block, or a hold long
   enough for vref, about a microsecond.

vref's tail over the settling run
   A copy of run tt1's settling deck saving the bias outputs (build/dev,
   5 ps, 344 ns) gives the cycle mean of vref as 385.05 mV in the first
   period, 381.38 mV at 24 ns, 381.18 mV at 96 ns, 380.89 mV at 240 ns and
   380.76 mV at 336 ns, against 380.30 mV at the operating point, so it
   returns with a time constant of about 0.37 us. vbp, vbn and the bias's x
   node are back at their operating point by 24 ns. The 0.6 mV that vref
   falls over the run lowers the DAC's sink and moves vc up by about
   0.4 mV, 0.17 LSB towards a slower ring, against the integral path.
   Read over four periods, run tt1's settling run started at -0.183 LSB
   (the bench's one-period read gave -0.305 LSB), so the start was within
   0.2 LSB. The rest of the shortfall against the model is the pump's
   smaller gain beyond 40 ps (about 0.8 of the +-40 ps slope at 100 ps, as
   in the pump charge runs), which the model does not hold.

Settling run at 2 ps at tt
   Run tt1's settling deck at a 2 ps maximum step (build/dev, 2026-12-22
   21:47 to 22:10, the step of commit 5819cd9) gave lock_phase 34.45 ps,
   lock_freq 161.1 ppm and 300 ns to stay within 15 ps, against 33.64 ps,
   162.4 ppm and 288 ns at 5 ps, so the step does not set the tt figures.

Settling run at ff_cold held up by the pulse guard
   Run ff2 (``signoff sim signoff/farin.toml loop --corner ff_cold``,
   2026-12-22 21:28, commit 5819cd9, settling run at 2 ps) ran its three
   trials and the 344 ns settling run without a time step stop (trials
   from 54.418, 53.788 and 53.492 read +0.480, +0.146 and -0.145 LSB).
   Lock band 9, ring lock code 57.666, top 21.8 MHz faster at code 58,
   vc load 8.429 kOhm and 538.9 fF, divider delay 65.4 ps, static charge
   -0.313 fC a cycle (+0.267 LSB), Icp 11.62 uA over +-40 ps, gear KI = 8
   (model 120 ns, limit cycle 9.16 ps). From the run's waveform with the
   bench's rules: the phase error went from +101.8 ps to 78 ps in 30
   cycles and then back to 94 ps at 300 ns, so lock_phase is 95.9 ps,
   lock_freq 119 ppm and the error never stays within 15 ps (no
   settling_error figure). The frequency error read from the phase was
   only +0.05 to +0.18 LSB while the error was near 100 ps. At ff_cold the
   guard cuts a lone UP pulse after about 75 ps of error (93 ps UP cut-off
   less the 20 ps clear, see the pulse guard section of the design notes),
   and the pump charge runs there gave only 2.5 uA of slope from +40 to
   +100 ps, so a 100 ps start gets about the charge of a 50 ps error. The
   start step read over four periods was -0.241 LSB (one period: -0.145).
   The vref tail of the tt runs acts here too.

Pair started at the lock code drifts late
   In run tt1 the transistor pair started from the lock code 61.269
   (ring curve 64.205 at code 64, less the top's 12.8 MHz) and both runs
   drifted late by about 6 ps a cycle: the late run went from +39.0 to
   +106.2 ps and the early run from -41.0 to +55.9 ps in twelve cycles,
   about 1.4 LSB slow. Their difference fell from 80.0 to 48.4 ps and the
   pair's rows hold, but the lock code is not accurate to the half LSB
   that the gear needs. The same start kick is the likely cause: the
   16 ns lock code run counts over 10 to 16 ns, while vref is still high
   and vc low, so the top reads fast and the code comes out low. The
   2 ps step of the pair against the 1 ps of the code run (0.46 LSB slower
   in the first loop) adds to it.

Held frequency over four periods
   In run tt1 the second trial read -0.180 LSB at the enable from code
   60.184 and the settling run, from 60.214, read -0.305 LSB. The mean vc
   of the last period before the enable differed by 0.30 mV between the
   two because the sigma-delta's pattern at the two fractions put a code
   61 cycle in one and not in the other. Over four periods the two differ
   by 0.08 mV, as the 0.03 code difference gives. The held frequency is
   now read over the last four periods (commit b943c96, not run in the
   bench yet).

Runs
~~~~

All on 2026-12-22, ``signoff sim signoff/farin.toml loop --corner CORNER``
with ``LOOP_WORKERS=1``, while a full sign-off run on the same machine kept
about twenty ngspice runs on 8 cores.

=========================  =============  =========================================
row (figure)               tt1            limit
=========================  =============  =========================================
lock_typical_phase         33.639 ps      20 ps, missed
lock_phase                 33.639 ps      20 ps, missed
lock_frequency             162.38 ppm     1000 ppm, met
lock_typical_frequency     162.38 ppm     1000 ppm, met
model_settling             27.78 %        20 %, missed (288 ns against model 208 ns)
model_overshoot            0.73 %         20 %, met (267.34 % against model 265.39 %)
power                      1.91 mW        12 mW, met
lock_cycles                12             at least 10, met
lock_count                 0              0, met
lock_correction            0              0, met
loop_pair_decay            6.63 %         20 %, met (37.10 % against model 39.56 %)
=========================  =============  =========================================

Run ff2 at ff_cold (commit 5819cd9), figures from its settling run's
waveform by the bench's rules, since the bench could not finish its pair
by 22:55: lock_phase 95.92 ps (missed), lock_frequency 119.2 ppm (met),
model_settling no figure (missed). Its pair rows were not reached. The
run was stopped at 22:33 in its first pair run (13.6 ns of 62 ns), after
63.9 CPU minutes (ring curve to settling run, the start run and part of
the first pair run, one ngspice at a time).

Run tt1: commit 5736a43 (start state, 5 ps settling step), 20:30 to 21:48,
start code 60.214, start phase 100.88 ps, start step -0.305 LSB, static
charge -0.2531 fC, gear KI = 7.

CPU minutes of run tt1: ring curve 10.45, lock code 7.89, fit 1.16, pump
7.18, settling run (two trials and the 344 ns run) 12.68, transistor pair
37.85, whole bench 77.2 (77.9 wall minutes, one ngspice at a time).


Run ff1 at ff_cold (commit 5736a43, 20:30 to 21:12) stopped in its second
settling trial with "timestep too small" (see above) and printed no figure.

Scratch runs (build/dev, copies of the bench's decks): eight ff_cold trial
copies of 11 to 39 ns (about 6 CPU minutes together), and at tt the
settling deck to 90 ns, twice to 344 ns at 5 ps, once to 344 ns at 2 ps
(about 23 wall minutes), once to 36 ns saving every node, once without
``uic``, and one operating point with the pump enabled (vc 0.455160 V
against 0.455159 V idle, so the enable does not move the start state).

Open
~~~~

* The settling run does not lock at tt (33.6 ps) or ff_cold (95.9 ps):
  the start kick through the BSIM-CMG internal nodes (vref's 0.37 us
  tail) at both, the pulse guard's cut-off near 75 ps of error at
  ff_cold, and a fixed gear of 1/128 or 1/256 LSB a cycle.
* The lock code for the pair is about 1.4 LSB off at tt for the same
  start kick.
* ss_hot was not run on this state. The ff_cold pair, its CPU minutes and
  the whole transistor loop at tt (``make loop-whole``, to be started once
  the settling run locks at tt) were not run.
* The held frequency over four periods (commit b943c96) has not been run
  in the bench.

Model bench in CI and the reference filter
------------------------------------------

Ring characterisation with vc driven
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench no longer measures the ring through the ring bench's
``measure``, whose deck holds the whole DAC (about 400 devices beside the
ring's 370) to set vc. The DAC's vc against code is measured first, by
operating points of the bias and DAC at all 128 codes, with the
capacitance on vc from an AC probe at code 64. Each ring run then drives
vc from a source through 100 Ohm onto a capacitor equal to that measured
capacitance. At the ring's frequency the capacitor sets the node's
impedance as it does in the DAC, and a step of vc settles within a few
ring cycles instead of R_L*C_p (about 8 ns).

Each band runs once, with vc stepped through the codes it needs (32 and 96
for the band table, the lock code less and plus 3 for the local Kvco). The
ring starts on the fundamental's pattern (20 degrees a stage) in place of a
kick. Times are in cycles of a guessed lowest frequency: the first window
opens 0.6 ns plus one cycle after the start, each window lasts 3.1 cycles
(so it holds three rising edges at the guess or above) and each step
leaves 1.5 cycles to settle. A window is refused when its first and last
periods differ by more than 0.2 %, or when the stage phase is off the
fundamental by more than 8 degrees.

The ring runs use a 4 ps step. On band 12 at ss_hot (scratch run of
2026-12-22, vc 0.45 V then 0.40 V) the frequency was 3.5777 and 3.6404 GHz
at 2 ps (50.8 CPU s for 9 ns), 3.5709 and 3.6330 GHz at 4 ps (33.3 s) and
3.5659 and 3.6275 GHz at 5 ps (26.8 s). 4 ps reads 0.19 % low and its
slope is 0.6 % under the 2 ps one. The seeded ring settles within two
cycles of its start and within one cycle of a vc step (periods within
0.05 %).

Band table
   Bands rise with the trim in each group, so the slow group is walked
   down from band 7 and the fast group up from band 8, two bands a step,
   until a band's 32 to 96 window lies wholly below 2.0 GHz (slow group)
   or above 4.0 GHz (fast group). That band stays in the table as the
   nearest one outside, and the bands past it cannot be chosen. The bench
   fails when the measured bands of a group do not rise with the trim.

Noise of the stage devices
   The .noise deck of lone devices at the 16 bias points of the cycle held
   all 624 devices, and each of its 624 noise analyses solved the whole
   deck again, so it took over 4.5 CPU minutes at ss_hot. It is now one
   deck a point of the cycle.

Failures met
   * The first staircase windows were 1.2 ns long with a check on their
     halves. Band 0 at ss_hot runs at 1.34 GHz, so a half held one edge.
     Windows in cycles of a guessed frequency replaced them.
   * Windows of 2.2 cycles hold two or three rising edges depending on the
     phase, and band 9 at ss_hot gave two. Windows are 3.1 cycles.

Reference filter on vref
~~~~~~~~~~~~~~~~~~~~~~~~

What failed: the model's jitter at ss_hot on the first-cut ring was
18.2 ps against 5 ps, 17.3 ps of it the bias replica's noise reaching vc
through the DAC's unit currents. Fix: vref is the replica's diode node
(now ``vru``) through ``Rf`` = 2 MOhm onto ``Cref`` = 2 pF, both scaled by
rscale and cscale. The corner is 40 kHz at tt (30 kHz at ss_hot, 55 kHz at
ff_cold), 50 times or more under the 2 MHz lowest loop bandwidth. vref
feeds gates only, so Rf drops no DC. The replica's own 2 pF became the
filter's capacitor, because the replica node needs none behind the filter.

Start-up: with the filter alone the bias bench's start from zero (uic,
read from 1.5 to 2 us) gave vref 0.273 V against 0.380 V at tt, since the
replica's 1 uA charges Cref through Rf. A power-on bypass shorts Rf after
vdd rises: ``Rpor`` 1.9 MOhm charges ``Cpor`` 1 pF, an inverter drives
``Mor`` (nmos_slvt, nfin 8) on until por crosses half the supply, about
1.3 us at tt, 1.8 us at ss_hot and 0.9 us at ff_cold. With nfin 2 the
bypass could not pass the replica's start-up surge and vref read 0.365 V
at tt, and ff_cold's start stopped on "timestep too small". In steady
state por sits at vdd and the bypass is off. The inverter's crossing
current while por rises shows in the bias bench's power (39.7 against
38.3 uW at tt), none in steady state.

Noise on vref at ss_hot (.noise, bias with one DAC unit, scratch deck,
2026-12-22), V/sqrt(Hz):

========  ========  ========  ========  ========  ========
filter    10 kHz    100 kHz   1 MHz     10 MHz    100 MHz
========  ========  ========  ========  ========  ========
none      224n      172n      96n       71n       12.7n
40 kHz    299n      76n       10.6n     6.2n      1.1n
========  ========  ========  ========  ========  ========

Below the corner Rf's own thermal noise (0.22 uV/sqrt(Hz) at 125 C) adds,
where the loop suppresses the oscillator's noise. The DC offset from the
load gates' leakage through Rf was 1 uV at every corner.

Block benches with the filter (2026-12-22):

=========  ================  ================  ================
corner     bias_iu_rl, mV    bias_power, uW    vref, V
=========  ================  ================  ================
tt         6.795 (6.850)     39.69 (38.34)     0.3787
ss_hot     6.643             37.62             0.3405
ff_cold    7.051             42.99             0.4043
=========  ================  ================  ================

Figures in parentheses are the bias bench before the filter. vref at tt
in the bias bench's window is 1.7 mV under its operating point, because
the bypass opens while the replica still creeps. The DAC bench at tt met
every row with the filter: drop at code 0 100.96 mV, step_tau 6.46 ns,
smallest step 0.302 LSB, carry step 2.612 LSB, ripple 0.743 mV p-p (as
before the filter).

Runs
~~~~

Every run is ``signoff sim signoff/farin.toml model --corner CORNER`` from
the model branch's worktree on 2026-12-22, with the present ring (commit
a488b0a's stage) and the DAC with its units apart.

ss_hot run 1 (21:35, commit 1c26dd1, vref filtered, vbn not): 11.24 CPU
minutes, 8.29 wall minutes (machine load 7 to 8).

========================  =========================================
figure                    value
========================  =========================================
bw_min_mhz                1.541 (N = 14), missed against 2.0
bw_max_mhz                2.351 (N = 16)
pm_min_deg                83.04
f_c over N                1.403 to 2.078 MHz
gain code                 k = 7 (the highest) at every N
Kvco over N               1.094 to 1.604 GHz/V
R*C on vc                 8.23 ns (11.41 kOhm, 0.722 pF)
jitter_ps                 17.24
ring (thermal, flicker)   4.44 (4.36, 0.83)
sigma-delta               0.33
pump                      0.32
bias on vc                1.83 (17.3 on the first-cut ring, unfiltered)
bias on vbn               16.56
reference, flop           0.024, 0.017
Kvco from vbn             -7.73 GHz/V
sigma_phi at the flop     17.3 ps
CPU by step (min)         DAC curve 1.18, band table 4.22, slopes 2.12,
                          DAC small signal, pump, PFD, flop and
                          divider 1.87, sensitivity run 1.83, device
                          noise 0.02
========================  =========================================

The band walk measured bands 2 to 15 (band 2's window ends at 1.937 GHz,
so bands 0 and 1 were not run). With vref filtered, the noise on vc
through the DAC fell from the largest share to 1.83 ps, and the
beta multiplier's noise on vbn, which the ring turns into frequency at
7.7 GHz/V, became 16.6 ps. vbn is now filtered the same way (2 MOhm,
2 pF, the same bypass).

Bandwidth at ss_hot
   What: bw_min_mhz 1.54 MHz at N = 14 against 2.0 MHz. Cause: the gain
   choice already takes the pump's highest gain code (k = 7, Iu*g
   0.71 uA) at every N, and the ring's local Kvco at ss_hot is 1.09 to
   1.60 GHz/V, so f_c = Iu*g*R*Kvco/(2 pi) is 1.40 to 2.08 MHz against
   2.9 MHz aimed at. Kvco falls with the code inside each band (1.60 GHz/V
   at code 42 on band 15, 1.09 GHz/V at code 93.7 on band 11). N = 14
   (3.5 GHz) has a single band whose window holds it (band 11, code 93.7,
   band 12 starts at 3.505 GHz), so no band or gain choice of the plan's
   reaches 2.0 MHz there. Meeting it needs Kvco of about 1.42 GHz/V at
   that code or a pump gain about 30 % higher at ss_hot. Both are circuit
   changes (the ring's vc latch span at 125 C, the pump's top gain code),
   not made here.

Ring runs stalling at tt
   What: at tt, 11 of the 4 ps ring runs stopped with "Timestep too
   small", the trouble node one of the bias block's (vdd, nb, ns, vx,
   vbn), at times that were no vc step (0.75 ns on band 7 at code 32).
   Cause: not found. The same deck stalled at the same time with the
   bypass devices taken out, and with gear integration it stalled later
   (4.62 ns). It stalled once at tt before vbn was filtered as well. A
   0.5 pF capacitor on the multiplier's node did not help and is not in
   the design. At 3 ps the deck ran to its end (32.7 CPU s for 6.4 ns).
   Fix: ring runs use a 3 ps step, and a run that stalls is run once
   more at 2 ps, with a line in the bench's log.

tt run 1 (21:57, commit 6ec5d65's bench at 4 ps with the 3 ps retry, vref
and vbn filtered with 2 MOhm and 2 pF): 16.76 CPU minutes, 12.02 wall
minutes, 11 ring runs retried at 3 ps (see above), so this CPU figure is
the 4 ps bench's with its retries, not the 3 ps bench's.

========================  =========================================
figure                    value
========================  =========================================
bw_min_mhz                2.651 (N = 15), met
bw_max_mhz                3.379 (N = 10 and 12), met
pm_min_deg                82.62, met
f_c over N                2.375 to 2.965 MHz
gain code                 k = 4 at N = 8, 6 at N = 13, 7 elsewhere
Kvco over N               1.79 to 2.89 GHz/V
R*C on vc                 6.27 ns (9.89 kOhm, 0.634 pF)
jitter_ps (not a row)     13.11
ring (thermal, flicker)   3.64 (3.57, 0.69)
sigma-delta               0.75
pump                      0.26
bias on vc, on vbn        2.05, 12.40
Kvco from vbn             -18.05 GHz/V
CPU by step (min)         DAC curve 1.61, band table and slopes 10.18,
                          DAC small signal, pump, PFD, flop and
                          divider 2.60, sensitivity run 2.34, device
                          noise 0.03
========================  =========================================

The filter's own kT/C on vbn
   What: with vbn filtered by 2 MOhm and 2 pF the vbn share at tt was
   still 12.4 ps, and the noise on vbn fell by 10 to 20 times only above
   100 kHz (85 nV/sqrt(Hz) at 100 kHz, 7.5 nV at 1 MHz, 464 nV at
   10 kHz). Cause: below the loop's crossover the loop suppresses the
   ring's frequency noise only to S_f/f_c^2, flat in frequency, so the
   variance is Kvbn^2/f_c^2 times the integral of the noise on vbn. For
   the filter's resistor that integral is kT/C whatever R is: 1.8e-9 V^2
   for 2.3 pF, times (18 GHz/V / 2.5 MHz)^2, is 0.093 rad^2, 12 ps at
   4 GHz, as the bench gave. Fix: Cbn 10 pF with Rfn 400 kOhm (corner
   40 kHz at tt), which cuts that part by about 2.2 times in rms. A
   further cut needs a quieter vbn path into the ring (less Kvbn, a
   larger crossover, or a stronger integral path below 100 kHz), not a
   filter capacitor that fits.

ss_hot run 2 (22:14, commit of "Give vbn's filter 10 pF", 3 ps ring runs,
vref 2 MOhm and 2 pF, vbn 400 kOhm and 10 pF): 14.48 CPU minutes, 10.15
wall minutes, no ring run retried. ``doc/phase_noise_ss_hot.png`` is made
by ``python3 model/plot_phase_noise.py`` from this run's
``phase_noise.csv``.

========================  =========================================
figure                    value
========================  =========================================
bw_min_mhz                1.642 (N = 14), missed against 2.0
bw_max_mhz                2.556 (N = 16), met
pm_min_deg                81.00, met
gain code                 k = 7 at every N
Kvco over N               1.12 to 1.70 GHz/V
jitter_ps                 5.49, missed against 5.0
ring (thermal, flicker)   4.56 (4.48, 0.82)
sigma-delta               0.45 (under the 1.5 ps budget)
pump                      0.31
bias on vc, on vbn        1.59, 2.56
reference, flop           0.025, 0.017
sigma_phi at the flop     5.54 ps
Kvco from vbn             -7.67 GHz/V
CPU by step (min)         DAC curve 1.20, band table and slopes 9.15,
                          DAC small signal, pump, PFD, flop and
                          divider 2.14, sensitivity run 1.96, device
                          noise 0.03
========================  =========================================

The ring's own device noise (4.56 ps) is over the 3.0 ps the budget gives
it and alone leaves 1.6 ps of the 5 ps limit to the rest. bw_min rose
from 1.54 to 1.64 MHz because sigma_phi fell (17.3 to 5.5 ps), which
raises the bang-bang gain and so the integral path (zero at 0.1 MHz), but
the proportional crossover is still the pump's top gain on a low Kvco.

ff_cold run 1 (22:27, 3 ps ring runs): stopped after the band table and
slopes (12.29 CPU minutes so far, 18 ring runs retried at 2 ps) at the
flop deck, "Transient op failed, timestep too small", the same failure as
the pfd bench's at ff_cold. The band table reached band 11 (fast group
walked to 4.29 GHz at code 32). The flop deck started from zero (uic)
gave one clean flip at ff_cold, so the deck now starts from zero at every
corner; tt and ss_hot were not run again after that change.

At ff_cold the ring runs stalled at 3 ps as they did at 4 ps at tt, and
every stalled run finished at 2 ps. The retries cost CPU: the stalls are
open (cause not found, see "Ring runs stalling at tt").

ff_cold run 2 (22:42, flop deck from zero): 17.78 CPU minutes, 12.62 wall
minutes, ring runs retried at 2 ps. The bench printed every figure: bw
2.887 (N = 8) to 3.573 MHz (N = 12), pm_min 82.34 deg, gain codes 0 to 4,
Kvco 3.03 to 6.67 GHz/V, no window miss, jitter 11.13 ps (not a row at
ff_cold). Signoff did not take these rows at tt or ff_cold: it reads the
bench's log line of each retried run, which quotes ngspice's "Timestep
too small", as a failed simulation. The rows are measured only at ss_hot
(runs without a retry). The stalls themselves must go before tt and
ff_cold count; the log line is left as it is.

CPU a corner: ss_hot 14.48 (3 ps, no retry), tt 16.76 (4 ps with 11
retries at 3 ps), ff_cold 17.78 (3 ps with retries at 2 ps), against 45
before and an aim of 15.

Small blocks: divider, PFD, sampling flop and gate
---------------------------------------------------

Divider output duty
~~~~~~~~~~~~~~~~~~~

The last cell's clkout is high for four input periods below N = 16 and for
eight at N = 16, so the retimed output's duty was 4/N below N = 16 (26.7 % at
N = 15, divider bench at tt, 2026-12-22, before the change). The rows
divider_duty_low (at least 40 %) and divider_duty_high (at most 60 %) need a
high phase of about N/2.

The retiming flop on c1 is kept and still gives the rising edge of out. Below
N = 16 the high phase is now held on by copies of the retimed pulse delayed by
half a c1 period (a flop on the inverted c1), one c1 period (a flop on c1) and
one and a half c1 periods (a flop on the inverted c1 behind the second copy).
Each copy's data input is gated by n1 or n2, so the copies stay low where they
are not wanted, and out is the NAND of outb and the AND of the inverted copies.
In the undisturbed part of the cycle a c1 period is two input periods, and the
first cell's swallow falls in the c1 period that starts four input periods after
the rising edge. The high phase is then:

=====  ======  =================  ============  ============
n2     n1      copies used        high, Tin     duty
=====  ======  =================  ============  ============
0      0       none               4             N = 8, 9: 50.0, 44.4 %
0      1       half               5             N = 10, 11: 50.0, 45.5 %
1      0       one                6 + n0        N = 12, 13: 50.0, 53.8 %
1      1       half, one, three   7 + n0        N = 14, 15: 50.0, 53.3 %
=====  ======  =================  ============  ============

At N = 16, n1 and n2 are low and the fourth cell's output is high for eight
input periods, as before.

The copies add three kit flops, three NOR2, an AND3 and a NAND2 in place of the
INVx2 that drove out. They are kit cells because the divider is a parent that
the loop decks include as it stands, so it holds no transistors of its own.

Figures (divider bench, 2026-12-22, ``signoff sim``, duty in %):

====================  ========  ========  ========
divider bench         tt        ss_hot    ff_cold
====================  ========  ========  ========
count_errors          0         0         0
duty N = 8            49.87     49.77     49.92
duty N = 9            44.32     44.21     44.36
duty N = 10           50.68     50.85     50.53
duty N = 11           46.13     46.30     45.98
duty N = 12           50.49     50.63     50.38
duty N = 13           54.35     54.48     54.22
duty N = 14           50.70     50.87     50.54
duty N = 15           54.04     54.22     53.88
duty N = 16           49.87     49.76     49.92
duty N = 16, 2 GHz    49.95     49.91     49.97
power, uW             28.7      25.6      33.0
CPU minutes           23.7      19.4      23.6
====================  ========  ========  ========

Every N counted right at every corner (0 count errors, runs_short = 0), so
divider_duty_low and divider_duty_high are met at tt, ss_hot and ff_cold.

The power at N = 16 and 4.8 GHz rose from 16.8 uW to 28.7 uW at tt, because
the three copy flops and the c1 inverter are clocked at every N. It is under
0.3 % of the 12 mW limit and has no row of its own.

The rising edge now passes a kit NAND2x2 in place of the INVx2. In a scratch
deck at tt (N = 16, 4 GHz, the divider bench's clock source and load) the edge
came 117.0 ps after the input clock edge against 98.0 ps before. A duplicate
retiming flop for the copies gave 115.4 ps and a NAND2x1p5 114.6 ps, so the
NAND2x2 was kept. The loop bench measures the divider's delay at its corner
itself, and the PFD and the sampling flop still see the retimed edge.

The divider now uses the kit cells INVx1, OR2x2, AO22x1, DFFHQNx1, NOR2xp33,
AND3x1 and NAND2x2, and no longer INVx2.

PFD bench at ff_cold
~~~~~~~~~~~~~~~~~~~~

With the pump's gain ports in the load, the pfd bench found no operating point
at ff_cold. Dynamic gmin, true gmin and source stepping failed and the
transient operating point stopped with "timestep too small" on the drain of
the reference's input inverter, with every node at nan (pfd bench, ff_cold,
2026-12-22). The same deck reduced to an operating point (scratch decks, ff_cold):

======================================================  ==========================
deck                                                    operating point
======================================================  ==========================
as the bench (1 TOhm shunt, nodesets)                   fails, nan everywhere
pump and bias, up and dn from sources, 1 TOhm           fails
the same without the acquisition flop                   converges
the same with a nodeset on the flop's output            converges
pump and bias, up and dn from sources, no shunt         converges
whole bench, no shunt                                   fails
whole bench, 10 GOhm shunt                              converges with up high
whole bench, 1 TOhm, up and dn held low by .ic          fails
whole bench, 10 GOhm, up and dn held low, flop nodeset  converges, up and dn low
======================================================  ==========================

The cause is the 1 TOhm shunt, which at -40 C is too weak for the acquisition
flop's slave latch (bistable while its clock is low) together with the pump's
high-impedance nodes, so Newton has no path to a solution. Without a shunt the
PFD's dynamic nodes have none. A 10 GOhm shunt gives a solution, but with the
nodesets alone gmin stepping lands on the PFD state with up high, which would
start every run with the pump's UP current on. The bench now holds up and dn
low by .ic for the operating point, starts the flop with its output high (dn
low sampled) and uses a 10 GOhm shunt. 10 GOhm draws about 70 pA from a node at
0.7 V, under 1 mV in 4 ns on the smallest PFD node. Nothing in the PFD, the
pump or the rows was changed.

Figures with the new start state (pfd bench, 2026-12-22, ``signoff sim``):

====================  =======  =======  =======
pfd bench             tt       ss_hot   ff_cold
====================  =======  =======  =======
reset_margin_ps       10.43    22.37    2.47
reset_pulse_ps        61.21    91.15    42.64
pump_gain_1ps_pct     99.16    101.76   92.15
CPU minutes           4.0      3.3      3.9
====================  =======  =======  =======

Before the change the bench gave 10.3 ps, 61.0 ps and 101 % at tt and 22.5 ps,
90.7 ps and 102.5 % at ss_hot. The margin at ff_cold stays thin (the pump's DN
turn-on is 40.2 ps against a 42.6 ps reset pulse).

Sampling flop bench at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss with 0.665 V and -40 C the bbpd bench found no operating point
(gmin and source stepping failed, "timestep too small" on the drain of the
reference's input inverter, every node nan; bbpd bench, 2026-12-22, 0.05 CPU
minutes). It is the failure of the pfd bench at ff_cold: with the capture
clock low the flop's slave latch is bistable and its stack nodes (sn, mfp) sit
between two off devices, and at -40 C a 1 TOhm shunt gave Newton no path. With
a 10 GOhm shunt the operating point converged at once (scratch deck), while
nodesets on sn and mfp with 1 TOhm still failed. The bench now uses 10 GOhm.

The passive crossings stopped before any simulation, because the deck used no
{rscale} ("the deck of bench bbpd never uses {rscale}"). The three pulse
sources now reach their kit inverters through 1 kOhm scaled by rscale, with a
wire capacitor on each new net. The skew is still measured at the flop inputs,
so the extra load on the shared ref net does not move the offset.

Sampling flop figures after the change (bbpd bench, 2026-12-22):

==============  =======  =======  =======
bbpd bench      tt       ss_hot   ff_cold
==============  =======  =======  =======
offset_ps       -0.06    -0.08    -0.03
flips           1        1        1
clk_to_q_ps     75.7     115.1    52.0
CPU minutes     1.6      1.9      1.8
==============  =======  =======  =======

The offset moved from -0.51 ps to -0.06 ps at tt. The sweep steps by 1 ps and
the offset is the middle of the two skews around the flip, so a shift of the
measured skews by a fraction of a picosecond (the ref net now has its source
resistor) moves it by up to half a step.

Crossings
~~~~~~~~~

Each bench ran once at the crossings the specification's ranges allow, with
``signoff sim signoff/farin.toml BENCH --corner C --at ...`` (2026-12-22).

PFD bench:

=====================================  ======  ======  =======  =====  =====
crossing                               margin  pulse   gain 1p  on DN  CPU
=====================================  ======  ======  =======  =====  =====
ss_hot, temp = -40                     21.58   76.86   101.95   55.3   3.4
ff_cold, vdd = 0.665, temp = 125       7.43    58.41   100.45   51.0   3.4
ss_hot, rscale = cscale = 0.85         18.96   82.15   101.98   63.2   3.6
ff_cold, rscale = cscale = 1.15        3.28    46.51   99.90    43.2   3.8
=====================================  ======  ======  =======  =====  =====

Margin, pulse and the pump's DN turn-on are in ps, the gain at 1 ps in % of the
gain at 20 ps, CPU in minutes. Every row is met at every crossing. The margin is
thinnest at ff_cold (2.47 ps) and at ff_cold with slow passives (3.28 ps).

bbpd bench (after the change above):

=====================================  ======  =====  =========  =====
crossing                               offset  flips  clk to q   CPU
=====================================  ======  =====  =========  =====
ss_hot, temp = -40                     -0.11   1      96.9       1.8
ff_cold, vdd = 0.665, temp = 125       -0.02   1      70.8       1.7
ss_hot, rscale = cscale = 0.85         0.07    1      101.5      1.7
ff_cold, rscale = cscale = 1.15        -0.20   1      57.8       1.7
=====================================  ======  =====  =========  =====

Before the change the bbpd bench gave -0.51 ps, one flip and 70.7 ps at
ff_cold with 0.665 V and 125 C (1.6 CPU minutes), had no operating point at
ss with -40 C, and could not run at the passive crossings.

Gate bench CPU
~~~~~~~~~~~~~~

The gate bench at tt took 0.23 CPU minutes (13.7 s user, ``signoff sim``,
2026-12-22) and gave min_pulse_ps = 124.9 (gate_pulse met).

Divider bench:

=====================================  =======  ========  ========  =====  =====
crossing                               errors   duty min  duty max  power  CPU
=====================================  =======  ========  ========  =====  =====
ss_hot, rscale = cscale = 0.85         0        44.21     54.47     24.2   23.2
ff_cold, rscale = cscale = 1.15        0        44.36     54.23     34.5   20.8
=====================================  =======  ========  ========  =====  =====

Before the change the divider had
counted every N at ss with -40 C and at ff with 0.665 V and 125 C (design notes).

CPU minutes
~~~~~~~~~~~

CPU minutes are the user and system time of ``signoff sim`` and its ngspice run
(``/usr/bin/time``), with the machine shared by other benches. The .sp benches
print no CPU figure of their own.

==============================  =====
run                             CPU
==============================  =====
divider, tt                     23.8
divider, ss_hot                 19.5
divider, ff_cold                23.6
divider, ff_cold, 1.15          20.8
divider, ss_hot, 0.85           23.2
pfd, tt                         4.0
pfd, ss_hot                     3.3
pfd, ff_cold                    4.0
pfd, four crossings             3.4 to 3.8 each
bbpd, tt, ss_hot, ff_cold       1.6, 1.9, 1.8
bbpd, four crossings            1.7 to 1.8 each
gate, tt                        0.23
==============================  =====

Planted circuit faults
----------------------

Bias reference resistor
   The patch ``tests/faults/bias_reference_resistor.patch`` enters the v/r
   reference resistor at half its value. The bias bench on a patched copy
   (2026-12-22) gave Iu*R_L of 12.74 mV at tt, 12.17 mV at ss_hot and
   13.26 mV at ff_cold against 6.2 to 7.5 mV, so bias_iu_rl catches it.

Loop filter capacitor, tried for a model row
   A copy with C_p entered as 6.2p for 0.62p (in the DAC generator and in
   ``spice/dac.sp``) was run through the model bench at ss_hot
   (2026-12-22). The bench stopped in a ring run (band 6, codes 32 to 96,
   "the period moves from 377.55 to 373.63 ps, not settled"), because its
   ring decks put the measured vc capacitance behind the vc source and ten
   times that capacitance does not settle in the window. A stop is no
   catch, so this fault is not entered. A fault on a model row still has
   to be found among slips that leave the bench running, for example the
   pump's unit current, which the gain choice partly absorbs.

Ring at ss and -40 C
--------------------

The pump bench at ss, 0.665 V and -40 C (2026-12-22) found the fastest
band, band 15, at 3.07 GHz at code 96, so no lock window holds 4.0 GHz at
that crossing. At this supply the ring is slower cold than hot, which
makes ss at -40 C the ring's slow corner rather than ss_hot. The ring bench
has not been run there. The fix belongs to the ring's band plan and is
listed with the ring crossings.

Run D and the bias hint at ff_cold
----------------------------------

Run D is ``.ci/run`` in a clean clone of commit 9315210 (2026-12-22, HOME
empty, CI=true), the first run with the vref and vbn filters in the bias
cell. At ff_cold the ring bench (band 14, code 127), the DAC bench's
transfer deck, the pump bench's lock band runs and the loop bench's ring
runs found no operating point ("trouble with node xbias.nb"). Cause: the
benches' hint ``.nodeset v(vbn)=0.35`` had guided the beta multiplier, whose
node is now ``nb`` behind the 400 kOhm filter, so the hint no longer reached
it. In the DAC bench's operating points the off bypass switch of the vbn
filter also left a singular node at -40 C. Fix: the hint names
``v(xbias.nb)`` as well, and the DAC bench's decks carry a 10 GOhm shunt, as
the ring decks already did. Each bench was then run alone at ff_cold on
the mended commit (``signoff sim``, 2026-12-22):

=============  ==========================================================  ============
bench          figures at ff_cold                                          CPU minutes
=============  ==========================================================  ============
ring           f_low 1.426 GHz, f_high 6.137 GHz, overlap 18.5 %,          86.6
               window margin 121 %, tail 0.241 V, 0 mode errors,
               Kvco spread 57.9 %
dac            drop at code 0 104.9 mV, tau 4.68 ns, smallest step          about 12
               0.302 LSB, carry step 2.60 LSB
pump           spur -50.2 dBc, guard 104.8 ps, static charge 0.347 fC,      about 23
               stopped reference 0.064 %
=============  ==========================================================  ============

The model bench at ff_cold still reran its ring decks at 2 ps after
"timestep too small" at 3 ps with the hint in place, so its ff_cold figures
stay refused.

CPU minutes in run D, with up to six other ngspice runs beside it: ring
99.9 (tt) and 105.8 (ss_hot), model 16.4, 16.2 and 21.9, pump 14.2 and
17.9, dac 11.6 and 9.5, pump_match 0.6 to 1.3.

With the hint in place the loop bench alone at ff_cold (2026-12-22) ran its
ring runs, lock code, settling trials and settling run (lock phase 6.2 ps,
read from its settling_phase.csv), then stopped in the transistor pair: the
late run ended with "timestep too small". No loop row has a figure at
ff_cold until the pair runs there. Not yet mended.

Bias cell at the crossings
--------------------------

The bias bench was run once at the crossings on the filtered bias
(``signoff sim``, 2026-12-22). Iu*R_L was 6.253 mV at ss with -40 C, 6.744 mV
at ff with 0.665 V and 125 C, 6.625 mV at ss_hot with rscale 0.85 and
7.081 mV at ff_cold with rscale 1.15, all within 6.2 to 7.5 mV. Bias power
was 26.2, 50.4, 46.3 and 29.9 uW. The ss at -40 C figure is only 0.05 mV
above the row's floor. signoff refuses cscale on this deck, since the deck
text never names it, so the capacitors were not moved at the passive
crossings here.

Logic flow on ASAP7
-------------------

The logic (farin_logic and its modules in rtl/) is placed and routed by the
OpenROAD flow scripts of this machine ($FLOW_HOME, platform asap7) as the kit
ships them. flow/run.sh runs the flow with the design configuration
flow/config.mk and the constraints flow/constraint.sdc, then times the final
layout once for each corner with flow/timing.tcl. Everything it writes lands
in build/flow (or in FLOW_WORK, which the bench points at its own run folder).
``make flow`` runs the script. The bench benches/flow.py runs it too, reads the
detailed-route log and the two timing logs, and prints the figures of the rows
flow_routing, flow_setup and flow_hold.

Settings
~~~~~~~~

=============================  ===========================================================================
Setting                        Reason
=============================  ===========================================================================
SYNTH_HDL_FRONTEND = slang     the RTL is SystemVerilog, which Yosys's own reader does not take in full
CORNER = WC                    synthesis maps at the slow libraries, since the flow's default is the fast one
CORNERS = slow fast            placement, tree and repair see both corners (WC and BC NLDM lists)
CORE_UTILIZATION = 30          a small die (68 um square) with room to route; 40 % routed a minute slower
PLACE_DENSITY = 0.40           spread cells leave room for hold buffers and shorten detailed routing
SETUP_SLACK_MARGIN = 20 ps     repair stops clear of zero, so the single-corner timing still passes
HOLD_SLACK_MARGIN = 20 ps      each corner timed alone came within 2.5 ps of the flow's own hold slack
SKIP_LAST_GASP = 1             no extra repair iterations, to keep the run short
SKIP_CTS_REPAIR_TIMING = 1     the tree moves the port budgets, so repair waits for the SDC to be read again
POST_CTS_TCL                   sets clock_tree_built, sources the SDC again, repairs timing, legalises
NUM_CORES = 3                  the machine's share for this flow
ref_clk 4000 ps, div_clk 2000  250 MHz reference, 4 GHz / 8 at most from the divider
clock groups asynchronous      div_clk has no phase relation to ref_clk; every crossing is Gray code or an
                               enable through two-flop synchronisers
derate 0.95 / 1.05             cell and net delays, early and late
port delays 20 % of 4000 ps    input and output, max; min 0; counted from the mean clock arrival at the
                               registers (signoff's at_mean_arrival), so the tree's latency is not
                               charged to the ports
driving cell BUFx2, load 2 fF  a small on-chip driver and receiver beside the block
uncertainty 20 ps              both clocks
=============================  ===========================================================================

Timing at sign-off is taken by flow/timing.tcl on 6_final.odb and the flow's
own 6_final.spef, in one OpenROAD session for each corner, with the
constraints sourced again after the tree so that the port budgets follow that
corner's clock arrival. The worst setup and hold slack of the two sessions are
the figures. The area is the sum of the logic's cells (tie cells included;
fill, decap and tap cells left out). The power is the larger of the two
corners at the tool's default activity.

Design failures
~~~~~~~~~~~~~~~

Hold repair ran out of buffers (stand-in top, first run).
  Input delays with -min 0 against the ideal clock edge met a propagated tree
  of about 50 ps, so every input path held short by the tree's latency. The
  repair at CTS stopped with RSZ-0060 (max buffer count) at -15 ps. The port
  delays were moved to the mean clock arrival at the registers and repair was
  deferred to after the tree (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL that
  sources the SDC again). The hold repair then ended at +31 ps with 93 buffers.

Combinational register read through the gain calculation (an early state of the
logic top, not committed on its branch).
  The read-back of a band's pump gain went through the gain selection's
  products and compares on the way from reg_addr and read_band to reg_rdata,
  about 3.9 ns at the slow corner against 3.2 ns of budget (setup -0.76 ns at
  CTS). The committed logic no longer reads the gain back through that path.

Runs
~~~~

Each row is one run of the whole flow. CPU minutes count the flow's child
processes.


==========  ==============  =====  ==========  ==========  =========  ========  ====  =====
Date (UTC)  Top             Route  Setup (ns)  Hold (ns)   Area um2   Power mW  CPU   Wall
                                                                                min   min
==========  ==============  =====  ==========  ==========  =========  ========  ====  =====
2026-12-23  integral_path   0      1.5369      0.0310      77.041     0.0849    3.59  2.68
2026-12-23  farin_logic     0      0.2399      0.0275      1416.010   3.7597    46    18.6
2026-12-23  farin_logic     0      0.2316      0.0195      1383.4     3.795     40.5  17.2
2026-12-23  farin_logic     0      0.4441      0.0161      1391.9     2.623     37.5  15.7
==========  ==============  =====  ==========  ==========  =========  ========  ====  =====

The first farin_logic run (merge fbcff86, PLACE_DENSITY 0.60, HOLD_SLACK_MARGIN
30 ps) was made by ``make flow``; its CPU minutes are the shell's user and
system time. It had 10,607 cells after synthesis and inserted 724 hold buffers
after the tree. Detailed routing took 10.5 of its 18.6 minutes (2738
violations after the first pass, 0 after the fourth) and 4.1 GB at its peak.
The worst setup path runs from the sequencer's state to its mismatch register
at the slow corner. The worst hold path is the edge counter's synchronised
Gray count into its decoded count register at the fast corner, where the 20 ps
uncertainty and the derate set most of the required time.

The second farin_logic run (b4dfa75, PLACE_DENSITY 0.45, HOLD_SLACK_MARGIN
20 ps) was made by ``signoff sim signoff/farin.toml flow``. It inserted 221
hold buffers in place of 724, and detailed routing took 9.6 minutes (2422
violations after the first pass, 0 after the fifth).

The third farin_logic run (f74a605, the logic of 5b62133, CORE_UTILIZATION 30,
PLACE_DENSITY 0.40) is the present state. It was made by ``signoff sim
signoff/farin.toml flow``. Synthesis gave 10,811 cells on a 4354 um2 core,
12,577 with the tree and repair buffers; 217 hold buffers went in after the
tree. Detailed routing took 8.8 minutes (2397 violations after the first pass,
0 after the fifth). The worst setup path runs from the sequencer's state to its
correction register at the slow corner (0.444 ns), and the worst hold path is a
synchroniser's first stage into its second at the fast corner (0.016 ns). The
flow's own final report gave 0.444 ns and 0.0155 ns.

The run time is set by the logic's size. Yosys's generic synthesis of the top
with its hierarchy kept gave 11,355 cells, of which the sequencer holds 4,712
and the band table 4,480 (two 16 by 11-bit count tables with three read ports
and the gain products), the code solver 615, the register block 569 and the
integral path 484.

The integral_path run stood in for the logic top before it existed
(``signoff sim signoff/farin.toml flow`` with DESIGN_NAME=integral_path and the
reference clock on its port clk, a switch that was taken out of the SDC once
the top arrived).

Open items
~~~~~~~~~~

The flow takes about 16 minutes of wall time and 38 CPU minutes, against the
few minutes aimed at for CI. Detailed routing is more than half of it and
grows with the cell count, so the sequencer and the band table are where time
can be won.

The crossings are cut by asynchronous clock groups, so the flow bounds neither
the skew between the bits of a Gray count nor the paths from div_clk registers
to the lor and pump_en outputs. A sign-off of the layout would need
set_max_delay -ignore_clock_latency with set_false_path -hold on each crossing
in place of the groups.

The kit's fast SIMPLE library (250407) and its slow one (211120) differ in a few
XOR and XNOR arcs, which OpenSTA reports as STA-1111 when both are read. The
flow uses them as shipped.

The power is taken at the tool's default activity, with no activity file from
the logic's bench.

ff_cold stops of the loop and model benches
-------------------------------------------

Both benches stopped at ff_cold (ff, 0.735 V, -40 C, rscale = cscale =
0.85) on ngspice's "Timestep too small". In each case the failed time
point could not be passed at any smaller step, nor with looser or tighter
tolerances. ngspice retries a failed time point from the last Newton
iterate, and the OSDI devices are evaluated at that iterate, so one bad
iterate (``set ngdebug`` showed nan iterates in a ring deck's operating
point) can make every later cut fail too. The node that ngspice names is
the first node of the matrix that failed its test (``xbias.nb``, ``vc``
or none), not necessarily the place of the fault: the bias cell was
ruled out below.

Model bench: ring runs at a buffer edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed
   In the model bench's ff_cold run of commit 9315210 (same circuits and
   bench as 91944ff apart from the bias cell's nodeset), all 18 ring runs
   at 3 ps stopped between 0.06 and 2.3 ns and were rerun at 2 ps, which
   leaves "Timestep too small" in the deck logs and in the bench's log.

Cause
   A copy of ``ring_band11_32_96`` (3.3 ns, 3 ps) stopped at 291.84 ps,
   at the first output edge of ``vco_buffer`` (its cross-coupled pair
   ``bp``/``bn`` flipping, ``out`` rising). With the buffer taken out the
   copy ran to its end. Taking out the bias cell's start-up device, either
   bypass switch, the divider cell or the clock gate, or driving vbn from a
   source in place of the bias cell, left the stop at the same 291.84 ps
   (only the named node changed). So the bias cell is not the cause. The
   buffer's edges at ff_cold are 8 to 10 ps (10 to 90 %, read at 0.5 ps).
   The stop depends on the step and on little else:

   =====================================  ===============================
   copy of ``ring_band11_32_96``          result
   =====================================  ===============================
   trap 3 ps (as built)                   stopped at 291.84 ps
   reltol 1e-4 or 1e-2, vntol 1e-5 or     stopped at 291.84 ps
   1e-3, abstol 1e-13, itl4 100, trtol
   1 or 1000, gmin 1e-15, Sparse or KLU
   xmu 0.4                                stopped at 522.8 ps
   rshunt 1e9 / 1e12 / none               stopped at 1.23 ns / at the
                                          first time point / operating
                                          point failed
   gear 3 ps                              stopped at 60.8 ps
   trap 2.8 ps, 2.5 ps                    stopped at 59.6 ps, 1.458 ns
   trap 2.2, 2.0, 1.8, 1.5, 1.0 ps        ran to the end
   gear 2.0, 1.5 ps                       ran to the end
   =====================================  ===============================

   At 2.5 ps, 13 of the 15 ring runs of that folder that were tried
   stopped (both band 0 runs ran); at 2 ps all 18 had run in the bench's
   retry. The margin at 2 ps is thin.

Fix
   ``RING_STEP`` is 1.5 ps at every corner and the retry at a finer step
   is gone, so a stop fails the bench at once. On band 11 the 1 ps copy
   took 33 CPU s and the 2 ps copy 21 CPU s for 3.3 ns. The 1.5 ps ring
   runs also ran without a stop at tt (the fault run below); ss_hot was
   not run with them.

Second stop, pump currents
   The first ff_cold run with 1.5 ps ring runs (2026-12-23 03:30, 13.7
   CPU minutes) stopped in ``pump_currents``: one of its operating points
   ended in "Transient op failed, timestep too small" on ``xbias.nb``.
   The lock voltages had moved by about 0.5 mV with the finer ring step.
   The deck had no shunt. With ``.option rshunt=1e10`` (as the ring, ISF
   and bias-point decks have) a copy ran all 217 analyses; the UP and DN
   currents moved by under 0.1 % and the idle current from -0.04 to
   -0.20 nA. The shunt is now in the deck.

Loop bench: transistor pair at the divider's modulus cell (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed
   In the transistor pair at ff_cold the late run stopped with "Timestep
   too small" (the bench reports the first run's error). The early run
   stops at the same point.

Reproduction
   ``signoff sim signoff/farin.toml loop --corner ff_cold`` (2026-12-23
   03:01, commit 91944ff, LOOP_WORKERS = 2) was run up to its pump runs
   (lock band 9, ring lock code 57.691, top 4.01563 GHz at code 58, +13.232
   MHz from the ring's curve, vc load 8.429 kOhm and 538.8 fF, divider
   delay 79.9 ps) and then stopped, to save CPU. A script calling the
   bench's own functions on that folder's ring and code runs built the
   pair decks the bench builds (lock code 55.9872, reference delays 624.0
   and 704.0 ps) and ran them with ngspice directly. The decks run 62 ns;
   "stop time" below is the transient's end time.

   ================================================  =====================
   pair deck                                         result
   ================================================  =====================
   late, trap 2 ps, 62 ns (as built)                 stopped at 12.191 ns,
                                                     "cause unrecorded",
                                                     4.3 CPU min
   early, trap 2 ps, 62 ns                           stopped at 12.191 ns
   late, trap 1.686 ps, 62 ns                        stopped at 12.188 ns
   late, gear 2 ps, 62 ns                            stopped at 16.243 ns
   late, trap 2 ps, xmu 0.45, 14 ns                  stopped at 4.161 ns
   late, trap 2 ps, rshunt 1e10 or 1e12, 17 ns       ran to 17 ns
   late and early in the bench, rshunt 1e12, 62 ns   stopped at 12.191 ns
   late, trap 2 ps, no shunt, 17 ns                  ran to 17 ns
   early, trap 2 ps, rshunt 1e10, 62 ns              stopped at 20.203 ns
   late, trap 2 ps, rshunt 1e10, 62 ns               stopped at 36.191 ns
   ================================================  =====================

What is known
   The stop is set neither by the step (2 and 1.686 ps stop within 3 ps
   of each other) nor by the shunt: the 17 ns copies ran on with or
   without one, and the bench's own 62 ns runs with 1 pS a node stopped
   at 12.191 ns. The outcome changes with the stop time, which moves
   ngspice's time points, so it turns on the exact points taken near one
   event. Every stop falls at the same point of the divider's 4 ns cycle
   (4.161, 12.188 to 12.191, 16.243, 20.203 and 36.191 ns), so each pass of that
   transition is a gamble on the time points, and a setting that passes
   one cycle stops at a later one. The last accepted points (all nodes
   saved from 12.17 ns) show the divider's
   modulus path switching: ``c4`` of the fourth div23 cell and the AO22
   select rising from 0 to 0.44 V, the cell's ``ab`` falling from 0.76 V.
   Before that the kit flip-flops of the divider ring at about 0.1 mV from
   point to point (trapezoidal ringing on their parasitic networks). The
   failing iterate itself could not be inspected ("cause unrecorded"
   names no node), so the device was not named. Gear was also rejected on its own account: it ran the ring
   0.29 % slow before the enable (3.9765 against 3.9882 GHz with trap at
   2 ps), about 1.5 LSB, so the pair would not start at the lock code.

State
   Not fixed. A 1 pS shunt in every run of the whole top was committed
   and then taken out again, since the bench's run showed it did nothing.
   A 100 pS shunt (the bias point's) stopped the late run at 36.191 ns
   and the early run at 20.203 ns, so it is no fix either. A fix
   needs the failing device: a build of ngspice with its step trace, or a
   copy of the deck cut to the divider and its clock at the same state,
   would name it.

Wall time
~~~~~~~~~

The pair runs need only the lock code, the fit and the pump runs, so the
bench now starts them beside the settling trials and run, on LOOP_WORKERS
- 1 workers (both at once with 3 workers; one, then the other, with 2;
after the settling run with 1). No figure changes. LOOP_WORKERS now
defaults to 3 when at least three cores are free by the load average, and
to 2 otherwise. At ff_cold (run of 04:00 below) the ring curve, lock code,
fit and pump runs took 26 wall minutes and the pair started beside the
first settling trial. The gain at tt was not measured: with 3 workers the
settling run and the pair (about 28 and 23 CPU minutes at tt in the last
CI) share one stretch in place of two.

Shunt at tt (the shunt has since been taken out)
   The CI run folder's tt pair deck (late run, same bench and circuits)
   was rerun to 20 ns with the 1 pS shunt (2026-12-23 04:05, 6.8 CPU
   minutes) and read against the same window without it: ring 3.992784
   against 3.992782 GHz before the enable, the same reference and
   feedback edges to 1 ps (12.413/12.452 ns, 16.413/16.456 ns), power
   1.91657 mW in both, pump charge -0.668/-0.709 against -0.668/-0.710 fC
   in the first two cycles.

Runs
~~~~

Model bench, ff_cold, commit of "Shunt the whole-top loop decks ..."
(2026-12-23 03:47 to 04:09, MODEL_WORKERS = 1, 1.5 ps ring runs, pump
deck shunted): ran to its end, no deck log holds "Timestep too small",
18.19 CPU minutes (the bench's own print; 18.3 by /usr/bin/time).

==================  ==========  ==========
figure              value       row
==================  ==========  ==========
bw_min_mhz          2.8891      bandwidth_low met (at least 2)
bw_max_mhz          3.5716      bandwidth_high met (at most 8)
pm_min_deg          82.22       phase_margin met (at least 50)
f_c_min/max_mhz     2.5654 / 3.1889
jitter_ps           10.617      jitter missed (at most 5), as before
tau_ns              4.5282
divider_delay_ps    84.58
==================  ==========  ==========

Loop bench, ff_cold, commit 85d352a (1 pS shunt in the whole-top decks,
pair beside the settling runs), 2026-12-23 04:00, LOOP_WORKERS = 3: lock
band 9, ring lock code 57.691, top 4.01564 GHz at code 58 (+13.236 MHz),
vc load 8.429 kOhm and 538.8 fF, divider delay 79.9 ps, pump -0.317 fC a
cycle at zero error (+0.270 LSB), Icp 11.56 uA, DAC -2.475 mV a code,
closed-loop code 55.700, model Kvco 3.110 GHz/V, Iu*R_L 6.091 mV, LSB
7.697 MHz, R_L*C_p 4.54 ns; settling trials from 55.5500 (+0.591 LSB) and
54.8093 (-0.125 LSB). Both pair runs stopped at 12.191 ns; the bench was
stopped by hand at 04:36 in its third settling trial, after 50.0 CPU
minutes and 36.3 wall minutes. No figure.

Fault run: model bench at tt on a copy of commit 85d352a with
``tests/faults/pump_unit_resistor.patch`` applied (2026-12-23 04:02 to
04:35, MODEL_WORKERS = 1, paused while the loop bench ran three decks):
18.45 CPU minutes, ran to its end. bw_min_mhz 1.4672 at N = 16 (Iu*g
0.456 uA against 0.842 uA at N = 8 to 15 with the same gain code 7),
bandwidth_low missed (at least 2); the other N gave 2.726 MHz (N = 15)
and above. bw_max_mhz 3.4319 (met), pm_min_deg 82.68 (met),
pump_mismatch_max_pct 59.7. The patch is kept in ``tests/faults`` but is
not entered as a fault in the signoff configuration yet: signoff runs its
faults after the whole specification, and this one's three model bench runs
(about 18 CPU minutes each) would lengthen CI by about 20 wall minutes. It
stands in ``signoff/pending`` as fault_circuit_model.

CPU minutes
~~~~~~~~~~~

* ring deck copies (model, ff_cold): about 12
* pair deck copies and the start run (loop, ff_cold): about 70
* loop bench at ff_cold, commit 91944ff, stopped at its pump runs: not
  recorded, 26 wall minutes with one or two runs at once
* loop bench at ff_cold, commit 85d352a, stopped: 50.0
* model bench at ff_cold, first 1.5 ps run, stopped in pump currents: 13.7
* model bench at ff_cold, complete: 18.3
* model bench at tt with the fault: 18.45
* tt pair copy with the shunt, to 20 ns: 6.8

Logic bench and the sequences in the model
------------------------------------------

Plant
~~~~~

The logic is verified in closed loop with a plant of the loop's analog side
(``model/plant.py``), stepped one reference period at a time. vc relaxes
through R_L*C_p towards the DAC's voltage for the present code, shifted by
the pump current times R_L while UP or DN is on, and the ring runs at the
band's frequency at that vc, read from the band's measured points of the
model bench (codes 32 and 96 for every measured band, and the lock code
less and plus 3 where the band choice takes it). Bands that the model bench
does not measure (past the first band outside N = 8 to 16 in each group)
take their nearest measured neighbour's curve scaled by the group's mean
ratio a band. The divider gives a rising edge every N ring cycles and a
falling edge half way, a divider delay after the ring's edge, and a new N
takes effect at the divider's next cycle. The tri-state PFD sets UP on the
reference edge and DN on the feedback edge; UP sinks from vc and DN sources
into it at the pump's measured currents for N and the gain code, and the
pump's static charge is taken off vc at every reference edge. With guard
high, a pulse longer than 200 ps turns the pump off until the PFD resets.
The sampling flop reads div_clk at the reference edge plus its measured
offset, so its decision flips past half a feedback period while the PFD's
DN state does not (R3). The output passes a latch clock gate modelled as
in the clock_gate cell: two flops on the ring's rising edge and a latch
open while the ring is low, so the gated output holds whole ring phases;
gate_closed is the latch's output low. The shortest output phase is the
shorter of the ring's high and low phase (its measured buffer duty) while
the latch is open.

The model bench logs every figure the plant needs as one line
``fit = {json}``: the DAC's vc at all 128 codes, each measured band's
points (code, vc, frequency, buffer duty), the lock band, code, Kvco, LSB
and gain code at each N, the pump's UP and DN currents at every N and gain
code, R_L (the resistance on vc), C_p, the static charge, the PFD reset,
the flop's offset and clock to q, and the divider's delay.
``scripts/fit_from_log.py`` writes it to
``tests/cases/model_fit_<corner>.json`` with the run that made it (bench,
corner, date) and any ring deck that the run repeated at a finer step.

Harness
~~~~~~~

``benches/logic.py`` builds the RTL with Icarus under cocotb 2.1.0
(``benches/logic_cosim.py``) and runs each case in a simulator of its own,
because the band register keeps its value through rst_n until the gate
reports closed (R13), so in one long simulation each case started from the
band that the case before it left. Each
reference period the harness raises ref_clk, reads the logic's outputs
1 ps later, steps the plant to the next reference edge, drives div_clk at
the plant's edge times, and sets pfd_dn, bb_q and gate_closed 2 ps before
the next edge. While the reference is stopped, ref_clk stays low and the
plant runs on; the lor flag is read after every divider edge. Every check
of every case is logged with pass or fail. The bench prints
``failures`` (failed checks), ``cases`` and ``reset_unknowns`` from
``benches/logic_reset_tb.sv`` in Icarus, and exits non-zero only when a
simulation cannot run (build, simulator, time-out, a case without a
record, a missing or garbled case file, or a reset bench that prints no
single ``reset_unknowns`` line).

Three checks run in every case that reaches them: no output unknown from
the fourth cycle of reset, fast and slow complementary, and dvfs_ack only
while locked with the gate open, dvfs_req held and the locked N equal to
dvfs_n (R14).

Cases
~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Finding
   * - startup_n8, startup_n12, startup_n16 at tt, ss_hot and ff_cold
     - reset values (band 0, pump off, guard off, gate shut); lock from reset with
       the request held; gate shut while unlocked and open only after 64
       cycles of lock; divider at N, dvfs_ack, mean frequency within 0.1 %,
       phase error within 20 ps over 32 cycles, pump and guard on; no output
       phase under 90 ps; no error, lor or reject
     - R2, R13
   * - n_range (16, 8, 16, 12, 8) at every corner
     - each step: gate closed before N moves, relock within 20000 cycles,
       the lock checks above, no short phase; worst relock to 1 % within 2 us
     - R8
   * - n_group (both ways across the slow and fast groups, from the fit's
       lock bands) at every corner
     - as n_range
     - R8
   * - n_low (16, 9, 10, 9) at every corner
     - as n_range; the step back to 9 failed in the model bench's relock
       sweep at ff_cold
     - R7, S3
   * - failed_search (every band at 0.6 of its frequency, N = 16)
     - error raised, gate never open, dvfs_nack while the request is held
       and dropped with it, no dvfs_ack
     - S4
   * - reference_loss
     - flag within 8 reference periods of the last edge, pump off with the
       flag, frequency within 1 % for 10 us, code frozen, output running,
       flag sticky; reference back at another phase: flag cleared only after
       the gate closed, relock
     - R15, R5
   * - reject
     - N = 0, 7, 17, 31 through the DVFS port and the N register while locked:
       reject set, dvfs_nack, no ack, N, band, gate and lock unchanged, nack
       dropped with the request; N = 31 during a search rejected and the
       search still locks
     - R9, S4
   * - second_request
     - a request for 12 in lock, then 9 during its search: no ack during the
       search, lock and ack at 9
     - R14
   * - railed (the ring 2 % beyond the chosen band's code 127 as acquisition starts)
     - the faster neighbour band is tried, relock there
     - R7
   * - lock_loss (a 9 % frequency step in lock)
     - never locked with the gate open while 1 % off after 2000 cycles;
       relock at N = 16
     - R3 (tracking side)
   * - residual (the ring 5 % fast as acquisition starts)
     - lock, code moving down first, lock checks
     - R3
   * - drift (the ring slowed at three quarters of the tracking slew until
       the lock code must pass 111)
     - the trim steps by one in its group, gate closed before the step,
       guard released, relock, no short phase
     - S1, R8
   * - stale_table (the ring 4 % slow after the table, then N = 11)
     - relock at 11 through the confirming count's correction
     - S3
   * - reset_states (rst_n asserted during the table, acquisition, lock
       before the gate opens, and with the gate open)
     - band and code hold until the gate reports closed, no short phase,
       no unknown output
     - R13

The model bench runs two of these cases around its own fresh fit at its
corner (written into its run folder, no case file): relock_sweep (start-up
at N = 8, then an Euler circuit of every N step from 8 to 16, 72 steps)
gives ``relock_us``, the worst time from the request to the end of the
last reference period more than 1 % off N*fref, and, with
reference_loss, ``seq_min_pulse_ps``; reference_loss gives
``lor_flag_periods`` and ``lor_hold_pct``.

Runs and figures
~~~~~~~~~~~~~~~~

Case files (``tests/cases/model_fit_<corner>.json``, written by
``scripts/fit_from_log.py``). Each corner's model bench ran twice, and the
two fits agree in every figure, since every run has fixed seeds; the files
name the second run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run that made it
     - Note
   * - tt
     - model bench, tt, 2026-12-23 03:45 to 03:57 UTC (fit line 03:53)
     - none
   * - ss_hot
     - model bench, ss_hot, 2026-12-23 03:57 to 04:08 UTC (fit line 04:05)
     - none
   * - ff_cold
     - model bench, ff_cold, 2026-12-23 04:08 UTC run
     - ring decks were repeated at 2 ps after "timestep too small" at 3 ps,
       and the fit takes those decks' figures from the 2 ps runs; signoff
       refuses a run whose log holds that message, so the run gives no
       model row at ff_cold

The first runs (03:01, 03:12 and 03:28 UTC) made the first case files. The
ss_hot and ff_cold ones stopped after their fit lines, in their logic step,
on a run folder that the bench did not make (mended in commit 5850059).

Logic bench (``signoff sim signoff/farin.toml logic``):

.. list-table::
   :header-rows: 1

   * - Run
     - failures
     - cases
     - reset_unknowns
     - CPU minutes
   * - 2026-12-23 03:41 UTC, commit d93ea87
     - 9
     - 21
     - 0
     - 3.23
   * - 2026-12-23 04:00 UTC, commit b2c544d
     - 0
     - 21
     - 0
     - 3.49
   * - 2026-12-23 04:22 UTC, commit 730371b (N steps at every corner)
     - 2
     - 28
     - 0
     - 3.88
   * - 2026-12-23 04:33 UTC, commit 1bce275 (each case in its own simulator)
     - 2
     - 28
     - 0
     - 4.37

The nine failures of the first run were one check in each start-up case
(see the design failures below). The two of the last run are listed
misses at ff_cold: n_range's step to 8 was declared locked with 79 ps of
phase error over the last 32 cycles, and n_low's step from 10 back to 9
ended in error (both under design failures below). The 04:22 run still
had every case in one simulation; its two failures were n_range at tt
(42 ps) and n_range at ff_cold (69 ps). The drift case takes about 85 of the
bench's 210 CPU seconds, since the tracking gear moves the code at most
1/4096 LSB a cycle and the code must travel about 40 LSB.

Model bench with the RTL in the loop (``signoff sim signoff/farin.toml model
--corner C``), figures of the model bench's own fit at its corner:

.. list-table::
   :header-rows: 1

   * - Run
     - relock_us
     - seq_min_pulse_ps
     - lor_flag_periods
     - lor_hold_pct
     - CPU minutes
   * - tt, 2026-12-23 03:45 to 03:57 UTC, bench of commit e29e683, logic step on
       the cases of a50d5d3 and the RTL merged at fd9c7c3
     - 0.532
     - 124.88
     - 7.01
     - 0.058
     - 15.40
   * - ss_hot, 2026-12-23 03:57 to 04:08 UTC, bench of commit a50d5d3, logic step
       on the RTL merged at b2c544d
     - 0.568
     - 124.96
     - 6.00
     - 0.023
     - 15.30
   * - ff_cold, 2026-12-23 04:08 to 04:23 UTC, bench of commit 3635e45, RTL merged
       at b2c544d; signoff refuses the run (ring decks repeated at 2 ps)
     - none: no relock from 10 to 9 (worst 1.524 us over the steps before)
     - 124.74
     - 6.01
     - 0.116
     - 20.91

Planted fault
~~~~~~~~~~~~~

``tests/faults/logic_port_range.patch`` lets the scaling port take N = 17.
On a copy of commit b2c544d with the patch applied, the logic bench gave
failures = 7 (cases 21, reset_unknowns 0, 3.62 CPU minutes, 2026-12-23
04:04 UTC), all in the reject case: N = 17 through the port was neither
rejected nor nacked, and it moved N to 17, so the later checks that N,
band and gate stay put failed too. The same bench on the unpatched commit
gave 0. On a patched copy of commit 1bce275 it gave failures = 9 (cases 28,
4.25 CPU minutes, 04:38 UTC): the same seven checks and the two ff_cold
misses that the unpatched commit also shows. The fault entry reads
``spec:logic_bench``; while the two ff_cold misses stand, that row fails
without the fault too, so the fault's catch shows only in the reject
case's checks.

Design failures met
~~~~~~~~~~~~~~~~~~~

False loss of reference during the band table
   With the first logic top (commit acf0ce3) no start-up finished at tt.
   The watchdog sampled a toggle of ref_clk on div_clk, which aliases when
   div_clk runs near fref/2 (the ring near 2.0 GHz with the table's N = 16,
   bands 1 and 2 at tt). The flag rose at cycle 26, and every flag restarted
   the table at band 0, so the sequencer never left band 0. The watchdog
   now samples a Gray count of reference edges (commit a30486b). With that
   change made in a scratch copy of the first top, the start-up cases
   locked; what still failed is described below.

Lock held 9 % off frequency
   On the first top, a 9 % frequency step in lock left locked and gate_en
   high with the ring 8.8 % off for the whole 20000-cycle window, the code
   wandering about its old value. At a frequency error d the flop's
   decision alternates in runs of about 1/(2d) cycles, so the slip check
   (eight cycles of disagreement between the PFD and the flop) never
   fired. The logic now watches the frequency for a lost lock (commits
   a30486b and 2a5466f), and the lock_loss case has passed since.

Gate opened 63 cycles after the locked output
   At commit fd9c7c3 every start-up case failed one check, nine failures
   in all: the sequencer opened the gate 64 cycles after entering its
   locked state, while the locked output follows the state one cycle late.
   The gate now counts from the locked output (commit ca2a4fb), and the
   bench gave 0 failures at commit b2c544d.

Lock declared before the phase settled
   In the model bench's relock sweep at tt (commit e29e683), the last step,
   16 to 8, was declared locked with the gate open while the phase error
   sat at -37 to -42 ps over the last 32 cycles; 600 cycles later it was
   within 3 ps. At ff_cold the steps 13 to 8 and 14 to 8 of the sweep gave
   73 and 57 ps, and the logic bench's n_range at ff_cold 79 ps after its
   step to 8. relock_us is a frequency figure and is not affected. It is
   open.

No relock from 10 to 9 at ff_cold
   In the model bench's relock sweep at ff_cold (2026-12-23 04:08 UTC run,
   RTL merged at b2c544d) the step from N = 10 back to 9 ended in error.
   The first step to 9 had locked in band 2 at code 38 (2.25 GHz). On the
   way back the confirming count of band 2 at code 48 read 2.35 GHz, the
   table correction then led the search to band 0 (2.09 GHz at code 59),
   band 1 (2.45 GHz at code 67) and band 0 again, and the search gave up
   with error raised, although band 2 reaches 2.25 GHz. A start-up at 16
   followed by 9, 10 and 9 repeats it in the logic bench's plant with the
   ff_cold case file; the n_low case holds that sequence at every corner
   and fails at ff_cold (logic bench, 04:33 UTC, commit 1bce275). It is
   open.

Bench failures met
   * The ss_hot and ff_cold model runs of 03:12 and 03:28 UTC stopped in
     their logic step, because the logic run's folder was not made; the
     fit lines had been logged before, so the case files stand. The folder
     is made now, and a sequence that runs but never reaches its figure
     prints none (its row then fails as not measured) instead of stopping
     the bench.
   * With every case in one simulation, n_range at tt passed when it ran
     after the ff_cold start-ups and failed (42 ps after the step to 8)
     when it ran after startup_n16 at tt, since the band held through reset
     set the plant's state at the start. Each case now runs in its own
     simulator (commit 1bce275), and the results no longer hang on the
     order.
   * The railed case first stepped the ring beyond code 127 while locked,
     which the tracking gear cannot follow (1/4096 LSB a cycle), so the
     code never railed. It now moves the ring as acquisition starts, where
     the code does rail and the neighbour band is taken. The step in lock
     stays as the lock_loss case, which the first top failed.

CPU minutes
~~~~~~~~~~~

The logic bench took 3.0 to 3.6 CPU minutes with 21 cases, and 4.4 CPU
minutes (4.4 wall minutes on one core) with 28 cases, each in its own
simulator; the drift case takes about 85 s of it. The model bench took 13.9 (tt),
20.2 (ss_hot) and 17.7 (ff_cold) CPU minutes for its first runs, and 15.4 at
tt with the logic in the loop, of which the relock sweep and the reference
loss took about 43 CPU seconds; 15.3 at ss_hot and 20.9 at ff_cold.

Logic design notes
------------------

The logic was written as ten modules in rtl/ around the existing
integral path, whose ports are unchanged. It was checked with ``make
rtl-lint`` (Icarus 13.0 with ``-Wall``, Verilator 5.046 with ``--lint-only
-Wall``, Yosys 0.69 with ``read_slang`` and ``synth -top farin_logic; check
-assert`` and a latch selection that must be empty), with the reset testbench
benches/logic_reset_tb.sv, with tests/test_integral.py,
tests/test_logic_reset.py and tests/test_logic_units.py, and with a
behavioural loop written for these
checks alone and kept outside the repository. Every run below was made on
2026-12-23.

Behavioural loop used for the checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop is an Icarus testbench around farin_logic. Its ring runs band b at
1.25 GHz + 0.28 GHz times b at code 0 and spans 0.75 GHz + 10 MHz times b up
to code 127, scaled by a factor that the scenario moves to imitate drift or a
broken ring. The divider divides by div_n with 50 % duty. The proportional
path is a phase correction of 0.07 times the last PFD phase error a
reference cycle (a crossover near 2.8 MHz), the PFD is tri-state with a
200 ps reset, and the sampling flop samples div_clk 50 ps after the reference
edge. There is no noise. The gate reports closed 3 ns after gate_en falls.
It is a check of the sequences, not of the loop's dynamics, which belong to
the model.

Results with the default registers:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - Start-up table
     - every count within one of the ring's frequency in 10 MHz units,
       table complete 53.4 us after reset, first lock at band 8 code 78
       (N = 16)
   * - N = 16, 8, 12 through the port
     - each acknowledged, search 80 cycles
   * - N = 8 to 16 in turn, ring scaled by 0.975, 1 and 1.02
     - preload codes 44 to 86, every N locked, the ring's frequency at the
       running code within 1 % of N*fref for good 170 to 680 ns after the
       request (search included)
   * - N = 17 through the port, 7 and 31 through the register
     - nothing changed, reject set, dvfs_nack until dvfs_req fell
   * - Second request during the search (8, then 12 with dvfs_req high)
     - dvfs_ack only once N = 12 was locked with the gate open
   * - Reference stopped for 100 ns in lock
     - lor set, pump_en low, relock after the flag was cleared with the
       gate closed
   * - Ring 5 % faster before a request
     - confirm count disagreed, table moved by 16 counts, locked
   * - Ring 15 % faster in lock
     - frequency monitor lost lock, table moved by 62 counts, locked in
       band 6
   * - Ring at half speed, N = 16
     - two corrections, no corrected band reached N, error and dvfs_nack
   * - Ring slowed 0.05 % a microsecond, last gear KI = 6
     - trim steps from band 8 to 9 at code 112, preload 69, relocked
   * - Ring sped up 0.05 % a microsecond, last gear KI = 6
     - group crossing at band 8 code 16, table moved by 41 counts, locked
       in band 7 at code 59, the preloaded code
   * - Reset while locked
     - band and code held until the gate reported closed, table rebuilt,
       locked at N = 16

A unit bench (tests/logic_units_tb.sv, run by tests/test_logic_units.py)
checks the blocks with known answers in 78 checks: the gain choice on and off
its ties, the code solver's rounding and clamps, both limits of the table
correction, edge counts at four div_clk rates, the watchdog with div_clk from
a third to three times fref and with the reference stopped, every N through
both request paths, dvfs_ack and dvfs_nack, and every register's reset
value. It fails on the logic fault patch (N = 17 taken at the port).

The logic synthesises to 11,600 generic Yosys cells with 928 flops, of which
the band table takes 4,500 cells and the sequencer 4,700. Every run of the reset testbench and of
the behavioural loop took under 10 CPU seconds.

Failures met
~~~~~~~~~~~~

The div_clk flops stayed unknown in a testbench that started div_clk after
rst_n had risen and set rst_n low by its declaration. With no falling edge
on rst_n, Icarus resets an asynchronous flop only on its clock edge while
reset is low, so the edge counter held x and no band reached N. No change
was made to the logic, since hardware resets without a clock. The reset
testbench runs div_clk during reset, and the behavioural loop lowers rst_n
after time zero. A testbench must do one or the other.

The watchdog raised loss of reference while the table counted band 0 at code
96. It saw reference edges as a toggle sampled on div_clk, and with div_clk
near fref/2 (1.82 GHz at N = 16) the toggle aliased to a constant. Reference
edges now cross as a 4-bit Gray count. The watchdog then raised a false flag
right after reset with div_clk above twice fref, because the first reference
edge can take a reference period and two synchroniser cycles to appear. It
now counts quiet cycles only after it has seen an edge. A sweep of div_clk
from 0.33 to 4 times fref with the reference running raised no flag, and
with the reference stopped the flag rose 6.1 to 7.0 reference periods after
the last edge at div_clk = fref.

The phase-slip check declared lost lock whenever the decision alternated,
because it compared the PFD decision of one edge with the flop decision of
the edge before (bb_q comes from its own flop). Aligned, it still declared
lost lock in a noiseless loop that settled with its phase between the PFD's
and the flop's thresholds, where the two decisions disagree at every edge.
Lost lock is now judged by counting div_clk edges over every 256 reference
cycles, and the slip check stays in the LOCK register, off by default.

The gate opened 63 cycles after the locked output rose, because the delay
was counted from the lock state and locked is registered one cycle behind
it. The count now ends one cycle later.

A request or a returning reference during a table correction left part of
the table moved and part not. The correction now runs its sixteen cycles to
the end, and a request that came during it starts a new search.

Gear 2 was skipped within one cycle. The first sign change counted after a
gear step compared a decision taken in the old gear, from the other source.
A gear now counts from its third cycle.

With the ring drifting faster than the KI = 10 gear could follow, the loop
sat in acquisition with no sign change, no rail and no error. An acquisition
that has not locked after 16,384 cycles now searches again.

A lost lock reacquired in the same band, and a second railed code then gave
an error at once, because the neighbour band was marked tried for the whole
search. A frequency-monitor loss now searches again, so the confirm count
corrects the table, and the neighbour is offered again after every lock.

A group crossing could choose the same band again. A table off by less than
the confirm count's resolution (1.5 counts of 32, 4.7 %) can still put the
lock code 13 codes from its prediction, past the drift threshold. The locked
code gives the table's error at N*fref exactly, so the table is moved by it
before the search that follows a crossing.

The first synthesis gave 15,100 cells, 9,000 of them in the band table: 32
saturating adders applied the correction at once, and two gain selections
each formed eight products and a minimum. The correction now walks the bands
through the search port (16 cycles), the gain counts the midpoints
slope*(3+g+1/2) under 7*target, and the table readback no longer forms a
gain of its own. That gave 10,700 cells, and the frequency monitor, the band
preference and the later fixes brought it to 11,600.

Lock was declared with 79 ps of phase error over the last 32 cycles in the
logic bench's n_range case at the ff_cold plant (step to N = 8), against the
bench's 20 ps, and the model bench's relock sweep showed 42 ps at tt and 57
to 73 ps at ff_cold. Lock came after a single sign change of the flop
decision in the KI = 12 gear, which the phase makes as it first crosses zero
and long before it settles (within 3 ps some 600 cycles later). The lock
count (register 0xC, lock_changes) now resets to 16. With 8 and with 32 the
n_range case at ff_cold passed with 8 to 10 ps in every step and the worst
relock to 1 % at 1.19 us (1.18 us before), so 16 sits between them. The
relock row counts frequency within 1 %, and the gate still opens 64 cycles
after lock, so neither moves. The unit bench's reset value of register 0xC
changed from 0x0106 to 0x1006 with it.

The search for N = 9 ended in error at the ff_cold plant on the way back
from N = 10 (n_low, 16 to 9 to 10 to 9), although band 2 reaches 2.25 GHz.
The table's straight line through codes 32 and 96 overstates band 0's
frequency mid-range by about 7 % (curvature), while band 2's line was within
1 %. The first search for 9 confirmed band 0 at code 59 with a count of 30,
moved every band by -13 counts and then locked in band 2, whose entry was
now 13 counts low. Back from 10, band 2 at code 48 counted 34 against 32.0
predicted (the count at N = 9 resolves 3.1 %, so 33 or 34 decided it), the
table moved by +14, band 0 was preferred again and counted 29, the table
moved by -21, band 1 counted 35, and the fourth count disagreed. Each
correction was right for the band that was measured and wrong for the band
chosen next. After a confirm correction the measured band is now taken
again while its corrected line reaches N, since its line then passes through
the measured point and only the curvature between the two codes is left.
The whole table is still moved, as drift moves every band alike. The same
steps now confirm band 0 at code 66 (count 32) and, back from 10, band 2 at
code 37 (count 32) after one correction each, and lock there.

With both changes the logic bench (``signoff sim signoff/farin.toml logic``,
run at tt on 2026-12-23 with the plants of all three corners) gave 0
failures in 28 cases, reset_unknowns 0, in 4.42 CPU minutes. The worst phase
error at lock was 11 ps (n_low at ff_cold, step to 9) and the worst relock to
1 % was 1.66 us (n_low at ff_cold, with one confirm correction), 1.18 us in
n_range at ff_cold and 0.53 us or less at tt and ss_hot.

Lint
~~~~

Verilator reports nothing with ``-Wall``. One waiver is in the source: the
fraction bits of the integral path's code output are unused in farin_logic
(UNUSEDSIGNAL), since only the integer part is watched for rails and drift.
Icarus reports nothing with ``-Wall``. Yosys ``check -assert`` passes and the
design holds no latch.

Open items
~~~~~~~~~~

- The gear defaults were chosen on the behavioural loop without noise, and
  the lock count of 16 on the logic bench's plants, which have no noise
  either. A noisy flop changes sign far more often, so the lock count should
  be checked against the model with noise.
- Acquisition from gear 0 to the lock flag took 1.2 to 4.5 us on the
  behavioural loop over 30 searches (N from 8 to 16, ring scaled by 0.975
  to 1.02), most of it in the KI = 10 and 12 gears, where a noiseless loop
  changes sign slowly. The relock row counts frequency within 1 % and not
  the lock flag, so it has to be judged on the model.
- The band choice's preference for codes away from 32, 64 and 96 acts only
  where a neighbour band has its code between 24 and 104. With bands about
  43 codes apart, a code at 64 usually stays.
- The table is counted once, at start-up. Drift is followed by the trim
  steps and by the corrections that a confirm count or a crossing makes.

Run E and the benches' time limits
----------------------------------

Run E was ``.ci/run`` in a clean clone of commit 1830881 (2026-12-23, HOME
empty, CI=true). It took 141 minutes: 8166 s for the specification and
264 s for the two faults, both caught. It ended SIGNOFF FAIL because the
flow bench was stopped by its 30-minute limit in its third detailed-route
iteration, with the ring, loop and model benches of three corners beside
it. Alone, the flow took 18.5 wall and 44.5 CPU minutes on the same logic
(``signoff sim signoff/farin.toml flow``, 2026-12-23): 0 route violations,
setup slack 0.414 ns, hold slack 0.019 ns, 1410.6 um2 of cells and 4.33 mW
at the tool's default activity. Its limit is now 90 minutes. The loop bench
took 106 wall minutes at tt and at ss_hot (121 and 122 CPU minutes) against
its limit of 115, which is now 150. Every other row that failed in run E
was already listed.

===========  ======  ======  =======
CPU minutes  tt      ss_hot  ff_cold
===========  ======  ======  =======
ring         97.9    105.2   104.9
model        21.0    20.0    21.5
loop         120.7   122.2   stopped
logic        5.0
===========  ======  ======  =======

In run E the model bench took N = 16 at ss_hot in band 14 at code 88
(Kvco 1.08 GHz/V), and its jitter estimate there rose to 8.21 ps (ring
5.39 ps, bias on vbn 5.82 ps) from run D's 5.49 ps. Between the two runs
the model's ring runs moved from 3 ps to 1.5 ps steps. The cause of the
rise has not been isolated.

Simulator slots
---------------

Run E did not fit CI's two hours. Its benches used about 960 CPU minutes in
136 wall minutes, so the machine was busy throughout, and the time went up
with the crowding itself. One ring deck of the ring bench (band 5, code 64,
tt) took 40.6 s of CPU alone, 44 s each with eight copies at once and 56.5 s
each with sixteen at once (ngspice 45, ``/usr/bin/time``, 2026-12-23). In run
E the same decks averaged 61 s, because signoff runs eight bench jobs at once
and each job ran two to four ngspice processes of its own.

Every command bench now takes a slot of a machine-wide pool for each
ngspice run (``farin/slots.py``). There is one slot a core. A slot is a file
held by flock, so a slot of a process that dies is free at once. Waiters are
served in the order they came. The loop bench's runs ask at a high
priority, because the loop bench is the longest chain of runs and starts
only after five other jobs have ended. The high priority never takes the
last two slots, and while it waits the other benches take only those two,
so the ring, pump, DAC and model benches keep going. The signoff decks
(pfd, bbpd, bias, divider and gate) and the flow are outside the pool.

Two cheaper decks were tried and dropped. Writing each bit's DAC units as
one device with ``m`` made a ring deck 47 % cheaper with the same frequency
(2.7819 against 2.7823 GHz) but merges the units that the first review's
T10 asks to keep apart for their wire loads and mismatch seeds. A Thevenin
source in place of the DAC in the ring bench would feed the ring from an
ideal source, as T10 forbids for the bias. KLU took 35 s against 40.6 s on
the ring deck but reported singular matrices that the default solver does
not.

The loop bench also stops as soon as a pair run fails, since its figures
are judged only when both pair runs end. At ff_cold both pair runs stop at
12.191 ns (see "Loop bench: transistor pair at the divider's modulus cell"),
and the settling runs that followed took most of that corner's 120 CPU
minutes in run E.

Crossings of the logic's clocks in the flow
-------------------------------------------

The flow had timed ref_clk and div_clk as asynchronous groups, so no path
between them was checked. The constraints now set a maximum delay of one
divider period (2 ns, clock latency ignored) on every path from one clock
to the other, with no hold check between them. This bounds the skew
between the bits of each Gray count at their synchronisers, and it times
the div_clk paths to the lor and pump_en outputs. ``signoff sim
signoff/farin.toml flow`` on the logic of commit 0ff0a18 with these
constraints (2026-12-23, run P) gave 0 route violations, setup slack
0.4235 ns and hold slack 0.0177 ns, 1410.4 um2 of cells and 4.32 mW, in
29.2 wall and 39.5 CPU minutes beside other runs.

Ring bench at the crossings
---------------------------

``signoff sim signoff/farin.toml ring`` was run once at each crossing on
2026-12-23 (commit a7cb35e, run Q), with ``--at`` on the base corner.

===============================  =========  ==========  ========  ======  ==========
Crossing                         f_low      f_high      overlap   tail    window
===============================  =========  ==========  ========  ======  ==========
ss, 0.665 V, -40 C               stopped    stopped     stopped   stopped stopped
ff, 0.665 V, 125 C               1.956 GHz  7.199 GHz   12.54 %   0.183 V -50.9 %
ss_hot, rscale = cscale = 0.85   1.631 GHz  5.353 GHz   8.03 %    0.154 V 19.77 %
ff_cold, rscale = cscale = 1.15  stopped    stopped     stopped   stopped stopped
===============================  =========  ==========  ========  ======  ==========

No mode error was found where the bench ran. At ff with 0.665 V and 125 C
the lowest window starts above 2.0 GHz (bottom margin -50.9 % of a step),
so N = 8 has no lock window there. At ss_hot with the passives 15 % low
the worst handover is band 3 to 4 at 19.77 %, just under the 20 % of the
project's row. At ss with -40 C and at ff_cold with the passives 15 %
high, band 0 at code 0 runs at 0.82 and 0.90 GHz, so the bench's 3 ns
window holds two rising edges and the bench stops before judging any row.
These crossings need a longer window for the slowest runs, and the ring
needs more range at the low end hot and at the top cold.

Loop bench: the logic's top in the transistor pair
--------------------------------------------------

The pair runs of the loop bench (two ten-reference-cycle runs of the whole
analog top on transistors, started in lock 40 ps late and 40 ps early) now
take the logic's top, ``rtl/farin_logic.sv`` with every module of ``rtl/``,
in d_cosim. Before, they took ``rtl/integral_path.sv`` alone through
``benches/loop_integral.sv``, with band, gain, division ratio, gate_en and
guard tied. The product RTL is unchanged.

Wrapper
~~~~~~~

``benches/loop_logic.sv`` is bench code. It holds farin_logic in reset from
time zero and, at the release of its ``rst_n`` input, loads the tracking
state by hierarchical assignments:

==========================  ================================================
Block                       Preset
==========================  ================================================
sequencer                   LOCKED, locked, gate_en, guard and pump_run high,
                            open timer at 64, band = lock band, div_n and
                            n_target 16, table_done, integral reset released
gear_control                gear = last_gear (6 by default, KI 12 on bb_q),
                            lock count reached, two fresh cycles done
integral_path               accumulator at the lock code (12 fraction bits),
                            modulator residue 0, DAC at the code's integer
band_table                  lock band's counts at codes 32 and 96 (below)
farin_logic                 pump_gain 4, div_clk reset synchroniser released,
                            gate report synchroniser open
reference_watchdog          reset, arms at its first reference edge
register_block              reset values (gear schedule, lock count, gain
                            target 35, slip check off)
==========================  ================================================

The wrapper stops with ``$fatal`` when the last gear's KI is not the bench's
``TRACKING_KI`` (12) or not on bb_q, or when the band's counts do not give
the bench's ``PUMP_GAIN`` (4). The table count at code 32 is the ring's
frequency in 10 MHz, and the count at code 96 is the count at 32 plus 35,
the slope at which the gain rule gives g = 4 at the default target of 35.

The logic runs on the reference from the reset release, so its modulator
dithers the lock code before the enable, as the integral path did in its
load. Before the enable it integrates at most three flop decisions, 3/4096
LSB. Its pump_en passes to the top only with the loop enable (``run``), the
one signal the wrapper gates. The outputs are held low while ``rst_n`` is
low, since d_cosim passes changes only, so every register pin rises to its
preset level about 60 ps after time zero, as the DAC bits did before.

Deck
~~~~

``logic_lines`` and ``logic_deck`` in ``benches/loop.py`` build the pair and
start decks. The logic's inputs come through one adc_bridge at vdd/2:

==============  ============================================================
Logic input     Net
==============  ============================================================
ref_clk         ref (after the reference's two kit inverters)
div_clk         fb
pfd_dn          xpll.dn, the PFD's DN inside the top
bb_q            q
gate_closed     xpll.xgate.c, the clock gate's latched enable, inverted
rst_n           reset_n, released at 20 ps
run             logic_run, the loop enable through one kit inverter
==============  ============================================================

Every output (dac, fast, slow, trim, div_n, pump_gain, pump_en, guard,
gate_en) drives its top pin through one dac_bridge (20 ps edges) and an
INVx1 and INVx2 on vddl, as the DAC bits did before. No pin of the top is
tied any more in the pair and start decks. The pump_en path is about 40 ps
longer than the old enable's one inverter, so the run edge leads the loop
enable by ``LOGIC_LEAD`` = 40 ps. The start run checks that pump_en rises
once, within 60 ps after the enable, and logs the delay.

The settling run keeps ``loop_integral.sv``. Its oscillator and divider are
behavioural, the top's gate and bias pins are not all there, and its enable
and preset follow the settling trials, so the change is not the same there.

Checks
~~~~~~

``tests/test_loop_logic.py`` runs ``tests/loop_logic_tb.sv`` under Icarus:
outputs low in reset, every preset output at the release (dac 61 for code
251155, band 11, N 16, gain 4, guard and gate_en high, pump_en low),
pump_en low until run, the dither between 61 and 62, state LOCKED and lor
low after ten cycles, and the code lowered by one step a cycle with bb_q
high. Copies with KI 10 and with a table slope of 25 must stop.
``tests/test_loop_decks.py`` checks the bridges' bit order (d6 to d0, trim2
to trim0, n4 to n0, g2 to g0), the inverter pairs and their start levels,
that no register pin is tied, the run edge's lead, the table counts and the
pump_en delay check.

A tiny ngspice deck (kit inverters, a stand-in top with the two inner nets,
20 ns, 35 s of CPU) showed the pins at 60 ps as d6..d0 = 0111101 (61), band
11, N 16, gain 4, guard and gate_en high, pump_en low; the DAC first
changing at the fourth reference edge (61 to 62, as the modulator's
residue first carries at 0.317); and pump_en rising 54.8 ps after the run
edge, 14.8 ps after the enable with the 40 ps lead. A second deck showed
that an element connected to ``x1.n`` and ``x1.xg.c`` reaches the inner
nets of the subcircuit instances.

Observations
~~~~~~~~~~~~

* At tt the ring gives band 11 counts of 385 and 416 at codes 32 and 96
  (3.8491 and 4.1555 GHz), a slope of 31, for which the logic's gain rule
  picks g = 5, not the g = 4 of every pump run and of the model here. The
  preset slope of 35 keeps the bench's gain.

Runs
~~~~

Design failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pump_en check caught the start's kick
   The first loop bench run at tt with the logic in the pair
   (``signoff sim signoff/farin.toml loop --corner tt``, 2026-12-23 09:54
   to 10:28, commit 62335c6) stopped after its start run with "pump_en rose
   2 times or was high before the enable". Its ``loop_start.dat`` shows the
   pump_en pin at 0.28 V at time zero despite its ``.ic`` at 0, rising to
   0.42 V at 2 ps and back under 0.02 V by 9 ps, as the supplies kick the
   top's internal nodes under ``uic`` (the same start as the open item on
   internal nodes). The logic's own rise came 13.0 ps after the enable.
   The check now leaves out the first nanosecond (commit e145b77), and on
   the same data gives 13.0 ps. The settling and pair runs of that run were
   not reached; its ring curve, fit and pump runs took about 34 wall
   minutes beside other benches (load average 12).

Loop bench at tt, 2026-12-23 11:05 to 11:46, commit e145b77 (41 wall
minutes, 82.5 CPU minutes, three ngspice runs at once on a quiet machine):

=======================  ==================  ======================
Figure                   logic's top         integral path (run E)
=======================  ==================  ======================
power_mw                 1.9217              1.92
cycles_run               12                  12
count_errors             0                   0
correction_errors        0                   0
pair_decay_pct           36.77
model_pair_decay_pct     39.13
pair_decay_error_pct     6.43                6.46
=======================  ==================  ======================

Every other row of the run is as in run E (model_settling still missed,
44.93 %). The logic's pump_en rose 13.0 ps after the enable. ss_hot was not
run.

Temperature ramp in the logic bench
-----------------------------------

Case
~~~~

The first review's R8 asks for a temperature ramp from -40 to 125 C while
locked. The logic bench runs it around the tt plant by moving the plant's
frequency scale (``loop.plant.scale``), the factor on every band's
frequency that the drift case also uses. The kit ring drifts by -0.077 %/C
against 25 C, so the scale is 1 - 7.7e-4 (T - 25): 1.05005 at -40 C and
0.92300 at 125 C, a fall of 12.1 % over the range at a fixed band and code.

The table is built at the start temperature, and lock is taken at N = 16 as
from reset. After 200 cycles in lock the scale moves by 2.2e-7 a reference
cycle (71.4 C/us, a compressed ramp of 577,500 cycles or 2.31 ms) to the
end value, is held there until lock with the gate open, and 100 cycles
later the lock checks of the other cases are made. At N = 16 and 4.33 GHz
(bands 12 and 13 at 125 C, Kvco about 4.8 MHz a code) the code must climb
2.0e-4 LSB a cycle, 0.81 of the tracking gear's 1/4096. At N = 8 the need
is 0.65 of that gear's 1/8192.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Review
   * - heating_n16 (N = 16, -40 to 125 C; in the bench's list)
     - no error flag; lock lost only when the dac shows a code past 111
       (112 and above) or, cooling, past 16 (16 and below, the modulator's
       ceiling of a code of 15 and a fraction); every relock (lock lost to
       lock with the gate open) within 20000 cycles; every band change by
       one band in the ramp's sense, one in each relock window and none in
       lock; the gate reported closed in the cycle before every band
       change; at least one trim step where the start band cannot hold
       N*fref with its code from 16 to 111 at both ends of the ramp; locked
       at N*fref at the end (lock, gate, ack, mean frequency within 0.1 %,
       phase within 20 ps, pump and guard); no output phase under 90 ps
     - R8, S1
   * - cooling_n16, heating_n8, cooling_n8 (run from the command line)
     - the same
     - R8, S1

The case's record carries start_band, trim_steps, relock_us (the longest
relock), end_band, ramp_cycles and min_phase_ps, and the bench logs them
under the case's line. ``python3 benches/logic.py cooling_n16@tt`` runs
named cases in place of the bench's list.

Results
~~~~~~~

All four ramps pass. heating_n16 is from ``signoff sim signoff/farin.toml
logic`` on commit 2f0c28d (2026-12-23, 10:33 to 10:40 UTC, failures 0 in 29
cases, reset_unknowns 0, 7.5 CPU minutes). The other three are from
``python3 benches/logic.py cooling_n16@tt heating_n8@tt cooling_n8@tt`` on
the same commit (2026-12-23, 10:40 UTC, failures 0, 9.5 CPU minutes), all
around ``tests/cases/model_fit_tt.json``.

.. list-table::
   :header-rows: 1

   * - Case
     - Bands
     - Trim steps
     - Longest relock
     - Shortest output phase
     - Cycles
     - CPU s
   * - heating_n16
     - 10 to 12
     - 2
     - 8.26 us (2066 cycles)
     - 124.8 ps
     - 592,620
     - 194
   * - cooling_n16
     - 13 to 11
     - 2
     - 10.78 us
     - 124.8 ps
     - 592,823
     - 190
   * - heating_n8
     - 0 to 1
     - 1
     - 6.69 us
     - 247.2 ps
     - 592,584
     - 187
   * - cooling_n8
     - 2 to 2
     - 0 (band 2 holds 2.0 GHz with its code from 16 to 111 at both ends)
     - none
     - 248.4 ps
     - 592,507
     - 190

No fault of the RTL was found, so nothing in rtl/ changed. A drift step
relocks in 6.7 to 10.8 us, the gears running from gear 0 and the gate
opening 64 cycles after lock.

Faults met
~~~~~~~~~~

Cooling at N = 16 first failed its check that lock is lost only for a code
past 16: lock fell at cycle 182,690 with the dac at 16 in every cycle
before it. The sequencer compares the integral code's whole part with 16,
and the dac shows the first-order modulator's output, the floor or floor
plus one, so a code of 15 and a fraction shows mostly as 16. The bench's
classifier now takes a dac of 16 and below (112 and above, heating) as a
drift step. A loss of lock on frequency at that code would still fail the
check of one trim step in each relock window, since a search after it
leaves the band or moves it by more than one.

Cooling at N = 8 first failed its check that the trim steps at all: band 2
reaches 2.0 GHz with its code inside 16 to 111 at both ends of the ramp
(1.852 GHz at code 16 and 2.425 GHz at code 111, against 1.905 and 2.167
GHz needed before the scale), so no step is due. The check now applies only
where the start band cannot hold N*fref over the ramp (``band_holds``).

Loss-of-reference figures
~~~~~~~~~~~~~~~~~~~~~~~~~

lor_flag_periods and lor_hold_pct are now computed by ``flag_periods`` and
``hold_error_pct`` in ``benches/logic_cosim.py``, with tests in
``tests/test_logic_measure.py``. reference_loss@tt gave 7.0055 periods and
0.058085 % both before (commit 1ff70d5) and after, to every printed digit,
and the model bench's printed names are unchanged.

CPU minutes
~~~~~~~~~~~

Each ramp takes 3.1 to 3.4 CPU minutes (about 3000 reference cycles a CPU
second). Only heating_n16 is in the bench's list, and the logic bench took
7.5 CPU minutes with it (4.4 before, run G).

Datasheet and area estimate
---------------------------

What was built
~~~~~~~~~~~~~~

``scripts/area.py`` estimates the area of every analog block from its devices in
``spice/``, counting instances through the hierarchy (nine ``vco_stage`` in
``vco``, four ``div23_cell`` and fifteen kit cells in ``divider``, 127 unit
cells in ``dac``). The rule, printed by the script and given once in the
datasheet: a transistor takes nfin x 27 nm by 54 nm for every 20 nm of gate
length plus one gate pitch of diffusion; a resistor 0.02 um2 a kOhm (1 kOhm a
square, 0.1 um wide on a 0.2 um pitch); a capacitor 0.5 um2 a fF (2 fF/um2);
cwire loads nothing; kit cells by the transistors of the kit's CDL under the
same rule. Devices alone, no wiring, wells or spacing.

Result on the present netlists (estimate): 11,614 um2 in all, of which bias
7,617 (its 10 pF vbn, 2 pF vref and 2 pF x filters), charge pump 1,949 (2.5 pF
Cz), DAC 1,900 (127 x 625 kOhm and 0.62 pF), vco 146, every other block under
2 um2. 1,374 devices, 5,663 fins, 186 resistors, 28 drawn capacitors.

``scripts/datasheet.py`` writes ``doc/datasheet.rst`` from a report path, a
run label, a commit and a date (``make datasheet REPORT= RUN= COMMIT= DATE=``).
It reads report.json (figures and checks.spec.items, both required), the
per-corner values in ``spec/values.csv`` beside it (required), the rows of
``signoff/farin.toml`` and its included limits, ``signoff/pending``, the
README's design, ports and register sections, ``scripts/area.py`` and
``doc/*.png`` (each plot needs a caption naming its run in the generator).

Sources beyond report.json
~~~~~~~~~~~~~~~~~~~~~~~~~~

report.json holds one worst figure a row. The per-corner values come from
``spec/values.csv`` in the same run folder. The band table (codes 0, 64 and
127, and ring power at code 64), power by block and jitter by source are the
figures the ring, loop and model benches printed in their ``command.log`` in
the same run folder (``spec/<bench>/<corner>/command.log``), which is what
``scripts/plots.py`` already reads for the tuning plot. Where a log is missing
the datasheet says the report holds no such figures.

What run E's report could not supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- No value at any corner for lock_phase, lock_frequency, lock_cycles,
  lock_count, lock_correction, model_settling, model_overshoot and
  loop_pair_decay: the loop bench exited with 1 at ff_cold, and signoff then
  kept no value of these rows at tt or ss_hot either. The loop bench's logs do
  print them at tt and ss_hot; the datasheet gives them only through the
  pending reasons.
- No value for flow_routing, flow_setup and flow_hold (the flow bench's
  30-minute limit in run E).
- Power: the locked loop at tt and ss_hot (none at ff_cold), the ring alone at
  4.0 GHz and the bias cell. No power of the buffer, divider, PFD, pump, DAC,
  flop, gate or driver alone.
- The plots in doc/ are from run C (lock_tt, tuning_tt) and from a model run
  at ss_hot on 2026-12-22 (phase noise), not from run E.

CPU minutes
~~~~~~~~~~~

No simulation was run. The generator takes under a second, the tests of
area and datasheet 0.4 s.

CI time: the bench order and the loop bench's chain
---------------------------------------------------

The CI run of commit a23c322 did not finish within its 7200 s, although run
N of the same benches had taken about 103 minutes here. signoff runs up to
eight bench runs at once, one core each, and starts them in the order of
the rows that read them, the specification's rows first. The loop bench's
runs therefore start only after the ring, pump, gate and model runs of all
three corners have begun and some have ended, and the divider, whose rows
were the last of the project's, started last of all with about 22 CPU
minutes a corner in one ngspice process.

Three changes shorten the tail and the CPU time.

- The divider's rows are now the first of the project's rows, so its three
  runs start before the DAC, PFD, flop, bias and pump-matching runs.
- The loop bench runs the top's lock-code run, the two vc admittance runs,
  the divider delay run and the pump runs side by side, since none needs
  another's result, and it runs its settling trials side by side at the
  start code and 0.5 LSB either side. A line through their frequency steps
  gives the start code for -0.15 LSB. A second round of three runs about
  that code follows only when the code lies outside the trials. The trials
  of the last design ran one after another, each from the previous one's
  correction.
- The ring decks find their operating point by source stepping
  (``gminsteps=0``). On one ss_hot deck (band 8, code 64, 2 ps) this took
  341 Newton iterations against 2611 by the default gmin stepping, 8797
  iterations in all against 11081, with the frequency equal to 4 parts in
  10^7, vc to 2 uV and the ring current to 1 part in 10^7. At ff_cold the
  source stepping fails on ``xbias.nb`` (band 0, code 0), so a ring deck
  that fails that way reruns with gmin stepping, and every later ring deck
  of that bench process keeps gmin stepping.

The loop bench at tt with the first two changes (``signoff sim
signoff/farin.toml loop --corner tt``, 2026-12-23 18:37 to 19:26, with the
ring bench at four workers beside it) took 49.5 wall and 121.8 CPU minutes,
against 61.6 and 130.0 for the last design at 17:11 under a similar load.
Its chain was the ring curve (4 minutes), the side-by-side runs up to the
pump (15 minutes from the start), the loop's start run (7 minutes), then
the transistor pair (8 minutes) beside the trials (3 minutes) and the
settling run. The trials converged in one round (1.008 LSB a code, start
code 61.7365 against 61.747 from the three trials in a row). Its settling
run held 12.74 ps and 152.3 ppm, and settled in 148 ns against the model's
152 ns (model_settling 2.7 %). The last design's run at 17:11, from code
61.747, settled in 276 ns against 152 ns (44.93 %), so the row at tt turns
on about 0.01 LSB of start code: the phase error there hovers at the 15 ps
band for about 120 ns. The pair's figures were unchanged (6.43 %).

The ring bench at tt with source stepping (``signoff sim`` with ``--out``,
2026-12-23 19:07 to 19:30, beside the loop bench) printed the same figures
as the run at 17:12 with gmin stepping, except one Kvco in its fifth
digit. Its CPU time, 87.3 against 82.2 minutes, was measured beside five
or six of the loop bench's runs in place of three, so it does not show the
saving of a single deck.

Two cheaper ring decks were tried and dropped. A 4 ps maximum step with
reltol 2e-3 took 61 % of the CPU time on one tt deck and moved the
frequency 0.05 %, but at ff_cold band 0 code 0 stopped on ``xbias.nb`` at
0.40 ns (also at 3 and 2.5 ps), and at tt 50 of the 96 decks stopped the
same way. Rerunning those at 2 ps mixed the two steps within a band, which
moved the window margin at tt from 33.32 to 28.67 % and one Kvco by 6 %.
A 6 ps step stopped at tt. ``bypass=1`` changed nothing, since the OSDI
devices are evaluated at every iteration.

More bench jobs than cores
~~~~~~~~~~~~~~~~~~~~~~~~~~

A .ci/run of the three changes above at signoff's default of one bench job
a core (commit d758b97, 2026-12-23 19:34, stopped at 19:57) had not started
the loop bench after 22 minutes, since the ring, pump and model runs of the
three corners held every job and none had ended. Commit 5d477da then gave
signoff four more jobs than cores (``-j 12``), and run R is .ci/run in a
clean clone of that commit (2026-12-23 from 19:59, HOME empty, CI=true).
The loop bench started with the first runs and ended after 65.8 wall
minutes at tt (117.7 CPU minutes) and 61.5 at ss_hot (112.7), but its high
priority left the other command benches two slots, and signoff stopped the
model and pump benches of all three corners at their 60-minute limit
(their last files at 20:55 to 20:59), so run R could not end in a
sign-off. The ring benches of all three corners were then stopped at their
100-minute limit (at about 21:39, in their seeded runs), with the divider
decks still running beside them. Run R's specification check took 6061 s and ended in error,
26 of its 52 items passed, every error a bench time-out. The job count is back at signoff's
default, the order in which run N ended within every bench's limit. The
run is bound by CPU time whatever the order, and the loop bench's high
priority takes the slots from the benches that started before it.

In run R the loop bench at ff_cold took band 9 at code 58 and stopped in
its start run of the whole top with the logic's top ("timestep too small"
at 4.245 ns), before the transistor pair. Its ring runs there fell back to
gmin stepping after the first two. At ss_hot the three trials gave
-0.477, +0.085 and +0.521 LSB from codes 84.13, 84.63 and 85.13, whose
line put the start code at 84.439; the settling run then started with
-0.052 LSB against the -0.15 aimed at, because the step bends over the
trials, and still within 0.2 LSB. It held 21.65 ps over the last 32 cycles
(23.3 ps in run E), with settling and overshoot 4.08 and 17.09 % from the
model.

Charge pump and DAC benches at five corners
-------------------------------------------

The DAC now holds bit k as one cell of 2^k fins (commit 4e70440). The dac
bench draws each transistor's threshold offset at sigma_vt/sqrt(nfin), so
bit k keeps the statistics of 2^k unit cells apart, and the pump bench's
spur seeds now draw the DAC's offsets the same way (the PFD's and the
pump's devices still take sigma_vt each). The pump bench finds its own
lock point at every corner, runs each deck once, and leaves the pump's
currents to the pump_match bench.

DAC cells: units apart against weighted bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both DACs went through the same dac bench at tt with the same five seeds:
the weighted cells at commit 4e70440 (2026-12-24 01:46), and the 127 unit
cells on a copy of that commit with ``spice/dac.sp`` of commit 91944ff
(2026-12-24 01:49). The unit-cell figures equal those under "DAC unit cells
apart" to the printed digit, although the bias cell has gained its filters
since. A seed draws different offsets for different devices in the two
DACs, so seed k of one DAC says nothing of seed k of the other.

=======================  ==========  =
dac bench, tt            unit cells  weighted
=======================  ==========  =
drop_code0_mv            100.94      100.87
step_tau_ns              6.458       6.460
lsb_mv                   2.3599      2.3588
nominal smallest step    0.957       0.959
CPU minutes              10.57       1.88
=======================  ==========  =

Steps in LSB of each seed's own end-point line. Near a carry means within
two codes of 32, 64 or 96.

====  ==========  ==========  ==========  ==========  ==========
seed  units: min  units: max  weighted:   weighted:   weighted:
                  near carry  min         min near    max near
                                          carry       carry
====  ==========  ==========  ==========  ==========  ==========
1     0.302       1.643       0.572       0.572       1.288
2     0.869       1.405       0.073       0.073       0.999
3     0.766       2.613       -1.632      -1.632      1.153
4     0.871       1.536       0.529       0.934       1.875
5     0.662       2.301       0.523       0.892       1.659
====  ==========  ==========  ==========  ==========  ==========

The weighted DAC meets dn_headroom, vc_pole and dac_carry_step (1.875 LSB)
and misses dac_monotonic at tt: seed 3 falls 1.632 LSB from code 63 to 64,
and seed 2 rises only 0.073 LSB there. Seed 3 draws -5.3 mV on the 64-fin
sink of bit 6, 2.8 times its sigma of 1.9 mV, so bit 6 sinks less than bits
0 to 5 together. A unit sink moves about 10 % for one sigma of threshold
(15 mV against the 0.15 V across its degeneration), which gives the step at
63/64 a spread of about 1 LSB in either DAC, so a step below zero is
expected in about one seed of five. The unit-cell DAC's seeds happened to
give every step near a carry above 0.83 LSB. Meeting the row with margin
needs a smaller spread of the sinks (more fins a unit or more voltage
across the degeneration), which is not done here.

The sinks then went to 16 fins and 640 nm a unit (bit k at 16·2^k fins),
which quarters each sink's threshold spread for about the same current,
since the longer channel offsets the wider one. The longer sinks raise the
DAC's output resistance on vc, so vc's time constant rose to 8.59 ns at
ss_hot against the 8.6 ns row, and C_p went from 0.62 to 0.58 pF. Runs of
the dac bench on commit ad03fb4 (2026-12-24, ``signoff sim``; the 0.62 pF
figure on its parent):

=======================  ==========  ==========  ==========
dac bench                tt, 0.62p   ss_hot,     ss_hot,
                                     0.62p       0.58p
=======================  ==========  ==========  ==========
smallest step, LSB       0.354       0.376       0.376
largest near carry, LSB  1.216       1.214       1.214
lsb_mv                   2.423       2.358       2.358
step_tau_ns              6.526       8.588       8.068
=======================  ==========  ==========  ==========

The long sinks did not survive the loop bench. Its lock code run of the
whole top starts under ``uic`` with the bias cell's nodes set from an
operating point, but the DAC's source and tail nodes start at 0 V, and with
sixteen times the fins and channel length they charge through the unit
resistors far more slowly. In the clean-clone run of commit e3d1e57
(2026-12-24 03:52, stopped at 04:18) vc at tt fell from 0.445 to 0.296 V,
the code-127 level, through the 16 ns run at code 63, and the bench stopped
on "the fit gives no vc for the target frequency". The sinks went back to
one fin a unit and C_p to 0.62 pF (commit 438d546), so dac_monotonic is
missed again by seed 3 and stands in ``signoff/pending``. Setting the DAC's
internal nodes in the loop decks' start state would let the long sinks
return.

Pump bench
~~~~~~~~~~

Lock point
   The search starts at band 11 at every corner, measures both window
   codes (32 and 96) there, then strides by 1, 2 and 4 bands toward
   4.0 GHz and halves the gap once it lies between a band too slow and one
   too fast. On a new band it measures the window end nearer the target
   first. A pair of codes 8 apart about the interpolated code then gives
   the lock code and the local Kvco. Each ring run is the ring bench's
   deck with gmin stepping, run once, for four settling and eight counted
   periods of the lock frequency (3 ns at 4.0 GHz, in place of 5 ns). Over
   the eight ss_cold runs the frequency counted from 1 to 3 ns differed
   from that from 2 to 5 ns by at most 31 ppm, and mean vc by 0.01 mV,
   because the ring settles within three periods of its kick.

No band at 4.0 GHz
   When the search passes band 15 below the target, the lock point
   becomes the largest N*fref that band 15 reaches at code 96, and the
   static-charge, spur and stopped-reference decks run at that N. The
   log says so in one line, and the bench prints ``lock_n``. At ss_cold
   band 15 runs 3.072 GHz at code 96, so these figures are at N = 12 and
   3.0 GHz, not at 4.0 GHz.

Decks run once
   The retries at a 2 ps step and with a 10 GOhm shunt are gone, and a
   deck that stops fails the bench. The PFD decks keep a 2 ps maximum
   step. At 20 ps and at 80 ps the static-charge deck at tt stopped at
   the first reference edge (1.0312 ns) with "timestep too small", under
   trap or gear and whatever reltol, vntol, trtol, gmin, itl4 or rshunt.
   So did a deck of the PFD alone with its two kit-inverter drivers, also
   with its DN half, its keepers, its arming stages or its reset path
   taken out. It ran only without the evaluate stages or without the
   output inverters. ngspice names the first node of its matrix
   (``xbias.nb`` with the bias in the deck, ``ref`` without it), while
   the bias nodes stay put to 1 uV. At 10 ps the tt deck runs. In the
   pump_match deck at ff_cold, source stepping ends with every node at
   NaN. Both suggest that the device model's evaluation fails at some
   bias, and that the bias cell is not the cause. Not mended, so the PFD
   decks take 2 ps at every corner.

Settling
   The spur and stopped-reference decks settle for two reference cycles
   in place of four, and the static-charge deck runs four cycles in place
   of six. In the tt run of four settling cycles the tone measured from
   the second cycle on was within 0.15 dB of that from the fourth on for
   seeds 1, 3 and 4 and the nominal run (0.02 dB for seed 3, the worst).

Currents
   The pump bench no longer runs the currents deck, since the pump_match
   bench runs the same deck and prints the same figures (Iu*R_L, the gain
   ratios and every mismatch).
=======
Loop bench: one step, a shorter pair and the settling run's start
------------------------------------------------------------------

Every run of the whole top in the loop bench (lock code run, start run,
transistor pair, pump runs, divider delay run, settling trials and settling
run) now takes one maximum step, ``STEP`` = 2 ps. The lock code run had run
at 1 ps and the pair at 2 ps, and the step alone had moved the lock code by
0.46 LSB.

Time step
~~~~~~~~~

The step was chosen on copies of the tt lock code deck (band 11, code 64,
16 ns, ``uic``, 2026-12-24, shared machine at a load of 10 to 17):

=========  ==========================================  ===============
step       result                                      CPU seconds
=========  ==========================================  ===============
2 ps       ran to 16 ns, 500 time points a ns          230 (16 ns)
3 ps       stopped at 3.937 ns                         49 (3.9 ns)
4 ps       stopped at 4.065 ns                         43 (4.1 ns)
5 ps       stopped at 0.131 ns                         11 (0.13 ns)
=========  ==========================================  ===============

Each stop was "Timestep too small" on node ``fast``. With ``set ngdebug``
the 5 ps copy showed every node nan ("non-convergence, node fast is nan"):
one Newton iterate of the BSIM-CMG devices went to nan, ngspice retries the
time point from that iterate, and no smaller step recovers it, so the node
it names is only the first in the matrix. The cost of a nanosecond falls by
only 15 to 25 % from 2 to 4 ps, because the larger step takes more Newton
iterations a point, so 2 ps stays. The 50 steps a cycle of the budget
(5 ps at 4 GHz) do not run on the whole top.

ngspice cuts trtol from 7 to 1 in every deck that holds an XSPICE device
("Reducing trtol to 1 for xspice 'A' devices"), so the pair, start and
settling decks ran on another truncation control than the lock code run.
Every loop deck now sets ``xtrtol`` to 7, the value of the decks without
the logic.

Transistor pair
~~~~~~~~~~~~~~~

A pair run now ends 0.5 ns after the feedback edge that closes its tenth
judged cycle (``pair_stop``), so each run judges exactly the ten cycles of
the row, in about 53 ns against 62 ns before.

Settling run start
~~~~~~~~~~~~~~~~~~

The settling trials and the settling run start from the transient's own
operating point, with the bias point's voltages held by ``.ic`` while it is
found. The device models' inner nodes then start solved, where under
``uic`` they started at 0 V and the first steps charged vref by about
5 mV, which relaxed over the whole run (open item loop_start_internal).
Three changes make that operating point the preset state:

* The DAC bits reach the top through a B source that holds each bridge's
  net at the preset level for the first 100 ps, by which time the bridge
  carries the same level, since d_cosim gives no output before the
  reset's release.
* The integral path's wrapper (``benches/loop_integral.sv``) holds the path
  in reset until the first reference edge after the release and lets it
  run only once ``run`` is seen high. A copy of the first tt trial showed
  every DAC bridge at vdd/2 (unknown) from the second reference edge and
  vc falling from 451 to 300 mV in 20 ns, because after an operating point
  d_cosim delivers no falling edge on rst_n and no level on an input that
  has not changed. With the change the same copy held the code.
* A 100 pS shunt on every node (``rshunt``) gives the PFD's dynamic nodes a
  path in the operating point. Its gmin stepping still meets a singular
  matrix at an inner node of a PFD device on the way and ends in a
  solution, which the bench no longer takes as a failure.

The bench logs vref and vbp over the first period, their move over the last
held period and their move from the enable to the end.

Overshoot
~~~~~~~~~

``measure.overshoot(values, final, initial)`` gives the largest excursion
of values past the final value, on the side away from the start, as a
share of the step (initial less final). The settling run steps the
reference's phase by 100 ps, so ``overshoot_pct`` is now the phase error's
largest swing past zero as a share of the phase error at the first
reference edge after the enable, for the transistors and for the model
alike. Before, it was the frequency's swing past N*fref as a share of a
frequency step of about 0.15 LSB, which read 618 to 678 %. The test has a
phase step with a known 23 % swing in both signs, a frequency step about a
final value off N*fref, and garbled input.

Lock band search
~~~~~~~~~~~~~~~~

The start band no longer comes from the corner's name. A bisection over the
sixteen bands at code 64 on the ring's curve (four ring runs) gives the
lowest band at or above N*fref, and the search for the band whose codes 32
and 96 bracket N*fref starts there. Where the search runs off either end
of the bands, the bench measures the end it ran into (band 15 at code 127,
or band 0 at code 0), logs that frequency against N*fref and fails.

ff_cold pair at the divider's fourth cell (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Copies of the pair's late run at ff_cold were built with the bench's own
functions (band 9, lock code 55.99, build/dev, 2026-12-24), with the preset
pins and ``xtrtol``. The start run of the same state ran its 17 ns (359 CPU
seconds with its bias point). The late run stopped at 4.150 ns, "Timestep
too small ... cause unrecorded", and so did a copy with ngspice's trtol of 1,
at the same time point, since neither truncation control had shortened a
step there. A copy saving every node from 4.12 ns shows the last accepted
point in the middle of the fourth div23 cell's ``clkout`` edge (``c4``
from 0.14 to 0.42 V in one 2 ps step) into the AO22 select and the parasitic
network of its input, while ``n4`` (driven by the logic through a kit
INVx2) and ``c3`` swing by 1 to 4 mV from point to point, the trapezoidal
ringing of the kit cells' parasitic networks. The lock code run of the same
band and code at ff_cold (pins tied through 1 kOhm, no logic) passed that
edge and its later ones. Further copies of the late run to 8 ns:

===============================================  ==========================
copy                                             result
===============================================  ==========================
``n4`` tied through 1 kOhm, not from the logic   stopped at 4.150 ns
no XSPICE device (every pin held at its preset   stopped at 4.150 ns, on
level through its kit inverters)                 ``xref1.n_m0_d``
as the last, reference held low                  ran to 8 ns
as the last, every pin through 1 kOhm            ran to 8 ns
===============================================  ==========================

So the stop needs neither the logic nor d_cosim, and small changes far from
the divider move it or let that edge pass. Every stop seen so far (4.150, 4.161, 4.245,
12.19, 16.24, 20.20 and 36.19 ns) lies 0.15 to 0.25 ns into a divider cycle,
at this edge. The failing iterate itself is not reported by ngspice, so
the device was not named. Not fixed: a netlist change at the divider's
last cell and its select (for example the select's ``n4`` and ``c4`` inputs
and the cell's drive into that light load) is outside the loop bench.
=======
Model bench at five corners
---------------------------

The model bench now takes every time step from a period, runs each deck
once and leaves out of its figures any N that no band reaches. Its runs
below are ``signoff sim signoff/farin.toml model --corner CORNER`` from the
model branch's worktree on 2026-12-24, with MODEL_WORKERS = 2 on a machine
shared with four other benches (load 11 to 18 on 8 cores).

Ring step
~~~~~~~~~

What failed
   The ring runs once stopped on "Timestep too small" at 3 and 4 ps and
   were run again at 2 ps; commit 4bfbc81 then set 1.5 ps for every ring
   run. At 50 steps a cycle (5 ps at 4 GHz, 8 ps at 2.5 GHz) the decks stop
   again. A copy of ``ring_band8_32_96`` at tt stopped at 1.32 ns with a
   5 ps step and at 0.234 ns with 8 ps, and ran at 3, 2.5 and 2 ps.

Cause
   The node that ngspice names is not the fault. With ``set ngdebug`` the
   stopped deck prints "non-convergence, node xbias.nb is nan", so the whole
   solution is nan and the first node of the matrix is named. With vbn
   driven from a source in place of the bias cell the same deck stopped at
   the same time point and named ``vc``. The 8 ps stop comes as the buffer's
   ``bp`` and ``bn`` flip (0.4 V in 3 ps). The BSIM-CMG Verilog-A has no
   ``$limit``, so Newton is not limited, and when a step crosses a whole
   edge an iterate goes to nan. ngspice's OSDI load evaluates the devices
   at the last iterate when the step is cut, so every smaller step fails
   too, down to 1e-23 s. A chain of two kit inverters (nfin 2 into nfin 4,
   0.15 fF a node, a 3.2 GHz sine at its input, no bias and no ring)
   stopped at 6, 7, 8, 9, 10 and 12 ps and ran at 3 and 5 ps, and it ran at
   8 ps with 2 fF on its output. itl4 from 3 to 300, trtol 1, chgtol down
   to 1e-18, gmin 1e-10 and cshunt moved the stop or left it, and gear
   stopped as well.

   The lightest fast nodes set the step. With 2 fF on the buffer's dummy
   output ``dum`` (wire load only) the band 8 copy ran at 5 ps and stopped
   at 0.71 ns at 8 ps. With 1 fF on the divider cell's ``c1`` and ``m0``
   and the gate's output as well it ran at 6 ps and stopped at 1.19 ns at
   8 ps. Bleed resistors on the ring's load-slice and skew nodes, and a
   kick in place of the seeded start, only moved the stop.

Fix
   Every ring run takes 160 steps in a cycle of the top lock frequency
   (4.0 GHz), 1.5625 ps, at every band and corner. The step follows the
   logic's edges, which do not scale with a band's period, so a step of
   50 a band cycle cannot be used with these decks. No deck is run again.
   Copies of six ring decks at ff_cold (bands 0, 4, 8, 10, 11 and 13) ran
   at 1.5625 ps and also at 2 ps. Band frequencies at tt moved by under
   1e-4 from the 1.5 ps run (band 8 at code 32, 3.2424 against 3.2425 GHz).
   The sensitivity run takes 200 steps a cycle of its own frequency, 1.25 ps
   at N = 16, against 2 ps before.

Operating points at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed
   At ss_cold the DAC curve deck found no operating point (singular matrix
   on ``xbias.mob``, the vbn filter's off bypass switch). With the shunt,
   the ring deck of band 5 and then the PFD deck failed every homotopy
   ("Transient op failed"), with every node, vdd included, nan.

Cause and fix
   The DAC decks had no shunt. They now carry ``rshunt=1e10``, as the DAC
   bench does, and so does the PFD deck. The plain Newton from the start
   guess left a nan iterate that every later homotopy began from. The ring,
   sensitivity and PFD decks now set ``noopiter``, so the operating point
   goes straight to gmin stepping. A copy of band 5 at ss_cold then ran, and
   band 4's frequency there was the same to 1e-9 with and without the option.

N without a band
~~~~~~~~~~~~~~~~

An N whose target lies outside every band's measured frequencies, over all
codes run on the band (32, 96 and the slope codes, which reach code 0 or
127 when the lock code is past the window), is logged with the band's
range and left out of every figure. The jitter estimate then runs at the
highest N reached for the flop's rms phase error, and ``jitter_ps``, the
figure at 4.0 GHz, is not printed. The estimate at that N goes to the log.
An N reached outside the lock window 32 to 96 is logged and counted in
``window_misses`` but no longer fails the bench. ``n_without_band`` counts
the N left out. ``cpu_minutes`` now includes the bench's own Python time.

Runs
~~~~

Every run is ``signoff sim signoff/farin.toml BENCH --corner C`` on
2026-12-24, one bench at a time, with other benches on the machine beside
it (load average 8 to 12), so the CPU minutes read up to a quarter above
those of a quiet machine. The pump runs at ss_hot and ff_hot are from
commit b468c51 and those at tt and ff_cold from commit 9d77ade, whose bench
differs only in a comment. The run at ss_cold is from commit 97b5511, which
moved the lock-point search into a function of its own, and printed the
same figures as the run of 9d77ade there (7.78 CPU minutes). The pump_match
and dac benches are the same in all three. The dac run at tt is the one of commit 4e70440 above, since
the dac bench is unchanged. Every deck ran once and cleanly at every
corner.

=============================  =========  =========  =========  =========  ==
pump bench                     tt         ss_hot     ff_cold    ss_cold    ff_hot
=============================  =========  =========  =========  =========  ==
guard cut-off UP (ps)          128.0      176.5      93.2       168.2      99.8
guard cut-off DN (ps)          141.6      195.1      104.8      182.5      113.5
static charge, sink (fC)       0.282      0.173      0.231      0.166      0.391
lock N                         16         16         16         12         16
lock band, code                11, 64.4   14, 87.0   8, 85.2    15, 82.9   4, 39.6
Kvco (GHz/V)                   1.862      1.080      3.947      2.504      2.860
vc at lock (V)                 0.4449     0.3673     0.4181     0.3883     0.5217
ring runs                      4          7          7          8          8
spur seed 1 (dBc)              -51.7      -58.6      -43.0      -70.2      -47.2
spur seed 2 (dBc)              -62.8      -70.7      -59.6      -67.0      -55.4
spur seed 3 (dBc)              -51.9      -59.6      -44.4      -64.1      -46.1
spur seed 4 (dBc)              -73.4      -88.4      -75.2      -62.1      -64.1
spur seed 5 (dBc)              -57.5      -65.7      -51.3      -88.5      -49.9
spur, no mismatch (dBc)        -66.1      -76.6      -61.1      -69.2      -60.6
ref_spur, worst seed (dBc)     -51.7      -58.6      -43.0      -62.1      -46.1
stopped reference error (%)    0.042      0.030      0.090      0.076      0.076
=============================  =========  =========  =========  =========  =========

Every pump row is met at every corner (ref_spur at most -35 dBc,
pump_guard_cutoff at most 200 ps, pump_static_charge at most 0.5 fC,
pump_stopped_reference at most 0.7 %). The ss_cold column of the last
three rows is at N = 12 and 3.0 GHz, as the log says. The DN cut-off at
ss_hot keeps 4.9 ps. At ff_cold the search now stops at band 8 (code 85.2,
3.95 GHz/V) where it used to take band 9 (code 57.7, 3.02 GHz/V), so its
worst spur is 7 dB higher than before and keeps 8 dB to the limit.

==========================  =======  =======  =======  =======  =======
pump_match bench            tt       ss_hot   ff_cold  ss_cold  ff_hot
==========================  =======  =======  =======  =======  =======
Iu*R_L, k = 4 (mV)          6.108    6.044    6.328    5.531    6.950
mismatch N = 8, top (%)     1.10     3.91     0.71     0.41     4.70
mismatch N = 16, top (%)    0.91     2.79     0.60     0.28     3.71
gain ratios k = 0, 7 (/7)   3.17     3.28     3.16     3.15     3.30
                            9.65     9.49     9.71     9.66     9.55
==========================  =======  =======  =======  =======  =======

pump_match_top_n8 keeps 0.30 % at ff_hot.

==========================  =======  =======  =======  =======  =======
dac bench                   tt       ss_hot   ff_cold  ss_cold  ff_hot
==========================  =======  =======  =======  =======  =======
drop_code0_mv               100.87   98.20    104.83   93.54    110.23
step_tau_ns                 6.460    8.502    4.684    8.506    4.677
lsb_mv                      2.359    2.269    2.462    2.201    2.547
smallest step (LSB)         -1.632   -1.566   -1.628   -1.900   -1.341
largest near a carry (LSB)  1.875    1.859    1.874    1.971    1.784
==========================  =======  =======  =======  =======  =======

dn_headroom, vc_pole and dac_carry_step are met at every corner, vc_pole
by 0.09 ns at ss_cold and 0.10 ns at ss_hot. dac_monotonic is missed at
every corner, always by seed 3 at the 63 to 64 carry.

CPU minutes a corner
~~~~~~~~~~~~~~~~~~~~

==========  =====  ======  =======  =======  ======
bench       tt     ss_hot  ff_cold  ss_cold  ff_hot
==========  =====  ======  =======  =======  ======
pump        5.81   7.60    7.57     7.31     7.27
pump_match  1.40   0.59    1.04     1.05     0.96
dac         1.88   1.16    2.77     2.66     2.67
together    9.09   9.35    11.38    11.02    10.90
==========  =====  ======  =======  =======  ======

The pump bench alone took 11.7 to 21.6 CPU minutes a corner with the
unit-cell DAC, and 5.59 at tt with the weighted DAC before these changes.
Of the pump bench's time at a corner, the ring runs take 1.3 to 3.1 CPU
minutes (4 to 8 runs of about 20 to 33 CPU seconds), the five seeds 2.7
to 3.3, and the guard, static-charge and stopped-reference decks with the
operating points the rest. The pump_match deck spends most of its time in
gmin stepping at the start of each of its 16 sweeps. Source stepping took
it from 77.5 to 16.1 CPU seconds at tt, but at ff_cold it ended with every
node at NaN, so the deck keeps gmin stepping.
=======
Run tt3 is ``signoff sim signoff/farin.toml loop --corner tt`` of commit
b73a3de (2026-12-24 02:49 to 03:19, beside other benches at a load of 4 to
12). Band 11 (bisection at code 64 through bands 7, 11, 13 and 12), ring lock
code 64.417, top 4.00309 GHz at code 64 (+4.936 MHz from the ring's curve),
vc load 9.879 kOhm and 635.4 fF, divider delay 111.9 ps, pump -0.258 fC a
cycle at zero error and 9.72 uA, LSB 4.413 MHz, gear KI = 7 (no gear
settles within 150 ns on the model). The trials from 62.37, 62.87 and
63.37 read -0.667, -0.129 and -0.087 LSB, so their line put the start code
at 63.12 and the settling run started +0.004 LSB from the closed-loop code
in place of -0.15. The bench then stopped on the model's settling time,
which was infinite (fixed since, commit 745e7e1), and took its pair runs
down with it. Its settling figures below were computed from the run's
``settling.dat`` and ``settling_phase.csv`` with the bench's functions. The
two pair decks that the bench had written were then run to their end with
ngspice alone (03:21 to 03:39) and judged by ``judge_pair_run`` and the
bench's rules. The pair's model figures take the logged model parameters
(Kvco 1.864 GHz/V at the settling run's lock point, Iu*R_L 6.001 mV, KI 12,
R_L*C_p 6.28 ns), not the slope at the top's vc that the bench takes.

=========================  ============  ==========================
figure                     tt            row
=========================  ============  ==========================
lock_phase_ps              24.92         20, missed
lock_freq_ppm              185.9         1000, met
settling_ns                248           (model: stays outside 15 ps)
overshoot_pct              0.00          (model 18.66)
settling_error_pct         no figure     model_settling, missed
overshoot_error_pct        186.6         model_overshoot, missed
power_mw                   1.923         12, met
cycles_run                 10            at least 10, met
count_errors               0             met
correction_errors          0             met
pair_decay_pct             30.33         (model 31.16)
pair_decay_error_pct       2.72          20, met
=========================  ============  ==========================

The phase error of the settling run fell from 100.1 ps without crossing
zero to 4.9 ps at the end, while the model's crossed zero at about 160 ns,
reached -17.9 ps and ended at -16.3 ps. vref moved by -0.0007 mV and vbp by
under 0.0001 mV from the enable to the end, and neither moved over the last
held period, so the operating point start removes the vref tail. The late
pair run held from +39.0 to +41.7 ps and the early one went from -41.0 to
-14.1 ps in its ten cycles.

ff_cold was not run as a whole bench: its start run and late pair run were
run as copies (above), and the late run stops at 4.150 ns. The lock code
run there (band 9, code 56, 2 ps, 16 ns) ran to its end at 3.99693 GHz in
263 CPU seconds with its bias point. ss_hot, ss_cold
and ff_hot were not run.

CPU time
~~~~~~~~

================================================  =============
part (tt, run tt3 and the pair decks alone)       CPU minutes
================================================  =============
everything before the pair (ring curve and        about 32
bisection, lock code, fit, pump, start run,
three trials, settling run)
transistor pair, two runs of 52.9 ns at 2 ps      34.8 (17.4 each)
whole bench, estimated                            about 67
================================================  =============

Run tt3 used 52.1 CPU minutes (``/usr/bin/time``), of which about 20 went
to the pair runs it had started, 31 of their 53 ns each. The bench is still
more than twice its budget of 30 CPU minutes a corner. The whole top costs
about 20 CPU seconds a nanosecond at 2 ps, so ten judged cycles in each pair
run (80 ns together) cost about 27 minutes alone. The step cannot grow on
the present netlists (see the table above), so a further cut needs less
simulated time of the whole top, for example a pair started from a
snapshot of the start run, which would drop its two 12 ns starts.

Open
~~~~

* dac_monotonic is missed at every corner with the weighted DAC (seed 3,
  -1.34 to -1.90 LSB at 63/64).
* No band reaches 4.0 GHz at ss_cold, so the pump's figures there are at
  N = 12 and 3.0 GHz.
* The PFD decks stop at a maximum step of 5 ps or more (see "Decks run
  once"), which keeps them at 2 ps and costs about half of the pump
  bench's time.

Small-block decks at five corners
---------------------------------

The divider, pfd, bbpd, gate and bias decks were cut to fit 13 CPU minutes
a corner together and run once at each of the five corners. Every run below
is ``signoff sim signoff/farin.toml BENCH --corner C`` on 2026-12-24, on the
commit named in its table, with the machine shared by other benches.

Divider deck
~~~~~~~~~~~~

The divider deck runs every ratio in one transient from rest. The input
clock is ten pulse sources in series, one a segment, each with its own
period and a pulse count, so the clock changes frequency without a gap at
each segment start. The ratio bits are piecewise-linear sources that step
with 20 ps edges at the same instants.

=======  =======  ============================  ===================================
segment  N        input clock                   length
=======  =======  ============================  ===================================
0 to 8   8 to 16  1.2 N fref (2.4 to 4.8 GHz)   4.5 output periods (5.5 for N = 8)
9        16       2 GHz                         4.5 output periods (36 ns)
=======  =======  ============================  ===================================

Each segment is judged on three output periods from the first rising edge
found half an output period after its start. The output period in progress at
a bit change may count with the old bits or the old clock, and the retiming
flop passes an edge some input periods after the chain, so half an output
period (at least four input periods) is left before the first edge used.
Since the first edge falls within one period of that point, four and a half
periods always hold the four edges, whatever the output's phase. An output
period that is not N input periods within 0.25, or an edge past the
segment's end, is a count error. Power is the divider supply's mean over the
three judged periods at N = 16 and 4.8 GHz.

The transistor models give the truncation control nothing to act on, so the
step stays at its maximum through every edge (no rejected time point in a
25 ns run at tt). At 50 steps a cycle of the 4.8 GHz clock (4.17 ps) the
deck ran at tt, ss_hot and ss_cold and gave the same figures as the old
separate runs, at 6.8 CPU minutes, but at ff_cold it stopped with a time step
too small on clk at 3.593 ns. The deck now steps at 100 a cycle (2.08 ps),
close to the 2 ps of the old runs, which had run at every corner they met,
and runs at all five corners at 11.3 to 12.1 CPU minutes.

Attempts at ff_cold with 4.17 ps steps (scratch decks to 6 ns unless named):

======================================================  ==============================
change                                                  result
======================================================  ==============================
none                                                    stops at 3.593 ns, clk
itl4 = 100, reltol = 1e-4, trtol = 100                  stops at 3.593 ns, clk
abstol = 1e-10 with vntol = 1e-5, or gmin = 1e-10       stops at 3.593 ns, clk
clock source resistor at 1 mOhm                         stops at 4.030 ns, clk
5 fF on clk, or no wire capacitor on clk                stops at 1.093 or 2.380 ns, clk
Sparse in place of KLU                                  stops at 3.593 ns, clk
gear (whole deck, all corners)                          stops at tt (6.560 ns), ss_cold
                                                        (3.668 ns) and ff_cold (36.44 ns)
chgtol = 1e-16 C (whole deck)                           stops at ff_cold at 78.93 ns
======================================================  ==============================

The step always collapses to about 5e-24 s, and neither the iteration limit
nor the tolerances move the stop, so Newton finds no solution from the last
accepted point at any step. The cause is not isolated. The stops move with
every change of the step sequence, so a deck that runs at one step can stop
at another.

PFD deck
~~~~~~~~

The pfd deck keeps its nine runs and its 1 ps step. The skew runs now end at
8.5 ns, where their charge window closes, and the turn-on runs at 5.6 ns,
past the pump's half-current point, and the deck uses KLU, which gave the
same figures to every printed digit at tt. ``runs_short`` replaces the
earliest end time.

The dead-zone figure compares charges 2 ps apart and moves with the step
(pfd deck, tt):

=============================  =========================
step                           pump_gain_1ps_pct, %
=============================  =========================
0.5 ps                         100.73
1 ps                           99.16
2 ps                           86.74
4 ps                           135.56
4 ps, chgtol = 1e-16 C         83.70
2 ps, chgtol = 1e-16 C         stops at 7.0 ns (vvc#branch)
=============================  =========================

The reset pulse and margin moved by under 0.5 ps between 1 and 4 ps. A deck
that judged the skews in one transient, side by side on one time grid, would
compare the charges without the step's noise.

Sampling flop and gate decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bbpd deck steps at 4 ps. At 4 ps it stopped at ff_cold on refs (7.026
ns), and at 2 ps at ss_cold on vss#branch (20.99 ns). Gear at 4 ps stopped
at ff_cold, and xmu down to 0.4 or 2 and 10 fF on the source nodes did not
help there. With chgtol at 1e-16 C the deck ran at all five corners at 4 ps
and gave the offset of the 1 ps runs within 0.05 ps.

The gate deck steps at a fiftieth of its clock period (5 ps). At tt the
shortest phase came out 124.56 ps against 124.86 ps at 1 ps.

Bias deck
~~~~~~~~~

The bias deck measures in a control section, since its ``.meas ... param``
lines fail there ("insertnumber: fails").

CPU minutes
~~~~~~~~~~~

ngspice 45 as built here times its analyses in wall time. In a run sharing
one core with a busy loop it reported 7.10 s of transient analysis against
3.53 s of user and system time, and its ``rusage`` keywords print text that
no control-language variable or vector can read. Each deck therefore ends
with a shell line that reads its ngspice process's user and system time from
``/proc`` and prints ``cpu_minutes``. The line is tested in
``tests/test_deck_cpu.py``.
=======
Ring bench run length and time step
-----------------------------------

Every ring run ends at the last edge of its measurement window, so its length
follows the ring's period at every corner. The window is counted in rising
edges of the buffer output (``out`` at VDD/2). From rest it runs from the
fourth to the seventh edge, because the first edge comes from the kick and the
second period can still be about 3.5 % fast (ff_hot, band 8, code 0). A
seeded run takes the sixth to the ninth edge, since every seeded run tried (tt, ss_cold,
ff_cold and ff_hot) was in the fundamental mode within three cycles. The
frequency is three cycles over the time between the window's end edges, and
vc, the tail voltage and the ring power are time-weighted means over exactly
those cycles. A ``.meas`` of the last window edge with ngspice's ``autostop``
option ends the run. A ring slower than 0.4 GHz runs to its ceiling (the last
window edge at 0.4 GHz) and fails the bench on too few edges, so ss_cold's
band 0 at code 0 (0.817 GHz), which held two edges in the old fixed 3 ns
window, is now measured like any other band.

The maximum step is one fiftieth of the expected period, taken from the band
below at the same code once that run has ended (a seeded run takes its own
band's code 64 run), and never more than 2 ps. The 2 ps ceiling binds for
every band at every corner, so the bench still runs at 2 ps throughout. The
reason is the buffer, below.

Each deck finds its operating point by source stepping (``gminsteps=0``).
Where that fails, ngspice goes on to its transient operating point within the
same run (ff_hot, band 1 code 0 and band 14 code 96, for example). Where that
fails too and the run writes no transient point, the bench runs the deck again
with gmin stepping and keeps gmin stepping for every later deck of that bench
process (ff_hot from band 2 code 0 on, ff_cold from band 0 on). A transient
that started and then stopped fails the bench and is never run again.

Dummy output loaded, ring decks at 5 ps (dropped)
   With 1 fF scaled by cscale on the buffer's dummy output and the step cap
   raised from 2 to 5 ps (commit 73b22c9, reverted in f5ab4ad), the ring
   bench at tt stopped in its first band: band 0 code 96 ended at 1.1325 ns
   with "Timestep too small" on ``xbias.nb`` (``signoff sim``, 2026-12-24
   03:35). The scratch copy that had run at 5 ps at tt differed from the
   bench in more than the load, and the difference was not found, so the
   step stays at 2 ps and the dummy output at its wire load.

No operating point at ff_cold (open)
   At ff_cold band 2 code 127 finds no operating point by any method (gmin
   and source stepping and the transient operating point, the deck of the
   base commit as well), every node nan and ``xbias.nb`` named, so the
   bench stops there. The bias cell replaced by sources, or the DAC by a
   source on vc, changed nothing. Taking out the divider cell, or clocking
   it from a source at VDD, let source stepping converge, while a clock
   source at 0 V failed like the deck. The buffer output sits low at the
   operating point, and with its clock low the divider cell's ``a``, ``b``
   and ``fmz`` and three stack nodes (``fanz``, ``fbnz``, ``fmnq``) are held
   by leakage alone, which at -40 C leaves the operating point without a
   defined solution. A ``.nodeset`` of the state these nodes hold after a
   clock-high phase (``a``, ``faz`` and ``fbz`` high, the others low) let
   every ff_cold deck run (commit 696425e), but made source stepping fail at
   ss_cold (band 0, every code, and band 0 code 32 by every method), and in
   the gmin stepping decks alone (commit 64049ee) it made ff_hot band 15
   code 32 fail by every method. The hint was taken out again. The held
   nodes need a static path in the divider cell (a weak keeper, for
   example), which belongs to that cell.

Stop at 5 ps in the buffer, not the bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed
   At a 5 ps maximum step the ring deck at tt, band 11, code 64 (weighted
   DAC) stopped at 182.5 ps with "Timestep too small" on ``xbias.nb``. At
   2 ps it runs (23.5 CPU seconds for 5 ns alone).

Cause
   The stop is at the buffer's first rising output edge, and the bias cell
   plays no part in it. Until the stop the bias nodes moved by less than
   1 uV (``nb``) and 32 uV (``vbn``), and the power-on bypass stayed off.
   With ``set ngdebug`` every node was nan at the failed point, and the node
   that ngspice names is only the first of the matrix. Copies of the deck
   (``build/dev``, 2026-12-24) gave:

   ==============================================  ===========================
   copy of the deck, tt, band 11, code 64          result
   ==============================================  ===========================
   5 ps as built                                   stopped at 182.5 ps
   bias cell after the buffer in the deck          stopped at 182.5 ps (vc)
   bias cell replaced by sources at its points     stopped at 182.5 ps (vc)
   buffer, divider cell and gate taken out         ran to 5 ns
   buffer kept with 1 fF on out, no divider, gate  stopped at 182.5 ps
   1 fF on the buffer's bp and bn                  stopped at 2.45 ns
   buffer's dummy output inverter taken out        ran to 5 ns
   0.3 fF or 1 fF on the dummy output ``dum``      ran to 5 ns
   3.3 ps, 4 ps as built                           stopped at 184 ps, 3.44 ns
   3 ps as built                                   ran to 5 ns
   ==============================================  ===========================

   The buffer's dummy output inverter (nfin 4) drives only its 0.15 fF wire
   load, where ``out`` drives the divider cell and the clock gate. It is the
   fastest node of the deck, and at a step well above its own time constant
   a Newton iterate at the buffer's edge runs away to nan. Every later cut of
   the step then fails as well, which suggests that the retries start from
   that iterate (ngspice's OSDI load takes the previous iterate and has no
   predictor). At ff_cold the present buffer stops at 3 ps (bands 11 and 15,
   at 0.31 and 0.38 ns) and at 2.5 ps (1.12 and 2.15 ns), and runs at 2 ps.
   With 1 fF on ``dum`` both ran at 3 ps. ff_hot band 15 code 127 (8.2 GHz)
   ran at 3.3 ps with and without it, and at 5 ps stopped with it (1.68 ns)
   and with the dummy inverter taken out (4.14 ns).

Fix
   None in the bias cell, which is unchanged. The buffer needs a load on its
   dummy output like the one on ``out`` (about 1 fF, scaled with cscale),
   which also gives both sides the same load as its comment intends. The ring
   bench holds its step at 2 ps until then. A copy of the project with 1 fF on
   ``dum`` and a 5 ps ceiling (the steps otherwise at 50 a cycle) ran all 96
   tt decks and took 10.38 CPU minutes against 16.69 (table below). The
   loaded buffer does not carry the rule into the slow bands: with it,
   ss_cold band 0 code 0 at 24 ps stopped at 0.10 ns (named node ``d3``)
   and band 8 code 64 at 10 ps at 0.58 ns, so a ceiling of about 5 ps would
   stay.

Results
~~~~~~~

Divider deck at 2.08 ps steps (commit 0433282), bbpd deck at 4 ps with
chgtol at 1e-16 C (commit 89ec3a9), and the pfd, gate and bias decks (commit
b6a2191, whose pfd, gate and bias decks are unchanged since):

==========================  =======  =======  =======  =======  
figure                      tt       ss_hot   ff_cold  ss_cold  ff_hot
==========================  =======  =======  =======  =======  =======
divider count_errors        0        0        0        0        0
divider duty_min_pct        44.32    44.21    44.36    44.32    44.32
divider duty_max_pct        54.35    54.48    54.22    54.53    54.23
divider power_4g8_uw        28.33    25.37    32.50    24.52    33.77
divider errors_n16_2g       0        0        0        0        0
divider duty_n16_2g_pct     49.95    49.91    49.97    49.95    49.95
pfd reset_margin_ps         10.43    22.36    2.47     21.57    2.23
pfd reset_pulse_ps          61.21    91.15    42.64    76.86    51.13
pfd pump_on_dn_ps           50.78    68.79    40.17    55.29    48.90
pfd pump_gain_1ps_pct       99.16    101.75   92.16    101.95   100.60
bbpd offset_ps              -0.050   -0.085   -0.055   -0.105   -0.055
bbpd flips                  1        1        1        1        1
bbpd clk_to_q_ps            76.65    115.5    52.48    97.76    63.12
gate min_pulse_ps           124.56   123.63   123.84   124.36   124.25
gate min_pulse_90_ps        104.05   89.72    110.8    97.52    108.8
bias iu_rl_mv               6.815    6.667    7.068    6.253    7.507
bias power_uw               39.69    37.62    42.99    26.20    65.12
==========================  =======  =======  =======  =======  =======

Every divider ratio counted right at every corner, with the same duty as the
separate runs before (44.32 to 54.35 % at tt). Every row is met except
bias_iu_rl at ff_hot, 7.507 mV against its 7.5 mV ceiling. The PFD's reset
margin is thinnest at ff_hot (2.23 ps) and ff_cold (2.47 ps). At ss_hot the
gate's shortest phase at 90 % of the supply is 89.72 ps, which no row reads.

CPU minutes a corner, as each deck printed them:

=========  =====  ======  =======  =======  ======
deck       tt     ss_hot  ff_cold  ss_cold  ff_hot
=========  =====  ======  =======  =======  ======
divider    11.92  11.72   11.32    12.09    11.79
pfd        2.76   2.57    2.92     2.39     2.89
bbpd       0.45   0.50    0.46     0.44     0.49
gate       0.07   0.07    0.07     0.07     0.07
bias       0.01   0.01    0.01     0.01     0.01
total      15.21  14.87   14.78    14.99    15.24
=========  =====  ======  =======  =======  ======

The five decks took 30.3 CPU minutes at tt before (divider 23.7, pfd 4.0,
bbpd 1.6, gate 0.23), and take about 15 now, against the 13 allowed. At 50
steps a cycle the divider took 6.8 CPU minutes a corner, which would bring
the total to about 10, but it stopped at ff_cold (above).
=======
``signoff sim signoff/farin.toml ring --corner X``, 2026-12-24, one corner at
a time beside the other work on the machine, commit f546575, whose ring decks
are those of the branch's last commit. The ff_cold column comes from commit
696425e with the divider hint above, since the present decks stop at ff_cold.
The last column is the copy with the loaded dummy output described above. The
window margin at ss_cold and ff_hot is set by the ends of the range (ss_cold's
top and ff_hot's bottom), which the present bands do not reach.

=====================  ========  ========  ========  ========  ========  ==========
figure                 tt        ss_cold   ff_hot    ss_hot    ff_cold   tt, dum
                                                                         1 fF, 5 ps
=====================  ========  ========  ========  ========  ========  ==========
f_low (GHz)            1.327     0.8167    2.2092    1.2292    1.4262    1.3257
f_high (GHz)           5.1209    3.2462    8.2408    4.2466    6.1364    5.0952
overlap_min (%)        10.485    18.06     12.595    6.043     18.522    10.366
window margin (%)      33.26     -1066.1   -122.33   0.73      120.95    32.82
tail_min (V)           0.1971    0.1761    0.2178    0.1692    0.2413    0.1974
mode errors            0         0         0         0         0         0
Kvco spread (%)        33.57     51.52     39.31     26.28     57.90     33.92
CPU minutes            16.69     30.86     22.34     20.08     21.12     10.38
=====================  ========  ========  ========  ========  ========  ==========

range_high misses at ss_cold and range_low at ff_hot, and the window margin
misses at both, which belongs to the band plan at the new corners. At ss_hot
the window margin misses at the band 9 to 10 handover (0.73 %, 0.76 % in
run D), as listed in ``signoff/pending``.

At tt the figures are those of run D within 0.1 % (f_low 1.328 GHz, f_high
5.12 GHz, overlap 10.5 %, window margin 33.32 %, tail 0.197 V), so the
weighted DAC and the three-cycle window moved none of them measurably. In the
copy with the loaded dummy output and steps of 50 a cycle under 5 ps, f_high
fell 0.50 % (band 15 at code 127 ran at 4.06 ps, 48 steps a cycle), the
overlap 0.12 points (1.1 % of its value), the window margin 0.44 points and
f_low 0.10 %. Steps of 50 a cycle therefore hold the frequencies within
0.5 % and the overlap and window margins within about 1 % of their value.

With the hint, the ff_cold figures are those of the ring bench alone on the
mended commit of run D (f_low 1.426 GHz, f_high 6.137 GHz, overlap 18.5 %,
window margin 121 %, tail 0.241 V, Kvco spread 57.9 %) to their last digit, at
21.12 CPU minutes against 86.6.

The bench took 30.86 CPU minutes at ss_cold, 22.34 at ff_hot, 21.12 at
ff_cold and 20.08 at ss_hot, over its 20-minute budget, because at 2 ps a
nanosecond of ring time costs about five CPU seconds whatever the band, and
the slow corners need more nanoseconds for the same cycles. The loaded dummy
output with a 5 ps ceiling took 38 % off at tt, which would bring ss_cold to
about 19 minutes (not run).

The bias cell is unchanged. The bias bench gave Iu*R_L of 6.815, 6.667,
7.068, 6.253 and 7.507 mV and bias power of 39.7, 37.6, 43.0, 26.2 and
65.1 uW at tt, ss_hot, ff_cold, ss_cold and ff_hot (2026-12-24), so
bias_iu_rl misses its 7.5 mV ceiling at ff_hot by 0.007 mV. The reference is
half the supply over Rr, so the supply alone moves the row by 5 % each way,
and the two new corners span 6.25 to 7.51 mV against 6.2 to 7.5.
=======
* The loop bench takes about 67 CPU minutes at tt against its 30.
* At ff_cold the late pair run stops at 4.150 ns at the divider's fourth
  cell (above); the bench there was not run whole.
* At tt lock_phase (24.9 ps), model_settling (no figure) and
  model_overshoot (186.6 %) miss: the model overshoots a 100 ps phase step
  by 18.7 % with KI = 7 and the transistors do not overshoot.
* The trials' frequency steps are not linear in the code (0.54 LSB a half
  code, then 0.04), so the start step came out +0.004 LSB against -0.15.
* The lock code run, start run and pair still start under ``uic``.
=======
The tt run is commit c25ceb7 (02:03 to 02:21), before the DAC and PFD
shunts and ``noopiter``. ss_cold is commit 0f24ffa (02:48 to 03:08),
ff_hot, ss_hot and ff_cold commit 2093192 (03:09 to 03:23, 03:23 to 03:36
and 03:37 to 03:51). A dash is a figure the bench did
not print.

=====================  ==========  ==========  ==========  ==========  ==========
figure                 tt          ss_cold     ff_hot      ss_hot      ff_cold
=====================  ==========  ==========  ==========  ==========  ==========
N without a band       none        13 to 16    8           none        none
bw_min_mhz             2.7251      2.7136      3.0496      1.5232      2.8726
bw_max_mhz             3.4442      3.5936      3.3222      2.3569      3.5781
pm_min_deg             82.21       79.91       82.66       82.17       82.48
jitter_ps              9.5231      \-          5.8208      8.5212      11.7928
relock_us              0.5320      \-          \-          0.5720      1.6440
seq_min_pulse_ps       124.83      166.26      124.44      124.95      124.68
lor_flag_periods       7.01        \-          6.01        6.00        6.01
lor_hold_pct           0.0910      \-          0.0686      0.0335      0.0892
window_misses          0           4           2           0           0
cpu_minutes            17.34       17.05       14.85       17.91       17.75
wall_minutes           17.77       14.54       11.45       12.96       12.83
=====================  ==========  ==========  ==========  ==========  ==========

At tt the jitter splits into ring 4.28 ps (thermal 4.22, flicker 0.74),
bias 8.49 ps (vbn 8.28, vc 1.90), sigma-delta 0.44 ps and pump 0.25 ps.
The same bench at commit 4e70440 (1.5 ps ring step, 2 ps sensitivity
step, 01:47 to 02:01) gave 9.80 ps (ring 4.53), bw_min 2.7453 MHz, bw_max
3.4487 MHz, pm_min 82.26 deg and 15.98 CPU minutes, the simulators alone.

At ss_cold band 15 reaches 3.0724 GHz at code 96 and 3.2467 GHz at code
127, so N = 13 (3.25 GHz) and above have no band. The figures cover N = 8
to 12. The flop's rms phase error came from N = 12, where the jitter
estimate is 7.67 ps (ring 3.54, bias 6.55 with vbn 5.94, sigma-delta
1.78). The relock sweep found no relock from N = 8 to 13 and the
loss-of-reference case failed its start-up lock, so neither printed its
figures. These are the ring's reach at ss_cold, not faults of the logic.

At ff_hot band 0 runs at 2.2094 GHz at code 0, so N = 8 has no band, and
N = 9 locks on band 0 at code 6.21. The relock sweep failed its start-up
lock at N = 8 and printed no relock figure. The jitter there splits into
ring 4.01 ps, bias 4.14 ps (vbn 3.43, vc 2.32) and sigma-delta 0.74 ps.

At ss_hot the jitter splits into ring 5.77 ps (thermal 5.67, flicker 1.04),
bias 6.26 ps (vbn 5.92, vc 2.04) and sigma-delta 0.24 ps, and bandwidth_low
is missed at N = 16 (band 14, code 88.19, Kvco 1.081 GHz/V, f_c 1.362 MHz)
with the pump's top gain code at every N, as in run E. At ff_cold the
jitter is 11.79 ps (ring 6.50, bias 9.78 with vbn 9.49, sigma-delta 1.01)
and the worst relock 1.644 us, over the 1 us stretch row. No deck log of
the five runs holds "Timestep too small".

CPU minutes of the work itself (not in the table): copies of ring decks and
small decks for the step and operating point, about 25.

Five corners in CI: runs S and T
--------------------------------

Run S was .ci/run in a clean clone of commit e3d1e57 (2026-12-24 from 03:52,
HOME empty, CI=true), the first with the blocks of the five-corner work
merged. It was stopped at 04:18, since three benches had failed on the
merge itself rather than on the design:

- The ring bench's deck now ends at its window's last edge (autostop), and
  the pump bench, which runs that deck to its own stop time, stopped every
  lock band run at the seventh edge. The pump bench now takes the autostop
  and its measure out of the deck (``with_stop``, with a test on the ring
  bench's own deck).
- The ring bench's ``window_mean`` now refuses a window outside the run,
  and the model bench's last staircase window ends a rounding past its run.
  A window may now end within a millionth of the run's length past it. At
  ff_cold the model bench's deck stop is written to six digits, which puts
  the window 32 fs past the run, more than that slack, so the model bench
  still stops there in run T. The slack should follow the digits of the
  deck's stop time.
- The DAC's long sinks held vc near its code-127 level in the loop bench's
  lock code run (see "DAC cells: units apart against weighted bits").

Run T is .ci/run in a clean clone of commit 438d546 (2026-12-24 from 04:19,
HOME empty, CI=true). It took 95.6 wall minutes (the specification 5382 s,
the faults 324 s) and 698 CPU minutes (``/usr/bin/time``), and 27 of the
specification's 52 items passed. Its figures are in the README's results
table and in doc/datasheet.rst.

CPU minutes each bench printed in run T, beside every other bench on
8 cores ("stopped" where the bench failed before printing):

==========  ======  ======  =======  =======  ======
bench       tt      ss_hot  ff_cold  ss_cold  ff_hot
==========  ======  ======  =======  =======  ======
ring        22.4    23.6    stopped  38.6     25.9
model       21.5    22.1    stopped  20.5     18.8
loop        75.4    stopped stopped  stopped  76.0
pump        7.4     8.1     9.0      10.0     10.1
pump_match  1.7     0.7     1.2      1.4      1.0
dac         2.9     1.8     3.2      3.2      3.1
divider     16.6    16.8    16.2     18.0     16.3
pfd         3.3     3.4     3.2      2.9      3.0
bbpd        0.6     0.6     0.6      0.6      0.5
gate        0.1     0.1     0.1      0.1      0.1
bias        0.0     0.0     0.0      0.0      0.0
==========  ======  ======  =======  =======  ======

The flow took 51.8 and the logic bench 9.4 CPU minutes. Every bench is over
its budget except the gate, flop and bias decks. The ring bench is held at
a 2 ps step, since larger steps stop on nan iterates at fast, lightly loaded
nodes (the buffer's dummy output and the divider cell's outputs), and the
loop bench's transistor pair runs at the same 2 ps. signoff starts runs in
the order of the rows that read them, so the loop bench, whose rows follow
the ring, pump, gate and model rows, started between 18 and 28 minutes into
the run and ended the specification check at ff_hot.

What run T found beyond the listed misses:

- The loop bench's start run at ss_hot stopped with "timestep too small" at
  7.0 ns, and its early pair run at ff_cold stopped the same way. The
  present bench had not been run at ss_hot before, and at ff_cold its pair
  had stopped before as well.
- At ff_hot the loop locks in band 4: lock phase 4.93 ps, 13.6 ppm, and the
  transistors settle in 116 against the model's 144 ns (24.1 %).
- At tt the settling run, now started from an operating point, ends 26.9 ps
  from zero after 300 ns with the fixed gear KI = 7, and the model settles
  in 288 ns. Run R's 12.7 ps came from the start that kicked the bias.
- bias_iu_rl misses at ff_hot (7.507 mV), which also leaves the bias fault
  with nothing to catch.

The weighted DAC at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dac bench ran once at ff with 0.665 V and 125 C (``signoff sim
signoff/farin.toml dac --corner ff_hot --at vdd=0.665``, commit 06ff888,
2026-12-24 06:00, 2.54 CPU minutes): dn_headroom 99.2 mV, vc_pole 4.67 ns
and dac_carry_step 1.86 LSB are met, and dac_monotonic misses at -1.55 LSB
as at every corner. The runs with the passives against the transistors were
started as ``--at rscale=0.85,cscale=0.85``, which signoff takes as a list
of values for rscale alone, so they were stopped and give no figure. The
passive crossings of the DAC are not run.
