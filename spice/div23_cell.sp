.subckt div23_cell vdd vss clk modin p clkout modout

* state a, next a = not a and not b
* nfin 2: the a loop sets the top count
Mfaip0 fapu ab vdd vdd pmos_rvt l=20n nfin=2
* parallel input, same size
Mfaip1 fapu bb vdd vdd pmos_rvt l=20n nfin=2
* clock switch beside the node, no charge sharing while held
Mfaipc fax clk fapu vdd pmos_rvt l=20n nfin=2
* series input, two fins keep the stack as fast as the pmos
Mfain0 fax ab fas0 vss nmos_rvt l=20n nfin=2
* series input, two fins keep the stack as fast as the pmos
Mfain1 fas0 bb vss vss nmos_rvt l=20n nfin=2
* second p-latch stage
Mfayp fapv fax vdd vdd pmos_rvt l=20n nfin=2
* clock switch, holds y while clk is high
Mfaypc fay clk fapv vdd pmos_rvt l=20n nfin=2
* pull-down of y
Mfayn fay fax vss vss nmos_rvt l=20n nfin=2
* n-latch, transparent while clk is high
* first n-latch stage
Mfazp faz fay vdd vdd pmos_rvt l=20n nfin=2
* clock switch beside the node
Mfaznc faz clk fanz vss nmos_rvt l=20n nfin=2
* data device at the rail
Mfazn fanz fay vss vss nmos_rvt l=20n nfin=2
* output stage
Mfaqp a faz vdd vdd pmos_rvt l=20n nfin=2
* clock switch beside the output
Mfaqnc a clk fanq vss nmos_rvt l=20n nfin=2
* data device at the rail
Mfaqn fanq faz vss vss nmos_rvt l=20n nfin=2

* state b, the swallow state, next b = a and modin and p
* nfin 1: b is needed only once a cycle and must load a lightly
Mfbip0 fbpu a vdd vdd pmos_rvt l=20n nfin=1
* parallel input, same size
Mfbip1 fbpu modin vdd vdd pmos_rvt l=20n nfin=1
* parallel input, same size
Mfbip2 fbpu p vdd vdd pmos_rvt l=20n nfin=1
* clock switch beside the node, no charge sharing while held
Mfbipc fbx clk fbpu vdd pmos_rvt l=20n nfin=1
* series input, one fin per input in the stack
Mfbin0 fbx a fbs0 vss nmos_rvt l=20n nfin=1
* series input, one fin per input in the stack
Mfbin1 fbs0 modin fbs1 vss nmos_rvt l=20n nfin=1
* series input, one fin per input in the stack
Mfbin2 fbs1 p vss vss nmos_rvt l=20n nfin=1
* second p-latch stage
Mfbyp fbpv fbx vdd vdd pmos_rvt l=20n nfin=1
* clock switch, holds y while clk is high
Mfbypc fby clk fbpv vdd pmos_rvt l=20n nfin=1
* pull-down of y
Mfbyn fby fbx vss vss nmos_rvt l=20n nfin=1
* n-latch, transparent while clk is high
* first n-latch stage
Mfbzp fbz fby vdd vdd pmos_rvt l=20n nfin=1
* clock switch beside the node
Mfbznc fbz clk fbnz vss nmos_rvt l=20n nfin=1
* data device at the rail
Mfbzn fbnz fby vss vss nmos_rvt l=20n nfin=1
* output stage
Mfbqp b fbz vdd vdd pmos_rvt l=20n nfin=1
* clock switch beside the output
Mfbqnc b clk fbnq vss nmos_rvt l=20n nfin=1
* data device at the rail
Mfbqn fbnq fbz vss vss nmos_rvt l=20n nfin=1

* modout, next = a and modin, one clk period wide
* nfin 1: light load on a
Mfmip0 fmpu a vdd vdd pmos_rvt l=20n nfin=1
* parallel input, same size
Mfmip1 fmpu modin vdd vdd pmos_rvt l=20n nfin=1
* clock switch beside the node, no charge sharing while held
Mfmipc fmx clk fmpu vdd pmos_rvt l=20n nfin=1
* series input, one fin per input in the stack
Mfmin0 fmx a fms0 vss nmos_rvt l=20n nfin=1
* series input, one fin per input in the stack
Mfmin1 fms0 modin vss vss nmos_rvt l=20n nfin=1
* second p-latch stage
Mfmyp fmpv fmx vdd vdd pmos_rvt l=20n nfin=1
* clock switch, holds y while clk is high
Mfmypc fmy clk fmpv vdd pmos_rvt l=20n nfin=1
* pull-down of y
Mfmyn fmy fmx vss vss nmos_rvt l=20n nfin=1
* n-latch, transparent while clk is high
* first n-latch stage
Mfmzp fmz fmy vdd vdd pmos_rvt l=20n nfin=2
* clock switch beside the node
Mfmznc fmz clk fmnz vss nmos_rvt l=20n nfin=2
* data device at the rail
Mfmzn fmnz fmy vss vss nmos_rvt l=20n nfin=2
* output stage
Mfmqp modout fmz vdd vdd pmos_rvt l=20n nfin=2
* clock switch beside the output
Mfmqnc modout clk fmnq vss nmos_rvt l=20n nfin=2
* data device at the rail
Mfmqn fmnq fmz vss vss nmos_rvt l=20n nfin=2

* inverses for the a loop
* nfin 2: a-bar is in the a loop and drives the clkout stage
Mabp ab a vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the pmos
Mabn ab a vss vss nmos_rvt l=20n nfin=2
* nfin 1: b-bar only feeds the a nand
Mbbp bb b vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: as the pmos
Mbbn bb b vss vss nmos_rvt l=20n nfin=1

* clkout, the next cell's clock
* nfin 3: drives the next cell's twelve clock gates
Mcop clkout ab vdd vdd pmos_rvt l=20n nfin=3
* nfin 2: nmos is stronger, matched edges
Mcon clkout ab vss vss nmos_rvt l=20n nfin=2

* wiring
Cw1 fas0 vss {cwire*cscale}
Cw2 fapu vss {cwire*cscale}
Cw3 fax vss {cwire*cscale}
Cw4 fapv vss {cwire*cscale}
Cw5 fay vss {cwire*cscale}
Cw6 faz vss {cwire*cscale}
Cw7 fanz vss {cwire*cscale}
Cw8 fanq vss {cwire*cscale}
Cw9 a vss {cwire*cscale}
Cw10 fbs0 vss {cwire*cscale}
Cw11 fbs1 vss {cwire*cscale}
Cw12 fbpu vss {cwire*cscale}
Cw13 fbx vss {cwire*cscale}
Cw14 fbpv vss {cwire*cscale}
Cw15 fby vss {cwire*cscale}
Cw16 fbz vss {cwire*cscale}
Cw17 fbnz vss {cwire*cscale}
Cw18 fbnq vss {cwire*cscale}
Cw19 b vss {cwire*cscale}
Cw20 fms0 vss {cwire*cscale}
Cw21 fmpu vss {cwire*cscale}
Cw22 fmx vss {cwire*cscale}
Cw23 fmpv vss {cwire*cscale}
Cw24 fmy vss {cwire*cscale}
Cw25 fmz vss {cwire*cscale}
Cw26 fmnz vss {cwire*cscale}
Cw27 fmnq vss {cwire*cscale}
Cw28 modout vss {cwire*cscale}
Cw29 ab vss {cwire*cscale}
Cw30 bb vss {cwire*cscale}
Cw31 clkout vss {cwire*cscale}
.ends div23_cell
