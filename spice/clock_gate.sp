.subckt clock_gate vdd vss clk en gclk closed
* local inverse clock
* nfin 3: drives the ten clkb gates
Mcbp clkb clk vdd vdd pmos_rvt l=20n nfin=3
Mcbn clkb clk vss vss nmos_rvt l=20n nfin=3

* first synchroniser flop, master transparent while clk is low
* clocked inverters at nfin 2, enough for a 5 GHz clk at ss_hot
Mm1pd m1p en vdd vdd pmos_rvt l=20n nfin=2
Mm1pc a1 clk m1p vdd pmos_rvt l=20n nfin=2
Mm1nc a1 clkb m1n vss nmos_rvt l=20n nfin=2
Mm1nd m1n en vss vss nmos_rvt l=20n nfin=2
* keeper loop at nfin 1, clocked so it never fights the input
Mk1p a1k a1 vdd vdd pmos_rvt l=20n nfin=1
Mk1n a1k a1 vss vss nmos_rvt l=20n nfin=1
Mf1pd f1p a1k vdd vdd pmos_rvt l=20n nfin=1
Mf1pc a1 clkb f1p vdd pmos_rvt l=20n nfin=1
Mf1nc a1 clk f1n vss nmos_rvt l=20n nfin=1
Mf1nd f1n a1k vss vss nmos_rvt l=20n nfin=1

* first flop slave, transparent while clk is high
* sizes as in the master
Ms1pd s1p a1 vdd vdd pmos_rvt l=20n nfin=2
Ms1pc b1 clkb s1p vdd pmos_rvt l=20n nfin=2
Ms1nc b1 clk s1n vss nmos_rvt l=20n nfin=2
Ms1nd s1n a1 vss vss nmos_rvt l=20n nfin=2
Mk2p b1k b1 vdd vdd pmos_rvt l=20n nfin=1
Mk2n b1k b1 vss vss nmos_rvt l=20n nfin=1
Mf2pd f2p b1k vdd vdd pmos_rvt l=20n nfin=1
Mf2pc b1 clk f2p vdd pmos_rvt l=20n nfin=1
Mf2nc b1 clkb f2n vss nmos_rvt l=20n nfin=1
Mf2nd f2n b1k vss vss nmos_rvt l=20n nfin=1

* second synchroniser flop, sizes as in the first
Mm2pd m2p b1 vdd vdd pmos_rvt l=20n nfin=2
Mm2pc a2 clk m2p vdd pmos_rvt l=20n nfin=2
Mm2nc a2 clkb m2n vss nmos_rvt l=20n nfin=2
Mm2nd m2n b1 vss vss nmos_rvt l=20n nfin=2
Mk3p a2k a2 vdd vdd pmos_rvt l=20n nfin=1
Mk3n a2k a2 vss vss nmos_rvt l=20n nfin=1
Mf3pd f3p a2k vdd vdd pmos_rvt l=20n nfin=1
Mf3pc a2 clkb f3p vdd pmos_rvt l=20n nfin=1
Mf3nc a2 clk f3n vss nmos_rvt l=20n nfin=1
Mf3nd f3n a2k vss vss nmos_rvt l=20n nfin=1

* second flop slave
Ms2pd s2p a2 vdd vdd pmos_rvt l=20n nfin=2
Ms2pc b2 clkb s2p vdd pmos_rvt l=20n nfin=2
Ms2nc b2 clk s2n vss nmos_rvt l=20n nfin=2
Ms2nd s2n a2 vss vss nmos_rvt l=20n nfin=2
Mk4p b2k b2 vdd vdd pmos_rvt l=20n nfin=1
Mk4n b2k b2 vss vss nmos_rvt l=20n nfin=1
Mf4pd f4p b2k vdd vdd pmos_rvt l=20n nfin=1
Mf4pc b2 clk f4p vdd pmos_rvt l=20n nfin=1
Mf4nc b2 clkb f4n vss nmos_rvt l=20n nfin=1
Mf4nd f4n b2k vss vss nmos_rvt l=20n nfin=1

* gate latch, transparent while clk is low
* it holds the enable through the high phase, so the and below only sees it change while clk is low
Mglpd glp b2 vdd vdd pmos_rvt l=20n nfin=2
Mglpc c clk glp vdd pmos_rvt l=20n nfin=2
Mglnc c clkb gln vss nmos_rvt l=20n nfin=2
Mglnd gln b2 vss vss nmos_rvt l=20n nfin=2
* keeper inverter at nfin 2, it also drives the nand
Mk5p l c vdd vdd pmos_rvt l=20n nfin=2
Mk5n l c vss vss nmos_rvt l=20n nfin=2
Mf5pd f5p l vdd vdd pmos_rvt l=20n nfin=1
Mf5pc c clkb f5p vdd pmos_rvt l=20n nfin=1
Mf5nc c clk f5n vss nmos_rvt l=20n nfin=1
Mf5nd f5n l vss vss nmos_rvt l=20n nfin=1

* and of clk with the latched enable
* nand stack at nfin 4 against one pmos at nfin 2 keeps the duty near 50 %
Mnap gn clk vdd vdd pmos_lvt l=20n nfin=2
Mnbp gn l vdd vdd pmos_lvt l=20n nfin=2
Mnan gn clk nx vss nmos_lvt l=20n nfin=4
Mnbn nx l vss vss nmos_lvt l=20n nfin=4
* nfin 3: sized for the driver's first stage
Mgop gclk gn vdd vdd pmos_lvt l=20n nfin=3
Mgon gclk gn vss vss nmos_lvt l=20n nfin=3

* closed report for the logic, high while the latch holds the output low
* smallest kit input on the latch node, a small load beside its keeper
Xclosed1 vss vdd c closedb INVx1_ASAP7_75t_R
* two fins drive the logic's input and its wire, in phase with c
Xclosed2 vss vdd closedb closed INVx2_ASAP7_75t_R

* wire load
Cw1 clkb vss {cwire*cscale}
Cw2 a1 vss {cwire*cscale}
Cw3 a1k vss {cwire*cscale}
Cw4 m1p vss {cwire*cscale}
Cw5 m1n vss {cwire*cscale}
Cw6 f1p vss {cwire*cscale}
Cw7 f1n vss {cwire*cscale}
Cw8 b1 vss {cwire*cscale}
Cw9 b1k vss {cwire*cscale}
Cw10 s1p vss {cwire*cscale}
Cw11 s1n vss {cwire*cscale}
Cw12 f2p vss {cwire*cscale}
Cw13 f2n vss {cwire*cscale}
Cw14 a2 vss {cwire*cscale}
Cw15 a2k vss {cwire*cscale}
Cw16 m2p vss {cwire*cscale}
Cw17 m2n vss {cwire*cscale}
Cw18 f3p vss {cwire*cscale}
Cw19 f3n vss {cwire*cscale}
Cw20 b2 vss {cwire*cscale}
Cw21 b2k vss {cwire*cscale}
Cw22 s2p vss {cwire*cscale}
Cw23 s2n vss {cwire*cscale}
Cw24 f4p vss {cwire*cscale}
Cw25 f4n vss {cwire*cscale}
Cw26 c vss {cwire*cscale}
Cw27 l vss {cwire*cscale}
Cw28 glp vss {cwire*cscale}
Cw29 gln vss {cwire*cscale}
Cw30 f5p vss {cwire*cscale}
Cw31 f5n vss {cwire*cscale}
Cw32 gn vss {cwire*cscale}
Cw33 nx vss {cwire*cscale}
Cw34 gclk vss {cwire*cscale}
Cw35 closedb vss {cwire*cscale}
Cw36 closed vss {cwire*cscale}
.ends clock_gate
