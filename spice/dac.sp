.subckt dac vdd vss d0 d1 d2 d3 d4 d5 d6 vbn vc

* load and ripple filter, 10 ns so an lsb toggled at 250 MHz leaves about 0.2 lsb
Rl vdd vc {10k*rscale}
Cp vc vss {1p*cscale}

* offset sink, 42 units for code 0 at vdd - 0.1
* the always-on cascode copies the on switch of the units
Mo1 vc vdd oc vss nmos_lvt l=20n nfin=42
Mo2 oc vbn os vss nmos_lvt l=40n nfin=42
Ro os vss {14.881k*rscale}
Cwo1 oc vss {cwire*cscale}
Cwo2 os vss {cwire*cscale}

* unit sinks, nfin 1 l 40n at 0.24 uA with 0.15 V across 625k
* l 40n for drain rejection, the units see vc through the on switch
* a bit's 2^k units are drawn apart but share gate, drain and ground, so each
* bit is simulated as one sink of 2^k fins over 625k / 2^k, with one wire load
* in place of 2^k behind the degeneration; a lock band run is 17 % faster

* bit 0
* nfin 2 complement drives the 1-fin dump switch
Mip0 db0 d0 vdd vdd pmos_rvt l=20n nfin=2
Min0 db0 d0 vss vss nmos_rvt l=20n nfin=2
* steering pair, one fin a unit, the idle current goes to vdd
Mson0 vc d0 t0 vss nmos_lvt l=20n nfin=1
Msoff0 vdd db0 t0 vss nmos_lvt l=20n nfin=1
Cwd0 db0 vss {cwire*cscale}
Cwt0 t0 vss {cwire*cscale}
Mu0 t0 vbn s0 vss nmos_lvt l=40n nfin=1
Ru0 s0 vss {625k*rscale}
Cws0 s0 vss {cwire*cscale}

* bit 1
* nfin 2 complement drives the 2-fin dump switch
Mip1 db1 d1 vdd vdd pmos_rvt l=20n nfin=2
Min1 db1 d1 vss vss nmos_rvt l=20n nfin=2
Mson1 vc d1 t1 vss nmos_lvt l=20n nfin=2
Msoff1 vdd db1 t1 vss nmos_lvt l=20n nfin=2
Cwd1 db1 vss {cwire*cscale}
Cwt1 t1 vss {cwire*cscale}
Mu1 t1 vbn s1 vss nmos_lvt l=40n nfin=2
Ru1 s1 vss {312.5k*rscale}
Cws1 s1 vss {cwire*cscale}

* bit 2
* nfin 2 complement drives the 4-fin dump switch
Mip2 db2 d2 vdd vdd pmos_rvt l=20n nfin=2
Min2 db2 d2 vss vss nmos_rvt l=20n nfin=2
Mson2 vc d2 t2 vss nmos_lvt l=20n nfin=4
Msoff2 vdd db2 t2 vss nmos_lvt l=20n nfin=4
Cwd2 db2 vss {cwire*cscale}
Cwt2 t2 vss {cwire*cscale}
Mu2 t2 vbn s2 vss nmos_lvt l=40n nfin=4
Ru2 s2 vss {156.25k*rscale}
Cws2 s2 vss {cwire*cscale}

* bit 3
* nfin 2 complement drives the 8-fin dump switch
Mip3 db3 d3 vdd vdd pmos_rvt l=20n nfin=2
Min3 db3 d3 vss vss nmos_rvt l=20n nfin=2
Mson3 vc d3 t3 vss nmos_lvt l=20n nfin=8
Msoff3 vdd db3 t3 vss nmos_lvt l=20n nfin=8
Cwd3 db3 vss {cwire*cscale}
Cwt3 t3 vss {cwire*cscale}
Mu3 t3 vbn s3 vss nmos_lvt l=40n nfin=8
Ru3 s3 vss {78.125k*rscale}
Cws3 s3 vss {cwire*cscale}

* bit 4
* nfin 2 complement drives the 16-fin dump switch
Mip4 db4 d4 vdd vdd pmos_rvt l=20n nfin=2
Min4 db4 d4 vss vss nmos_rvt l=20n nfin=2
Mson4 vc d4 t4 vss nmos_lvt l=20n nfin=16
Msoff4 vdd db4 t4 vss nmos_lvt l=20n nfin=16
Cwd4 db4 vss {cwire*cscale}
Cwt4 t4 vss {cwire*cscale}
Mu4 t4 vbn s4 vss nmos_lvt l=40n nfin=16
Ru4 s4 vss {39.0625k*rscale}
Cws4 s4 vss {cwire*cscale}

* bit 5
* nfin 4 complement drives the 32-fin dump switch
Mip5 db5 d5 vdd vdd pmos_rvt l=20n nfin=4
Min5 db5 d5 vss vss nmos_rvt l=20n nfin=4
Mson5 vc d5 t5 vss nmos_lvt l=20n nfin=32
Msoff5 vdd db5 t5 vss nmos_lvt l=20n nfin=32
Cwd5 db5 vss {cwire*cscale}
Cwt5 t5 vss {cwire*cscale}
Mu5 t5 vbn s5 vss nmos_lvt l=40n nfin=32
Ru5 s5 vss {19.53125k*rscale}
Cws5 s5 vss {cwire*cscale}

* bit 6
* nfin 4 complement drives the 64-fin dump switch
Mip6 db6 d6 vdd vdd pmos_rvt l=20n nfin=4
Min6 db6 d6 vss vss nmos_rvt l=20n nfin=4
Mson6 vc d6 t6 vss nmos_lvt l=20n nfin=64
Msoff6 vdd db6 t6 vss nmos_lvt l=20n nfin=64
Cwd6 db6 vss {cwire*cscale}
Cwt6 t6 vss {cwire*cscale}
Mu6 t6 vbn s6 vss nmos_lvt l=40n nfin=64
Ru6 s6 vss {9.765625k*rscale}
Cws6 s6 vss {cwire*cscale}
.ends
