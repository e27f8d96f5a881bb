Design notes
============

Each note records one failure met while building a block or its bench, with
its cause, its fix and the run or commit that showed it. A note that is
still open says so, and its row stands in the pending list. Runs named by a
letter are clean-clone runs of ``.ci/run``, and their records close the file
with the bench runs whose figures the README cites. Times are UTC. Most runs
shared the machine with other benches, so their CPU minutes read high, and a
run on 2026-12-22 or 2026-12-23 is named by its date and start time where it
has no letter.

Ring oscillator
---------------

Each of the nine stages is an NMOS pair (nfin 48) over a tail mirrored from
vbn, with diode-connected PMOS loads switched with the tail slices and a
vc-controlled latch (slvt PMOS, nfin 4, l 40n) whose clamp follows vc, so
the frequency rises as vc falls. The skewed inputs come from two stages
back, in normal polarity when fast = 1 and swapped when slow = 1.

First ring
~~~~~~~~~~

Ring far too fast (vco_quick at tt, first cut)
   With minimum-length devices the first stage ran 7.7 to 19.6 GHz with
   about 40 GHz/V, because it acted as a rail-to-rail latch and the vc clamp
   moved the PMOS gate one for one. The pair and loads went to l = 40n, the
   latch was split into a vc-controlled half and a fixed half, and the
   control devices were made small.

Slow group stopped at high vc (first cut)
   The swapped skewed pull-ups fought the pair while the latch was at full
   strength, and the tail could not flip the stage. A 24-fin tail slice was
   switched in by slow.

Gap between fast trim 0 and 1 (first ring, runs A and B)
   The first trim gave a -6.2 % overlap, since frequency is concave in tail
   current when the PMOS pull-up sets the rise time. A 3-fin trim unit gave
   +3.05 % at tt (3.50 % in run B). The second ring, whose tail stays in
   saturation (design review T1), replaced it.

Slow start of the fast trim 0 band at ff_cold (first ring, run B)
   Started from rest at code 127, the band's stage phase wandered from 10.7
   to 27 degrees (20 in the fundamental) and its frequency crept from 3.32
   to 3.60 GHz, so the ring bench counted one mode error. The second ring
   starts every band from rest at five codes and once from a 60-degree seed,
   and run T counts 0 mode errors where the ring bench ran.

Second ring
~~~~~~~~~~~

Triode PMOS loads did not track the tail (build/dev, 2026-12-22)
   PMOS loads with their gates on vss, switched by inverted bits, ran
   3.26 GHz at band 0 to 12.2 GHz at band 7 at tt. Across corners their
   conductance moved 2.5 to 1 against a bias-set tail, so band 15 ran
   2.5 GHz at ss_hot with the tail at 0.11 V and 9.6 GHz at ff_cold with the
   swing collapsed. Diode loads, which set their own swing, replaced them.

Current-limited latch had no effect
   A PMOS mirror fed from an NMOS control device on vc, setting the latch's
   common source current, left band 0 at 1.699, 1.702 and 1.710 GHz over the
   codes at tt. The latch's high side sits at VDD and draws current only in
   transitions, so the limit never bites. The latch is clamped on its gates
   instead.

Latch clamp floated at high vc
   Without a bleed the latch gates sat near vc at codes 0 and 32, pumped
   through the gate-drain capacitance, and the frequency did not move from
   code 0 to 32. A 200 kOhm bleed to ground made the clamp follow vc.

Band 15 stopped at code 0 (tt and ff_cold)
   With a 32-fin pair the loop gain at band 15 fell under one at code 0 and
   the ring settled to a DC state (outputs at 0.41 V, tail at 0.09 V). A
   48-fin pair and slvt control devices restarted it.

Swing collapse at band 0, code 127, ff_cold
   With a 6-fin vc latch band 0 ran 1.54 to 5.49 GHz, the swing fell to
   0.11 V about a 0.68 V common mode, and the inverter front end of the
   buffer stuck high. The latch went to 4 fins (3.63 GHz, 0.21 V swing, 44 %
   duty there) and the buffer got a pair front end, since the ring's common
   mode moves between about 0.45 and 0.65 V.

Windows of the fast group (ring bench runs 1 and 2, tt, 2026-12-22)
   Run 1 (latch 4, switches as large as the slices) gave a window margin of
   -10.5 % at the band 9 to 10 handover, since the fast group's spans of
   0.35 to 0.45 GHz did not reach across steps of about 0.21 GHz. Scratch
   decks (build/dev) tried switches of half the slice with 4-fin and 6-fin
   latches (E1, E2), a group slice of 14 (E3, whose buffer stuck at ff_cold)
   and latches with source resistors (E5 with 1 kOhm and 7 fF, E6 with
   700 Ohm, stuck at ff_cold). Run 2 (commit c65ef46, E5 with a group slice
   of 14) gave a margin of 16.4 %, with the step from band 7 to 8 at
   0.28 GHz against about 0.21 GHz inside the groups, and the group slice
   went to 13 tail fins and 20 load fins (commit a488b0a).

vc span halves at ss_hot (open, ring bench run 3 and run T)
   Run 3 (ss_hot, commit a488b0a) left a window margin of 0.85 % at the band
   9 to 10 handover, because the vc span at ss_hot is about half of tt's
   (band 0: 0.44 against 0.91 GHz). The clamp level, vc less the slvt
   threshold, moves the latch less at 125 C. Run T reads 0.73 %. A
   corner-steady span (a larger latch with source resistors sized at ss_hot,
   or one more vc latch slice in the speed-up group) is not built.

Kvco is not flat (open)
   The vc latch acts partly as a conductance beside the diode loads, whose
   capacitance grows with the band, so the band span falls from about
   1.4 GHz at band 0 to 0.4 to 0.9 GHz at band 15 and the gain bends over
   the codes. The spread over bands and codes is 33.57 % at tt, 26.28 % at
   ss_hot and 57.90 % at ff_cold (ring bench at five corners) against the
   plan's 20 %. The per-band pump gain carries the difference.

Ring slower cold than hot (open)
   The tails mirror a beta multiplier whose current rises with temperature,
   so at ss with 0.665 V and -40 C band 15 reaches only 3.07 GHz at code 96
   (pump bench, 2026-12-22), and ss at -40 C is the ring's slow corner
   rather than ss_hot. Run T gives band 15 at 3.246 GHz at code 127 at
   ss_cold and band 0 at 2.209 GHz at code 0 at ff_hot. The calibrated ring
   of design review V1 and W2 is not built.

Bias start at ff_cold (first ring, 2026-12-22)
   The ring decks stopped with "timestep too small" on vbn at ff_cold, and
   once each code started from its own operating point, the one at code 127
   (slow group, trim 0) failed with every node nan. The ring bench sets a
   nodeset on vbn, and the ring decks carry a 10 GOhm shunt on every node,
   which moved band 0's top at tt by 0.012 %.

Ring bench cost (first CI runs, 2026-12-22)
   The ring bench first ran one 70 ns transient a band. Each code now runs
   from its own operating point for 10 ns on two workers, 11 CPU minutes at
   tt with band figures within 0.014 % of a 16 ns count. The bench is still
   over its 20-minute budget in run T (22.4 to 38.6 CPU minutes a corner),
   since it is held at 2 ps.

Windows counted in output edges (run Q)
   The fixed windows held too few edges in slow bands. A 6 ns window with at
   least three cycles replaced the first count, and in run Q the 3 ns window
   held two rising edges at 0.82 and 0.90 GHz (band 0 code 0 at ss with
   -40 C and at ff_cold with the passives 15 % high), so the bench stopped
   before judging a row (design review V7). Every ring run now ends at the
   last edge of its window (``autostop``), counted in buffer output edges,
   the fourth to the seventh from rest and the sixth to the ninth from the
   seed. ss_cold's band 0 at code 0 (0.817 GHz) is measured like any other
   band, and a ring slower than 0.4 GHz fails on too few edges.

Ring deck stop at 5 ps in the buffer (2026-12-24)
   At a 5 ps maximum step the deck of band 11, code 64 at tt stopped at
   182.5 ps with "Timestep too small" on ``xbias.nb``. The stop is at the
   buffer's first rising edge, the bias nodes moved by less than 1 uV
   (``nb``) and 32 uV (``vbn``), and every node was nan at the failed point.
   The buffer's dummy output inverter (nfin 4) drives only its 0.15 fF wire
   load, so it is the fastest node of the deck, and at a step well above its
   time constant a Newton iterate there runs away.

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

   At ff_cold the buffer stops at 3 ps (bands 11 and 15, at 0.31 and
   0.38 ns) and runs at 2 ps, and with 1 fF on ``dum`` both ran at 3 ps.
   ff_hot band 15 code 127 (8.2 GHz) stopped at 5 ps with it (1.68 ns). A
   copy with 1 fF on ``dum`` and a 5 ps ceiling ran all 96 tt decks in
   10.38 CPU minutes against 16.69, but with it ss_cold band 0 code 0 at
   24 ps stopped at 0.10 ns (named node ``d3``) and band 8 code 64 at 10 ps
   at 0.58 ns. The bench itself with 1 fF on ``dum`` and a 5 ps cap (commit
   73b22c9, reverted in f5ab4ad) stopped at band 0 code 96 at 1.1325 ns on
   ``xbias.nb`` (2026-12-24 03:35), and the scratch copy differed from it in
   more than the load. The step is one fiftieth of the expected period,
   capped at 2 ps, and the cap binds at every band and corner. The load on
   ``dum`` is not built.

Cheaper ring decks, dropped (2026-12-23)
   A 4 ps step with reltol 2e-3 took 61 % of the CPU time on one tt deck,
   but at ff_cold band 0 code 0 stopped on ``xbias.nb`` at 0.40 ns and at tt
   50 of the 96 decks stopped, and rerunning those at 2 ps moved the window
   margin at tt from 33.32 to 28.67 %. A 6 ps step stopped at tt, and
   ``bypass=1`` changed nothing. The DAC's units as one device with ``m``
   (47 % cheaper) and a Thevenin source for the DAC break the loading rules
   of design review T10, and KLU (35 s against 40.6 s) reported singular
   matrices that the default solver does not.

Operating point by source stepping (open, ring_op_rerun)
   Source stepping (``gminsteps=0``) took 341 Newton iterations against 2611
   by gmin stepping on one ss_hot deck (band 8, code 64) with the same
   figures, but it fails at ff_cold on ``xbias.nb`` (band 0, code 0) and at
   ff_hot (band 1 code 0, band 14 code 96). Where the transient operating
   point then fails too and no point is written, the bench runs the deck
   again with gmin stepping and keeps gmin stepping for the rest of that
   bench process (ss_cold, ff_hot and ff_cold in run T). The decks still
   need an operating point that one method finds at every corner.

Bias
----

The bias cell is a beta multiplier whose vref passes ``Rf`` = 2 MOhm onto
``Cref`` = 2 pF and whose vbn passes ``Rfn`` = 400 kOhm onto ``Cbn`` =
10 pF. A power-on bypass shorts the filter resistors until por crosses half
the supply, about 1.3 us at tt.

Reference noise on vc through the DAC (model bench, ss_hot, 2026-12-22 15:12)
   The bias share of the jitter was 19.9 ps, since the DAC's unit currents
   are vref over resistors and vref's noise reached vc unfiltered
   (0.25 uV/sqrt(Hz) on vc at 100 kHz against 24 nV/sqrt(Hz) with ideal vref
   and vbn). vref became the replica node through Rf onto Cref, a corner of
   40 kHz at tt (30 kHz at ss_hot, 55 kHz at ff_cold), which cut the noise
   on vref at ss_hot from 172n to 76n V/sqrt(Hz) at 100 kHz and from 96n to
   10.6n at 1 MHz. vref feeds gates only, so Rf drops no DC (1 uV).

Filtered vref started low (bias bench, 2026-12-22)
   With the filter alone the start from zero gave vref 0.273 V against
   0.380 V at tt, since the replica's 1 uA charges Cref through Rf. A
   power-on bypass was added (``Rpor`` 1.9 MOhm charging ``Cpor`` 1 pF, an
   inverter driving ``Mor``, nmos_slvt), which shorts Rf until por crosses
   half the supply. With nfin 2 it could not pass the replica's start-up
   surge (vref 0.365 V at tt, and ff_cold stopped on "timestep too small"),
   so it is nfin 8. Its inverter's crossing current shows in the bias
   bench's power (39.7 against 38.3 uW at tt) and none in steady state.

vbn noise after vref was filtered (model bench, 2026-12-22)
   With vref filtered the noise on vc fell to 1.83 ps at ss_hot (21:35,
   commit 1c26dd1), and vbn's noise, which the ring turns into frequency at
   -7.73 GHz/V, became 16.56 ps. Filtered by 2 MOhm and 2 pF, vbn still gave
   12.4 ps at tt (21:57), because below the crossover the filter's share is
   kT/C whatever R is. Cbn went to 10 pF with Rfn 400 kOhm, which gave
   2.56 ps on vbn at ss_hot (22:14).

Bias sets the jitter (open, run T)
   At tt the bias on vbn gives 8.51 ps of the 9.55 ps estimate and the
   ring's own device noise 4.31 ps (model bench at tt, run T). The causes
   and the planned fix are in design review X1, which is not built.

Bias hint at ff_cold (run D)
   At ff_cold the ring bench, the DAC bench's transfer deck, the pump
   bench's lock band runs and the loop bench's ring runs found no operating
   point ("trouble with node xbias.nb"). The benches' ``.nodeset
   v(vbn)=0.35`` had guided the multiplier, whose node is now ``nb`` behind
   the 400 kOhm filter, and in the DAC's operating points the off bypass of
   the vbn filter left a singular node at -40 C. The hint names
   ``v(xbias.nb)`` as well, and the DAC decks carry a 10 GOhm shunt.

bias_iu_rl at ff_hot (open, run T)
   Iu*R_L is 7.507 mV at ff_hot against the 7.5 mV ceiling and 6.253 mV at
   ss_cold, 0.05 mV above the floor. The reference is half the supply over
   Rr, so the supply alone moves the row by 5 % each way, and the passives
   sit at 0.85 at ff_hot. The same miss leaves the planted bias fault with
   nothing to catch. The tail reference trim with its shaped temperature
   coefficient is not built.

Bias cell at the crossings (2026-12-22)
   Iu*R_L was 6.253 mV at ss with -40 C, 6.744 mV at ff with 0.665 V and
   125 C, 6.625 mV at ss_hot with rscale 0.85 and 7.081 mV at ff_cold with
   rscale 1.15. signoff refuses cscale on the bias deck, which never names
   it, so the filter capacitors were not moved at the passive crossings.

Bias deck measures in a control section
   The deck's ``.meas ... param`` lines fail in a control section
   ("insertnumber: fails"), so the deck measures with control-section
   commands.

Divider
-------

The divider is a chain of four 2/3 cells (div23_cell) with kit cells for the
retiming and the duty.

No DC operating point (first cut, model bench at tt 2026-12-22 16:06)
   The TSPC cells' dynamic nodes have no DC solution at any corner, and the
   model bench's divider deck stopped with "Transient op failed, timestep
   too small" after 24 CPU minutes. The divider decks start with ``uic`` or
   a nodeset, and the first output edge, which is early, is skipped.

Clock edge at ff_cold (first cut)
   The divider bench stopped with "timestep too small" in the kit inverter
   driving its clock at ff_cold. The clock is driven through 1 kOhm with
   20 ps edges.

Duty 4/N below N = 16 (divider bench at tt, 2026-12-22)
   The last cell's output is high for four input periods below N = 16, so
   the retimed output's duty was 4/N (26.7 % at N = 15) and the rows
   divider_duty_low and divider_duty_high failed below N = 10 (design review
   R12). Below N = 16 the high phase is now held by copies of the retimed
   pulse delayed by half, one and one and a half c1 periods, each gated by
   n1 or n2, and out is the NAND of outb and the copies. The high phase is
   4, 5, 6 + n0 and 7 + n0 input periods for n2 n1 of 00, 01, 10 and 11,
   which gives 44.4 % at N = 9 and 53.8 % at N = 13 at worst.

   The copies add three kit flops, three NOR2, an AND3 and a NAND2, kit
   cells because the loop decks include the divider as it stands. The rising
   edge now passes a NAND2x2, which came 117.0 ps after the input edge
   against 98.0 ps before in a scratch deck at tt (a duplicate retiming flop
   gave 115.4 ps and a NAND2x1p5 114.6 ps). Power at N = 16 and 4.8 GHz rose
   from 16.8 to 28.7 uW at tt, since the copy flops are clocked at every N.
   Run T meets both duty rows at five corners.

One transient for every ratio (2026-12-24, commit 0433282)
   The deck runs every ratio in one transient, its clock ten pulse sources
   in series. At 50 steps a cycle of the 4.8 GHz clock (4.17 ps) it ran at
   tt, ss_hot and ss_cold in 6.8 CPU minutes but stopped at ff_cold on clk
   at 3.593 ns, the step collapsing to about 5e-24 s, and the cause is not
   isolated. The deck steps at 100 a cycle (2.08 ps) and runs at all five
   corners in 11.3 to 12.1 CPU minutes.

   ======================================================  ==============================
   change at ff_cold, 4.17 ps (to 6 ns unless named)       result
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

Floating nodes of the 2/3 cell at ff_cold (open, ring bench, 2026-12-24)
   At ff_cold the ring bench's deck of band 2, code 127 finds no operating
   point by any method, every node nan and ``xbias.nb`` named. The bias cell
   replaced by sources, or the DAC by a source on vc, changed nothing, while
   taking out the divider cell, or clocking it from a source at VDD, let
   source stepping converge. The buffer output sits low at the operating
   point, and with its clock low the cell's ``a``, ``b`` and ``fmz`` and
   three stack nodes (``fanz``, ``fbnz``, ``fmnq``) are held by leakage
   alone at -40 C. A ``.nodeset`` of their clock-high state (``a``, ``faz``
   and ``fbz`` high, the others low) let every ff_cold deck run (commit
   696425e) but made source stepping fail at ss_cold (band 0, every code,
   and band 0 code 32 by every method), and in the gmin stepping decks alone
   (commit 64049ee) it made ff_hot band 15 code 32 fail by every method. The
   hint was taken out. The cell needs a static path on these nodes (a weak
   keeper), which is not built.

Fourth cell's edge stops the loop's transistor pair at ff_cold (open)
   The pair's late run at ff_cold stopped with "Timestep too small" at
   12.191 ns (run of 2026-12-23 03:01, commit 91944ff, lock code 55.9872),
   and the early run at the same point. Every stop lies 0.15 to 0.25 ns into
   a divider cycle, where ``c4`` of the fourth div23 cell and the AO22
   select rise from 0 to 0.44 V, and the kit flip-flops ring by about 0.1 mV
   from point to point. ngspice reports no failing iterate ("cause
   unrecorded"), so the device was not named.

   ================================================  =====================
   pair deck (2026-12-23)                            result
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

   Gear also ran the ring 0.29 % slow before the enable (3.9765 against
   3.9882 GHz), about 1.5 LSB, so it was rejected on its own account. A 1 pS
   shunt in every run of the whole top (commit 85d352a) was taken out again,
   since the bench's run still stopped at 12.191 ns, and at tt it moved
   nothing (ring 3.992784 against 3.992782 GHz, power 1.91657 mW in both).
   With the logic's top in the pair the late run stops at 4.150 ns
   (2026-12-24, band 9, lock code 55.99), also with trtol 1, while the lock
   code run of the same band and code (pins tied through 1 kOhm) passes the
   edge.

   ===============================================  ==========================
   copy of the late run to 8 ns (2026-12-24)        result
   ===============================================  ==========================
   ``n4`` tied through 1 kOhm, not from the logic   stopped at 4.150 ns
   no XSPICE device (every pin held at its preset   stopped at 4.150 ns, on
   level through its kit inverters)                 ``xref1.n_m0_d``
   as the last, reference held low                  ran to 8 ns
   as the last, every pin through 1 kOhm            ran to 8 ns
   ===============================================  ==========================

   The stop needs neither the logic nor d_cosim, and the stops seen (4.150,
   4.161, 4.245, 12.19, 16.24, 20.20 and 36.19 ns) all lie at this edge. The
   fourth cell has p tied low, so ``fbs0`` and ``fbs1`` float for good
   (design review X4). A keeper or a plain divide-by-two cell in the fourth
   place is not built.

PFD, sampling flop and clock gate
---------------------------------

The PFD is tri-state with TSPC stages and keepers, and its reset pulse must
outlast the pump's DN turn-on.

Sampling flop on the wrong edge (first cut)
   The capture clock had five inverters, so the flop sampled on the inverted
   reference. It has an even count now.

Sampling flop offset (bbpd bench at tt, first cut)
   The capture came about 47 ps after the reference edge, before the nfin-1
   master had settled, giving -4.5 ps of offset. Two l = 40n delay stages
   and an nfin-2 master with a matched dummy brought it to -0.5 ps.

PFD reset pulse against the pump's turn-on (pfd bench, 2026-12-22)
   Two extra reset delay inverters first made the pulse 58 ps, and without
   them it was 46 ps at tt against 1 fF. With the pump and the acquisition
   flop as its load the pulse was 40.5 ps while the DN turn-on was 50.0 ps,
   a margin of -9.5 ps. Two nfin-1 inverters in the reset path gave a
   52.8 ps pulse (+2.8 ps) at l = 20n and 60.9 ps at tt with l = 40n. In run
   T the margin is thinnest at ff_hot (2.232 ps) and ff_cold (2.468 ps).

Turn-on runs paired the wrong edges (pfd bench, 2026-12-22)
   A run started with UP high at a skew of -150 ps paired each fb edge with
   the previous reference edge, and the DN turn-on read 37.9 ps. The turn-on
   runs give the other input one edge at 0.5 ns and then hold it, so the
   output under test stays high from its last rise.

No operating point for the PFD and flop (first cut)
   The PFD and the sampling flop have no DC solution at ff_cold. Their
   benches start with ``uic``, a nodeset, or both.

pfd deck on the pump's old ports (run C)
   The pfd bench failed at every corner, since its deck still used the
   pump's port list without the gain bits. The deck ties the gain code to 4,
   and then gave a margin of 10.3 ps at tt and 22.5 ps at ss_hot.

No operating point at ff_cold with a 1 TOhm shunt (pfd bench, 2026-12-22)
   With the pump's gain ports in its load the pfd bench found no operating
   point at ff_cold, every node nan. At -40 C the 1 TOhm shunt is too weak
   for the acquisition flop's slave latch, bistable while its clock is low,
   beside the pump's high-impedance nodes. A 10 GOhm shunt converged, but
   gmin stepping then landed on the PFD state with up high. In scratch decks
   the pump and bias alone converged without the flop or without a shunt,
   and the whole bench only with 10 GOhm. The bench holds up and dn low by
   ``.ic`` for the operating point, starts the flop with its output high and
   uses 10 GOhm (about 70 pA from a node at 0.7 V).

bbpd deck at ss with -40 C and at the passive crossings (2026-12-22)
   The bbpd bench found no operating point at ss with -40 C, the same
   bistable slave latch with 1 TOhm, and now uses 10 GOhm. The passive
   crossings stopped before any simulation ("the deck of bench bbpd never
   uses {rscale}"), so the three pulse sources reach their kit inverters
   through 1 kOhm scaled by rscale. The offset moved from -0.51 to -0.06 ps
   at tt, within half of the sweep's 1 ps step.

Dead-zone figure moves with the step (pfd deck at tt, 2026-12-24)
   pump_gain_1ps_pct compares charges 2 ps apart, so the step's noise shows
   in it: 100.73 % at 0.5 ps, 99.16 % at 1 ps, 86.74 % at 2 ps and 135.56 %
   at 4 ps (83.70 % at 4 ps with chgtol at 1e-16 C, while 2 ps with that
   chgtol stopped at 7.0 ns on vvc#branch). The deck keeps its 1 ps step and
   uses KLU (same figures at tt). A deck that judged the skews side by side
   on one time grid would remove the step's noise, and is not built.

bbpd deck step (2026-12-24, commit 89ec3a9)
   At 4 ps the bbpd deck stopped at ff_cold on refs (7.026 ns), and at 2 ps
   at ss_cold on vss#branch (20.99 ns). Gear at 4 ps, xmu down to 0.4 or 2
   and 10 fF on the source nodes did not help. With chgtol at 1e-16 C the
   deck ran at all five corners at 4 ps, with the offset of the 1 ps runs
   within 0.05 ps.

Clock gate operating point at ff_cold (first cut)
   The clock gate has no DC solution at ff_cold, because with clk high and
   en low its stack nodes float between off devices. The gate bench starts
   from initial conditions with the gate closed.

bbpd_offset judged without mismatch (open)
   The offset reads -0.05 to -0.105 ps over the corners in run T, the cell's
   symmetry alone. The mismatch run over fixed seeds is not built (design
   review X7).

Charge pump
-----------

The pump's current is Icp = N*Iu*g with g = (3 + k)/7 from the gain code k.
Iu comes from 3 + k copies of the DAC's unit cell switched by the gain bits
into a PMOS mirror (l = 320n) and a degenerated NMOS diode (vbg). A matching
amplifier holds a replica branch at vc and moves the DN gates, and the pulse
guard turns the pump off once exactly one of UP and DN has been high for its
timer.

DN current moved with vc (first cut)
   A plain PMOS source lost 22 % between 0.4 V and 0.1 V of drain-source
   voltage even at l = 160n. A replica UP and DN branch is held at vc by a
   matching amplifier that moves the DN gates.

Matching amplifier offset (first cut)
   The first amplifier, with resistor loads and a source follower, held the
   replica 15 to 30 mV off vc, giving 5 to 13 % mismatch. A symmetric
   amplifier with mirror loads and a series RC on the DN gate line replaced
   it.

DN leakage at ss_hot (first cut)
   Unselected DN cells leaked through lvt select switches at 125 C, adding
   about 9 % at N = 8. The select switches are rvt.

Idle currents sank charge at zero error (loop bench at tt, first loop)
   The phase error went from +100 ps through zero to -330 ps. A skew sweep
   showed 0.9 fC a cycle of net sink charge at zero error, since the DN idle
   current was dumped into a diode near 0.41 V and the large steering node
   hd charged from there to vc on each pulse. Both idle currents go to vx,
   which gave 0.34 fC a cycle and moved the 40 ps pair charge from 0.62 to
   0.28 fC. Steering them into the replica's node was tried first, and with
   DN held on the replica loop raised DN to 177 uA.

Weak vx follower (pump bench, first loop)
   A one-unit tail (about 0.9 uA) could not absorb the idle current of the
   side held off, so vx ran away from vc and the mismatch at N = 8 with vc
   at the top reached 5.44 % at ss_hot. A 16-fin tail with a wider pair and
   loads gave 3.90 % at ss_hot and 1.15 % at tt.

Pump gating nodes at ff_cold (loop start state, first loop)
   The start-state operating point failed at ff_cold with the pump in it,
   every node nan. With the pump disabled and the guard low, the nodes
   between the en (or guard) device and the one below sit between two off
   rvt devices, about 16 pS at -40 C (880 pS at tt). The devices on en and
   guard are lvt, and the guard cut-off came 0.5 to 2 ps earlier.

Node name clash (2026-12-22)
   The first netlist with gain ports did not turn UP on at k = 0 and 4,
   because the guard's stack node was named g1, which became a gain port. It
   is gk now.

Gain reference moves with temperature (open, pump_gain_drift)
   Iu*R_L moves about 10 % between ss at 125 C and ss at -40 C, and the gain
   ratios come out near 3.16 and 9.66 sevenths against 3 and 10. The drain
   voltages of the two PMOS copies cause both. The bias copy into vref loses
   2.5 % at ss -40 C, and the mirror from pg to vbg is 1.5 % high at ss
   125 C and 2 % low at ss -40 C, since vbg and pg move apart with
   temperature. A longer mirror (l = 320n against 80n) did not change it,
   and a cascode does not fit at 0.665 V. The band table's Kvco count takes
   it out of f_c. Hand decks of the bias and pump at N = 1 (2026-12-22):

   ======================  =======  =======  =======  ========
   Iu*R_L (mV)             k = 0    k = 4    k = 7    g ratios
   ======================  =======  =======  =======  ========
   tt                      2.84     6.27     8.66     3.16, 9.66 sevenths
   ss 0.665 V 125 C        2.98     6.29     8.51     3.32, 9.47
   ss 0.665 V -40 C        2.55     5.68     7.85     3.14, 9.67
   ff 0.735 V -40 C        2.92     6.50     9.03     3.15, 9.72
   ======================  =======  =======  =======  ========

   The pump bench of 2026-12-22 gave Iu*R_L at k = 4 of 6.11 mV at tt, 6.04
   at ss_hot, 6.33 at ff_cold and 5.53 at ss with -40 C. pump_match gave
   gain ratios of 3.17 and 9.65 sevenths at tt, 3.28 and 9.49 at ss_hot,
   3.16 and 9.71 at ff_cold, 3.15 and 9.66 at ss_cold and 3.30 and 9.55 at
   ff_hot (2026-12-24).

Guard cut-off over 200 ps (pump bench, 2026-12-22)
   The cut-off was 236 ps (UP) and 252 ps (DN) at tt and 334 and 358 ps at
   ss_hot. The 40 kOhm by 4 fF timer was half of it and the rvt gates of the
   detector and gating the other half, so a smaller RC alone still left
   about 205 ps at ss_hot with no resistor (15 kOhm gave 170 ps at tt and
   253 ps at ss_hot). Those gates are lvt and the timer is 20 kOhm by 4 fF,
   which gave 133 ps (DN) at tt, 183 ps at ss_hot and 99 ps at ff_cold.

Guard timer counted the reset overlap (loop bench at tt and run C, 2026-12-22)
   The timer ran on NOR(up, dn), so an error plus the PFD's reset pulse was
   cut, the charge at +100 ps was -1.028 fC against -1.739 fC at +40 ps, and
   the settling run's error grew from +101.9 ps to +532 ps in 300 ns. The
   timer charges only while exactly one of UP and DN is high (a static XNOR
   drives it), so a cut pulse keeps its correction, and it is 21 kOhm since
   22k gave 181 / 199 ps at ss_hot. A lone pulse is cut about 20 ps early,
   the time the late edge takes to clear the timer, so beyond about 75 ps of
   error at ff_cold and 105 ps at tt the charge is the cut-off's.

   ========================================  ==========  ==========  ==========
   guard, timer (UP / DN)                    tt (ps)     ss_hot      ff_cold
   ========================================  ==========  ==========  ==========
   NOR(up, dn), 20k 4f (before)              119 / 133   not run     87 / 99
   XNOR(up, dn), 20k 4f                      125 / 139   172 / 191   91 / 102
   XNOR(up, dn), 21k 4f (kept)               128 / 142   176 / 195   93 / 105
   ========================================  ==========  ==========  ==========

Lock code from the window secant (pump bench, 2026-12-22)
   The lock code from codes 32 and 96 (43.1 at tt) put the DAC 12 mV of vc
   from the ring's lock point. It is interpolated between two codes 8 apart
   (48.0 at tt), where the DAC alone sits within 0.2 mV of the running
   ring's vc.

Lock band runs lacked cells (run C)
   The ring's lock band runs gained div23_cell and clock_gate, which the
   pump bench's cell list lacked ("unknown subckt" for xdiv), so the bench
   stopped at every corner. Both cells are in its list.

Spur decks without an operating point (pump bench, 2026-12-22)
   Seed 3 at tt, seeds 4 and 5 at ff_cold with the passives at 1.15 and seed
   1 at ss with -40 C found no operating point in any form, since with ref
   and fb low the PFD's TSPC nodes are held by keepers alone. The decks
   first solve the circuit with kit inverters holding UP and DN low in place
   of the PFD, then start the transient with ``.ic`` on every node and the
   PFD in its reset state, without ``uic``, since under ``uic`` the inner
   nodes pulled vc 6 mV down (seed 3 at tt, -53.4 against -53.6 dBc).

PFD decks stop at 5 ps or more (pump bench, 2026-12-22 and 2026-12-24)
   Every PFD transient at ff_cold stopped at its first reference edge
   (1.0325 ns) at 5 ps, also with 20 fF on vbn, a 10 GOhm shunt or gear, and
   at tt the PFD alone with its drivers stopped the same way unless its
   evaluate stages or output inverters were taken out. The bias nodes stay
   put to 1 uV, so the bias cell named by ngspice is not the cause. The PFD
   decks run once at 2 ps at every corner, about half of the bench's time.

No lock band at 4.0 GHz (pump bench, ss with -40 C and ss_cold)
   The first ring had no window holding 4.0 GHz at ff_cold (band 11 from
   4.066 GHz at code 32, band 10 to 3.890 GHz at code 96). At ss with -40 C
   band 15 reaches only 3.07 GHz at code 96, and the bench stopped after
   11.2 CPU minutes. When the search passes band 15 below the target, the
   lock point is now the largest N*fref that band 15 reaches at code 96, the
   log says so and the bench prints ``lock_n`` (N = 12 at ss_cold).

Matching rows moved to their own bench (2026-12-22)
   A corner with no lock band left the matching rows of the full pump bench
   unmeasured, although the currents do not depend on the ring. They come
   from ``pump_match``, the currents deck alone.

Pump bench time (2026-12-22 to 2026-12-24)
   The bench took 11.7 to 21.6 CPU minutes a corner with the unit-cell DAC
   and 5.81 to 7.60 on 2026-12-24, after the lock search took the near
   window code first (commit 8aeb055) and strides of 1, 2 and 4 bands
   (commit b468c51), ring runs of 3 ns (within 31 ppm of 5 ns) and spur
   decks of two settling cycles (tones within 0.15 dB). Source stepping cut
   the pump_match deck from 77.5 to 16.1 CPU seconds at tt but ended at NaN
   at ff_cold, so the deck keeps gmin stepping.

DAC
---

The DAC holds bit k as one cell of 2^k units (commit 4e70440). The unit is a
one-fin, l = 40n sink degenerated by 625 kOhm with its steering switch, and
a fixed offset sink keeps vc at code 0 about 0.1 V below VDD. It sinks from
vc, which R_L = 10 kOhm ties to VDD with C_p = 0.62 pF. ``spice/dac.sp`` is
written by ``scripts/dac_netlist.py`` and checked against it by
``tests/test_dac.py``.

vc pole over 8.6 ns at ss_hot (dac bench, 2026-12-22)
   C_p went from 1 pF to 0.65 pF, which puts R_L*C_p at 8.60 ns with both
   passives at +15 %, but the dac bench read 8.89 ns at ss_hot, since the
   DAC's steering drains, the offset sink and the ring gates add about 25 fF
   to vc. C_p is 0.62 pF (step_tau_ns 6.46 at tt, 8.50 at ss_hot and 4.69 at
   ff_cold). Run T gives vc_pole 8.502 ns at ss_hot and 8.506 ns at ss_cold.

Merged units broke the loading rules (design review T10)
   The first DAC simulated each bit's 2^k units as one sink, which made a
   lock band run 17 % faster. The units were drawn apart with their own wire
   loads, and delvtrand was checked on one nmos_lvt device (4.14 uA with
   none, 5.08 uA with +15 mV, 3.30 uA with -15 mV at tt).

Transfer deck repeated the top codes (dac bench, 2026-12-22)
   The bit levels came from a control vector made in the first operating
   point's plot, which was gone at the next point, so the alters failed
   while ngspice exited 0. The levels are written as numbers, and any line
   starting with "Error" fails the sweep.

Recovered warning failed the sweep (dac bench, ff_cold seed 4)
   The sweep stopped on a "singular matrix" warning that gmin stepping had
   recovered. Such warnings no longer fail it, while "no convergence",
   "iteration limit", "aborted" and "timestep too small" do.

Time constant misread (dac bench at tt, 2026-12-22)
   The 63.2 % point of the step gave 9.54 ns, because the carry glitch first
   moves vc the wrong way. A single exponential with a free final level,
   fitted from 3 ns after the step, gave 6.54 ns.

DAC cells
~~~~~~~~~

The 127 unit cells doubled every deck that holds them, and CI took
122 minutes at three corners (design review V2), so the DAC became seven
weighted cells (commit 4e70440). The dac bench draws each transistor's
offset at sigma_vt/sqrt(nfin), so bit k keeps the statistics of 2^k units.
Both DACs ran the same bench at tt with the same five seeds (weighted
2026-12-24 01:46, units on a copy with ``spice/dac.sp`` of commit 91944ff at
01:49). A seed draws different offsets in the two DACs.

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

Steps are in LSB of each seed's end-point line, and near a carry means
within two codes of 32, 64 or 96.

Weighted DAC not monotonic (open, dac_monotonic)
   Seed 3 falls 1.632 LSB from code 63 to 64 at tt, since it draws -5.3 mV
   on the 64-fin sink of bit 6, 2.8 times its sigma of 1.9 mV. A unit sink
   moves about 10 % for one sigma of threshold, which gives the 63/64 step a
   spread of about 1 LSB in either DAC. Run T gives -1.631 LSB at tt and
   -1.341 to -1.9 over the corners. Design review X3 sizes the cause.

Long sinks held vc low in the loop bench (run S)
   The sinks went to 16 fins and 640 nm a unit, which quarters each sink's
   threshold spread. The DAC's output resistance rose, vc's time constant
   reached 8.59 ns at ss_hot, and C_p went to 0.58 pF (commit ad03fb4).

   =======================  ==========  ==========  ==========
   dac bench (2026-12-24)   tt, 0.62p   ss_hot,     ss_hot,
                                        0.62p       0.58p
   =======================  ==========  ==========  ==========
   smallest step, LSB       0.354       0.376       0.376
   largest near carry, LSB  1.216       1.214       1.214
   lsb_mv                   2.423       2.358       2.358
   step_tau_ns              6.526       8.588       8.068
   =======================  ==========  ==========  ==========

   The loop bench's lock code run starts under ``uic`` with the DAC's source
   and tail nodes at 0 V, and with sixteen times the fins and length they
   charge through the unit resistors far more slowly. In run S vc at tt fell
   from 0.445 to 0.296 V, the code-127 level, through the 16 ns run at code
   63, and the bench stopped on "the fit gives no vc for the target
   frequency". The sinks went back to one fin a unit and C_p to 0.62 pF
   (commit 438d546). They can return once every loop deck starts from an
   operating point.

DAC crossings (dac bench)
   The unit-cell DAC ran at the four crossings (2026-12-22), its smallest
   step 0.236 LSB at ss with -40 C and its tau 8.56 ns at ff_cold with the
   passives at 1.15, and the weighted DAC at ff with 0.665 V and 125 C
   (commit 06ff888, 2026-12-24 06:00, 2.54 CPU minutes) gave dn_headroom
   99.2 mV, vc_pole 4.67 ns, dac_carry_step 1.86 LSB and dac_monotonic
   -1.55 LSB. The passive crossings were started as ``--at
   rscale=0.85,cscale=0.85``, which signoff takes as a list of values for
   rscale alone, so they were stopped and are not run.

Loop bench
----------

The loop bench runs the specification's two-run form at every corner. The
settling run holds bias, PFD, pump, DAC and flop on transistors with a
behavioural ring and divider, steps the reference by 100 ps and compares the
result with the edge model. The transistor pair runs the whole analog top
with the logic's top in d_cosim, started in lock 40 ps late and 40 ps early,
and is judged on ten reference cycles.

No operating point for the whole top (first loop)
   The DC operating point of the assembled top failed at tt with gmin and
   source stepping, since the divider, the PFD and the clock gate hold
   dynamic nodes. The loop decks start with ``uic`` from the operating point
   of a small deck (bias, DAC, idle pump, ring and buffer, the ring's kick
   nodes left out). The first start state took only nodes inside the bias
   and DAC instances, so vref, vbp and vbn started at zero and vc ran 70 mV
   towards code 0, and without the pump its matching loop took tens of
   nanoseconds to settle. With every node of the small deck the next run
   decayed from 100 ps to 15 ps in 15 cycles.

Tie cells at ff_cold (first loop)
   The start-state operating point ended in nan at code 96, and the lock
   band runs stopped on the inner node of the TIEHI cell driving ``fast``.
   The static bits come from sources through 1 kOhm, and the start-state
   deck carries a 10 GOhm shunt (0.02 mV on vc against 100 GOhm).

vc moves when the ring runs (loop bench at tt, first loop)
   With the ring running vc settles 3 to 4 mV (1.5 LSB) below its static
   point within about 8 ns, and a count over 4 to 10 ns put the lock code up
   to half an LSB off. The lock band runs last 16 ns and count over the last
   6 ns.

Gear of the first loop run
   The first edge model had one cycle of decision latency and no pole on vc,
   and chose KI = 6, where the transistor loop swung to -37 ps and gave
   36.6 ps. The model now holds the three cycles from the flop's edge to the
   DAC bits and the R_L*C_p lag, follows that run within 8.8 ps rms and
   chose KI = 8.

Lock code and the step (first loop, 2026-12-22, and 2026-12-24)
   With the lock band runs at 2 ps in place of 1 ps the lock code at tt came
   out 0.46 LSB higher (46.81), and the loop started half an LSB below it
   ran on to -155 ps at 300 ns (77 CPU minutes). The lock band runs went
   back to 1 ps. Every run of the whole top now takes one maximum step,
   ``STEP`` = 2 ps, chosen on copies of the tt lock code deck (band 11, code
   64, 16 ns). Each stop was "Timestep too small" on ``fast`` with every
   node nan, and the cost of a nanosecond falls by only 15 to 25 % from 2 to
   4 ps.

   =========  ==========================================  ===============
   step       result                                      CPU seconds
   =========  ==========================================  ===============
   2 ps       ran to 16 ns, 500 time points a ns          230 (16 ns)
   3 ps       stopped at 3.937 ns                         49 (3.9 ns)
   4 ps       stopped at 4.065 ns                         43 (4.1 ns)
   5 ps       stopped at 0.131 ns                         11 (0.13 ns)
   =========  ==========================================  ===============

   The first closed loop had stopped at 4 ps between 2.9 and 6.4 ns, always
   on ``fast``, with the tie cell replaced, 20 fF on the band lines, gear, a
   larger gmin and looser tolerances.

Lock code from the ring's curve (loop bench at tt, 2026-12-22)
   The line through codes 32 and 96 put 4.0 GHz at code 43.1 in band 11,
   where the bracketing pair was 47 and 48. The search measures about each
   new bracket until an adjacent pair holds the target. The top at code 48
   then ran 11.9 MHz (1.6 LSB) faster than the ring bench's curve, so the
   fit is shifted by one run of the top.

Start band from the corner's name (commit df5bf4b)
   The start band of the lock search came from the corner's name. A
   bisection over the sixteen bands at code 64 on the ring's curve gives the
   lowest band at or above N*fref, and a search that runs off either end
   measures that end, logs it against N*fref and fails.

Pump inner nodes after the enable (loop bench at tt, 2026-12-22)
   From the operating point with the pump disabled, the charge a cycle at
   zero error ran -2.6, -3.3, -3.2, -2.6, -1.8, -1.5 fC and settled at
   -1.43 fC only after six cycles. The pump runs measure after seven cycles,
   and the settling run holds the ring at N*fref for 40 ns with the pump
   running before the step.

Supplies started at 0 V (loop bench and run C, 2026-12-22)
   The loop decks gave -1.28 to -1.42 fC a cycle at zero error and a mean
   Icp of 4.4 uA over +-40 ps against about 11 uA. Under ``uic`` vdd started
   at 0 V, so the pump's Cz (2.5 pF from vz to vdd) threw vbl to about 1.0 V
   and the matching loop took tens of nanoseconds to return, with vx 52 mV
   below vc. ``.ic`` lines now start vdd, vddl, every tie and every inverter
   chain at its driven level, and ``tests/test_loop_decks.py`` checks them.
   The pump runs then gave -0.253 fC at zero error and Icp 9.77 uA at tt
   (2026-12-22 20:30, commit 5736a43).

Start code of the settling run (loop bench at tt, 2026-12-22)
   The first settling run began +0.76 LSB fast instead of 0.2 LSB slow,
   because the alignment took the reference buffer as 25 ps (15 ps) and the
   feedback inverter as 8 ps (10 ps). Trial runs up to the enable set the
   start code, aiming at -0.15 LSB, with the held frequency read over four
   periods (commit b943c96). They now run side by side at the start code and
   0.5 LSB either side, and a line through their steps gives the start, but
   the steps are not linear in the code (0.54 LSB a half code, then 0.04),
   so run tt3 started +0.004 LSB against -0.15.

Judged edge without its feedback edge (loop bench, 2026-12-22)
   The bench judged a reference edge 10 ps before the run's end, paired with
   the previous feedback edge, and printed lock_phase_ps = 3468. A reference
   edge needs its feedback edge inside the run.

Settling trial stopped at ff_cold (run ff1, 2026-12-22 20:30)
   The second trial stopped at 8.066 ns, where the flop's arbiter nodes
   ``ar1`` and ``d1`` stepped 0.2 V in one step with the reference and
   feedback edges within about a picosecond. Copies stopped at 2.064 ns
   under gear, 4.066 ns with a 10 GOhm shunt and 4.128 ns with reltol 1e-4,
   and ran to 38.9 ns at 3 ps (80 CPU s) and 2 ps (126 CPU s). The settling
   run and trials take the 2 ps step of the other runs.

Settling run kicked by the device models' inner nodes (run tt1, 2026-12-22)
   Run tt1 (commit 5736a43) fell from +101 ps to 13.9 ps at 300 ns, 33.6 ps
   over the last 32 cycles, also at 2 ps (34.45 ps). BSIM-CMG's internal
   nodes (1784 of the 2474 nodes of the tt bias point) cannot take an
   ``.ic``, so under ``uic`` they start at 0 V, vbp was 0.810 V at the first
   step against 0.489 V, and vref, charged from 0.3803 V to 0.3859 V,
   relaxed over the run with a time constant of about 0.37 us against the
   integral path. The settling run and its trials now start from the
   transient's own operating point with the bias point held by ``.ic``, the
   DAC bits held at their preset for the first 100 ps, the wrapper held in
   reset until the first reference edge (d_cosim gives no falling edge on
   rst_n after an operating point) and a 100 pS shunt on every node (commit
   1edf30c). In run tt3 vref moved by -0.0007 mV from the enable to the end.

Pulse guard held the settling run at ff_cold (run ff2, 2026-12-22 21:28)
   The phase error went from +101.8 ps to 78 ps in 30 cycles and back to
   94 ps at 300 ns (95.9 ps, commit 5819cd9), since the guard cuts a lone UP
   pulse after about 75 ps of error there and a 100 ps start gets about the
   charge of a 50 ps error.

Pair started at the lock code drifted late (run tt1)
   Both pair runs drifted late by about 6 ps a cycle, about 1.4 LSB slow,
   while their difference fell from 80.0 to 48.4 ps. The 16 ns lock code run
   counted while vref was still high from the start kick, and its 1 ps step
   added to it. Every run of the top now takes the same 2 ps step. The lock
   code run, the start run and the pair still start under ``uic`` (open,
   loop_start_internal).

Settling row turns on the start code (loop bench at tt, 2026-12-23)
   The run at 17:11 settled in 276 ns against the model's 152 ns (44.93 %),
   and the run at 18:37 from a start code 0.01 LSB away settled in 148 ns
   (2.7 %), since the phase error hovers at the 15 ps band for about 120 ns.

Settling run out of reach of a fixed gear (open, run T)
   At tt the settling run ends 26.9 ps from zero after 300 ns with the fixed
   gear KI = 7, chosen on the model, and the model settles in 288 ns, so
   lock_typical_phase is unmet. Run R's 12.7 ps came from the start that
   kicked the bias. The fixed run length, the silent fallback to the fastest
   gear and the gain that the chip would not choose are design review X2 and
   X5.

Model settling time infinite (run tt3, 2026-12-24)
   The model's run never entered the 15 ps band, and the bench stopped on an
   infinite settling time, taking its pair runs with it. With commit 745e7e1
   no settling comparison is made when the model does not settle, and the
   bench says so.

Overshoot on a frequency step (design review V9)
   The overshoot was the frequency's swing past N*fref over a step of about
   0.15 LSB, which read 618 to 678 %. It is now the phase error's largest
   swing past zero as a share of the 100 ps step, for the transistors and
   the model alike, with a test of known answer.

XSPICE cuts trtol (2026-12-24)
   ngspice cuts trtol from 7 to 1 in every deck that holds an XSPICE device,
   so the pair, start and settling decks ran on another truncation control
   than the lock code run. Every loop deck sets ``xtrtol`` to 7.

pump_en check caught the start's kick (commit 62335c6, 2026-12-23)
   The first run with the logic in the pair stopped with "pump_en rose 2
   times or was high before the enable", since the supplies kick the pin to
   0.42 V at 2 ps under ``uic``. The check leaves out the first nanosecond
   (commit e145b77), and the logic's own rise came 13.0 ps after the enable.

Gain preset against the logic's rule (2026-12-23)
   At tt band 11 counts 385 and 416 at codes 32 and 96, a slope of 31, for
   which the logic's gain rule picks g = 5, while every pump run ties g = 4.
   The wrapper presets a slope of 35 to keep the bench's gain. Design review
   X5 asks for one gain rule.

Start run and pair stopped at ss_hot and ff_cold (open, runs R and T)
   In run R the start run at ff_cold stopped with "timestep too small" at
   4.245 ns. In run T the start run at ss_hot stopped at 7.0 ns
   (``vddl#branch`` named) and the early pair run at ff_cold the same way,
   at the divider's fourth cell (see Divider). The loop rows have no figure
   there.

Loop bench time (open, cpu_budget)
   The loop bench took 79.6 CPU minutes at tt in run B, 120.7 in run E and
   75.4 in run T against 30. The whole top costs about 20 CPU seconds a
   nanosecond at 2 ps. The pair was cut to its ten judged cycles
   (``pair_stop``, about 53 ns against 62 ns) and starts beside the settling
   trials, the independent runs run side by side, and the bench stops as
   soon as a pair run fails. A pair started from a snapshot of the start run
   is not built.

Model bench
-----------

The model bench measures every block at its corner, fits the edge model and
the linearised loop to them, and runs the logic's relock sweep and
reference-loss case around that fit. Each ring run drives vc from a source
through 100 Ohm onto the capacitance the DAC puts on vc.

Ring runs slowed by the DAC's units (2026-12-22)
   After the DAC's 127 units were drawn apart, each ring run of the ring
   bench's ``measure`` took about 55 s against 15 to 20 s, so the model
   bench's 48 ring runs would take about 45 CPU minutes a corner. The bench
   measures the DAC's vc against code once and drives vc from a source in
   the ring runs.

No lock window for N = 8 to 10 at ss_hot (first ring, 2026-12-22)
   On the first ring no window of codes 32 to 96 held 2.0, 2.25 or 2.5 GHz
   at ss_hot, the gap between the groups (design review T2). The bench then
   fitted those N with the code extrapolated and exited non-zero. An N that
   no band reaches at any measured code is now logged and left out, the
   jitter runs at the highest N reached, and an N reached outside the window
   is counted in ``window_misses`` (4 at ss_cold and 2 at ff_hot on
   2026-12-24).

No fixed gear from 0.2 LSB off (first loop figures and ss_hot, 2026-12-22)
   No KI from 4 to 12 settled within 150 ns from a 0.2 LSB code error and
   100 ps with a limit cycle under 10 ps, since a gear fine enough for the
   limit cycle moves the code 1/256 LSB a cycle. From the closed-loop code
   KI = 8 settled in 92 ns (tt figures) and 88 ns (ss_hot). The settling run
   starts at the closed-loop code, and ``choose_gear`` takes the starts as
   an argument.

Staircase windows (2026-12-22)
   The first windows were 1.2 ns long with a check on their halves, and band
   0 at ss_hot (1.34 GHz) put one edge in a half. Windows of 2.2 cycles held
   two or three edges by phase (band 9 at ss_hot gave two). Windows are
   3.1 cycles of a guessed frequency, and a window whose first and last
   periods differ by more than 0.2 % is refused.

Stage noise deck (2026-12-22)
   The ``.noise`` deck held all 624 lone devices of the 16 bias points, and
   each analysis solved the whole deck, over 4.5 CPU minutes at ss_hot. It
   is one deck a point of the cycle.

Bench faults met while building (2026-12-22)
   ``benches/model.py`` shared its name with the ``model`` package, imported
   itself and kept the loop bench and ``tests/test_loop_decks.py`` from
   importing it, so the package has an ``__init__.py`` and benches are
   loaded by path. ngspice names plots by one global count, so the decks run
   ``.noise`` first and print each operating point to a file. The flop's q
   moves once over the vernier, so clock to q comes from a second, toggling
   flop. The divider needs OR2x2, AO22x1, DFFHQNx1 and INVx2 in the bench's
   cells. The first sensitivity run (3 ns warm-up, 0.1 fC kicks of one sign)
   drifted as much as the steps, so it warms up 8 ns with 0.5 fC kicks
   alternating in sign.

Ring step
   The ring runs first took 4 ps, which read 0.19 % low against 2 ps on band
   12 at ss_hot (5 ps read 3.5659 against 3.5777 GHz). At tt 11 of them
   stopped with "Timestep too small" on a bias node (model bench, 2026-12-22
   21:57), so runs took 3 ps with one retry at 2 ps. At ff_cold they stalled
   at 3 ps as well (18 retried), and signoff reads the quoted message in the
   log as a failed run, so the tt and ff_cold rows were refused. A copy of
   ``ring_band11_32_96`` at ff_cold stopped at the buffer's first edge
   whatever the tolerances:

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

   ``RING_STEP`` became 1.5 ps with no retry (commit 4bfbc81). At 50 steps a
   cycle the decks stopped again, ``ring_band8_32_96`` at tt stopped at
   1.32 ns with 5 ps and at 0.234 ns with 8 ps, and ran at 3, 2.5 and 2 ps.
   With 2 fF on the buffer's ``dum`` it ran at 5 ps, and with 1 fF on the
   divider cell's ``c1`` and ``m0`` and the gate's output as well at 6 ps. A
   chain of two kit inverters (0.15 fF a node, no bias and no ring) stopped
   at 6 to 12 ps and ran at 3 and 5 ps. Every ring run now takes 160 steps
   in a cycle of 4.0 GHz (1.5625 ps) at every band and corner, since the
   lightest logic edges set the step, and the sensitivity run takes 200
   steps a cycle of its own frequency.

Pump currents deck without a shunt (model bench at ff_cold, 2026-12-23 03:30)
   One operating point of ``pump_currents`` ended in "Transient op failed,
   timestep too small" on ``xbias.nb`` after the lock voltages moved about
   0.5 mV with the finer ring step. The deck carries ``rshunt=1e10`` like
   the other decks, which moved the currents by under 0.1 %.

Flop deck at ff_cold (model bench, 2026-12-22 22:27)
   The flop deck stopped with "Transient op failed, timestep too small", the
   failure of the pfd bench at ff_cold. Started from zero it gave one clean
   flip, so it starts from zero at every corner.

Operating points at ss_cold (2026-12-24)
   The DAC curve deck found no operating point (singular matrix on
   ``xbias.mob``, the vbn filter's off bypass), and with a shunt the ring
   deck of band 5 and then the PFD deck failed every homotopy with every
   node nan. The DAC and PFD decks carry ``rshunt=1e10``, and the ring,
   sensitivity and PFD decks set ``noopiter``, since a nan iterate of the
   plain Newton start seeded every later homotopy (band 4 the same to 1e-9
   with and without it).

Bandwidth at ss_hot (open, bandwidth_low)
   bw_min was 1.54 MHz at N = 14 against 2.0 MHz (2026-12-22 21:35), since
   the gain choice takes the pump's top code at every N and the ring's local
   Kvco at ss_hot is 1.09 to 1.60 GHz/V. N = 14 has a single band whose
   window holds it, so no band or gain choice reaches 2.0 MHz there. Run T
   gives 1.523 MHz at ss_hot (band 14, code 88.19, Kvco 1.081 GHz/V on
   2026-12-24). The gain range sized on the measured Kvco is design review
   V4 and not built.

Jitter rose between runs D and E (open)
   The jitter estimate at ss_hot rose from run D's 5.49 ps to 8.21 ps in run
   E (ring 5.39 ps, bias on vbn 5.82 ps), with N = 16 in band 14 at code 88.
   The model's ring runs had moved from 3 ps to 1.5 ps steps in between. The
   cause has not been isolated.

Last window past the deck's stop (open, run T)
   The model bench's last staircase window ended a rounding past its run,
   and the ring bench's ``window_mean`` refuses a window outside the run. A
   window may end within a millionth of the run past it, but at ff_cold the
   deck's stop is written to six digits, which puts the window 32 fs past
   the run, so the bench stopped at ff_cold in run T. The stop must be
   written at full precision, or the slack must follow its digits.

Logic step without its folder (2026-12-23 03:12 and 03:28)
   The ss_hot and ff_cold runs stopped in their logic step, since the logic
   run's folder was not made (commit 5850059). A sequence that runs but
   never reaches its figure now prints none, and its row fails as not
   measured.

Logic
-----

The logic is checked by ``make rtl-lint``, the unit bench, the reset
testbench and the logic bench, which runs each case in a simulator of its
own around the plant fitted at a corner (``tests/cases/model_fit_*.json``).
Verilator's one waiver is the unused fraction of the integral path's code.

False loss of reference during the band table (commit acf0ce3)
   The watchdog sampled a toggle of ref_clk on div_clk, which aliases near
   fref/2, so the flag rose at cycle 26, every flag restarted the table and
   no start-up finished. Reference edges cross as a 4-bit Gray count (commit
   a30486b), and the watchdog counts quiet cycles only after it has seen an
   edge, since the first edge can take a period and two synchroniser cycles.
   With the reference stopped the flag rises 6.1 to 7.0 periods after the
   last edge at div_clk = fref.

Lock held 9 % off frequency (first logic top)
   After a 9 % step in lock the logic stayed locked with the gate open, the
   ring 8.8 % off for the whole 20000-cycle window. The flop's decision
   alternates in runs of about 1/(2d) cycles at an error d, so the slip
   check never fired. Lost lock is judged by counting div_clk edges over
   every 256 reference cycles (commits a30486b and 2a5466f).

Phase-slip check in a settled loop
   Comparing the PFD decision of one edge with the flop decision of the edge
   before declared lost lock whenever the decision alternated, and aligned
   it still fired in a noiseless loop settled between the two decisions'
   thresholds. The check stays in the LOCK register, off by default.

Gate opened 63 cycles after lock (commit fd9c7c3)
   The sequencer counted 64 cycles from its locked state, while the locked
   output follows one cycle later, so every start-up case failed one check
   (nine failures). The gate counts from the locked output (commit ca2a4fb),
   and the bench gave 0 failures at commit b2c544d.

Lock declared before the phase settled (2026-12-23)
   Lock came after a single sign change of the flop decision in the KI = 12
   gear, as the phase first crosses zero. The relock sweep gave -37 to
   -42 ps at tt (commit e29e683) and 57 to 73 ps at ff_cold, and n_range at
   ff_cold 79 ps after its step to 8. The lock count (register 0xC,
   lock_changes) resets to 16, and with 8 and with 32 n_range at ff_cold
   gave 8 to 10 ps in every step. The register's reset value changed from
   0x0106 to 0x1006.

No relock from 10 to 9 at ff_cold (n_low, commit 1bce275)
   The table's line through codes 32 and 96 overstated band 0 mid-range by
   about 7 %, so each confirm correction was right for the band measured and
   wrong for the band chosen next, and the fourth count still disagreed.
   After a correction the measured band is taken again while its corrected
   line reaches N, and the whole table is still moved. With both this and
   the lock count the logic bench gave 0 failures in 28 cases (4.42 CPU
   minutes), the worst relock 1.66 us (n_low at ff_cold).

Sequencer faults found on the behavioural loop (2026-12-23)
   A request during a table correction left part of the table moved, so the
   correction runs its sixteen cycles to the end. Gear 2 was skipped, since
   the first sign change compared a decision of the old gear, so a gear
   counts from its third cycle. A ring drifting faster than the KI = 10 gear
   left the loop in acquisition for good, so acquisition searches again
   after 16,384 cycles. A second rail after a lost lock raised an error, so
   the neighbour band is offered again after every lock. A group crossing
   could choose the same band again, so the table is first moved by the
   error that the locked code shows.

div_clk flops unknown after reset
   A testbench that started div_clk after rst_n had risen left the edge
   counter at x, since Icarus resets an asynchronous flop only on its clock
   edge while reset is low. The logic is unchanged, and a testbench must run
   div_clk during reset or lower rst_n after time zero.

Logic too large (first synthesis)
   The first synthesis gave 15,100 cells, 9,000 of them in the band table
   (32 saturating adders for the correction and two gain selections of eight
   products each). The correction walks the bands through the search port
   and the gain counts midpoints, which gave 10,700 cells, and the later
   fixes brought it to 11,600.

Logic bench cases (2026-12-23)
   With every case in one simulation, n_range at tt passed or failed (42 ps)
   by the order of the cases, so each case runs in its own simulator (commit
   1bce275). The railed case first stepped the ring in lock, which the
   tracking gear cannot follow, so it moves the ring as acquisition starts.
   In the temperature ramp the classifier takes a dac of 16 and below (112
   and above, heating) as a drift step, since the modulator shows a code of
   15 and a fraction as 16, and the trim-step check applies only where the
   start band cannot hold N*fref (``band_holds``), since band 2 holds
   2.0 GHz over the whole ramp.

Planted fault seen only in the reject case (2026-12-23)
   ``tests/faults/logic_port_range.patch`` gave failures = 7 on commit
   b2c544d, all in the reject case, and 9 on commit 1bce275, where the two
   ff_cold misses then standing failed the row without the fault too.

Loss-of-reference flag late during the table (logic@35cb7f1)
   The table is counted at N = 16, so the watchdog's six div_clk cycles
   exceeded eight reference periods once the ring was below about 3.4 GHz
   (design review X6). The watchdog now runs on the divider's second cell,
   under review repairs below.

Logic flow
~~~~~~~~~~

Hold repair ran out of buffers (stand-in top, first flow run)
   Input delays with ``-min 0`` against the ideal clock edge met a tree of
   about 50 ps, and the repair at CTS stopped with RSZ-0060 at -15 ps. The
   port delays count from the mean clock arrival at the registers and the
   repair runs after the tree (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL
   that sources the SDC again), which ended at +31 ps with 93 buffers.

Register read through the gain products (early logic top)
   The read-back of a band's pump gain went through the gain selection's
   products, about 3.9 ns at the slow corner against 3.2 ns (setup -0.76 ns
   at CTS). The committed logic does not read the gain back through that
   path.

Crossings unchecked between the clocks (run P)
   ref_clk and div_clk were asynchronous groups, so the skew between Gray
   bits and the div_clk paths to lor and pump_en were not timed. Every path
   between the clocks has a maximum delay of one divider period (2 ns,
   latency ignored) and no hold check, and run P met it.

Flow over its time limit (run E)
   The flow bench was stopped by its 30-minute limit in its third
   detailed-route iteration, with the ring, loop and model benches beside
   it. Alone it took 18.5 wall and 44.5 CPU minutes, and its limit is
   90 minutes. The kit's fast and slow SIMPLE libraries differ in a few XOR
   and XNOR arcs (STA-1111) and are used as shipped, and the power is taken
   at the tool's default activity.

Open points of the logic
   The gear defaults and the lock count of 16 were chosen on plants without
   noise, and acquisition took 1.2 to 4.5 us on the behavioural loop, most
   of it in the KI = 10 and 12 gears. Both need checking with a noisy flop.

CI and tools
------------

"Timestep too small" names the wrong node
   ngspice retries a failed time point from the last Newton iterate, and its
   OSDI load evaluates the BSIM-CMG devices, which have no ``$limit``, at
   that iterate. One nan iterate at a fast edge therefore fails every later
   cut of the step, down to 1e-23 s, and the node named is the first of the
   matrix (``xbias.nb``, ``vc``, ``fast``) rather than the fault. ``set
   ngdebug`` shows the whole solution nan. A deck runs once, and a stop is
   traced to its edge, not rerun at another step.

Repeated time rows (first loop)
   ngspice writes two rows with one time at XSPICE breakpoints, which the
   waveform reader rejected. The reader takes ``repeated_times`` to keep the
   later row and still rejects time that goes backwards.

d_cosim and its bridges (first loop)
   d_cosim's outputs followed their inputs by its default 1 ns, so the model
   line sets ``delay=10p``. It reports only changes, so the wrapper holds
   its outputs at zero in reset and puts the preset out at the release, and
   its reset starts high and falls at 5 ps so the flops see an edge. With
   the adc_bridge's thresholds apart an edge counted twice, so both sit at
   VDD/2. At a 100 ps maximum step the cosim bench stopped next to a d_cosim
   output edge, so the step is 10 ps or less.

CPU minutes in wall time (2026-12-24)
   ngspice 45 as built here times its analyses in wall time (7.10 s of
   transient against 3.53 s of user and system time on a shared core), and
   its ``rusage`` keywords print text no vector can read. Each deck ends
   with a shell line that reads its process's CPU time from ``/proc`` and
   prints ``cpu_minutes``, tested in ``tests/test_deck_cpu.py``.

Benches at their time limits (first CI runs and run E)
   The first CI run failed after 4552 s, close to the loop bench's limit of
   75 minutes, with about twenty ngspice runs on 8 cores. The loop bench's
   limit went to 110 minutes, and from 115 to 150 after run E, where it took
   106 wall minutes at tt and ss_hot.

Simulator slots
   One ring deck took 40.6 s of CPU alone, 44 s each with eight copies at
   once and 56.5 s each with sixteen (2026-12-23), and in run E the same
   decks averaged 61 s. Every command bench takes a slot of a machine-wide
   pool (``farin/slots.py``, one slot a core) for each ngspice run, and the
   loop bench's high priority never takes the last two slots.

Bench order (CI run of commit a23c322)
   The run did not finish within 7200 s, since signoff starts bench runs in
   the order of the rows that read them, so the loop bench started late and
   the divider last. The divider's rows come first among the project's and
   the loop bench runs its independent runs side by side. The loop bench's
   late start still sets run T's tail (open, ci_time).

More bench jobs than cores (run R)
   With ``-j 12`` (commit 5d477da) the loop bench's high priority left the
   other benches two slots, signoff stopped the model, pump and ring benches
   at their limits and run R ended in error. The job count is back at
   signoff's default.

Merge faults of the five-corner work (run S)
   The ring deck now ends at its window's last edge, and the pump bench,
   which runs that deck to its own stop, stopped every lock band run at the
   seventh edge, so it takes the autostop out (``with_stop``, tested on the
   ring bench's deck). The ring bench's ``window_mean`` refused the model
   bench's last window (see Model bench), and the DAC's long sinks stopped
   the loop bench (see DAC cells).

Planted faults
   ``tests/faults/bias_reference_resistor.patch`` gave Iu*R_L of 12.74 mV at
   tt, 12.17 mV at ss_hot and 13.26 mV at ff_cold (2026-12-22), caught by
   bias_iu_rl, also in run D. C_p at ten times its value stopped the model
   bench in a ring run, and a stop is no catch, so it is not entered.
   ``tests/faults/pump_unit_resistor.patch`` made bandwidth_low miss at tt,
   1.4672 MHz at N = 16 (2026-12-23, 18.45 CPU minutes), but its three model
   runs would add about 20 wall minutes to CI, so it is not a fault entry
   yet (fault_circuit_model).

Datasheet sources missing from run E
   The loop bench exited with 1 at ff_cold, and signoff then kept no value
   of the loop rows at tt or ss_hot either, and the flow bench's time limit
   left no flow values. The datasheet reads such figures from the benches'
   logs in the same run folder, or says that the report holds none.

Run records
-----------

Run T
~~~~~

Run T is ``.ci/run`` in a clean clone of commit 438d546 (2026-12-24 from
04:19, HOME empty, CI=true). It took 95.6 wall minutes (the specification
5382 s, the faults 324 s) and 698 CPU minutes (``/usr/bin/time``) on 8
cores, and 27 of the specification's 52 items passed. Every figure of the
README's Results section and of the datasheet comes from it unless named
otherwise. The CPU minutes each bench printed, beside every other bench
("stopped" where the bench failed before printing):

==========  ======  =======  =======  =======  ======
bench       tt      ss_hot   ff_cold  ss_cold  ff_hot
==========  ======  =======  =======  =======  ======
ring        22.4    23.6     stopped  38.6     25.9
model       21.5    22.1     stopped  20.5     18.8
loop        75.4    stopped  stopped  stopped  76.0
pump        7.4     8.1      9.0      10.0     10.1
pump_match  1.7     0.7      1.2      1.4      1.0
dac         2.9     1.8      3.2      3.2      3.1
divider     16.6    16.8     16.2     18.0     16.3
pfd         3.3     3.4      3.2      2.9      3.0
bbpd        0.6     0.6      0.6      0.6      0.5
gate        0.1     0.1      0.1      0.1      0.1
bias        0.0     0.0      0.0      0.0      0.0
==========  ======  =======  =======  =======  ======

The flow took 51.8 and the logic bench 9.4 CPU minutes. Every bench is over
its budget except the gate, flop and bias decks. The loop bench, whose rows
follow the ring, pump, gate and model rows, started between 18 and
28 minutes into the run and ended the specification check at ff_hot
(41.6 wall minutes at tt). Beyond the listed misses, run T found that the
loop bench's start run at ss_hot and its early pair run at ff_cold stop with
"timestep too small", that the loop locks at ff_hot in band 4 (4.93 ps,
13.6 ppm, 116 ns against the model's 144 ns, 24.1 %), that the settling run
at tt ends 26.9 ps from zero with KI = 7 while the model settles in 288 ns,
and that bias_iu_rl misses at ff_hot (7.507 mV).

Earlier clean-clone runs
~~~~~~~~~~~~~~~~~~~~~~~~

Run A (first loop, another machine)
   The whole tt loop bench took 15.1 CPU minutes and locked from code 45.85.

Run B (``make test`` in a clean clone, 2026-12-22)
   The loop bench took 79.6 CPU and 74.2 wall minutes at tt and 78.1 CPU
   minutes at ss_hot, of which the 312 ns closed loop alone took 53 wall
   minutes.

Run C (commit 3a9523e, 2026-12-22)
   ``make test`` with the model bench outside CI took 4867 s for the benches
   and 89 minutes in all. Ring 90.5, 96.1 and 94.4 CPU minutes at tt, ss_hot
   and ff_cold, loop 73.0 and 73.1 (stopped at ff_cold), dac 8.3, 8.2 and
   11.3. The settling run ran away to 240.5 ps at tt (125.6 ps at ss_hot).

Run D (commit 9315210, 2026-12-22)
   The first run with the vref and vbn filters found the bias hint at
   ff_cold, and the bias fault was caught by bias_iu_rl at tt, ss_hot and
   ff_cold. Ring 99.9 and 105.8 CPU minutes at tt and ss_hot, model 16.4,
   16.2 and 21.9, pump 14.2 and 17.9. On the mended commit the ring bench
   alone at ff_cold gave f_low 1.426 GHz, f_high 6.137 GHz, overlap 18.5 %,
   window margin 121 %, tail 0.241 V, 0 mode errors and Kvco spread 57.9 %
   (86.6 CPU minutes), the dac bench a drop at code 0 of 104.9 mV, tau
   4.68 ns, smallest step 0.302 LSB and carry step 2.60 LSB, and the pump
   bench a spur of -50.2 dBc, guard 104.8 ps, static charge 0.347 fC and
   stopped reference 0.064 %. The loop bench there held 6.2 ps in its
   settling run and then stopped in the transistor pair.

Run E (commit 1830881, 2026-12-23)
   141 minutes, 8166 s for the specification and 264 s for the two faults,
   both caught, and SIGNOFF FAIL on the flow bench's 30-minute limit. Ring
   97.9, 105.2 and 104.9 CPU minutes, model 21.0, 20.0 and 21.5, loop 120.7
   and 122.2 (stopped at ff_cold), logic 5.0. The settling run at ss_hot
   held 23.3 ps.

Run P (logic of commit 0ff0a18, 2026-12-23)
   The flow with the clock crossings bounded gave 0 route violations, setup
   0.4235 ns, hold 0.0177 ns, 1410.4 um2 of cells and 4.32 mW, in 29.2 wall
   and 39.5 CPU minutes beside other runs.

Run R (commit 5d477da, 2026-12-23 from 19:59)
   With ``-j 12`` the specification check took 6061 s and ended in error
   with 26 of 52 items passed, every error a bench time-out. The loop bench
   took 65.8 wall and 117.7 CPU minutes at tt and 61.5 and 112.7 at ss_hot,
   where it held 21.65 ps with settling and overshoot 4.08 and 17.09 % from
   the model. At ff_cold its start run stopped at 4.245 ns.

Run S (commit e3d1e57, 2026-12-24 from 03:52)
   Stopped at 04:18 on three merge faults (see "Merge faults of the
   five-corner work").

Run Q is the ring bench once at each crossing (commit a7cb35e, 2026-12-23):

===============================  =========  ==========  ========  =======  ==========
Crossing                         f_low      f_high      overlap   tail     window
===============================  =========  ==========  ========  =======  ==========
ss, 0.665 V, -40 C               stopped    stopped     stopped   stopped  stopped
ff, 0.665 V, 125 C               1.956 GHz  7.199 GHz   12.54 %   0.183 V  -50.9 %
ss_hot, rscale = cscale = 0.85   1.631 GHz  5.353 GHz   8.03 %    0.154 V  19.77 %
ff_cold, rscale = cscale = 1.15  stopped    stopped     stopped   stopped  stopped
===============================  =========  ==========  ========  =======  ==========

No mode error was found where the bench ran. The ring's crossings have not
been run on the present decks.

Ring bench at five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/farin.toml ring --corner C``, 2026-12-24, one corner
at a time beside other work, commit f546575. The ff_cold column comes from
commit 696425e with the divider hint, which was taken out again, and the
last column is the copy with 1 fF on ``dum`` and a 5 ps ceiling.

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

At tt the figures are those of run D within 0.1 % (window margin 33.32 %).
Steps of 50 a cycle under 5 ps moved f_high 0.50 % and the margins about 1 %
of their value.

Model bench at five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/farin.toml model --corner C``, 2026-12-24, tt on
commit c25ceb7, ss_cold on 0f24ffa, the others on 2093192. A dash is a
figure the bench did not print.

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
=====================  ==========  ==========  ==========  ==========  ==========

At tt the jitter splits into ring 4.28 ps and bias 8.49 ps (vbn 8.28, vc
1.90). At ss_cold the figures cover N = 8 to 12, and the jitter at N = 12 is
7.67 ps. At ff_hot N = 9 locks on band 0 at code 6.21.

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
==================================  =======  ==========  ==========================================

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

These notes cover the repairs of design review X2 to X8. Bench runs were
made one bench at one corner with ``signoff sim`` on 2026-12-24 while other
benches shared the machine, so their CPU minutes read high.

Gain target for a 4 MHz crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register block's gain target resets to 64 counts (was 35). The logic
picks the pump gain g whose slope times (3 + g)/7 is nearest the target, and
a 4 MHz crossover needs 2 pi x 4 MHz x 64 x (I_lsb/Iu)/10 MHz, with
I_lsb/Iu = 2.40 mV/6.04 mV at g = 1 from the tt fit. The model bench applies
the RTL's rule (``model/gain.py``, tested against the RTL's reset value and
table length) to each band's own counts at codes 32 and 96. At tt the slopes
are 29 to 47 counts, so every N takes the top code 7, and at ff_cold the
codes run 1 to 5. The loop bench still ties code 4 and makes up the code-96
count for it, now at target 64 (open, loop_gain_rule).

Model bench on the RTL's rule (model@7086bb0)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring decks stopped at ff_cold on a window that ended 32 fs past the run,
because the stop was written to six digits. Every stop, step and PWL time is
now written at full precision, the ring decks stop a fifth of a cycle past
their last window, and a run that ends before its last window fails. Every
deck sets chgtol.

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

bandwidth_low at ss_hot stays at the top gain code (band 14, k = 7), which
is the gain range's limit (loop_gain_range).

Model bench ring runs at 50 steps a cycle (failed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of tt's ``ring_band8_32_96`` with chgtol 1e-16 at 5 ps
stopped with "Timestep too small" at 81.4 ps on ``xbias.nb`` (6.2 CPU s).
chgtol alone does not cure the nan iterates at the buffer's edges, so the
model bench's ring runs stay at 1.5625 ps (160 steps a cycle of 4 GHz).

Ring decks with chgtol and the dummy output loaded (ring@f748d95)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every ring deck sets chgtol 1e-16, and the buffer's dummy output carries
1 fF x cscale. At 50 steps a cycle with no cap the decks still stopped: tt
band 0 code 0 at a 15 ps step (0.82 ns, the buffer's output edge), band 8
code 64 at 10 ps, and ff_hot band 3 code 127 at 5 ps (0.808 ns, after the
falling edge of out). The step is therefore 50 a cycle capped at 3 ps.

=========  ======  ======  =======  ========  ======  ======
Run        f_low   f_high  overlap  window    tail V  CPU
=========  ======  ======  =======  ========  ======  ======
tt, 3 ps   1.3267  5.1113  10.437   33.10     0.1972  13.45
ff_hot     2.2082  8.2284  12.570   -122.28   0.2179  19.94
ss_hot*    1.2284  4.2299  5.966    0.38      0.1693  10.73
ss_cold*   0.8164  3.2361  17.992   -1085.71  0.1761  27.78
=========  ======  ======  =======  ========  ======  ======

Rows marked * ran at a 5 ps cap before the 3 ps cap. At tt the 3 ps step
moves f_high by -9.7 MHz against run T's 2 ps (about 1.6 codes of band 15),
and 5 ps moved it by about 4 codes, so a coarser step moves the top band by
several LSB rather than a fraction of one.

Ring operating point by one method (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gmin rerun removed, source stepping found no operating point at
ss_cold band 0 (every code) and in 38 of 80 rest decks at ff_hot. With
div23_cell taken out every such deck converges. At the failed point the
clock is low and the cell's a loop sits mid-rail (a 0.35 V, ab 0.35 V at
tt). Scratch copies with 100 MOhm to vss on a, b and fmz converged at
ff_hot, ss_cold needed one on every internal node of the cell, and ff_cold
band 2 code 127 failed with both. The gmin rerun stays until the cell has
static paths (ring_op_rerun).

Divider cell keepers (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single div23_cell has no operating point at tt, ss_cold or ff_cold for
either clock level and any modin and p, and a 1 TOhm shunt on every node
cures it, so every node held by leakage alone fails it: the storage nodes
and every stack node between two off devices (fapu, fapv, fanz, fanq, fas0,
fbs0, fbs1, fms0 and their twins), not only a, b and fmz.

A full set of about 44 keepers (1 fin, l = 40n) gave one cell and the chain
an operating point with every node at a rail at ff_cold, ss_cold, tt and
ff_hot, clock low and high. Each keeper carries about 15 uA, as much as the
1-fin b and modout stacks, so fbz never fell and N = 15 counted 8 at 6 GHz
at ff_hot. Weaker keepers (shared limiters of 1 fin at l = 600n, or keepers
longer than 60 nm) broke the cold operating point again, sram devices at
l = 60n still carried about 10 uA and left half-rail solutions at ff_cold,
and a plain cross-coupled pair of kit inverters converged to its midpoint
(0.35 V at tt). The next attempt is clocked keepers from a local inverted
clock with their own stack nodes held, or stronger b and modout stacks. The
kit's DFFHQNx1 alone, clock and D low, also has no operating point at tt,
ss_cold and ff_cold (it solves at ss_hot and ff_hot), so the whole divider
needs the flop's state held as well (divider_keepers).

Divider deck at 50 steps a cycle (failed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hand deck at 50 steps a cycle, started under uic with chgtol 1e-16,
stopped with "timestep too small" on clk at tt and ss_cold, with the old
cell and the keeper cell alike, so the uic start looks like the cause. The
divider deck stays at 100 steps a cycle. chgtol raised its CPU at ff_cold
from 10.19 to 11.68 minutes with the same figures (divider@896f58d).

chgtol in the small decks (divider@8b82c3a)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfd, gate and bias decks set chgtol 1e-16. At tt they gave run T's
figures (bias_iu_rl 6.815 mV, pfd reset pulse 10.43 ps, hold 61.21 ps, dead
zone 99.16 %), apart from gate_pulse at 124.8 ps against 124.6.

PFD arm nodes without a static path (open, pfd@add6c6c taken out)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An operating point of the whole top at ss_hot, with the divider's nodes
shunted in a scratch copy, still failed, and it solved with the PFD taken
out. It landed with fb high, where dnarm has no static path (Mdnar off with
fb high, Mdncl off with rst low), and uparm likewise with ref high. Each
arm node now has a weak keeper: a 1-fin sense inverter and an l = 80n
feedback pair that loses to the arm stack and the clear device.

=========  ============  ===========  ==========
Corner     reset pulse   reset hold   dead zone
=========  ============  ===========  ==========
ss_hot     26.79 ps      95.617 ps    101.64 %
ff_cold    5.716 ps      45.794 ps    89.672 %
=========  ============  ===========  ==========

Run T gave 22.36, 91.15 and 101.8 at ss_hot and 2.468, 42.64 and 92.16 at
ff_cold. In run U the model bench's own pfd deck at ss_cold then found no
operating point (dynamic gmin, true gmin and source stepping failed, "trouble
with node xbias.nb"), and the same deck ran with the keepers taken out, so
the keeper's latch gives the operating point a second solution it cannot
settle between. The keepers were taken out again (commit e559d10). A
100 MOhm leaker from each arm node to vss (about 7 nA, a 100 ns time
constant on the node) ran that deck cleanly by hand, since it gives the
node one level with its clock high and loses to every device. It has not
been run in any bench yet.

DAC sinks of 16 fins at 640 nm (second attempt, not landed, dac@5f2e490)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each unit sink has 16 fins at l = 640n, at the unit's old width-to-length
ratio, current and degeneration, with the switches at one fin a unit and
C_p at 0.62 pF. Over the same five seeds:

=========  ===========  =======  =============  ============  =====
Corner     drop, mV     pole ns  monotonic LSB  carry, LSB    CPU
=========  ===========  =======  =============  ============  =====
tt         100.846      6.526    +0.354         1.216         2.23
ss_cold    93.513       8.540    +0.288         1.244         2.65
ss_hot     98.176       8.588    +0.376         1.214         1.24
ff_cold    104.823      4.738    +0.353         1.216         2.80
ff_hot     110.273      4.747    +0.430         1.194         2.69
=========  ===========  =======  =============  ============  =====

The row is met at five corners, with vc_pole 0.012 ns inside its limit at
ss_hot. The cell is not landed, because the loop bench's decks start under
uic: the large sinks' channel charge then lifts vref by about 80 mV (0.377
to 0.461 V at tt), which recovers through the 2 MOhm filter with a 4.5 us
time constant, and a whole-top run at code 67 ran at 4.362 GHz with vc at
0.284 V, 360 MHz off the ring's curve. With one-fin sinks vc is within about
1 LSB by 100 ns. The sinks' source nodes themselves settle in about 0.17 ns.
8 fins would bring ss_cold's -1.9 LSB only to about 0, so 16 were chosen.

Loop decks from an operating point (failed, loopdecks@d3a4db9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop deck was moved to an operating-point start with the ring kicked
by a current pulse into its output, as the ring bench does, and chgtol in
every deck. The whole top then has no operating point at tt, ss_hot or
ff_cold, because of the divider cell, the kit flop and the PFD's arm nodes.
With the divider taken out and the PFD keepers in it solves by source
stepping at tt and ss_hot, not at ff_cold. At ff_cold the pump deck's
operating point also failed in every stepping method while .ic lines held
their nets, and solved at once without them. A 5 ps step went to nan at the
clock gate's first latch edge at ff_cold (0.286 ns); 4 ps ran 16 ns cleanly
at tt and ff_cold. The work waits on the divider's keepers
(loop_start_internal).

Settling run through the logic's gears (attempt, not landed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run was built with the logic's own gain from the ring's counts
(band 11 counted 383 and 413, so the logic took code 7) and its own gear
schedule, held in gear 0 until the enable, for the model's worst settling
time over starts from -0.2 to +0.2 LSB plus 25 % and the 32 judged cycles
(311 reference cycles). The model's gears matched the RTL's edge by edge.
The loop bench at tt on loopsettle@56a1fc2 gave:

=======================  ==============================
lock_phase_ps            21.03
lock_freq_ppm            38.07
overshoot_error_pct      23.24 (375.8 % against 288.5)
settling_error_pct       no figure, model 844 ns
pair_decay_error_pct     2.46
power_mw                 1.93
cpu_minutes              116.84
=======================  ==============================

Gears 0 and 1 (1 and 1/4 LSB a cycle on the PFD) take the 100 ps step out
to about -370 ps on transistors and -284 ps on the model, and the run ends
in gear 4 (KI = 8), short of the tracking gear. The transistors swing about
30 % further in gear 1. The DAC steps 2.358 to 2.371 mV a code near 64, and
the ring curve's slope moved the model's settling only 5 %, so the pump
charge fit is the likely cause: it comes from +/-40 ps runs with the guard
high, while gears 0 and 1 run the guard low at errors up to 370 ps. The
attempt was not landed because it would break model_overshoot at tt (1.88 %
in run T) and costs 117 CPU minutes a corner. It is kept in the history.

Watchdog on the divider's second cell (logic@35cb7f1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The watchdog is clocked from c2 (the ring over 4 at N = 16, 4 to 7 ring
cycles below) with a quiet limit of about 2.75 reference periods at the
tap's rate measured on ref_clk, and a forecast of the new rate at each band
load. The first attempts missed setup at the slow corner of the flow:

==========  ===========  ==================================================
Commit      Setup, ns    Path
==========  ===========  ==================================================
42e6c23     -0.768       the window's product on the tap clock
924a550     -0.591       a 45-bit reduction into lor
4755db4     -0.0047      the gray synchroniser's output to lor
35cb7f1     +0.0284      the mask load's enable into quiet_mask
==========  ===========  ==================================================

In 35cb7f1 the synchronised count's compare is registered before the
history and the flag, which makes the flag a tap cycle later, so the slow
bound of the limit went from (W - 10)/2 to (W - 12)/2 and its floor below
W = 14 from 2 to 1. The tap count's crossing to ref_clk is timed at the tap
period again, since it is a Gray count, and the flag's output ports and
rst_n into the tap's reset synchroniser take a divider period, in place of
4755db4's divider period for every tap to ref_clk path and its false path
on rst_n. The flow at both corners on the tree of 35cb7f1 (2026-12-24)
gave 0 route violations, setup +0.0284 ns (slow) and +0.1904 ns (fast),
hold +0.0624 and +0.0154 ns, 1645 um2, and 11.7 mW slow and 22.4 mW fast,
against 2.6 to 3.8 mW for the div_clk watchdog, since 45 history and mask
flops run at the tap (48.67 CPU minutes, 20.55 wall).

The logic bench's table_loss case (reference lost half way through band
0's count at code 32, the table's slowest state, where the fitted plant's
tap runs 1.47 to 1.71 times fref) flagged after 6.46 periods
at tt, 6.51 at ss_hot and 5.41 at ff_cold, against 5.79, 5.83 and 5.41 in
d96bb87, and reference_loss after 4.25 at tt, with the bench's 32 cases
passing and no false flag in any (13.25 CPU minutes). Until the first
window or forecast after reset reaches the tap side the mask is full (45
taps), so a loss in the first periods after reset is flagged later. The
unit bench's loss 14 periods after reset is flagged within 8. The model
bench at tt on 35cb7f1, with the tap port, gave lor_flag 4.25 periods and
lor_hold 0.0317 % (19.78 CPU minutes).

Quiet count on the tap (logic@7fb8e14, reverted)
   A 6-bit saturating count of tap cycles since the last reference edge
   replaced the history and mask, with the edges crossing as a toggle and
   the limit read from a ref_clk register on two tap cycles in a row, which
   left 21 flops on tap_clk. It gave the same flags as 35cb7f1 (table_loss
   6.46 periods at tt, 6.51 at ss_hot and 5.41 at ff_cold, reference_loss
   4.25 at tt, 32 cases passing, no false flag, 13.72 CPU minutes). The
   flow's run ended at detail routing on an outside SIGTERM. Its global
   route reports still read 12.4 mW slow and 21.1 mW fast, 95 % of it
   combinational, with 0.27 mW sequential and 0.34 mW clock at slow, so the
   history and mask flops were not the cause of the rise from 2.6 to
   3.8 mW. The likely cause is the default switching activity of the power
   report, which scales with the clocks and rose with the 400 ps tap clock.
   That run also missed setup by 157 ps at slow in the count's compare into
   lor (tap to tap) and by 122 ps from the limit register into lor (the
   400 ps crossing), so the change was reverted. Registering both compares
   ahead of the flag would cut those paths.

Run U
~~~~~

Run U was ``.ci/run`` in a clean clone of 5de541d on 2026-12-24 with HOME
empty and CI=true. It took 85.3 wall minutes (5119 s) on 8 cores and about
600 CPU minutes by the machine's own count, which also held one model bench
run beside it. It ended SIGNOFF FAIL on ref_spur at ff_cold (-33.95 dBc) and
on pending rows written before it. The PFD's arm-node keepers in it moved
lock_typical_phase at tt to 15.92 ps, model_overshoot at tt to 206 % and
ref_spur at ff_cold, and stopped the model bench's pfd deck at ss_cold, so
they were taken out after it (commit e559d10). The ring bench took 19.2 CPU
minutes at tt, 19.7 at ss_hot, 34.9 at ss_cold and 25.9 at ff_hot, the model
bench 20.2 to 23.2, the pump bench 7.9 to 11.2 and the loop bench 71.4 at
tt. The final commit has had no whole CI run of its own.
