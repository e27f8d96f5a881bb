.subckt farin_analog vdd vss ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4
+ g0 g1 g2 d0 d1 d2 d3 d4 d5 d6 pump_en guard gate_en q fb tap_clk pfd_dn gate_closed
+ clk_out vc

* bias
Xbias vdd vss vbn vbp vref bias

* oscillator
Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco
Xbuffer vdd vss outp outn ring_clk vco_buffer

* feedback
Xdivider vdd vss ring_clk n0 n1 n2 n3 n4 fb tap_clk divider

* proportional path
Xpfd vdd vss ref fb up dn pfd
* dn for the logic, smallest kit input beside the pump's switch and the reset nand
Xdn1 vss vdd dn dnb INVx1_ASAP7_75t_R
* two fins drive the logic's input and its wire, in phase with dn
Xdn2 vss vdd dnb pfd_dn INVx2_ASAP7_75t_R
Xpump vdd vss up dn pump_en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump

* integral path
Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac
Xbbpd vdd vss ref fb q bbpd

* output
Xgate vdd vss ring_clk gate_en gated gate_closed clock_gate
Xdriver vdd vss gated clk_out driver

* wiring
Cw1 dnb vss {cwire*cscale}
Cw2 pfd_dn vss {cwire*cscale}
.ends farin_analog
