.subckt divider vdd vss clk n0 n1 n2 n3 n4 out tap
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
* The last clkout is high for four input periods below N = 16 and for eight at N = 16.
* It is resampled on c1, whose edges start every transition of the chain, so the ripple
* through cells two to four drops out. The rising edge of out is this flop's.
Xret vss vdd c1 last outb DFFHQNx1_ASAP7_75t_R

* duty stretch
* Below N = 16 the high phase is held on by copies of the retimed pulse delayed by
* half, one and one and a half c1 periods, chosen by n1 and n2, so it lasts 4 to 8
* input periods (44 to 54 % at N = 8 to 15). The copies are low while outb falls,
* so the rising edge of out is still the retiming flop's.
Xc1inv vss vdd c1 c1b INVx1_ASAP7_75t_R
Xn1inv vss vdd n1 n1b INVx1_ASAP7_75t_R
Xn2inv vss vdd n2 n2b INVx1_ASAP7_75t_R
Xhalf_d vss vdd outb n1b half_d NOR2xp33_ASAP7_75t_R
Xhalf vss vdd c1b half_d halfb DFFHQNx1_ASAP7_75t_R
Xone_d vss vdd outb n2b one_d NOR2xp33_ASAP7_75t_R
Xone vss vdd c1 one_d oneb DFFHQNx1_ASAP7_75t_R
Xthree_d vss vdd oneb n1b three_d NOR2xp33_ASAP7_75t_R
Xthree vss vdd c1b three_d threeb DFFHQNx1_ASAP7_75t_R
Xkeep vss vdd halfb oneb threeb keep AND3x1_ASAP7_75t_R
Xout vss vdd keep outb out NAND2x2_ASAP7_75t_R

* tap for the loss-of-reference watchdog, the ring over 4 at N = 16
* smallest kit input on the second cell's clkout, beside cell three's clock
Xtap1 vss vdd c2 tapb INVx1_ASAP7_75t_R
* two fins drive the logic's clock input and its wire, tap in phase with c2
Xtap2 vss vdd tapb tap INVx2_ASAP7_75t_R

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
Cw14 c1b vss {cwire*cscale}
Cw15 n1b vss {cwire*cscale}
Cw16 n2b vss {cwire*cscale}
Cw17 half_d vss {cwire*cscale}
Cw18 halfb vss {cwire*cscale}
Cw19 one_d vss {cwire*cscale}
Cw20 oneb vss {cwire*cscale}
Cw21 three_d vss {cwire*cscale}
Cw22 threeb vss {cwire*cscale}
Cw23 keep vss {cwire*cscale}
Cw24 tapb vss {cwire*cscale}
Cw25 tap vss {cwire*cscale}
.ends divider
