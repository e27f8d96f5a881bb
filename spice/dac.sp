.subckt dac vdd vss d0 d1 d2 d3 d4 d5 d6 vbn vc

* load and ripple filter
* 0.62p so that with the device load on vc the time constant stays at or
* under 8.6 ns with both passives at +15 %, 0.65p gave 8.89 ns at ss_hot
Rl vdd vc {10k*rscale}
Cp vc vss {0.62p*cscale}

* offset sink, 42 units for code 0 at vdd - 0.1
* the always-on cascode copies the on switch of the units
Mo1 vc vdd oc vss nmos_lvt l=20n nfin=42
Mo2 oc vbn os vss nmos_lvt l=40n nfin=42
Ro os vss {14.881k*rscale}
Cwo1 oc vss {cwire*cscale}
Cwo2 os vss {cwire*cscale}

* bit k is one cell of 2^k units: steering pair at 2^k fins, sink at
* 16*2^k fins, the unit's 625k divided by 2^k, and 2^k wire loads on each net
* the idle current goes to vdd
* sink at 16 fins and l 640n a unit: the unit's w/l and current at a quarter
* of one fin's threshold spread, since one fin left the 63 to 64 carry a
* sigma near 0.9 lsb; the switches stay at one fin a unit to keep vc's pole

* bit 0
* nfin 2 complement: drives the 1-fin dump switch in time with d0
Mip0 db0 d0 vdd vdd pmos_rvt l=20n nfin=2
Min0 db0 d0 vss vss nmos_rvt l=20n nfin=2
Cwd0 db0 vss {cwire*cscale}
* 1 fin on and off, 16 fins sink: the unit cell
Mson0 vc d0 t0 vss nmos_lvt l=20n nfin=1
Msoff0 vdd db0 t0 vss nmos_lvt l=20n nfin=1
Mu0 t0 vbn s0 vss nmos_lvt l=640n nfin=16
Ru0 s0 vss {625k*rscale}
Cwt0 t0 vss {cwire*cscale}
Cws0 s0 vss {cwire*cscale}

* bit 1
* nfin 2 complement: drives the 2-fin dump switch in time with d1
Mip1 db1 d1 vdd vdd pmos_rvt l=20n nfin=2
Min1 db1 d1 vss vss nmos_rvt l=20n nfin=2
Cwd1 db1 vss {2*cwire*cscale}
* 2 fins on and off, 32 fins sink: 2 units' current at one unit's density
Mson1 vc d1 t1 vss nmos_lvt l=20n nfin=2
Msoff1 vdd db1 t1 vss nmos_lvt l=20n nfin=2
Mu1 t1 vbn s1 vss nmos_lvt l=640n nfin=32
Ru1 s1 vss {312.5k*rscale}
Cwt1 t1 vss {2*cwire*cscale}
Cws1 s1 vss {2*cwire*cscale}

* bit 2
* nfin 2 complement: drives the 4-fin dump switch in time with d2
Mip2 db2 d2 vdd vdd pmos_rvt l=20n nfin=2
Min2 db2 d2 vss vss nmos_rvt l=20n nfin=2
Cwd2 db2 vss {4*cwire*cscale}
* 4 fins on and off, 64 fins sink: 4 units' current at one unit's density
Mson2 vc d2 t2 vss nmos_lvt l=20n nfin=4
Msoff2 vdd db2 t2 vss nmos_lvt l=20n nfin=4
Mu2 t2 vbn s2 vss nmos_lvt l=640n nfin=64
Ru2 s2 vss {156.25k*rscale}
Cwt2 t2 vss {4*cwire*cscale}
Cws2 s2 vss {4*cwire*cscale}

* bit 3
* nfin 2 complement: drives the 8-fin dump switch in time with d3
Mip3 db3 d3 vdd vdd pmos_rvt l=20n nfin=2
Min3 db3 d3 vss vss nmos_rvt l=20n nfin=2
Cwd3 db3 vss {8*cwire*cscale}
* 8 fins on and off, 128 fins sink: 8 units' current at one unit's density
Mson3 vc d3 t3 vss nmos_lvt l=20n nfin=8
Msoff3 vdd db3 t3 vss nmos_lvt l=20n nfin=8
Mu3 t3 vbn s3 vss nmos_lvt l=640n nfin=128
Ru3 s3 vss {78.125k*rscale}
Cwt3 t3 vss {8*cwire*cscale}
Cws3 s3 vss {8*cwire*cscale}

* bit 4
* nfin 2 complement: drives the 16-fin dump switch in time with d4
Mip4 db4 d4 vdd vdd pmos_rvt l=20n nfin=2
Min4 db4 d4 vss vss nmos_rvt l=20n nfin=2
Cwd4 db4 vss {16*cwire*cscale}
* 16 fins on and off, 256 fins sink: 16 units' current at one unit's density
Mson4 vc d4 t4 vss nmos_lvt l=20n nfin=16
Msoff4 vdd db4 t4 vss nmos_lvt l=20n nfin=16
Mu4 t4 vbn s4 vss nmos_lvt l=640n nfin=256
Ru4 s4 vss {39.0625k*rscale}
Cwt4 t4 vss {16*cwire*cscale}
Cws4 s4 vss {16*cwire*cscale}

* bit 5
* nfin 4 complement: drives the 32-fin dump switch in time with d5
Mip5 db5 d5 vdd vdd pmos_rvt l=20n nfin=4
Min5 db5 d5 vss vss nmos_rvt l=20n nfin=4
Cwd5 db5 vss {32*cwire*cscale}
* 32 fins on and off, 512 fins sink: 32 units' current at one unit's density
Mson5 vc d5 t5 vss nmos_lvt l=20n nfin=32
Msoff5 vdd db5 t5 vss nmos_lvt l=20n nfin=32
Mu5 t5 vbn s5 vss nmos_lvt l=640n nfin=512
Ru5 s5 vss {19.53125k*rscale}
Cwt5 t5 vss {32*cwire*cscale}
Cws5 s5 vss {32*cwire*cscale}

* bit 6
* nfin 4 complement: drives the 64-fin dump switch in time with d6
Mip6 db6 d6 vdd vdd pmos_rvt l=20n nfin=4
Min6 db6 d6 vss vss nmos_rvt l=20n nfin=4
Cwd6 db6 vss {64*cwire*cscale}
* 64 fins on and off, 1024 fins sink: 64 units' current at one unit's density
Mson6 vc d6 t6 vss nmos_lvt l=20n nfin=64
Msoff6 vdd db6 t6 vss nmos_lvt l=20n nfin=64
Mu6 t6 vbn s6 vss nmos_lvt l=640n nfin=1024
Ru6 s6 vss {9.765625k*rscale}
Cwt6 t6 vss {64*cwire*cscale}
Cws6 s6 vss {64*cwire*cscale}
.ends
