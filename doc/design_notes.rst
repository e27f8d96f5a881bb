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

Time step too small at 4 ps
   With a 4 ps maximum step the closed-loop deck stopped at 2.9 to 6.4 ns
   with "timestep too small", with and without d_cosim, while 1 ps and
   2 ps ran. The loop runs trap with a 2 ps maximum step.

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
   The edge model (``model/edge_loop.py``) with Kvco = 3.2 GHz/V,
   Iu*R_L = 6.85 mV and a DAC step of 7.6 MHz, from the loop bench's lock
   band at tt, settles from half an LSB and 100 ps in 136 ns at KI = 6
   with a limit cycle near 10 ps. KI = 4 and 5 settle in 160 to 280 ns
   and KI = 7 in 232 ns. The loop run uses KI = 6.
