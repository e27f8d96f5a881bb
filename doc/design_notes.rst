Design notes
============

Each note records one failure met while building a block or its bench, with its
cause and its fix. An open note says so, and its row stands in the pending
list. Runs named by a letter are clean-clone runs of ``.ci/run``, recorded
under Run records with the bench runs that the README cites. Other runs are
named by date and start time (UTC), and most shared the machine, so their CPU
minutes read high.

Ring oscillator
---------------

Each of the nine stages is an NMOS pair (nfin 48) over a tail mirrored from
vbn, with diode-connected PMOS loads switched with the tail slices and a
vc-controlled latch (slvt PMOS, nfin 4, l 40n) whose clamp follows vc, so the
frequency rises as vc falls. The skewed inputs come from two stages back, in
normal polarity when fast = 1 and swapped when slow = 1.

First ring
~~~~~~~~~~

Ring far too fast (vco_quick at tt, first cut)
   With minimum-length devices the stage acted as a rail-to-rail latch whose vc
   clamp moved the PMOS gate one for one (7.7 to 19.6 GHz, about 40 GHz/V). The
   pair and loads went to l = 40n and the latch was split into a small
   vc-controlled half and a fixed half.

Slow group stopped at high vc (first cut)
   The swapped skewed pull-ups fought the pair while the latch was at full
   strength, so the tail could not flip the stage. A 24-fin tail slice is
   switched in by slow.

Gap between fast trim 0 and 1 (runs A and B)
   Frequency is concave in tail current when the PMOS pull-up sets the rise
   time, so the first trim overlapped by -6.2 %. A 3-fin trim unit gave +3.05 %
   at tt (3.50 % in run B) until the second ring (design review T1).

Slow start of the fast trim 0 band at ff_cold (run B)
   Started from rest at code 127, the band's stage phase wandered from 10.7 to
   27 degrees and its frequency crept from 3.32 to 3.60 GHz, one mode error.
   The second ring starts every band from rest and from a 60-degree seed (0
   mode errors in run T where the ring bench ran).

Second ring
~~~~~~~~~~~

Triode PMOS loads did not track the tail (build/dev, 2026-12-22)
   PMOS loads with their gates on vss moved 2.5 to 1 in conductance across
   corners against a bias-set tail (band 15 at 2.5 GHz at ss_hot, 9.6 GHz at
   ff_cold with the swing collapsed). Diode loads, which set their own swing,
   replaced them.

Latch control without effect
   A mirror limiting the latch's source current left band 0 at 1.699 to 1.710
   GHz over the codes at tt, since the latch's high side draws current only in
   transitions, so the latch is clamped on its gates. Without a bleed those
   gates were pumped near vc through the gate-drain capacitance (no change from
   code 0 to 32), so a 200 kOhm bleed to ground makes the clamp follow vc.

Band 15 stopped at code 0 (tt and ff_cold)
   With a 32-fin pair the loop gain fell under one and the ring settled to a DC
   state (outputs at 0.41 V, tail at 0.09 V). A 48-fin pair and slvt control
   devices restarted it.

Swing collapse at band 0, code 127, ff_cold
   With a 6-fin vc latch the swing fell to 0.11 V about a 0.68 V common mode
   and the buffer's inverter front end stuck high. The latch went to 4 fins
   (0.21 V swing) and the buffer got a pair front end, since the ring's common
   mode moves between about 0.45 and 0.65 V.

Windows of the fast group (ring bench runs 1 and 2, tt, 2026-12-22)
   The fast group's spans of 0.35 to 0.45 GHz did not reach across steps of
   about 0.21 GHz, so run 1 gave a window margin of -10.5 % at the band 9 to 10
   handover. After scratch decks E1 to E6 (build/dev), run 2 (commit c65ef46,
   latches with 1 kOhm and 7 fF source resistors and a group slice of 14) gave
   16.4 %, and the group slice went to 13 tail fins and 20 load fins (commit
   a488b0a).

vc span halves at ss_hot (open, ring bench run 3 and run T)
   The clamp level, vc less the slvt threshold, moves the latch less at 125 C,
   so the vc span at ss_hot is about half of tt's (band 0: 0.44 against 0.91
   GHz), and the band 9 to 10 handover kept a margin of 0.85 % in run 3 (commit
   a488b0a) and 0.73 % in run T. A corner-steady span is not built.

Kvco is not flat (open, ring_kvco_flat)
   The vc latch acts partly as a conductance beside the diode loads, whose
   capacitance grows with the band, so the span falls from about 1.4 GHz at
   band 0 to 0.4 to 0.9 GHz at band 15, and the spread is 33.57 % at tt, 26.28
   % at ss_hot and 57.90 % at ff_cold against the plan's 20 %. The per-band
   pump gain carries the difference.

Ring slower cold than hot (open, ring_calibration)
   The tails mirror a beta multiplier whose current rises with temperature, so
   ss at -40 C is the ring's slow corner (band 15 at 3.07 GHz at code 96, pump
   bench, 2026-12-22). Run T gives band 15 at 3.246 GHz at code 127 at ss_cold
   and band 0 at 2.209 GHz at code 0 at ff_hot. The calibrated ring of design
   review V1 and W2 is not built.

Windows counted in output edges (run Q)
   In run Q the 3 ns window held two rising edges at 0.82 and 0.90 GHz (band 0
   code 0 at ss with -40 C and at ff_cold with the passives 15 % high), so the
   bench stopped before judging a row (design review V7). Every ring run now
   ends at the last edge of its window (``autostop``), the fourth to the
   seventh buffer output edge from rest and the sixth to the ninth from the
   seed, and a ring slower than 0.4 GHz fails on too few edges.

Steps past the buffer's edges (open, cpu_budget)
   The buffer's dummy output inverter (nfin 4) drives only its 0.15 fF wire
   load, the deck's fastest node, and at a step well above its time constant a
   Newton iterate there goes nan and the deck stops with "Timestep too small"
   on the matrix's first node (see CI and tools). The step cap this forces
   keeps the ring bench over its 20-minute budget (22.4 to 38.6 CPU minutes a
   corner in run T), although each code runs 10 ns from its own operating
   point. Copies of tt's band 11, code 64 deck (2026-12-24).

   At 5 ps as built it stopped at 182.5 ps, also with the bias cell after the
   buffer or as sources (on vc) and with the buffer kept with 1 fF on out and
   no divider or gate, and at 2.45 ns with 1 fF on the buffer's bp and bn. It
   ran to 5 ns with the buffer, divider cell and gate taken out, with the
   buffer's dummy output inverter taken out, and with 0.3 fF or 1 fF on the
   dummy output ``dum``. As built it stopped at 184 ps at 3.3 ps and at 3.44 ns
   at 4 ps, and ran to 5 ns at 3 ps. With 1 fF on ``dum`` and a 5 ps ceiling
   all 96 tt decks ran in 10.38 CPU minutes against 16.69, but ss_cold and
   ff_hot stopped, and the bench so built (commit 73b22c9, reverted in f5ab4ad)
   stopped at band 0 code 96 on ``xbias.nb`` (2026-12-24 03:35). On 2026-12-23
   a 4 ps step with reltol 2e-3 stopped 50 of the 96 tt decks, and a 6 ps step,
   ``bypass=1`` and KLU did not help. With chgtol 1e-16 and 1 fF x cscale on
   ``dum`` (ring@f748d95) decks at 50 steps a cycle with no cap still stopped
   at a buffer edge (tt band 0 code 0 at 15 ps, band 8 code 64 at 10 ps, ff_hot
   band 3 code 127 at 5 ps), so the ring bench's cap of 2 ps in run T is now 3
   ps:

   =========  ======  ======  =======  ========  ======  ======
   Run        f_low   f_high  overlap  window    tail V  CPU
   =========  ======  ======  =======  ========  ======  ======
   tt, 3 ps   1.3267  5.1113  10.437   33.10     0.1972  13.45
   ff_hot     2.2082  8.2284  12.570   -122.28   0.2179  19.94
   ss_hot*    1.2284  4.2299  5.966    0.38      0.1693  10.73
   ss_cold*   0.8164  3.2361  17.992   -1085.71  0.1761  27.78
   =========  ======  ======  =======  ========  ======  ======

   Rows marked * ran at a 5 ps cap. At tt the 3 ps step moves f_high by -9.7
   MHz against run T's 2 ps (about 1.6 codes of band 15). The model bench's
   ring runs met the same edges (2026-12-22). At 3 ps with one retry at 2 ps,
   11 stopped at tt and 18 at ff_cold, which signoff reads as failed runs. A
   copy of ``ring_band11_32_96`` at ff_cold stopped at the buffer's first edge
   at 3 ps whatever the tolerances, solver, xmu or shunt, and at 2.5 to 2.8 ps
   and under gear at 3 ps, and ran at 2.2 ps or less (gear 2.0 ps).
   ``ring_band8_32_96`` at tt stopped at 5 and 8 ps, even with chgtol 1e-16,
   and ran at 3 ps or less, or at 5 ps with 2 fF on ``dum``. The model bench's
   ring runs take 160 steps a 4.0 GHz cycle (1.5625 ps), and the sensitivity
   run 200 a cycle of its own frequency.

   A profile at five corners (ringcpu, 2026-12-25) found 96 decks a corner at
   the 3 ps cap, 76 to 181 points a cycle, about 80 % of the time in the
   device model and 38 to 68 % of a deck's iterations in gmin stepping at
   ss_cold and ff_hot. Saving only the written vectors (ringcpu@673b60c) cut a
   run's memory from 82 to 18 MB and left its instruction count as it was, and
   KLU took 2 % more. A later start of the rest window saves about a fifth of
   the points but moved window cover at ss_hot from 0.47 to 0.72 and was not
   taken.

Operating point by gmin stepping (closed, ring_op_rerun)
   Each ring deck solved its own operating point by source stepping, and at
   ss_cold, ff_hot and ff_cold, where the divider cell's dynamic nodes have no
   static path, the bench ran a failed deck again by gmin stepping and kept
   gmin stepping for the rest of the process. Single decks timed with
   ngspice's ``rusage`` (copies of the bench's decks, 2026-12-26) put the
   operating point at 4 % (band 0, code 0) to 17 % (band 15, code 127) of a
   deck's CPU at tt by source stepping (340 to 450 Newton iterations) and at
   18 to 43 % at ss_cold by gmin stepping (1700 to 1900 iterations), where a
   failed source stepping cost another 4 s. With the divider cell and clock
   gate held at a solved state, source stepping found the ss_cold operating
   point in 364 iterations, and with every node held Newton found it in 40.

   The bench now solves one operating point for each DAC code and band group
   at a reference band (4 for the slow group, 12 for the fast), in one
   ngspice run with its own order of Newton, gmin and source stepping, which
   makes ten op decks a corner. Each run holds the bias, DAC, divider cell
   and clock gate nodes at that solution with ``.ic`` (no ``uic``), so they
   are fixed during the run's own operating point and free from its first
   time step, and takes the ring and buffer nodes from it as a nodeset. Its
   band and DAC bits come from its own sources, and the device models'
   internal nodes are solved as before. The rest runs then converge by
   Newton in about a dozen iterations at ss_hot and ff_hot, as do most runs
   of bands 4 to 7 and 12 to 15 at the other corners. The seeded runs, and
   at tt, ss_cold and ff_cold most runs of bands 0 to 3 and 8 to 11, still
   take gmin stepping (about 250 iterations against 1700 before), since
   Newton does not find their balanced ring from the reference band's or the
   seed's. Holding the ring's stage outputs as well let a band 0 run at
   ss_cold converge by Newton in 41 iterations, but band 9 still took gmin
   stepping, with the buffer's pair then at a balanced input, and it moved a
   run's frequency by up to 1.4e-4 (ss_cold, band 1, code 127), so it was
   not taken. No deck runs twice, and ff_cold band 2, code 127, which had no
   operating point by any method, now runs.

   The runs below are ``signoff sim`` of the ring bench with two simulator
   slots, on ffda84f (before) and ringop@f7e31b0 (after; at ff_hot
   ringop@58e538e, which changes a comment only), 2026-12-26, on a machine
   shared with other benches. Its load moved the CPU minutes by up to a fifth
   (ss_cold before read 22.76 from 07:08 and 19.28 from 08:17), so the pairs
   marked * ran side by side. Every row figure matched to its
   printed digits but for those shown. Run by run, the frequency, vc, tail
   voltage and power of each deck moved by 1.2e-5 or less at ss_cold, where
   both benches solved by gmin stepping, and by up to 6.6e-5 at tt, 1.3e-4
   at ss_hot and 3.7e-4 at ff_hot, where the old bench had solved every run
   or 46 of them by source stepping. There the divider cell starts from
   another of its leakage-held states, which most likely shifts its
   divide-by-2 and 3 sequence, and with it the load each window cycle sees.
   Two runs of one commit gave the same figures to the last digit (tt, 10.64
   and 10.55 CPU minutes), while two
   runs of the old bench at ff_hot differed by up to 3.2e-5 in a run's
   frequency, since the run that first failed source stepping, and with it
   which runs used gmin stepping, followed the threads' timing.

   =========  ==========  ==========  ========================================
   Corner     CPU before  CPU after   Row figures that moved
   =========  ==========  ==========  ========================================
   tt         12.02       10.64       none
   ss_hot     13.31       11.35       none
   ss_cold *  19.28       15.33       range_low 0.8166 to 0.8167 GHz, window
                                      cover -1068.77 to -1068.72 %
   ff_hot *   14.37       8.14        range_high 8.2284 to 8.2283 GHz, window
                                      cover -122.28 to -122.19 %
   ff_cold    3.14        11.46       no figure (see below)
   =========  ==========  ==========  ========================================

   Over tt, ss_hot, ss_cold and ff_hot the bench took 58.98 CPU minutes
   before and 45.46 after, 23 % less, short of the third sought for CI. The
   first unpaired runs before (22.76 at ss_cold, 20.14 at ff_hot) would make
   it a third. ff_cold now runs every rest deck, which the old bench never
   reached, so its share grows.

Seeded run at ff_cold (closed)
   Before the shared operating point the ring bench stopped at ff_cold on band
   2, code 127 ("no data", no operating point). With it every rest run at
   ff_cold ran, but the seeded run of band 5, code 64 stopped at 0.17 ns with
   "timestep too small" on ``xbias.nb`` at the 3 ps step, so the bench
   printed no figure. A copy of that deck with the old start (the bias hint
   and gmin stepping) stopped at the same time on ``d2``, so the step, not
   the start, is the cause, as on divider@4dfb538. Seeded runs now take a
   2.5 ps ceiling. On ringop@ff8fd9d the ring bench ran whole at five corners
   (``signoff sim``, 2026-12-26 from 08:39, five benches and a loop bench
   sharing the machine): at ff_cold range_low 1.4259 GHz, range_high 6.1186
   GHz, overlap 18.456 %, window cover 121.45 %, tail 0.2415 V and 0 mode
   errors, every other corner's figures as on f7e31b0, in 10.4 (ff_hot) to
   19.4 (ss_cold) CPU minutes.

Bias
----

The bias cell is a beta multiplier whose vref passes ``Rf`` = 2 MOhm onto
``Cref`` = 2 pF and whose vbn passes ``Rfn`` = 400 kOhm onto ``Cbn`` = 10 pF. A
power-on bypass shorts the filter resistors until por crosses half the supply,
about 1.3 us at tt.

Bias noise on vc and vbn (model bench at ss_hot, 2026-12-22)
   The DAC's unit currents are vref over resistors, so vref's noise reached vc
   unfiltered and the bias share of the jitter was 19.9 ps (15:12). vref became
   the replica node through Rf onto Cref (a 40 kHz corner at tt, no DC drop),
   and the share on vc fell to 1.83 ps (21:35, commit 1c26dd1). vbn's noise,
   turned into frequency at -7.73 GHz/V, then gave 16.56 ps, and 12.4 ps at tt
   behind 2 MOhm and 2 pF (21:57), since below the crossover the filter's share
   is kT/C whatever R is. Cbn went to 10 pF with Rfn 400 kOhm, which gave 2.56
   ps on vbn at ss_hot (22:14).

Filtered vref started low (bias bench, 2026-12-22)
   The replica's 1 uA charges Cref through Rf, so the start from zero gave vref
   0.273 V against 0.380 V at tt. A power-on bypass (``Rpor`` 1.9 MOhm charging
   ``Cpor`` 1 pF, an inverter driving ``Mor``) shorts Rf until por crosses half
   the supply, at nfin 8 since nfin 2 could not pass the replica's start-up
   surge (vref 0.365 V at tt). Its crossing current shows in the bias bench's
   power (39.7 against 38.3 uW at tt).

Bias sets the jitter (open, run T)
   At tt the bias on vbn gives 8.51 ps of the 9.55 ps estimate and the ring's
   own device noise 4.31 ps (run T). The fix of design review X1 is not built.

Bias hint at ff_cold (first ring and run D)
   The first ring's decks stopped with "timestep too small" on vbn at ff_cold
   (code 127, every node nan), so the benches set ``.nodeset v(vbn)=0.35`` and
   the ring decks carry a 10 GOhm shunt on every node (band 0's top at tt moved
   by 0.012 %). Behind the 400 kOhm filter the multiplier's node is ``nb``, and
   in run D the ring, DAC, pump and loop benches found no operating point at
   ff_cold ("trouble with node xbias.nb"), while the vbn filter's off bypass
   left a singular node at -40 C in the DAC's operating points. The hint names
   ``v(xbias.nb)`` as well, and the DAC decks carry a 10 GOhm shunt. In the
   model bench ``pump_currents`` at ff_cold (2026-12-23 03:30) ended in
   "Transient op failed" on ``xbias.nb`` and the DAC curve deck at ss_cold
   (2026-12-24) met a singular matrix on ``xbias.mob``, so its pump currents,
   DAC and PFD decks carry ``rshunt=1e10`` (currents moved under 0.1 %). At
   ss_cold a nan iterate of the plain Newton start then seeded every later
   homotopy, so the ring, sensitivity and PFD decks set ``noopiter`` (band 4
   the same to 1e-9 either way).

bias_iu_rl at ff_hot (open, run T)
   Iu*R_L is 7.507 mV at ff_hot against the 7.5 mV ceiling and 6.253 mV at
   ss_cold, 0.05 mV above the floor, since the reference is half the supply
   over Rr (5 % each way from the supply alone) and the passives sit at 0.85 at
   ff_hot. The miss leaves the planted bias fault nothing to catch. The tail
   reference trim with its shaped temperature coefficient is not built.

Bias cell at the crossings (2026-12-22)
   Iu*R_L was 6.253 mV at ss with -40 C, 6.744 mV at ff with 0.665 V and 125 C,
   6.625 mV at ss_hot with rscale 0.85 and 7.081 mV at ff_cold with rscale
   1.15. signoff refuses cscale on the bias deck, which never names it, so the
   filter capacitors were not moved at the passive crossings.

Bias deck measures in a control section
   The deck's ``.meas ... param`` lines fail in a control section
   ("insertnumber: fails"), so the deck measures with control-section commands.

Divider
-------

The divider is a chain of four 2/3 cells (div23_cell) with kit cells for the
retiming and the duty.

Dynamic nodes without a static path (open, divider_keepers)
   The TSPC cells' dynamic nodes have no DC solution, so the model bench's
   first divider deck stopped with "Transient op failed, timestep too small"
   (tt, 2026-12-22 16:06), and the divider decks start with ``uic`` or a
   nodeset and skip the first output edge. In the ring decks the buffer output
   sits low, and with the clock low ``a``, ``b``, ``fmz``, ``fanz``, ``fbnz``
   and ``fmnq`` are held by leakage alone at -40 C, so the ff_cold deck of band
   2, code 127 finds no operating point by any method (2026-12-24) unless the
   cell is taken out or clocked from VDD. A ``.nodeset`` of the clock-high
   state ran every ff_cold deck (commit 696425e) but broke ss_cold (band 0)
   and, in the gmin stepping decks alone (commit 64049ee), ff_hot band 15 code
   32, so it was taken out. In scratch copies 100 MOhm to vss on a, b and fmz
   converged at ff_hot, ss_cold needed one on every internal node, and ff_cold
   band 2 code 127 failed with both (the a loop sits at 0.35 V at tt). Source
   stepping (``gminsteps=0``, 341 Newton iterations against 2611 by gmin
   stepping on one ss_hot deck) found no operating point at ff_cold (band 0,
   code 0), at ss_cold band 0 (every code) and in 38 of 80 rest decks at
   ff_hot, each of which converges without the cell, so the ring bench reran
   such a deck with gmin stepping and kept it for the rest of the process
   (ss_cold, ff_hot and ff_cold in run T) until its runs shared one operating
   point a code and band group (Ring oscillator, operating point by gmin
   stepping). The keepers tried are under Review repairs.

Clock edge at ff_cold (first cut)
   The divider bench stopped with "timestep too small" in the kit inverter
   driving its clock at ff_cold. The clock is driven through 1 kOhm with 20 ps
   edges.

Duty 4/N below N = 16 (divider bench at tt, 2026-12-22)
   The last cell's output is high for four input periods, so the duty was 4/N
   (26.7 % at N = 15) and the duty rows failed below N = 10 (design review
   R12). Below N = 16 kit-cell copies of the retimed pulse, delayed by half,
   one and one and a half c1 periods and gated by n1 or n2, hold the high phase
   for 4, 5, 6 + n0 and 7 + n0 input periods (44.4 % at N = 9 and 53.8 % at N =
   13 at worst). The output edge came 117.0 ps after the input against 98.0 ps
   (tt, scratch deck) and power at N = 16 rose from 16.8 to 28.7 uW. Run T
   meets both duty rows at five corners.

One transient for every ratio (2026-12-24, commit 0433282)
   The deck runs every ratio in one transient. At 50 steps a cycle (4.17 ps) it
   stopped at ff_cold on clk at 3.593 ns, the step collapsing to about 5e-24 s,
   so it steps at 100 a cycle (2.08 ps, 11.3 to 12.1 CPU minutes a corner). A
   hand deck at 50 a cycle with chgtol 1e-16 stopped on clk at tt and ss_cold
   with the old and the keeper cell alike, so the uic start looks like the
   cause. chgtol raised the CPU at ff_cold from 10.19 to 11.68 minutes with the
   same figures (divider@896f58d).

   At ff_cold and 4.17 ps (to 6 ns) it stopped on clk at 3.593 ns as built,
   with itl4 = 100, reltol = 1e-4 and trtol = 100, with abstol = 1e-10 and
   vntol = 1e-5 or gmin = 1e-10, and with Sparse in place of KLU, at 4.030 ns
   with the clock source resistor at 1 mOhm, and at 1.093 or 2.380 ns with 5 fF
   or no wire capacitor on clk. Gear on the whole deck stopped at tt (6.560
   ns), ss_cold (3.668 ns) and ff_cold (36.44 ns), and chgtol = 1e-16 C on the
   whole deck at ff_cold at 78.93 ns.

   A cut of the deck's CPU failed (divcpu, 2026-12-24). At 50 steps a cycle
   the present deck stopped at ff_cold at 78.929 ns, 59 ps into the N = 13
   segment, as cell 2's fmz rose 0.41 V in one step, and at 60 a cycle at
   23.43 ns. Four periods a segment miscounted 18 to 20 times from N = 12
   on, since cell 3 had sampled its old ratio bit when cells 1 and 2 took
   the new ones. Saving two vectors alone left the CPU as it was.

Tap for the watchdog (tapport@62af2ef, not landed)
   The second cell's output through an INVx1 and an INVx2 as the analog top's
   tap_clk met every divider row at five corners, and the loop's watchdog on
   it armed with no flag at tt (15.48 ps). With it the start run at ss_hot no
   longer stopped, so the loop bench ran whole there (lock_phase 20.25 ps,
   76.8 CPU minutes) and run W took 109.2 minutes, so it was taken out.

Fourth cell's edge stops the loop's whole top (open, runs R, T and V)
   The loop bench's start run stopped with "timestep too small" at ff_cold in
   run R (4.245 ns) and at ss_hot in runs T and V (7.0 ns, ``vddl#branch``
   named), and the early pair run at ff_cold in runs T and V (24.1 ns). Every
   stop lay 0.15 to 0.25 ns into a divider cycle, where ``c4`` of the fourth
   2/3 cell and the AO22 select rose. That cell has p tied low, so its
   ``fbs0`` and ``fbs1`` float for good (design review X4), and tolerances,
   gear, shunts and the logic's pins held through 1 kOhm did not move the
   stop. A static divide-by-two in the fourth place (the static flop below
   with QN to D, clocked by ``c3``, m4 its QN, divstatic@e1567a7) removed the
   stop: the start run at ss_hot ran to its end, and the loop bench ran whole
   at ss_hot and ff_cold (see Run records, 2026-12-25). It is not landed,
   since with the loop whole at those corners CI would take about as long as
   run W (divider_static).

Kit flop without an operating point (loopop@1275ce9, open)
   In the whole top at tt one kit DFFHQNx1 made the operating point fail even
   with its clock and D tied low and 100 MOhm on ten of its nodes. A
   transmission-gate master-slave flop whose feedback inverters are always
   driven (spice/static_flop.sp on divstatic@c203f95) replaced the four kit
   flops there and, with the divide-by-two, met the divider rows at five
   corners in 8.7 to 10.2 CPU minutes a corner against 16.0 to 17.6 in run V.
   The divider alone still has no operating point, on the 2/3 cells' a loop
   (``x1.fapu``) and on extracted kit gates at ff_cold and ss_cold.

Static flop's feedback at ff_cold (divstatic@06c4e81, not landed)
   That branch did not reach the present checkout, and the flop was rebuilt.
   As the divide-by-two, flops with l = 20n feedback stopped the divider deck
   at ff_cold on ``clk`` with the step at 2.6e-24 s: at 145.7 ns with a local
   true clock, at 13.196 ns with the input as the true clock, at 3.196 ns as
   a clocked-inverter flop and at 6.53 ns with only the feedback inverters at
   40n. The first two ran ff_cold with a 2/3 cell in the fourth place. With the
   feedback inverters and gates at l = 40n the divider rows met at five
   corners (count errors 0, duty 44.47 to 44.59 and 54.32 to 54.82 %), but
   the model bench's divider deck stopped on ``clk`` at ff_cold (run Y). A
   copy of that deck ran to its end with the feedback at l = 60n, and with a
   2/3 cell in the fourth place. At 60n (divstatic60@346ab05) the divider
   rows met at five corners (count errors 0, duty 44.47 to 44.58 and 54.32
   to 54.81 %, 13.0 to 13.6 CPU minutes, ``signoff sim``, 2026-12-25 23:02);
   the loop and model benches have not run on it.

PFD, sampling flop and clock gate
---------------------------------

The PFD is tri-state with TSPC stages and keepers, and its reset pulse must
outlast the pump's DN turn-on.

Sampling flop edge and offset (bbpd bench at tt, first cut)
   Five inverters on the capture clock made the flop sample on the inverted
   reference, so the count is even. The capture then came about 47 ps after the
   reference edge, before the nfin-1 master had settled (-4.5 ps of offset),
   and two l = 40n delay stages and an nfin-2 master with a matched dummy
   brought it to -0.5 ps.

PFD reset pulse against the pump's turn-on (pfd bench, 2026-12-22)
   With the pump and the acquisition flop as its load the pulse was 40.5 ps
   against a DN turn-on of 50.0 ps (-9.5 ps). Two nfin-1 inverters in the reset
   path gave 52.8 ps (+2.8 ps) at l = 20n and 60.9 ps at tt with l = 40n. In
   run T the margin is thinnest at ff_hot (2.232 ps) and ff_cold (2.468 ps).

Turn-on runs paired the wrong edges (pfd bench, 2026-12-22)
   A run started with UP high at a skew of -150 ps paired each fb edge with the
   previous reference edge (DN turn-on 37.9 ps). The other input now gets one
   edge at 0.5 ns and is then held.

pfd deck on the pump's old ports (run C)
   The pfd bench failed at every corner, since its deck still used the pump's
   port list without the gain bits. The deck ties the gain code to 4, and then
   gave a margin of 10.3 ps at tt and 22.5 ps at ss_hot. The pump bench's cell
   list likewise lacked div23_cell and clock_gate, which the ring's lock band
   runs had gained ("unknown subckt"), and both are listed.

Operating points of the PFD, flop and gate at -40 C (2026-12-22)
   The flop's slave latch is bistable while its clock is low, and the gate's
   stack nodes float between off devices with clk high and en low, so the PFD,
   flop and gate have no DC solution at ff_cold and their benches start from
   ``uic``, a nodeset or initial conditions. With the pump's gain ports in its
   load the pfd bench found no operating point at ff_cold under a 1 TOhm shunt,
   and under 10 GOhm gmin stepping landed with up high, so the bench holds up
   and dn low by ``.ic``, starts the flop with its output high and uses 10 GOhm
   (about 70 pA at 0.7 V). The bbpd bench at ss with -40 C also uses 10 GOhm,
   and the model bench's flop deck (ff_cold, 2026-12-22 22:27) starts from zero
   at every corner. The pump bench's spur decks (2026-12-22), with ref and fb
   low and the PFD's TSPC nodes held by keepers alone, found no operating point
   at some seeds (seed 3 at tt, seeds 4 and 5 at ff_cold with the passives at
   1.15, seed 1 at ss with -40 C). They solve with kit inverters holding UP and
   DN low in place of the PFD and start from ``.ic`` on every node, since under
   ``uic`` the inner nodes pulled vc 6 mV down.

bbpd deck at the passive crossings (2026-12-22)
   The passive crossings stopped before any simulation ("the deck of bench bbpd
   never uses {rscale}"), so the three pulse sources reach their kit inverters
   through 1 kOhm scaled by rscale. The offset moved from -0.51 to -0.06 ps at
   tt, within half of the sweep's 1 ps step.

Dead-zone figure moves with the step (pfd deck at tt, 2026-12-24)
   pump_gain_1ps_pct compares charges 2 ps apart, so the step's noise shows in
   it: 100.73 % at 0.5 ps, 99.16 % at 1 ps, 86.74 % at 2 ps and 135.56 % at 4
   ps (83.70 % at 4 ps with chgtol at 1e-16 C, while 2 ps with it stopped at
   7.0 ns). The deck keeps its 1 ps step and uses KLU (same figures at tt).

bbpd deck step (2026-12-24, commit 89ec3a9)
   At 4 ps the bbpd deck stopped at ff_cold on refs (7.026 ns), and at 2 ps at
   ss_cold (20.99 ns), also with gear, another xmu or 10 fF on the source
   nodes. With chgtol at 1e-16 C it ran at all five corners at 4 ps, within
   0.05 ps of the 1 ps runs' offset.

Flop offset over mismatch seeds (bbpd bench, 2026-12-24, commit fdbc119)
   The offset read -0.05 to -0.105 ps in run T, the cell's symmetry alone
   (design review X7). ``benches/bbpd.py`` now runs the flop's deck without
   mismatch and for each of the DAC's five seeds, every transistor of the cell
   drawing delvtrand at sigma_vt/sqrt(nfin), computes offset and flips in
   Python from the sweep's printed skews and decisions, and reports the seed
   offset farthest from zero and the flip count farthest from one. The corners
   ran one after another:

   =======  =======  ======  ======  ======  ======  ======  ======  ===
   corner   nominal  seed 1  seed 2  seed 3  seed 4  seed 5  worst   CPU
   =======  =======  ======  ======  ======  ======  ======  ======  ===
   tt       -0.050   -0.030  0.950   -0.040  -0.070  -0.040  0.950   2.8
   ss_hot   -0.085   0.935   0.940   -0.065  -0.095  -0.075  0.940   3.1
   ff_cold  -0.055   -0.030  -0.030  -0.050  -0.090  -0.050  -0.090  3.5
   ss_cold  -0.105   -0.085  0.910   -0.115  -0.125  -0.080  0.910   3.5
   ff_hot   -0.055   -0.020  -0.005  -0.030  -0.075  -0.045  -0.075  3.0
   =======  =======  ======  ======  ======  ======  ======  ======  ===

   Offsets are in ps and CPU in minutes. Every run flipped exactly once, and
   the sweep resolves the offset to its 1 ps step. Every seed's decision lies
   between about -0.6 and +1.5 ps, in the nominal cell's interval or the next
   one up. The skews, measured past the source inverters, run from -12.65 to
   +11.35 ps at the ends, since the reference source drives two inverters and
   each fb source one.

Charge pump
-----------

The pump's current is Icp = N*Iu*g with g = (3 + k)/7 from the gain code k. Iu
comes from 3 + k copies of the DAC's unit cell switched by the gain bits into a
PMOS mirror (l = 320n) and a degenerated NMOS diode (vbg). A matching amplifier
holds a replica branch at vc and moves the DN gates, and the pulse guard turns
the pump off once exactly one of UP and DN has been high for its timer.

DN current moved with vc (first cut)
   A plain PMOS source lost 22 % between 0.4 V and 0.1 V of drain-source
   voltage even at l = 160n, so a replica branch is held at vc by a matching
   amplifier on the DN gates. The first amplifier (resistor loads, a source
   follower) held it 15 to 30 mV off vc (5 to 13 % mismatch), and a symmetric
   one with mirror loads and a series RC on the DN gates replaced it.

DN leakage at ss_hot (first cut)
   Unselected DN cells leaked through lvt select switches at 125 C, adding
   about 9 % at N = 8. The select switches are rvt.

Idle currents sank charge at zero error (loop bench at tt, first loop)
   The phase error went from +100 ps through zero to -330 ps, since the DN idle
   current was dumped into a diode near 0.41 V and the large steering node hd
   charged from there to vc on each pulse (0.9 fC a cycle at zero error). Both
   idle currents go to vx, which gave 0.34 fC a cycle (into the replica's node
   they raised DN to 177 uA).

Weak vx follower (pump bench, first loop)
   A one-unit tail (about 0.9 uA) could not absorb the idle current of the side
   held off, so vx ran away from vc (5.44 % mismatch at N = 8 at ss_hot). A
   16-fin tail with a wider pair gave 3.90 % there.

Pump gating nodes at ff_cold (loop start state, first loop)
   With the pump disabled the nodes below the en and guard devices sit between
   two off rvt devices (about 16 pS at -40 C), so the start-state operating
   point failed at ff_cold. The devices on en and guard are lvt (guard cut-off
   0.5 to 2 ps earlier).

Node name clash (2026-12-22)
   The guard's stack node g1 clashed with a new gain port, so UP stayed off at
   k = 0 and 4. It is gk now.

Gain reference moves with temperature (open, pump_gain_drift)
   Iu*R_L moves about 10 % between ss at 125 C and -40 C, and the gain ratios
   come out near 3.16 and 9.66 sevenths against 3 and 10, because the drain
   voltages of the two PMOS copies move apart with temperature. A longer mirror
   (l = 320n against 80n) did not help and a cascode does not fit at 0.665 V,
   and the band table's Kvco count takes the drift out of f_c. Hand decks of
   the bias and pump at N = 1 (2026-12-22):

   ======================  =======  =======  =======  ========
   Iu*R_L (mV)             k = 0    k = 4    k = 7    g ratios
   ======================  =======  =======  =======  ========
   tt                      2.84     6.27     8.66     3.16, 9.66 sevenths
   ss 0.665 V 125 C        2.98     6.29     8.51     3.32, 9.47
   ss 0.665 V -40 C        2.55     5.68     7.85     3.14, 9.67
   ff 0.735 V -40 C        2.92     6.50     9.03     3.15, 9.72
   ======================  =======  =======  =======  ========

   The pump bench gave Iu*R_L at k = 4 of 6.11 mV at tt, 6.04 at ss_hot, 6.33
   at ff_cold and 5.53 at ss with -40 C (2026-12-22), and pump_match gain
   ratios of 3.17 and 9.65 sevenths at tt, 3.28 and 9.49 at ss_hot, 3.16 and
   9.71 at ff_cold, 3.15 and 9.66 at ss_cold and 3.30 and 9.55 at ff_hot
   (2026-12-24).

Guard cut-off and timer (pump bench, loop bench at tt and run C, 2026-12-22)
   The cut-off was 236 / 252 ps (UP / DN) at tt and 334 / 358 ps at ss_hot,
   half of it the 40 kOhm by 4 fF timer and half the rvt gates of the detector
   and gating, now lvt. On NOR(up, dn) the timer also cut an error plus the
   PFD's reset pulse (-1.028 fC at +100 ps against -1.739 fC at +40 ps, and the
   settling run's error grew from +101.9 to +532 ps in 300 ns). The timer
   charges only while exactly one of UP and DN is high (a static XNOR) and is
   21 kOhm by 4 fF (22k gave 181 / 199 ps at ss_hot). A lone pulse is cut about
   20 ps early, so beyond about 75 ps of error at ff_cold and 105 ps at tt the
   charge is the cut-off's.

   ========================================  ==========  ==========  ==========
   guard, timer (UP / DN)                    tt (ps)     ss_hot      ff_cold
   ========================================  ==========  ==========  ==========
   NOR(up, dn), 20k 4f (before)              119 / 133   not run     87 / 99
   XNOR(up, dn), 20k 4f                      125 / 139   172 / 191   91 / 102
   XNOR(up, dn), 21k 4f (kept)               128 / 142   176 / 195   93 / 105
   ========================================  ==========  ==========  ==========

PFD decks stop at 5 ps or more (pump bench, 2026-12-22 and 2026-12-24)
   At 5 ps every PFD transient at ff_cold stopped at its first reference edge
   (1.0325 ns), also with 20 fF on vbn, a 10 GOhm shunt or gear, and at tt the
   PFD alone stopped the same way unless its evaluate stages or output
   inverters were taken out, while the bias nodes stayed put to 1 uV. The PFD
   decks run once at 2 ps, about half of the bench's time.

No lock band at 4.0 GHz (pump bench, ss with -40 C and ss_cold)
   At ss with -40 C band 15 reaches only 3.07 GHz at code 96 (see Ring slower
   cold than hot), and the bench stopped. The lock point is then the largest
   N*fref that band 15 reaches at code 96, logged, with ``lock_n`` printed (N =
   12 at ss_cold), and the matching rows come from ``pump_match``, the currents
   deck alone.

Pump bench time (2026-12-22 to 2026-12-24)
   The bench took 11.7 to 21.6 CPU minutes a corner with the unit-cell DAC and
   5.81 to 7.60 on 2026-12-24, with a lock search in strides (commits 8aeb055
   and b468c51), 3 ns ring runs (within 31 ppm of 5 ns) and spur decks of two
   settling cycles (within 0.15 dB). Source stepping ended at NaN in the
   pump_match deck at ff_cold, so it keeps gmin stepping.

Pump's ring runs at ff_cold with the gate's report (first clean-clone run of 54915a0)
   The pump bench finds its lock point on the ring bench's deck, which holds
   the clock gate. With the gate's closed report on its latch node, the
   deck's own operating point at ff_cold failed by dynamic gmin, true gmin
   and source stepping, and the transient stopped at its first point on
   ``xbias.nb`` (band 11, code 96), so ref_spur and the pump rows had no
   figure at ff_cold. The same deck with the gate as before solved by dynamic
   gmin stepping. The pump's ring runs now start from the ring bench's shared
   operating point for the code and band group, as the ring bench's own runs
   do.

DAC ---

The DAC holds bit k as one cell of 2^k units (commit 4e70440). The unit is a
one-fin, l = 40n sink degenerated by 625 kOhm with its steering switch, and a
fixed offset sink keeps vc at code 0 about 0.1 V below VDD. It sinks from vc,
which R_L = 10 kOhm ties to VDD with C_p = 0.62 pF. ``spice/dac.sp`` is written
by ``scripts/dac_netlist.py`` and checked against it by ``tests/test_dac.py``.

vc pole over 8.6 ns at ss_hot (dac bench, 2026-12-22)
   C_p went from 1 pF to 0.65 pF, which puts R_L*C_p at 8.60 ns with both
   passives at +15 %, but the dac bench read 8.89 ns at ss_hot, since the DAC's
   steering drains, the offset sink and the ring gates add about 25 fF to vc.
   C_p is 0.62 pF (step_tau_ns 6.46 at tt, 8.50 at ss_hot and 4.69 at ff_cold).
   Run T gives vc_pole 8.502 ns at ss_hot and 8.506 ns at ss_cold.

Merged units broke the loading rules (design review T10)
   The first DAC simulated each bit's 2^k units as one sink, which made a lock
   band run 17 % faster. The units were drawn apart with their own wire loads,
   and delvtrand was checked on one nmos_lvt device (4.14 uA with none, 5.08 uA
   with +15 mV, 3.30 uA with -15 mV at tt). Each model bench ring run then took
   about 55 s against 15 to 20 s, so the model bench measures the DAC's vc
   against code once and drives vc from a source.

Transfer sweep errors (dac bench, 2026-12-22)
   The bit levels came from a control vector of the first operating point's
   plot, gone at the next point, so the alters failed while ngspice exited 0
   and the top codes repeated. The levels are written as numbers, and a line
   starting with "Error" fails the sweep, as do "no convergence", "iteration
   limit", "aborted" and "timestep too small", but not a "singular matrix"
   warning that gmin stepping recovered (ff_cold seed 4).

Time constant misread (dac bench at tt, 2026-12-22)
   The 63.2 % point of the step gave 9.54 ns, because the carry glitch first
   moves vc the wrong way. A single exponential with a free final level, fitted
   from 3 ns after the step, gave 6.54 ns.

DAC cells
~~~~~~~~~

The 127 unit cells doubled every deck that holds them (CI took 122 minutes at
three corners, design review V2), so the DAC became seven weighted cells
(commit 4e70440), each transistor's offset drawn at sigma_vt/sqrt(nfin). Both
DACs ran the dac bench at tt with the same five seeds, which draw different
offsets in the two (weighted 2026-12-24 01:46, units on a copy with
``spice/dac.sp`` of commit 91944ff at 01:49).

=======================  ==========  ==========
dac bench, tt            unit cells  weighted
=======================  ==========  ==========
drop_code0_mv            100.94      100.87
step_tau_ns              6.458       6.460
lsb_mv                   2.3599      2.3588
nominal smallest step    0.957       0.959
CPU minutes              10.57       1.88
=======================  ==========  ==========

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

Steps are in LSB of each seed's end-point line, and near a carry means within
two codes of 32, 64 or 96.

Weighted DAC not monotonic (open, dac_monotonic)
   Seed 3 falls 1.632 LSB from code 63 to 64 at tt, since it draws -5.3 mV on
   the 64-fin sink of bit 6, 2.8 times its sigma of 1.9 mV. A unit sink moves
   about 10 % for one sigma of threshold, which gives the 63/64 step a spread
   of about 1 LSB in either DAC. Run T gives -1.631 LSB at tt and -1.341 to
   -1.9 over the corners. Design review X3 sizes the cause.

Long sinks held vc low in the loop bench (open, run S and dac@5f2e490)
   Sinks of 16 fins and 640 nm a unit quarter each sink's threshold spread, but
   raised vc's time constant to 8.59 ns at ss_hot, so C_p went to 0.58 pF
   (commit ad03fb4). In run S the lock code run, started under ``uic``, saw vc
   at tt fall from 0.445 to 0.296 V, the code-127 level, through its 16 ns at
   code 63, and the bench stopped ("the fit gives no vc for the target
   frequency"). The sinks went back to one fin a unit and C_p to 0.62 pF
   (commit 438d546).

   =======================  ==========  ==========  ==========
   dac bench (2026-12-24)   tt, 0.62p   ss_hot,     ss_hot,
                                        0.62p       0.58p
   =======================  ==========  ==========  ==========
   smallest step, LSB       0.354       0.376       0.376
   largest near carry, LSB  1.216       1.214       1.214
   lsb_mv                   2.423       2.358       2.358
   step_tau_ns              6.526       8.588       8.068
   =======================  ==========  ==========  ==========

   The second attempt (dac@5f2e490) kept the unit's old width-to-length ratio,
   current and degeneration, with the switches at one fin a unit and C_p at
   0.62 pF (8 fins would bring ss_cold's -1.9 LSB only to about 0). Over the
   same five seeds it meets dac_monotonic at five corners, with vc_pole 0.012
   ns inside its limit at ss_hot:

   =========  ===========  =======  =============  ============  =====
   Corner     drop, mV     pole ns  monotonic LSB  carry, LSB    CPU
   =========  ===========  =======  =============  ============  =====
   tt         100.846      6.526    +0.354         1.216         2.23
   ss_cold    93.513       8.540    +0.288         1.244         2.65
   ss_hot     98.176       8.588    +0.376         1.214         1.24
   ff_cold    104.823      4.738    +0.353         1.216         2.80
   ff_hot     110.273      4.747    +0.430         1.194         2.69
   =========  ===========  =======  =============  ============  =====

   It is not landed, since under the loop decks' uic start the large sinks'
   channel charge lifts vref by about 80 mV (0.377 to 0.461 V at tt) for a 4.5
   us recovery through the 2 MOhm filter, and a whole-top run at code 67 ran
   360 MHz off the ring's curve (4.362 GHz, vc 0.284 V), while the sinks'
   source nodes settle in about 0.17 ns. The long sinks wait on loop decks that
   start from an operating point (see Review repairs).

DAC crossings (dac bench)
   The unit-cell DAC ran at the four crossings (2026-12-22), its smallest step
   0.236 LSB at ss with -40 C and its tau 8.56 ns at ff_cold with the passives
   at 1.15. The weighted DAC at ff with 0.665 V and 125 C (commit 06ff888,
   2026-12-24 06:00, 2.54 CPU minutes) gave dn_headroom 99.2 mV, vc_pole 4.67
   ns, dac_carry_step 1.86 LSB and dac_monotonic -1.55 LSB. Its passive
   crossings, started as ``--at rscale=0.85,cscale=0.85``, which signoff reads
   as rscale values alone, were stopped and are not run.

Loop bench
----------

The loop bench runs the specification's two-run form at every corner. The
settling run holds bias, PFD, pump, DAC and flop on transistors with a
behavioural ring and divider, steps the reference by 100 ps and compares the
result with the edge model. The transistor pair runs the whole analog top with
the logic's top in d_cosim, started in lock 40 ps late and 40 ps early, and is
judged on ten reference cycles.

Start state of the whole top (first loop, open, loop_start_internal)
   The divider, the PFD and the clock gate hold dynamic nodes, so the assembled
   top has no DC operating point, and the loop decks start with ``uic`` from
   every node of a small deck's operating point (bias, DAC, idle pump, ring and
   buffer). At ff_cold the lock band runs stopped on the inner node of the
   TIEHI cell driving ``fast``, so the static bits come from sources through 1
   kOhm and the start-state deck carries a 10 GOhm shunt. The lock code run,
   the start run and the pair start under ``uic`` with the models' internal
   nodes and the DAC's source nodes at 0 V.

Supplies started at 0 V (loop bench and run C, 2026-12-22)
   Under ``uic`` vdd started at 0 V, so the pump's Cz (2.5 pF from vz to vdd)
   threw vbl to about 1.0 V and vx sat 52 mV below vc, giving -1.28 to -1.42 fC
   a cycle at zero error and a mean Icp of 4.4 uA against about 11 uA. ``.ic``
   lines start vdd, vddl, every tie and inverter chain at its driven level
   (``tests/test_loop_decks.py``), which gave -0.253 fC and 9.77 uA at tt
   (2026-12-22 20:30, commit 5736a43). From rest the enabled pump's charge at
   zero error settled at -1.43 fC only after six cycles, so the pump runs
   measure after seven and the settling run runs the pump 40 ns before the
   step.

Settling run kicked by the device models' inner nodes (run tt1, 2026-12-22)
   BSIM-CMG's internal nodes (1784 of the 2474 of the tt bias point) take no
   ``.ic`` and start at 0 V under ``uic``, so in run tt1 (commit 5736a43, 33.6
   ps over the last 32 cycles) vbp was 0.810 V at the first step against 0.489
   V and vref relaxed against the integral path over about 0.37 us. The
   settling run and its trials start from the transient's own operating point
   with the bias point held by ``.ic``, the DAC bits at their preset for 100
   ps, the wrapper in reset until the first reference edge and a 100 pS shunt
   on every node (commit 1edf30c), and in run tt3 vref moved by -0.0007 mV.
   tt1's pair runs drifted late by about 6 ps a cycle, since the lock code run
   counted at a 1 ps step while vref was high, so every run of the top takes
   the same 2 ps step.

vc moves when the ring runs (loop bench at tt, first loop)
   With the ring running vc settles 3 to 4 mV (1.5 LSB) below its static point
   within about 8 ns, so the lock band runs last 16 ns and count over the last
   6 ns.

Lock code from the ring's curve (pump and loop bench at tt, 2026-12-22)
   The line through codes 32 and 96 put 4.0 GHz at code 43.1 in band 11, 12 mV
   of vc from the ring's lock point between 47 and 48. The pump bench
   interpolates between two codes 8 apart (48.0 at tt, within 0.2 mV), and the
   loop bench measures about each new bracket until an adjacent pair holds the
   target, its fit shifted by one run of the top (11.9 MHz, 1.6 LSB, faster
   than the ring bench's curve at code 48).

Lock code and the step (first loop, 2026-12-22, and 2026-12-24)
   With the lock band runs at 2 ps in place of 1 ps the lock code at tt came
   out 0.46 LSB higher (46.81), and the loop started half an LSB below it ran
   on to -155 ps at 300 ns (77 CPU minutes). The first closed loop had stopped
   at 4 ps between 2.9 and 6.4 ns on ``fast``, whatever the tie cell, band line
   load, method, gmin or tolerances. In run ff1 (2026-12-22 20:30) the second
   settling trial stopped at 8.066 ns, where the flop's arbiter nodes ``ar1``
   and ``d1`` stepped 0.2 V in one step with the two edges within about a
   picosecond, and copies stopped under gear, a 10 GOhm shunt or reltol 1e-4
   and ran to 38.9 ns at 3 ps (80 CPU s) and 2 ps (126 CPU s). Every run of the
   whole top, the settling run and its trials included, takes ``STEP`` = 2 ps,
   chosen on copies of the tt lock code deck (band 11, code 64, 16 ns).

   At 2 ps it ran to 16 ns, 500 time points a ns, in 230 CPU seconds, while 3
   ps stopped at 3.937 ns (49 s), 4 ps at 4.065 ns (43 s) and 5 ps at 0.131 ns
   (11 s).

Start band from the corner's name (commit df5bf4b)
   A bisection over the sixteen bands at code 64 on the ring's curve now gives
   the lowest band at or above N*fref, and a search that runs off either end
   measures that end, logs it and fails.

Start code of the settling run (loop bench at tt, 2026-12-22 and 2026-12-23)
   The first settling run began +0.76 LSB fast instead of 0.2 LSB slow, since
   the alignment took the reference buffer as 25 ps (15 ps) and the feedback
   inverter as 8 ps (10 ps). Trial runs up to the enable at the start code and
   0.5 LSB either side (commit b943c96) set the start code by a line through
   their steps, aiming at -0.15 LSB, but the steps are not linear (0.54 LSB a
   half code, then 0.04), so run tt3 started +0.004 LSB. The row turns on the
   start code, since the phase error hovers at the 15 ps band for about 120 ns
   (2026-12-23: 276 ns against the model's 152 ns, 44.93 %, at 17:11, and 148
   ns, 2.7 %, at 18:37 from a start 0.01 LSB away).

Judged edge without its feedback edge (loop bench, 2026-12-22)
   A reference edge 10 ps before the run's end was paired with the previous
   feedback edge (lock_phase_ps = 3468), so a judged edge needs its feedback
   edge inside the run.

Pulse guard held the settling run at ff_cold (run ff2, 2026-12-22 21:28)
   The phase error went from +101.8 ps to 78 ps in 30 cycles and back to 94 ps
   at 300 ns (95.9 ps, commit 5819cd9), since the guard cuts a lone UP pulse
   after about 75 ps of error there and a 100 ps start gets about the charge of
   a 50 ps error.

Settling run out of reach of a fixed gear (open, run T)
   At tt the settling run ends 26.9 ps from zero after 300 ns with the fixed
   gear KI = 7, chosen on the model, which settles in 288 ns, so
   lock_typical_phase is unmet (run R's 12.7 ps came from the start that kicked
   the bias). The fixed run length, the silent fallback to the fastest gear and
   the gain the chip would not choose are design review X2 and X5. The attempts
   on this row are listed under Settling runs.

Model on the wrong carry (runs V and W, mended)
   At tt the model ran past zero to about -20 ps and stayed there, while the
   transistors settled in 184 ns without overshoot (run W: 21.77 against 0 %,
   overshoot_error 217.72 %). The model dithered between codes 64 and 65 from
   an idle modulator, and the transistors' DAC dithered across the 63 to 64
   carry, where all seven bits switch and every step puts about +0.67 fC on
   vc, taking back most of the carries' pull (+0.005 fC at the carries either
   side). A carry deck beside the settling run (bias and DAC, pump idle,
   codes stepped over three carries and back, 64 ns a code) now measures those
   charges, and the model starts from the held code, the preset's fraction
   and the modulator's state at the enable (fit@2a92901). At tt
   overshoot_error came to 0 % and settling_error to 2.22 % (176 against 180
   ns), with lock_phase 15.246 ps (loop bench, 2026-12-25 04:37). The carry
   glitch itself is a DAC matter and is not changed. The first carry deck held
   each code 32 ns and read the charges 2.4 % low, since a level was taken
   before the last step's decay had settled, so each code is held 64 ns, over
   seven of vc's time constants.

Model settling time infinite (run tt3, 2026-12-24)
   The model's run never entered the 15 ps band, and the bench stopped on an
   infinite settling time with its pair runs. Since commit 745e7e1 no settling
   comparison is made when the model does not settle.

Overshoot on a frequency step (design review V9)
   The overshoot as the frequency's swing past N*fref over a step of about 0.15
   LSB read 618 to 678 %. It is the phase error's largest swing past zero as a
   share of the 100 ps step, for transistors and model alike.

XSPICE cuts trtol (2026-12-24)
   ngspice cuts trtol from 7 to 1 in every deck that holds an XSPICE device, so
   every loop deck sets ``xtrtol`` to 7 to match the lock code run.

pump_en check caught the start's kick (commit 62335c6, 2026-12-23)
   The supplies kick the pin to 0.42 V at 2 ps under ``uic``, so the first run
   with the logic in the pair stopped with "pump_en rose 2 times or was high
   before the enable". The check leaves out the first nanosecond (commit
   e145b77), and the logic's own rise came 13.0 ps after the enable.

Gain preset against the logic's rule (2026-12-23)
   At tt band 11's slope of 31 (385 and 416 counts) makes the logic pick g = 5,
   while every pump run ties g = 4, so the wrapper presets a slope of 35 (open,
   loop_gain_rule, design review X5).

Loop bench time (open, cpu_budget)
   The loop bench took 79.6 CPU minutes at tt in run B, 120.7 in run E and 75.4
   in run T against 30, about 20 CPU seconds a nanosecond of the whole top at 2
   ps. The pair stops after its ten judged cycles (``pair_stop``, about 53 ns
   against 62 ns), independent runs run side by side, and the bench stops as
   soon as a pair run fails. A pair started from a snapshot of the start run is
   not built.

Model bench
-----------

The model bench measures every block at its corner, fits the edge model and the
linearised loop to them, and runs the logic's relock sweep and reference-loss
case around that fit. Each ring run drives vc from a source through 100 Ohm
onto the capacitance the DAC puts on vc.

No lock window for N = 8 to 10 at ss_hot (first ring, 2026-12-22)
   On the first ring no window of codes 32 to 96 held 2.0 to 2.5 GHz at ss_hot
   (design review T2), and the bench extrapolated the code. An N that no band
   reaches is now logged and left out, the jitter runs at the highest N
   reached, and an N reached outside the window is counted in ``window_misses``
   (4 at ss_cold and 2 at ff_hot on 2026-12-24).

Gear choice on the model (first loop and ss_hot, 2026-12-22)
   The first edge model had one cycle of decision latency and no pole on vc and
   chose KI = 6, where the transistor loop swung to -37 ps (36.6 ps). With the
   three cycles from the flop's edge to the DAC bits and the R_L*C_p lag it
   follows that run within 8.8 ps rms and chose KI = 8. No KI from 4 to 12
   settled within 150 ns from a 0.2 LSB code error, since a gear fine enough
   for the limit cycle moves the code 1/256 LSB a cycle, so the settling run
   starts at the closed-loop code (KI = 8 settled in 92 ns on tt figures, 88 ns
   at ss_hot).

Staircase windows (2026-12-22)
   Windows 1.2 ns long with a check on their halves put one edge in a half on
   band 0 at ss_hot (1.34 GHz), and windows of 2.2 cycles held two or three
   edges by phase (band 9 at ss_hot gave two). Windows are 3.1 cycles of a
   guessed frequency, and a window whose first and last periods differ by more
   than 0.2 % is refused.

Last window past the deck's stop (run T, fixed in model@7086bb0)
   The ring bench's ``window_mean`` refuses a window outside the run and allows
   a millionth of the run past it, but at ff_cold the deck's stop was written
   to six digits, which put the last staircase window 32 fs past the run, so
   the bench stopped at ff_cold in run T. Every stop, step and PWL time is now
   written at full precision, the ring decks stop a fifth of a cycle past their
   last window, and a run that ends before its last window fails (figures under
   Review repairs).

Bench faults met while building (2026-12-22)
   ``benches/model.py`` shadowed the ``model`` package, so the package has an
   ``__init__.py`` and benches are loaded by path. ngspice names plots by one
   global count, so the decks run ``.noise`` first and print each operating
   point to a file. The ``.noise`` deck held all 624 lone devices of the 16
   bias points, each analysis solving the whole deck (over 4.5 CPU minutes at
   ss_hot), so it is one deck a point of the cycle. Clock to q comes from a
   second, toggling flop. The first sensitivity run drifted as much as its
   steps, so it warms up 8 ns with 0.5 fC kicks of alternating sign.

Bandwidth at ss_hot (open, bandwidth_low)
   The ring's local Kvco at ss_hot is 1.09 to 1.60 GHz/V, and N = 14 has a
   single band whose window holds it, so even the pump's top code gave bw_min
   1.54 MHz at N = 14 against 2.0 MHz (2026-12-22 21:35). Run T gives 1.523 MHz
   (band 14, code 88.19, Kvco 1.081 GHz/V), and the RTL's gain rule also takes
   the top code (band 14, k = 7). The gain range sized on the measured Kvco is
   design review V4 and not built (loop_gain_range).

Jitter rose between runs D and E (open)
   The jitter estimate at ss_hot rose from run D's 5.49 ps to 8.21 ps in run E
   (ring 5.39 ps, bias on vbn 5.82 ps), with N = 16 in band 14 at code 88. The
   ring runs had moved from 3 ps to 1.5 ps steps in between, and the cause has
   not been isolated.

Logic step without its folder (2026-12-23 03:12 and 03:28)
   The ss_hot and ff_cold runs stopped in their logic step, since the logic
   run's folder was not made (commit 5850059). A sequence that runs but never
   reaches its figure now prints none, and its row fails as not measured.

Logic
-----

The logic is checked by ``make rtl-lint``, the unit bench, the reset testbench
and the logic bench, which runs each case in a simulator of its own around the
plant fitted at a corner (``tests/cases/model_fit_*.json``), or at ff_hot
around the datasheet's band table over the ff_cold fit. Verilator's one
waiver is the unused fraction of the integral path's code.

False loss of reference during the band table (commit acf0ce3)
   The watchdog sampled a toggle of ref_clk on div_clk, which aliases near
   fref/2, so the flag rose at cycle 26 and restarted the table for good.
   Reference edges cross as a 4-bit Gray count (commit a30486b), counted only
   after a first edge is seen (flag 6.1 to 7.0 periods after the last edge at
   div_clk = fref). Since the table is counted at N = 16, the six div_clk
   cycles then exceeded eight reference periods once the ring was below about
   3.4 GHz (design review X6), so the watchdog now runs on the divider's second
   cell (logic@35cb7f1, under Review repairs).

No loss-of-reference flag on the analog top (issue25@0318b05, fixed on ports25)
   The analog top brought out ref as its only clock input and q, fb, clk_out
   and vc as outputs, so the logic's tap_clk, pfd_dn and gate_closed had no
   driver on a chip wired as shipped. The loop bench read ``xpll.dn`` and
   ``xpll.xgate.c`` and tied tap_clk low, and the other benches drove the three
   from the plant. The logic bench's reference_loss_top case, which takes each
   input from its port on ``farin_analog``, gave lor_top_flags 0: the sequencer
   waited from reset for the gate's report and the watchdog's tap domain stayed
   in reset. The top now brings out the divider's second cell, the PFD's DN and
   the gate latch's node c as tap_clk, pfd_dn and gate_closed, each through a
   kit INVx1 and INVx2 (the tap buffer is tapport@62af2ef's), and the loop
   bench takes the logic's inputs from these ports. The divider bench counts
   the tap's rises at N = 16 (divider_tap) and the gate bench checks the report
   in each open and closed window (gate_report). Runs on ports25@b4ed7c7
   (2026-12-26): the divider, pfd and gate benches met every row at five
   corners, with divider_tap and gate_report 0 everywhere (the divider 9.1 to
   12.6 CPU minutes a corner). pfd_reset_pulse read 10.18, 22.05, 2.41, 21.21
   and 2.06 ps at tt, ss_hot, ff_cold, ss_cold and ff_hot against run Z's
   10.43, 22.36, 2.47, 21.57 and 2.23, with the buffer's input on dn in place
   of the acquisition flop's. The logic bench gave lor_top_flags 1 and 0
   failures in 35 cases (5.8 CPU minutes). The model bench gave lor_flag 4.25
   periods and lor_hold 0.0216 % at tt (12.4 CPU minutes), 4.25 and 0.0226 %
   at ss_hot, 4.26 and 0.0971 % at ff_cold (13.9) and 4.01 and 0.0735 % at
   ff_hot (11.5), and no figure at ss_cold, where no band reaches N = 16 and
   start-up ends in error (13.1 CPU minutes). The loop bench at tt met every row (65.4 CPU minutes):
   lock_typical_phase 18.65 ps against 14.49 on main (the loop bench at tt on
   ffda84f, 2026-12-26) and model_settling 15.52 % (232 ns against the model's
   268 ns, both 176 ns on main). The pump's charge at zero skew moved from
   -0.254 to -0.245 fC and the settling run started at code 63.080 against
   63.028, with the sigma-delta at 0.64 LSB against 0.23, and the model's own
   settling from that start moved too.

Lock held 9 % off frequency (first logic top)
   The flop's decision alternates in runs of about 1/(2d) cycles at an error d,
   so after a 9 % step the slip check never fired and the ring stayed 8.8 % off
   with the gate open. A check of the PFD decision against the flop's previous
   one fired even in a noiseless settled loop and stays in the LOCK register,
   off by default. Lost lock is judged by counting div_clk edges over every 256
   reference cycles (commits a30486b and 2a5466f).

Gate opened 63 cycles after lock (commit fd9c7c3)
   The sequencer counted 64 cycles from its locked state, one cycle ahead of
   the locked output, so every start-up case failed one check. The gate counts
   from the locked output (commit ca2a4fb).

Lock declared before the phase settled (2026-12-23)
   Lock came after a single sign change of the flop decision in the KI = 12
   gear, and the relock sweep gave -37 to -42 ps at tt (commit e29e683) and 57
   to 73 ps at ff_cold (n_range 79 ps after its step to 8). The lock count
   (register 0xC, lock_changes) resets to 16, the register's reset going from
   0x0106 to 0x1006, and with 8 and 32 n_range at ff_cold gave 8 to 10 ps in
   every step.

No relock from 10 to 9 at ff_cold (n_low, commit 1bce275)
   The table's line through codes 32 and 96 overstated band 0 mid-range by
   about 7 %, so each confirm correction was right for the band measured and
   wrong for the band chosen next. After a correction the measured band is
   taken again while its corrected line reaches N. The logic bench then gave 0
   failures in 28 cases (4.42 CPU minutes), the worst relock 1.66 us.

Sequencer faults found on the behavioural loop (2026-12-23)
   A request during a table correction left part of the table moved, so the
   correction runs its sixteen cycles to the end. Gear 2 was skipped, so a gear
   counts from its third cycle. A ring drifting faster than the KI = 10 gear
   left the loop in acquisition, so acquisition searches again after 16,384
   cycles. The neighbour band is offered again after every lock, and at a group
   crossing the table is first moved by the locked code's error.

div_clk flops unknown after reset
   Icarus resets an asynchronous flop only on its clock edge while reset is
   low, so a testbench that started div_clk after rst_n rose left the edge
   counter at x. A testbench must run div_clk during reset.

Logic too large (first synthesis)
   The first synthesis gave 15,100 cells, 9,000 of them in the band table's 32
   saturating adders and two gain selections. The correction walks the bands
   through the search port and the gain counts midpoints (10,700 cells, 11,600
   after the later fixes).

Logic bench cases (2026-12-23)
   With every case in one simulation n_range at tt passed or failed (42 ps) by
   the order of the cases, so each case runs in its own simulator (commit
   1bce275). The railed case moves the ring as acquisition starts, since the
   tracking gear cannot follow a step in lock. In the temperature ramp a dac of
   16 and below (112 and above, heating) counts as a drift step, and the
   trim-step check applies only where the start band cannot hold N*fref
   (``band_holds``).

Planted fault seen only in the reject case (2026-12-23)
   ``tests/faults/logic_port_range.patch`` gave failures = 7 on commit b2c544d,
   all in the reject case, and 9 on commit 1bce275, where the two ff_cold
   misses then standing failed the row without the fault too.

No relock from 16 to 9 at ff_hot (edge_band_n9, commit 58a8a3c)
   On the datasheet's ff_hot band table band 0 alone reaches N = 9, near code
   6. The search takes a band whose line reaches N at any code from 0 to 127,
   but in lock a code under 16 took a drift step, and at the group's edge the
   step's search returned band 0 at the same code. The gate closed after every
   lock, with no ack, nack or error in 80 us. A lock outside 16 to 111 now
   holds where no band lies beyond it, that is in band 0 going down, in band 15
   going up, and at a group's edge until the code has been from 24 to 104 in
   its band. With 16 to 111 there too, a code wandering across 16 searched
   again within the case's hold (group_edge_n13, first version). A held code at
   0 or 127 for 16 cycles raises the error flag in band 0 or 15 and searches
   once more at a group's edge. The cases rail_band0_n9, rail_band15_n16 and
   group_edge_n13 cover the rails and the group's edge, and fail on the old
   sequencer. The logic bench then passed all 36 cases (33.7 CPU minutes), and
   edge_band_n9 relocked to 1 % in 0.424 us, acked after 3.95 us and held band
   0 at code 5 to 6 (logic bench on issue26@b7aa94c, 2026-12-26). From reset at
   N = 9 on the same plant, gear 0 drove the code from 7 to 0 and raised the
   error flag, a rail in acquisition that stays open.

Open points of the logic
   The gear defaults and the lock count of 16 were chosen on plants without
   noise, and acquisition took 1.2 to 4.5 us on the behavioural loop, most of
   it in the KI = 10 and 12 gears. Both need checking with a noisy flop.

Logic flow
~~~~~~~~~~

Hold repair ran out of buffers (stand-in top, first flow run)
   Input delays with ``-min 0`` against the ideal clock edge met a tree of
   about 50 ps, and the repair at CTS stopped with RSZ-0060 at -15 ps. The port
   delays count from the mean clock arrival and the repair runs after the tree
   (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL that sources the SDC again),
   which ended at +31 ps with 93 buffers.

Register read through the gain products (early logic top)
   Reading a band's pump gain back through the gain selection's products took
   about 3.9 ns at the slow corner against 3.2 ns (setup -0.76 ns at CTS). The
   committed logic does not read the gain back through that path.

Crossings unchecked between the clocks (run P)
   With ref_clk and div_clk as asynchronous groups the Gray bits and the
   div_clk paths to lor and pump_en were not timed. Every path between the
   clocks has a maximum delay of one divider period (2 ns, latency ignored) and
   no hold check, and run P met it.

Flow run time
~~~~~~~~~~~~~

Detailed routing takes three quarters of the flow bench's CPU time, and most
of that goes to the router's first two passes over the whole die. The second
pass costs as much as the first because the first leaves violations in almost
every routing window, and each window that holds one is routed again. Those
violations are pin access faults inside single cells. The kit's multi-input
cells put their inputs on M1 tracks 54 nm apart, and the vias dropped on
neighbouring pins break M2's end-of-line keepout, a rule that the router's
pin access handles poorly. The first pass on 6465773 (iteration 0 alone, on
that run's global route, 2026-12-26) left 2274 violations: 1190 between two
nets on the pins of one cell, 205 between nets of two cells and 879 on one
net or against a fixed shape, 556 of them marked for recheck. The cells with
most faults of the first kind were:

=============  =========  ==========  ==================
Cell           Instances  Violations  Share of instances
=============  =========  ==========  ==================
AO21x1         1278       312         24 %
FAx1           590        286         48 %
AO22x1         543        77          14 %
AO221x2        53         74          140 %
DFFASRHQNx1    1121       57          5 %
=============  =========  ==========  ==================

The full adder is the worst, because its three inputs are M2 pins on
neighbouring tracks across the cell. A smaller die, a higher placement
density and fewer routing layers did not lower the count (see below), and the
SDC sets no routing rule.

The flow leaves the worst cell families out of synthesis and repair
(DONT_USE_CELLS), builds no GDS, which the bench does not read, and skips the
flow's own metric reports, which timed every stage in full and are not read
either (2.3 CPU minutes outside the router, 6465773 against a28f505). The full
adder stays, since as gates it added 17 % to the logic's area. Each run below
is ``signoff sim signoff/farin.toml flow --corner tt`` on 2026-12-26, with CPU
minutes per stage from the flow's logs and the router's passes from its own
count (violations left in brackets). The passes are part of the detailed route.

=================  ============  ============  ============  ============
CPU minutes        ffda84f       6465773       bf9c9a8       a28f505
=================  ============  ============  ============  ============
synthesis          0.46          0.59          0.54          0.61
floorplan          0.47          0.55          0.35          0.52
placement          2.29          2.54          1.43          1.70
clock tree         1.37          1.59          0.35          0.75
global route       4.24          4.78          3.01          4.40
detailed route     32.48         25.77         25.51         28.80
pin access         2.23          2.20          1.80          2.18
pass 0             11.50 (2926)  9.32 (2274)   9.53 (2248)   10.65 (2274)
pass 1             12.93 (248)   10.93 (151)   10.95 (132)   12.40 (151)
pass 2             4.27 (100)    2.27 (51)     2.25 (61)     2.50 (51)
pass 3             0.85 (0)      0.38 (0)      0.33 (0)      0.43 (0)
finish             1.30          1.09          0.65          0.85
bench, CPU         43.43         37.57         32.59         38.57
bench, wall        40.9          17.89         13.38         16.96
=================  ============  ============  ============  ============

The ffda84f run (in a worktree of main, started at 07:06) shared the machine
with about a dozen simulations, at a load average of 14 to 17 on eight cores,
so its wall time reads high. CPU minutes move with the load too: the same
router work (2274 violations after the first pass, the same layout) took 9.32
CPU minutes in its first pass on 6465773 and 10.65 on a28f505, which ran
beside more simulations. The bench's cut therefore lies between 11 %
(a28f505) and 25 % (bf9c9a8) of the CPU minutes.

=================  ==========  ==========  ==========  ==========
Figure             ffda84f     6465773     bf9c9a8     a28f505
=================  ==========  ==========  ==========  ==========
route violations   0           0           0           0
setup slack, ns    0.0367      0.0207      0.0314      0.0207
hold slack, ns     0.0167      0.0188      0.0191      0.0188
area, um2          1662.7      1689.3      1710.7      1689.3
power, mW          18.059      18.087      19.145      18.087
=================  ==========  ==========  ==========  ==========

Setup is worst at the slow corner and hold at the fast one in every run, and
the power is the fast corner's. The cut falls short of half. What remains is
mostly the router's first pass, whose cost follows the pins and their faults
rather than the area, and a second pass over the windows that the first left
dirty. Removing those faults needs cells whose inputs the router reaches
cleanly or a router whose pin access respects the keepout, and neither is in
the kit or the tools as installed.

Smaller die and fewer layers (flowcut working tree, stopped)
   CORE_UTILIZATION 45 with PLACE_DENSITY 0.55 (a 60.7 um die against
   73.9 um) and MAX_ROUTING_LAYER M5 gave a first pass of 11.53 CPU minutes
   with 3151 violations and a second of 11.50 with 333 left. The router's time
   follows the pins, not the area, so the run was stopped in its third pass.

No adder cells (flowcut working tree, stopped after synthesis)
   With ADDER_MAP_FILE empty the logic synthesised to 14889 cells and
   1880 um2, against 12589 and 1553 um2, so the router would have had more
   pins to reach. Mapping only the full adders to gates and keeping the half
   adders, with the cell list of 6465773, gave 15005 cells and 1852 um2
   against 12995 and 1579 um2. Neither was routed.

Every drive strength left out (bf9c9a8, undone in a28f505)
   Leaving out only the x1 cells of the worst families (6465773) moved the
   mapper to their x2 cells, and AO221x2 had 74 first-pass violations on 53
   instances. Leaving out every drive strength, with AO22 and AOI22 as well,
   gave 2248 first-pass violations against 2274 and the same detailed route
   time, with 1.3 % more area and 5.8 % more power. The flow at a28f505 returns
   to the x1 list and keeps the skipped reports.

Sleeping OpenMP threads (a28f505 with OMP_WAIT_POLICY=PASSIVE, stopped)
   With idle threads told to sleep, the router's first pass took 11.08 CPU
   minutes for the same 2274 violations (9.32 and 10.65 before), so spinning
   threads do not explain the rise with the load. The run was stopped in its
   second pass and the setting left out.

CI and tools
------------

"Timestep too small" names the wrong node
   ngspice retries a failed time point from the last Newton iterate, and its
   OSDI load evaluates the BSIM-CMG devices, which have no ``$limit``, at that
   iterate. One nan iterate at a fast edge therefore fails every later cut of
   the step, down to 1e-23 s, and the node named is the first of the matrix
   (``xbias.nb``, ``vc``, ``fast``) rather than the fault. A deck runs once,
   and a stop is traced to its edge, not rerun at another step.

Repeated time rows (first loop)
   ngspice writes two rows with one time at XSPICE breakpoints. The waveform
   reader takes ``repeated_times`` to keep the later row and still rejects time
   that goes backwards.

d_cosim and its bridges (first loop)
   d_cosim's default 1 ns delay is set to ``delay=10p``, and since it reports
   only changes the wrapper holds its outputs at zero in reset, puts the preset
   out at the release and drops its reset at 5 ps. Both adc_bridge thresholds
   sit at VDD/2 (apart they counted an edge twice), and the step is 10 ps or
   less (at 100 ps the cosim bench stopped at an output edge).

CPU minutes in wall time (2026-12-24)
   ngspice 45 as built here times its analyses in wall time (7.10 s against
   3.53 s of CPU on a shared core), so each deck ends with a shell line that
   prints ``cpu_minutes`` from ``/proc`` (``tests/test_deck_cpu.py``).

Benches at their limits and out of order (open, ci_time)
   The loop bench's limit went from 75 minutes (the first CI run failed after
   4552 s) to 110 and then 150 after run E (106 wall minutes at tt and ss_hot).
   One ring deck took 40.6 CPU s alone and 56.5 s each with sixteen copies
   (2026-12-23), so every ngspice run takes a slot of a machine-wide pool
   (``farin/slots.py``, one a core), the loop bench never the last two. signoff
   starts benches in the order of the rows that read them, so the CI run of
   commit a23c322 passed 7200 s. The divider's rows now come first, but the
   loop bench's late start still sets run T's tail. ``-j 12`` (commit 5d477da)
   ended run R in time-outs and was taken back. The CI run of 7777049 (run
   V's tree) failed after 7071 s with no failing item in the part of its
   output that was kept. The divider deck ran 24.8 to 27.7 wall minutes in
   run V against signoff's 30-minute default, so the divider, logic and
   model benches now have time-outs with room over their run V wall time.

Runs of a bench stop together (loopfast@9d4e2e5)
   At ff_cold in run V the loop bench ran 19.5 minutes past its pair run's
   stop, since its other runs went on. Its runs, and the ring bench's, now go
   through farin/runs.py, which on the first failure kills the bench's own
   ngspice children, cancels runs still waiting for a slot and names the
   failure; ff_cold then ended 3 s after the stop (35.0 wall and 51.1 CPU
   minutes). signoff quotes the first log line that holds "error", the
   pump's "zero error" line, so the bench's log lines avoid the word.

Model bench's ring runs (modelcpu@d4047ae)
   The band table and local slopes put several bands and trims into one run,
   time each level in cycles of its predicted frequency and end the table
   at the first band wholly outside N = 8 to 16, with the same band chosen
   at every N. Ring runs fell from 15 to 23 to 8 to 13 a corner and the
   bench from 26.1 to 18.5 CPU minutes at tt under like load; every row met
   in run V held. Windows timed on both edges moved band 11, code 32, by
   5e-4 and were dropped.

Merge faults of the five-corner work (run S)
   The ring deck's autostop cut the pump bench's lock band runs at the
   seventh edge (``with_stop`` takes it out there), the ring bench's
   ``window_mean`` refused the model bench's last window, and the DAC's long
   sinks stopped the loop bench (see DAC cells).

Planted faults
   ``tests/faults/bias_reference_resistor.patch`` gave Iu*R_L of 12.74 mV at
   tt, 12.17 mV at ss_hot and 13.26 mV at ff_cold (2026-12-22), caught by
   bias_iu_rl, also in run D. C_p at ten times its value stopped the model
   bench in a ring run, and a stop is no catch, so it is not entered.
   ``tests/faults/pump_unit_resistor.patch`` made bandwidth_low miss at tt,
   1.4672 MHz at N = 16 (2026-12-23, 18.45 CPU minutes), but its three model
   runs would add about 20 wall minutes to CI (fault_circuit_model).

Datasheet sources missing from run E
   The loop bench's exit at ff_cold left signoff no loop figure at tt or
   ss_hot either, and the flow bench's 30-minute limit (now 90) stopped it
   beside the ring, loop and model benches. The datasheet reads such figures
   from the benches' logs, or says that the report holds none.

d_cosim's file name in lower case (2026-12-26)
   ngspice lowers the case of d_cosim's ``sim_args``. In a folder named with
   capitals the logic did not load, ngspice only warned ("Unable to open input
   file", "mismatched XSPICE/co-simulator input counts: 7/0"), and the start
   run failed later on pump_en. The loop bench now stops a run on either line.

CI on the 2.0 GHz machine (open, ci_time)
   Run Y took 148.2 wall minutes here, and the project's CI stopped the tree
   of d5f7a04 at 7200 s. Three changes cut the time. The loop bench runs its
   closed loop at tt alone in CI (loop_corners). The settling run, whose ring
   and divider are behavioural, takes a 4 ps step and the carry run 20 ps
   (settle4 runs, the loop bench at tt and ff_hot on a542b54 with these
   steps, 2026-12-26): lock_phase 14.49 ps at tt against 15.25 at
   2 ps in run X and 5.25 ps at ff_hot against 5.42, with the settling part of the
   bench at 21.6 CPU minutes against about 47 in run Y. The logic bench's drift and
   heating cases form a bench of their own (logic_drift), so the planted
   fault's run of the logic bench no longer waits 13 minutes on heating_n16.
   These did not help. The whole top at 3 ps stopped the divider delay deck
   at ff_hot ("timestep too small"). The pump's spur runs stopped at 5 ps on
   xbias.nb at ff_cold, and at 3 ps saved 2.5 CPU minutes a corner, too
   little to carry the risk. The flow at a placement density of 0.30 left
   3032 violations after the router's first pass (3016 at 0.40) and was
   stopped. Nodesets from the op of a neighbouring code or band, optran,
   spice3 gmin stepping and source stepping alone all left the ring decks at
   ss_cold on dynamic gmin stepping.

   On eight AMD EPYC cores the benches ran at about twice run Z's speed (the
   pump bench 5.4 CPU minutes at tt against 15.4 a corner, the model bench
   13.6 against 28.3 to 35.6). The ring bench's shared operating point and
   the flow's shorter cell list cut those two benches (Operating point by
   gmin stepping, Flow run time), and run AA took 53.0 wall minutes. A divider deck at 70
   steps a cycle against 100 met the divider rows at ff_cold, ss_cold and
   ff_hot in 12.7 to 13.3 CPU minutes beside other runs, no clear cut
   against 10.5 at tt alone, so it was not taken.

Run records
-----------

Run AA
~~~~~~

Run AA is ``.ci/run`` in a clean clone of e3f8d78 on 2026-12-26 from 10:09,
on eight AMD EPYC cores. It took 53.0 wall minutes (the specification 3067
s, the faults 84 s) and about 375 CPU minutes, and ended SIGNOFF OPEN with 38
of the specification's 56 items passed. The loop bench at tt started about
16 minutes in, ended last and took 59.5 CPU minutes (lock_typical_phase
18.63 ps, model_settling 12.07 %). The ring bench took 11.3 to 20.4 CPU
minutes a corner, the model bench 11.8 to 14.3, the divider deck 11.4 to
12.2, the pump bench 4.9 to 6.7, the bbpd bench 2.1 to 2.3, the pfd deck
2.1 to 2.4, the dac bench 1.1 to 2.1, pump_match 0.4 to 1.1, the gate deck
under 0.1, the bias deck under 0.02, the logic bench 5.7, logic_drift 5.5
and the flow 37.4 (21.7 wall). A first run
of 54915a0 from 09:25 was stopped after 38 minutes, when the pump bench had
stopped at ff_cold (Charge pump, the pump's ring runs at ff_cold).

Run Z
~~~~~

Run Z is ``.ci/run`` in a clean clone of 9d63e98 on 2026-12-26 from 03:09,
on eight 2.0 GHz cores. It took 121.8 wall minutes (the specification
6965 s, the faults 290 s) and 923 CPU minutes, and ended SIGNOFF FAIL on two
merge faults mended in 241a406: the issue 25 and 26 branches each added a
``hold`` to benches/logic_cosim.py, so reference_loss called the later one
and logic_bench read 1, and the model bench took the sequence pulse from the
top's loss-of-reference case alone, which never opens the gate, so
sequence_pulse had no figure at ff_hot (124.50 ps from the documented
plant's case after the mend). logic_drift ran at five corners for want of
``corners = ["tt"]`` (18.0 to 20.3 CPU minutes each). The loop bench took
104.9 CPU minutes at tt (lock_typical_phase 14.49 ps) and exited at once
elsewhere, and the flow met setup by 0.0367 ns on the new sequencer.

Run X
~~~~~

Run X is ``.ci/run`` in a clean clone of 31c5afe on 2026-12-25 with HOME
empty and CI=true, started at 06:13 while four loop bench runs finished
beside it for about 10 minutes. It took 89.6 wall minutes (the
specification 4971 s, the faults 363 s) and 628 CPU minutes on 8 cores,
ended SIGNOFF OPEN, and 31 of the specification's 52 items passed. The loop bench took 77.6 CPU minutes at tt and 70.6 at ff_hot, stopped in
its start run at ss_hot (14.1) and in its early pair run at ff_cold (49.0),
and found no band at ss_cold. The ring bench took 15.4 to 27.5 CPU minutes a
corner (3.0 at ff_cold, where it stops), the model bench 16.6 to 18.9, the divider deck 13.9 to 14.8, the
pump bench 7.5 to 8.8, the flow 51.3 and the logic bench 13.5. The loop's
corners started 18 to 36 minutes in, and the last of them (ff_hot) ended 82
minutes in. At tt lock_typical_phase was 15.25 ps, model_settling 2.22 %
and model_overshoot 0 %, and at ff_hot 3.12 % and 13.72 %.

Runs V and W
~~~~~~~~~~~~

Run V (f9cb756, 2026-12-24) took 102.3 wall and 763 CPU minutes, ended
SIGNOFF OPEN with 31 of 52 items, and the project's CI stopped the same
tree (7777049) after 7071 s. Run W (bc910c8, 2026-12-25, with the
divider's tap port) took 109.2 wall and 762 CPU minutes, and its loop bench
ran whole at ss_hot (lock_phase 20.25 ps).

Loop bench on the first static divider (2026-12-25)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On land@142dc57 (main with divstatic@e1567a7) the loop bench gave
lock_phase 15.256, 20.257, 11.999 and 5.416 ps at tt, ss_hot, ff_cold and
ff_hot, overshoot_error 0.00, 23.62, 39.67 and 13.65 %, every pair row met,
in 66.5 to 71.1 CPU minutes a corner (``signoff sim``, from 05:28).

Run Y, the rebuilt static divider (divstatic@06c4e81, not landed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run Y is ``.ci/run`` in a clean clone of divstatic@06c4e81 on 2026-12-25
from 20:41, on a machine of 2.0 GHz Xeon cores where the benches ran at
about half run X's speed (the ring bench 169 CPU minutes over five corners
against 83, the pump bench 87 against about 40). It took 148.2 wall
minutes (the specification 7910 s, the faults 929 s) and 1053 CPU minutes,
and ended SIGNOFF FAIL with 28 of 52 items passed. The loop bench ran whole
at tt (lock_typical_phase 15.270 ps, model_settling 2.22 %, model_overshoot 0 %,
pair decay error 1.50 %, 108.6 CPU minutes), at ss_hot (lock_phase 20.263
ps, model_overshoot 23.66 %, every pair row met, 99.4) and at ff_hot (5.417
ps, 3.13 %, 13.67 %, 93.1), stopped in its start run at ff_cold at 4.145
ns, and found no band at ss_cold. The divider deck took 15.3 to 15.9 CPU
minutes a corner against 13.9 to 14.8 in run X on the faster machine. The
model bench's divider deck at ff_cold stopped on ``clk`` at 12.05 ns, as
the divider bench's had before the flop's feedback was weakened (Divider),
so bandwidth_high, phase_margin and sequence_pulse, met at ff_cold in run
X, had no figure there, and the branch is not landed.

Earlier clean-clone runs
~~~~~~~~~~~~~~~~~~~~~~~~

Runs A to E (first loop to 2026-12-23)
   Run A's whole tt loop bench took 15.1 CPU minutes on another machine, run
   B's 79.6. Runs C (3a9523e, 89 minutes) and D (9315210) had ring benches of
   90 to 106 CPU minutes a corner before the DAC's units were merged. Run E
   (1830881) took 141 minutes and failed on the flow bench's 30-minute limit.

Runs P to U (2026-12-23 and 24)
   Run P's flow (0ff0a18) gave setup 0.4235 ns and 4.32 mW in 39.5 CPU
   minutes. Run R (5d477da) with ``-j 12`` ended in error on bench time-outs,
   its loop bench taking 117.7 CPU minutes at tt. Run S (e3d1e57) stopped on
   three merge faults. Run U (5de541d) ended SIGNOFF FAIL on ref_spur at
   ff_cold (-33.95 dBc) with the PFD arm keepers since taken out.

Run T (commit 438d546, 2026-12-24 from 04:19)
   95.6 wall minutes (the specification 5382 s, the faults 324 s) and 698
   CPU minutes, 27 of 52 items passed. Ring 22.4 to 38.6 CPU minutes a
   corner, model 18.8 to 22.1, loop 75.4 at tt and 76.0 at ff_hot. The loop
   locked at ff_hot in band 4 (4.93 ps, 13.6 ppm, 116 ns against the model's
   144 ns) and ended 26.9 ps from zero at tt.

Crossings
~~~~~~~~~

Each block's bench ran once at the crossings that no corner covers
(crossings@acf32fb, 2026-12-24 22:55 to 00:11, ``--at`` once a parameter:
``--at rscale=0.85 --at cscale=0.85``; one ``--at`` with a comma is a sweep
of one name). "0.85" and "1.15" are rscale = cscale. The divider ran before
its tap buffer was added. Figures that miss a row are starred.

======================  ====================================================  ====
Bench, crossing         Rows                                                  CPU
======================  ====================================================  ====
pump, ff 0.665 V 125 C  spur -48.68 dBc, guard 118.7 ps, 0.241 fC, 0.063 %    11.8
pump, ss_hot 0.85       -52.65, 144.6, 0.232, 0.051                           9.0
pump, ss_cold 0.85      -41.98, 132.6, 0.262, 0.109                           10.1
pump, ff_cold 1.15      -55.35, 147.7, 0.261, 0.162 at N = 14                 9.3
pump, ff_hot 1.15       stopped: no band brackets 4.0 GHz in codes 32-96      5.0
divider, ff 0.665 V     0 errors, duty 44.30 to 54.28 %                       13.7
divider, ss_hot 0.85    0, 44.21 to 54.47 %                                   14.6
divider, ss_cold 0.85   0, 44.32 to 54.51 %                                   15.9
divider, ff_hot 1.15    0, 44.32 to 54.24 %                                   15.1
divider, ff_cold 1.15   stopped on clk at 128.59 ns (N = 16, 4.8 GHz)         11.1
bias, ss_hot 0.85       6.627 mV, 45.40 uW                                    0.0
bias, ss_cold 0.85      6.256 mV, 38.40 uW                                    0.0
bias, ff_cold 1.15      7.078 mV, 33.08 uW                                    0.0
bias, ff_hot 1.15       7.543 mV*, 50.93 uW                                   0.0
dac, ss_hot 0.85        97.72 mV, 4.653 ns, -1.552 LSB*, 1.857 LSB            2.5
dac, ss_cold 0.85       93.47 mV, 4.65 ns, -1.876 LSB*, 1.966 LSB             3.3
dac, ff_cold 1.15       105.01 mV, 8.556 ns, -1.641 LSB*, 1.875 LSB           3.2
dac, ff_hot 1.15        110.54 mV, 8.536 ns, -1.351 LSB*, 1.785 LSB           2.7
ring, ff 0.665 V 125 C  1.955/7.183 GHz, 12.51 %, 0.183 V, -50.61 %*          16.4
ring, ss_hot 0.85       1.630/5.345 GHz, 7.99 %, 0.154 V, 19.86 %*            16.0
ring, ff_cold 1.15      stopped at band 0, code 127                           --
======================  ====================================================  ====

With the port buffers (``signoff sim`` on the tree of run AA, 2026-12-26 from
11:09) the divider rows and divider_tap met at the five crossings, ff_cold
with 1.15 included, which stopped on clk before (count errors 0, duty 44.22
to 44.36 and 54.23 to 54.51 %, 10.4 to 10.8 CPU minutes). The pfd rows met
there (reset pulse 3.13 ps at ff_hot with 1.15 the least, hold 46.5 ps at
ff_cold with 1.15, dead zone 101.3 to 104.1 %). The gate deck takes no
rscale, and with cscale alone it met at four crossings (124.45 to 124.74 ps,
report errors 0) and stopped at ff_cold with 1.15 at 6.79 ns on its clock
inverter's drain (gate_crossings).

The pump at ff_hot with 1.15 finds 4.0 GHz in a 25 MHz gap between band 8
(3.992 GHz at code 96) and band 9 (4.017 GHz at code 32), for want of the
band plan on the lock windows. The ring at ff_cold with 1.15 swung 0.142 V
differential at band 0, code 127, too little to toggle the buffer, and every
deck there took gmin stepping. The divider's stop has the signature of its
ff_cold stop at 50 steps a cycle. vc_pole at 1.15 (8.556 ns) and bias_iu_rl
at ss_cold with 0.85 (6.256 mV) sit within 1 % of their limits. The bias
deck gained wire loads scaled by cscale on its unit sources, without which
signoff refused ``--at cscale`` (tt unchanged to 1e-6).

Ring and model benches at five corners (2026-12-24)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` one corner at a time on commits f546575 (ring) and c25ceb7,
0f24ffa and 2093192 (model) gave the figures that run V then reproduced
within 0.1 %. With 1 fF on the buffer's ``dum`` and a 5 ps ceiling the tt
ring decks took 10.38 CPU minutes against 16.69, and 50 steps a cycle under
5 ps moved f_high 0.50 % and the margins about 1 % of their value. At tt the
jitter splits into ring 4.28 ps and bias 8.49 ps (vbn 8.28, vc 1.90). At
ss_cold the model's figures cover N = 8 to 12 (jitter 7.67 ps at N = 12),
and at ff_hot N = 9 locks on band 0 at code 6.21.

Model bench for the phase noise plot
   The phase noise plot comes from the ss_hot run of 2026-12-22 22:14 (3 ps
   ring runs, vref 2 MOhm and 2 pF, vbn 400 kOhm and 10 pF, 14.48 CPU
   minutes), which gave bw_min 1.642 MHz at N = 14, bw_max 2.556 MHz, pm_min
   81.00 deg, gain code 7 at every N, jitter 5.49 ps (ring 4.56, sigma-delta
   0.45, pump 0.31, bias on vc 1.59 and on vbn 2.56), sigma_phi 5.54 ps.

Settling runs
~~~~~~~~~~~~~

The settling run's attempts at tt and ff_cold, each ``signoff sim
signoff/farin.toml loop`` unless named. lock_phase is over the last
32 cycles, and model_settling compares the time to stay within 15 ps.

==================================  =======  ==========  ==========================================
run                                 corner   lock_phase  start and outcome
==================================  =======  ==========  ==========================================
first two-run form, 2026-12-22      tt       532 ps      guard on NOR(up, dn), supplies from 0 V
tt1, 5736a43, 2026-12-22 20:30      tt       33.639 ps   model_settling 27.78 % (288 against 208 ns)
ff2, 5819cd9, 2026-12-22 21:28      ff_cold  95.92 ps    held by the guard, no settling figure
2026-12-23 17:11                    tt                   start 61.747, 276 against 152 ns (44.93 %)
2026-12-23 18:37                    tt       12.74 ps    start 61.7365, 148 against 152 ns (2.7 %)
tt3, b73a3de, 2026-12-24 02:49      tt       24.92 ps    operating point start, +0.004 LSB
run T                               tt       26.89 ps    operating point start, KI = 7, model 288 ns
run U, 5de541d, 2026-12-24          tt       15.92 ps    PFD arm keepers, taken out after run U
loopsettle@56a1fc2, 2026-12-24      tt       21.03 ps    logic's gain and gears, not landed
==================================  =======  ==========  ==========================================

The three attempts on lock_typical_phase at tt are run T, run U and the run
through the logic's gears (see Review repairs).

Logic flow runs
~~~~~~~~~~~~~~~

Each row is one run of the whole flow on 2026-12-23. CPU minutes count the
flow's child processes.

==============  =====  ==========  ==========  =========  ========  ====  =====
Top             Route  Setup (ns)  Hold (ns)   Area um2   Power mW  CPU   Wall
==============  =====  ==========  ==========  =========  ========  ====  =====
integral_path   0      1.5369      0.0310      77.041     0.0849    3.59  2.68
farin_logic     0      0.2399      0.0275      1416.010   3.7597    46    18.6
farin_logic     0      0.2316      0.0195      1383.4     3.795     40.5  17.2
farin_logic     0      0.4441      0.0161      1391.9     2.623     37.5  15.7
==============  =====  ==========  ==========  =========  ========  ====  =====

The farin_logic runs are merge fbcff86 (PLACE_DENSITY 0.60, 724 hold
buffers), b4dfa75 (0.45, 221 buffers) and f74a605 (CORE_UTILIZATION 30,
PLACE_DENSITY 0.40, 217 buffers).
Review repairs
--------------

These notes cover the repairs of design review X2 to X8, each bench run at one
corner with ``signoff sim`` on 2026-12-24 beside other benches.

Gain target for a 4 MHz crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register block's gain target resets to 64 counts (was 35) for a 4 MHz
crossover, with I_lsb/Iu = 2.40 mV/6.04 mV from the tt fit. The model bench
applies the RTL's rule (``model/gain.py``, tested against the RTL's reset value
and table length) to each band's own counts at codes 32 and 96. At tt the
slopes are 29 to 47 counts, so every N takes the top code 7, and at ff_cold the
codes run 1 to 5. The loop bench still ties code 4 and makes up the code-96
count for it (open, loop_gain_rule).

Model bench on the RTL's rule (model@7086bb0)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every stop written at full precision (see Last window past the deck's
stop) and chgtol in every deck, the model bench gave:

=====================  ===============  ============  ===========
Figure                 ff_cold          tt            ss_hot
=====================  ===============  ============  ===========
bw_min / bw_max, MHz   3.79 / 5.19      2.71 / 4.53   1.52 / 2.36
pm_min_deg             81.84            80.71         82.17
jitter_ps              10.76            9.55          8.52
relock_us              1.112            0.508         0.572
seq_min_pulse_ps       124.68           124.81        124.95
lor_flag_periods       7.01             7.00          6.00
lor_hold_pct           0.0936           0.0215        0.0335
cpu_minutes            18.00            18.90         22.29
=====================  ===============  ============  ===========

Divider cell static paths (divider@8905d14, taken out)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single div23_cell has no operating point at tt, ss_cold or ff_cold for
either clock level, since its TSPC storage nodes and the stack nodes
between two off devices are held by leakage alone. About 44 one-fin
keepers at l = 40n gave an operating point at four corners, but each
carried about 15 uA against the 1-fin b and modout stacks, so N = 15
counted 8 at 6 GHz at ff_hot. Weaker keepers left half-rail solutions at
ff_cold, since a weak latch's midpoint is also a solution, and 100 MOhm from
every node to vss left a and ab at 0.36 V at ff_hot.

Shunts to vss make every stage of the toggle loop static with the clock
stopped, and the a loop (a, ab, fax, fay, faz) then inverts five times, so
its one solution is mid-rail. The cell now has 100 MOhm leakers on its
twelve storage nodes, each to its level in one state (x to vss, y and z to
vdd, a, b and modout to vss), so the outputs are low with the clock low and
high with it high, one operating point at a rail whatever the inputs. A
held node moves under 2 mV in a slow cell's half period. The stack nodes
have 10 MOhm leakers to their rail (100 MOhm left a ss_cold deck without a
solution); a stack node joins a floating storage node only where that
node's leaker pulls the same way.

The ring bench at ff_cold on divider@4dfb538 (2026-12-24 16:38) then ran
every deck from its operating point by source stepping, with no second run:
range_low 1.426 GHz, range_high 6.121 GHz, band_overlap 18.48 %,
ring_tail_headroom 0.2415 V, ring_window_cover 121.36 %, ring_mode 0, in
16.96 CPU minutes. The first try of that run stopped one seeded deck (band
5, code 64) at 0.17 ns on ``xbias.nb``: the seed starts the third mode, at
three times the fundamental, while the step was 50 a cycle of the
fundamental. Seeded decks now step at 50 a cycle of the seeded mode; that
deck ran at 2.5 ps and stopped at 3 ps.

At ff_hot the same single method ran every deck (divider@997eaac, range_low
2.208 GHz, window cover -122.2 %, as in run T). At ss_cold it did not, and
each fix moved the failure to another deck, always "trouble with node
xbias.nb" at the initial point: source stepping on a 10 GOhm shunt with the
bias hint (band 0, code 96), stack leakers at 100 MOhm (band 1, code 96) or
10 MOhm (band 0, code 64), the hint taken out (band 0, code 32), gmin then
source stepping in one analysis (band 7, code 64), and a 1 GOhm shunt (tt
band 1, code 0, and ss_cold band 13, code 32).

Alone, each failed deck solved by another method (gmin stepping in 9 to
13 s, source stepping on 1 GOhm in 1 to 3 s), so the bias cell's
multiplier, whose start-up gives the homotopy a fold, is the likely cause,
not a floating node. The bench kept source stepping with its gmin rerun
(ring_op_rerun, since closed by the shared operating point). The first CI start with the leakers (dce393c) then found
no operating point by any method in the pump bench's ring deck at ss_hot
(band 14, code 92), a row met without them, so the leakers and the ring
bench's changes were taken out again and CI was started afresh.

chgtol in the small decks (divider@8b82c3a)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfd, gate and bias decks set chgtol 1e-16. At tt they gave run T's figures
(bias_iu_rl 6.815 mV, pfd reset pulse 10.43 ps, hold 61.21 ps, dead zone 99.16
%), apart from gate_pulse at 124.8 ps against 124.6.

PFD arm nodes without a static path (open, pfd@add6c6c taken out)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole top's operating point at ss_hot, with the divider's nodes shunted in
a scratch copy, solved only without the PFD, since with fb high dnarm has no
static path (Mdnar off with fb high, Mdncl off with rst low), and uparm
likewise with ref high. Each arm node got a weak keeper, a 1-fin sense inverter
and an l = 80n feedback pair, which gave a reset pulse of 26.79 ps, a reset
hold of 95.617 ps and a dead zone of 101.64 % at ss_hot, and 5.716 ps, 45.794
ps and 89.672 % at ff_cold. Run T gave 22.36, 91.15 and 101.8 at ss_hot and
2.468, 42.64 and 92.16 at ff_cold. In run U the model bench's pfd deck at
ss_cold found no operating point by any stepping method, since the keeper's
latch gives it a second solution, and ran with the keepers out. They were taken
out again (commit e559d10, other effects under Run U). A 100 MOhm leaker from
each arm node to vss (about 7 nA) ran that deck by hand (bench runs in the next
notes).

Whole top's operating point (open, loopop@4416d29 and opstart@cc54642)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop deck was moved to an operating-point start (loopdecks@d3a4db9:
the ring kicked by a current pulse, chgtol in every deck, 4 ps, since 5 ps
went to nan at the clock gate's first edge at ff_cold). With the divider
cell's leakers, the PFD's arm leakers and the 16-fin DAC sinks the loop
bench at tt stopped in its first run of the whole top, every node at nan.
The top without the divider solved in 3 s, and one kit DFFHQNx1 added to
the four cells made it fail even with its clock and D tied low and 100 MOhm
on ten of its nodes (see Divider).

Op-only copies of the lock code deck (band 11, code 64, 2026-12-25) on the
divstatic divider, with the cell's leakers back and a, b and modout at 10
MOhm (at 100 MOhm the off output pmos lifted a to 0.30 V at ss_hot), found:

* the top without divider and PFD solves at five corners;
* with the 2/3 cells it solves at tt, ss_hot and ff_cold, at ff_hot only
  with the chain's clock apart from ``ring_clk`` (the still buffer rests at
  its symmetric point), and not at ss_cold;
* with the static flops it solves at tt and ss_hot only with the divider's
  clock and fb tied apart, and one static flop alone with clock and d low
  rests its slave latch at the midpoint at ff_cold (qn 0.358 V);
* the PFD with ref and fb low rests at the midpoint of its up and dn latches
  (0.367 V at tt) and stops the top at ff_cold, where the PFD alone solves
  at up = dn = 0.

A latch's midpoint is a solution whatever its leakers, so the flops and the
PFD need a reset that holds one state while the loop is disabled (open,
loop_start_internal). The PFD's arm leakers met the pfd rows at tt and
ff_cold and ref_spur at ff_cold (-42.75 dBc), and the 16-fin DAC met
dac_monotonic (+0.354 LSB at tt on loopop@4416d29), but both wait on this
start.

Settling run through the logic's gears (attempt, not landed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run was built with the logic's own gain (band 11 counted 383 and
413, so code 7) and gear schedule, for the model's worst settling time plus 25
% and the 32 judged cycles (311 reference cycles), the model's gears matching
the RTL's edge by edge. The loop bench at tt on loopsettle@56a1fc2 gave
lock_phase_ps 21.03, lock_freq_ppm 38.07, overshoot_error_pct 23.24 (375.8 %
against 288.5), no settling_error_pct figure (model 844 ns),
pair_decay_error_pct 2.46 and power_mw 1.93 in 116.84 CPU minutes.

Gears 0 and 1 (1 and 1/4 LSB a cycle on the PFD) take the 100 ps step out to
about -370 ps on transistors and -284 ps on the model, and the run ends in gear
4 (KI = 8), short of the tracking gear. The DAC steps (2.358 to 2.371 mV a code
near 64) and the ring curve's slope (5 % on the model's settling) do not
explain the gap, so the likely cause is the pump charge fit, made from +/-40 ps
runs with the guard high. The attempt would break model_overshoot at tt (1.88 %
in run T) and costs 117 CPU minutes a corner, so it was not landed.

Watchdog on the divider's second cell (logic@35cb7f1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The watchdog is clocked from c2 (the ring over 4 at N = 16, 4 to 7 ring cycles
below) with a quiet limit of about 2.75 reference periods at the tap's rate,
measured on ref_clk and forecast at each band load. The first attempts missed
setup at the flow's slow corner:

==========  ===========  ==================================================
Commit      Setup, ns    Path
==========  ===========  ==================================================
42e6c23     -0.768       the window's product on the tap clock
924a550     -0.591       a 45-bit reduction into lor
4755db4     -0.0047      the gray synchroniser's output to lor
35cb7f1     +0.0284      the mask load's enable into quiet_mask
==========  ===========  ==================================================

35cb7f1 registers the synchronised count's compare ahead of the history and the
flag, a tap cycle later, so the limit's slow bound went from (W - 10)/2 to (W -
12)/2 and its floor below W = 14 from 2 to 1. The tap count crosses to ref_clk
as a Gray count timed at the tap period, and the flag's outputs and rst_n into
the tap's reset synchroniser take a divider period (4755db4 gave every tap to
ref_clk path a divider period and rst_n a false path). The flow at both corners
(2026-12-24, 48.67 CPU minutes, 20.55 wall) gave 0 route violations, setup
+0.0284 ns slow and +0.1904 ns fast, hold +0.0624 and +0.0154 ns, 1645 um2, and
11.7 mW slow and 22.4 mW fast against 2.6 to 3.8 mW for the div_clk watchdog,
with 45 history and mask flops on the tap. The logic bench's table_loss case
(reference lost half way through band 0's count at code 32, where the fitted
plant's tap runs 1.47 to 1.71 times fref) flagged after 6.46 periods at tt,
6.51 at ss_hot and 5.41 at ff_cold (5.79, 5.83 and 5.41 in d96bb87), and
reference_loss after 4.25 at tt, with the 32 cases passing and no false flag
(13.25 CPU minutes). Until the first window or forecast after reset reaches the
tap side the mask is full (45 taps), so a loss just after reset is flagged
later, and the unit bench's loss 14 periods after reset within 8. The model
bench at tt gave lor_flag 4.25 periods and lor_hold 0.0317 % (19.78 CPU
minutes).

Quiet count on the tap (logic@7fb8e14, reverted)
   A 6-bit saturating count of tap cycles since the last reference edge, with
   the edges crossing as a toggle and the limit read from a ref_clk register on
   two tap cycles in a row, left 21 flops on tap_clk and gave 35cb7f1's flags
   (13.72 CPU minutes). Its flow run was stopped at detail routing when every
   sign-off run was killed. At global route it missed setup at slow by 157 ps
   in the count's compare into lor (tap to tap) and by 122 ps from the limit
   register into lor (the 400 ps crossing), so it was reverted, and registering
   both compares ahead of the flag would cut those paths. Power still read 12.4
   mW slow and 21.1 mW fast, 95 % combinational (0.27 mW sequential, 0.34 mW
   clock at slow), so the tap flops do not cause the rise from 2.6 to 3.8 mW.
   The likely cause is the power report's default switching activity, which
   scales with the clocks and rose with the 400 ps tap clock.
