.subckt divider vdd vss clk n0 n1 n2 n3 n4 out
* chain, cell one on the input clock
X1 vdd vss clk m1 n0 c1 m0 div23_cell
X2 vdd vss c1 m2 n1 c2 m1 div23_cell
X3 vdd vss c2 m3 n2 c3 m2 div23_cell
X4 vdd vss c3 vdd vss c4 m4 div23_cell

* range extension
* n3 is not read: it is 1 for N = 8 to 15 and 0 for 16, the fourth cell's p stays low.
* N = 8 to 15 holds the third cell's modin high and takes its clkout, N = 16 runs all four cells.
Xn4inv vss vdd n4 n4b INVx1_ASAP7_75t_R
Xext vss vdd n4b m4 m3 OR2x2_ASAP7_75t_R
Xsel vss vdd c4 n4 n4b c3 last AO22x1_ASAP7_75t_R

* retiming
* The last clkout is 50 % at N = 8 and 16. It is resampled on c1, whose edges start
* every transition of the chain, so the ripple through cells two to four drops out.
Xret vss vdd c1 last outb DFFHQNx1_ASAP7_75t_R
Xout vss vdd outb out INVx2_ASAP7_75t_R

* wiring
Cw1 c1 vss {cwire*cscale}
Cw2 c2 vss {cwire*cscale}
Cw3 c3 vss {cwire*cscale}
Cw4 c4 vss {cwire*cscale}
Cw5 m0 vss {cwire*cscale}
Cw6 m1 vss {cwire*cscale}
Cw7 m2 vss {cwire*cscale}
Cw8 m3 vss {cwire*cscale}
Cw9 m4 vss {cwire*cscale}
Cw10 n4b vss {cwire*cscale}
Cw11 last vss {cwire*cscale}
Cw12 outb vss {cwire*cscale}
Cw13 out vss {cwire*cscale}
.ends divider
