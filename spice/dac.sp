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

* bit 0
* nfin 2 complement drives the 1-fin dump switch
Mip0 db0 d0 vdd vdd pmos_rvt l=20n nfin=2
Min0 db0 d0 vss vss nmos_rvt l=20n nfin=2
* steering pair, one fin a unit, the idle current goes to vdd
Mson0 vc d0 t0 vss nmos_lvt l=20n nfin=1
Msoff0 vdd db0 t0 vss nmos_lvt l=20n nfin=1
Cwd0 db0 vss {cwire*cscale}
Cwt0 t0 vss {cwire*cscale}
Mu0_0 t0 vbn s0_0 vss nmos_lvt l=40n nfin=1
Ru0_0 s0_0 vss {625k*rscale}
Cws0_0 s0_0 vss {cwire*cscale}

* bit 1
* nfin 2 complement drives the 2-fin dump switch
Mip1 db1 d1 vdd vdd pmos_rvt l=20n nfin=2
Min1 db1 d1 vss vss nmos_rvt l=20n nfin=2
Mson1 vc d1 t1 vss nmos_lvt l=20n nfin=2
Msoff1 vdd db1 t1 vss nmos_lvt l=20n nfin=2
Cwd1 db1 vss {cwire*cscale}
Cwt1 t1 vss {cwire*cscale}
Mu1_0 t1 vbn s1_0 vss nmos_lvt l=40n nfin=1
Ru1_0 s1_0 vss {625k*rscale}
Cws1_0 s1_0 vss {cwire*cscale}
Mu1_1 t1 vbn s1_1 vss nmos_lvt l=40n nfin=1
Ru1_1 s1_1 vss {625k*rscale}
Cws1_1 s1_1 vss {cwire*cscale}

* bit 2
* nfin 2 complement drives the 4-fin dump switch
Mip2 db2 d2 vdd vdd pmos_rvt l=20n nfin=2
Min2 db2 d2 vss vss nmos_rvt l=20n nfin=2
Mson2 vc d2 t2 vss nmos_lvt l=20n nfin=4
Msoff2 vdd db2 t2 vss nmos_lvt l=20n nfin=4
Cwd2 db2 vss {cwire*cscale}
Cwt2 t2 vss {cwire*cscale}
Mu2_0 t2 vbn s2_0 vss nmos_lvt l=40n nfin=1
Ru2_0 s2_0 vss {625k*rscale}
Cws2_0 s2_0 vss {cwire*cscale}
Mu2_1 t2 vbn s2_1 vss nmos_lvt l=40n nfin=1
Ru2_1 s2_1 vss {625k*rscale}
Cws2_1 s2_1 vss {cwire*cscale}
Mu2_2 t2 vbn s2_2 vss nmos_lvt l=40n nfin=1
Ru2_2 s2_2 vss {625k*rscale}
Cws2_2 s2_2 vss {cwire*cscale}
Mu2_3 t2 vbn s2_3 vss nmos_lvt l=40n nfin=1
Ru2_3 s2_3 vss {625k*rscale}
Cws2_3 s2_3 vss {cwire*cscale}

* bit 3
* nfin 2 complement drives the 8-fin dump switch
Mip3 db3 d3 vdd vdd pmos_rvt l=20n nfin=2
Min3 db3 d3 vss vss nmos_rvt l=20n nfin=2
Mson3 vc d3 t3 vss nmos_lvt l=20n nfin=8
Msoff3 vdd db3 t3 vss nmos_lvt l=20n nfin=8
Cwd3 db3 vss {cwire*cscale}
Cwt3 t3 vss {cwire*cscale}
Mu3_0 t3 vbn s3_0 vss nmos_lvt l=40n nfin=1
Ru3_0 s3_0 vss {625k*rscale}
Cws3_0 s3_0 vss {cwire*cscale}
Mu3_1 t3 vbn s3_1 vss nmos_lvt l=40n nfin=1
Ru3_1 s3_1 vss {625k*rscale}
Cws3_1 s3_1 vss {cwire*cscale}
Mu3_2 t3 vbn s3_2 vss nmos_lvt l=40n nfin=1
Ru3_2 s3_2 vss {625k*rscale}
Cws3_2 s3_2 vss {cwire*cscale}
Mu3_3 t3 vbn s3_3 vss nmos_lvt l=40n nfin=1
Ru3_3 s3_3 vss {625k*rscale}
Cws3_3 s3_3 vss {cwire*cscale}
Mu3_4 t3 vbn s3_4 vss nmos_lvt l=40n nfin=1
Ru3_4 s3_4 vss {625k*rscale}
Cws3_4 s3_4 vss {cwire*cscale}
Mu3_5 t3 vbn s3_5 vss nmos_lvt l=40n nfin=1
Ru3_5 s3_5 vss {625k*rscale}
Cws3_5 s3_5 vss {cwire*cscale}
Mu3_6 t3 vbn s3_6 vss nmos_lvt l=40n nfin=1
Ru3_6 s3_6 vss {625k*rscale}
Cws3_6 s3_6 vss {cwire*cscale}
Mu3_7 t3 vbn s3_7 vss nmos_lvt l=40n nfin=1
Ru3_7 s3_7 vss {625k*rscale}
Cws3_7 s3_7 vss {cwire*cscale}

* bit 4
* nfin 2 complement drives the 16-fin dump switch
Mip4 db4 d4 vdd vdd pmos_rvt l=20n nfin=2
Min4 db4 d4 vss vss nmos_rvt l=20n nfin=2
Mson4 vc d4 t4 vss nmos_lvt l=20n nfin=16
Msoff4 vdd db4 t4 vss nmos_lvt l=20n nfin=16
Cwd4 db4 vss {cwire*cscale}
Cwt4 t4 vss {cwire*cscale}
Mu4_0 t4 vbn s4_0 vss nmos_lvt l=40n nfin=1
Ru4_0 s4_0 vss {625k*rscale}
Cws4_0 s4_0 vss {cwire*cscale}
Mu4_1 t4 vbn s4_1 vss nmos_lvt l=40n nfin=1
Ru4_1 s4_1 vss {625k*rscale}
Cws4_1 s4_1 vss {cwire*cscale}
Mu4_2 t4 vbn s4_2 vss nmos_lvt l=40n nfin=1
Ru4_2 s4_2 vss {625k*rscale}
Cws4_2 s4_2 vss {cwire*cscale}
Mu4_3 t4 vbn s4_3 vss nmos_lvt l=40n nfin=1
Ru4_3 s4_3 vss {625k*rscale}
Cws4_3 s4_3 vss {cwire*cscale}
Mu4_4 t4 vbn s4_4 vss nmos_lvt l=40n nfin=1
Ru4_4 s4_4 vss {625k*rscale}
Cws4_4 s4_4 vss {cwire*cscale}
Mu4_5 t4 vbn s4_5 vss nmos_lvt l=40n nfin=1
Ru4_5 s4_5 vss {625k*rscale}
Cws4_5 s4_5 vss {cwire*cscale}
Mu4_6 t4 vbn s4_6 vss nmos_lvt l=40n nfin=1
Ru4_6 s4_6 vss {625k*rscale}
Cws4_6 s4_6 vss {cwire*cscale}
Mu4_7 t4 vbn s4_7 vss nmos_lvt l=40n nfin=1
Ru4_7 s4_7 vss {625k*rscale}
Cws4_7 s4_7 vss {cwire*cscale}
Mu4_8 t4 vbn s4_8 vss nmos_lvt l=40n nfin=1
Ru4_8 s4_8 vss {625k*rscale}
Cws4_8 s4_8 vss {cwire*cscale}
Mu4_9 t4 vbn s4_9 vss nmos_lvt l=40n nfin=1
Ru4_9 s4_9 vss {625k*rscale}
Cws4_9 s4_9 vss {cwire*cscale}
Mu4_10 t4 vbn s4_10 vss nmos_lvt l=40n nfin=1
Ru4_10 s4_10 vss {625k*rscale}
Cws4_10 s4_10 vss {cwire*cscale}
Mu4_11 t4 vbn s4_11 vss nmos_lvt l=40n nfin=1
Ru4_11 s4_11 vss {625k*rscale}
Cws4_11 s4_11 vss {cwire*cscale}
Mu4_12 t4 vbn s4_12 vss nmos_lvt l=40n nfin=1
Ru4_12 s4_12 vss {625k*rscale}
Cws4_12 s4_12 vss {cwire*cscale}
Mu4_13 t4 vbn s4_13 vss nmos_lvt l=40n nfin=1
Ru4_13 s4_13 vss {625k*rscale}
Cws4_13 s4_13 vss {cwire*cscale}
Mu4_14 t4 vbn s4_14 vss nmos_lvt l=40n nfin=1
Ru4_14 s4_14 vss {625k*rscale}
Cws4_14 s4_14 vss {cwire*cscale}
Mu4_15 t4 vbn s4_15 vss nmos_lvt l=40n nfin=1
Ru4_15 s4_15 vss {625k*rscale}
Cws4_15 s4_15 vss {cwire*cscale}

* bit 5
* nfin 4 complement drives the 32-fin dump switch
Mip5 db5 d5 vdd vdd pmos_rvt l=20n nfin=4
Min5 db5 d5 vss vss nmos_rvt l=20n nfin=4
Mson5 vc d5 t5 vss nmos_lvt l=20n nfin=32
Msoff5 vdd db5 t5 vss nmos_lvt l=20n nfin=32
Cwd5 db5 vss {cwire*cscale}
Cwt5 t5 vss {cwire*cscale}
Mu5_0 t5 vbn s5_0 vss nmos_lvt l=40n nfin=1
Ru5_0 s5_0 vss {625k*rscale}
Cws5_0 s5_0 vss {cwire*cscale}
Mu5_1 t5 vbn s5_1 vss nmos_lvt l=40n nfin=1
Ru5_1 s5_1 vss {625k*rscale}
Cws5_1 s5_1 vss {cwire*cscale}
Mu5_2 t5 vbn s5_2 vss nmos_lvt l=40n nfin=1
Ru5_2 s5_2 vss {625k*rscale}
Cws5_2 s5_2 vss {cwire*cscale}
Mu5_3 t5 vbn s5_3 vss nmos_lvt l=40n nfin=1
Ru5_3 s5_3 vss {625k*rscale}
Cws5_3 s5_3 vss {cwire*cscale}
Mu5_4 t5 vbn s5_4 vss nmos_lvt l=40n nfin=1
Ru5_4 s5_4 vss {625k*rscale}
Cws5_4 s5_4 vss {cwire*cscale}
Mu5_5 t5 vbn s5_5 vss nmos_lvt l=40n nfin=1
Ru5_5 s5_5 vss {625k*rscale}
Cws5_5 s5_5 vss {cwire*cscale}
Mu5_6 t5 vbn s5_6 vss nmos_lvt l=40n nfin=1
Ru5_6 s5_6 vss {625k*rscale}
Cws5_6 s5_6 vss {cwire*cscale}
Mu5_7 t5 vbn s5_7 vss nmos_lvt l=40n nfin=1
Ru5_7 s5_7 vss {625k*rscale}
Cws5_7 s5_7 vss {cwire*cscale}
Mu5_8 t5 vbn s5_8 vss nmos_lvt l=40n nfin=1
Ru5_8 s5_8 vss {625k*rscale}
Cws5_8 s5_8 vss {cwire*cscale}
Mu5_9 t5 vbn s5_9 vss nmos_lvt l=40n nfin=1
Ru5_9 s5_9 vss {625k*rscale}
Cws5_9 s5_9 vss {cwire*cscale}
Mu5_10 t5 vbn s5_10 vss nmos_lvt l=40n nfin=1
Ru5_10 s5_10 vss {625k*rscale}
Cws5_10 s5_10 vss {cwire*cscale}
Mu5_11 t5 vbn s5_11 vss nmos_lvt l=40n nfin=1
Ru5_11 s5_11 vss {625k*rscale}
Cws5_11 s5_11 vss {cwire*cscale}
Mu5_12 t5 vbn s5_12 vss nmos_lvt l=40n nfin=1
Ru5_12 s5_12 vss {625k*rscale}
Cws5_12 s5_12 vss {cwire*cscale}
Mu5_13 t5 vbn s5_13 vss nmos_lvt l=40n nfin=1
Ru5_13 s5_13 vss {625k*rscale}
Cws5_13 s5_13 vss {cwire*cscale}
Mu5_14 t5 vbn s5_14 vss nmos_lvt l=40n nfin=1
Ru5_14 s5_14 vss {625k*rscale}
Cws5_14 s5_14 vss {cwire*cscale}
Mu5_15 t5 vbn s5_15 vss nmos_lvt l=40n nfin=1
Ru5_15 s5_15 vss {625k*rscale}
Cws5_15 s5_15 vss {cwire*cscale}
Mu5_16 t5 vbn s5_16 vss nmos_lvt l=40n nfin=1
Ru5_16 s5_16 vss {625k*rscale}
Cws5_16 s5_16 vss {cwire*cscale}
Mu5_17 t5 vbn s5_17 vss nmos_lvt l=40n nfin=1
Ru5_17 s5_17 vss {625k*rscale}
Cws5_17 s5_17 vss {cwire*cscale}
Mu5_18 t5 vbn s5_18 vss nmos_lvt l=40n nfin=1
Ru5_18 s5_18 vss {625k*rscale}
Cws5_18 s5_18 vss {cwire*cscale}
Mu5_19 t5 vbn s5_19 vss nmos_lvt l=40n nfin=1
Ru5_19 s5_19 vss {625k*rscale}
Cws5_19 s5_19 vss {cwire*cscale}
Mu5_20 t5 vbn s5_20 vss nmos_lvt l=40n nfin=1
Ru5_20 s5_20 vss {625k*rscale}
Cws5_20 s5_20 vss {cwire*cscale}
Mu5_21 t5 vbn s5_21 vss nmos_lvt l=40n nfin=1
Ru5_21 s5_21 vss {625k*rscale}
Cws5_21 s5_21 vss {cwire*cscale}
Mu5_22 t5 vbn s5_22 vss nmos_lvt l=40n nfin=1
Ru5_22 s5_22 vss {625k*rscale}
Cws5_22 s5_22 vss {cwire*cscale}
Mu5_23 t5 vbn s5_23 vss nmos_lvt l=40n nfin=1
Ru5_23 s5_23 vss {625k*rscale}
Cws5_23 s5_23 vss {cwire*cscale}
Mu5_24 t5 vbn s5_24 vss nmos_lvt l=40n nfin=1
Ru5_24 s5_24 vss {625k*rscale}
Cws5_24 s5_24 vss {cwire*cscale}
Mu5_25 t5 vbn s5_25 vss nmos_lvt l=40n nfin=1
Ru5_25 s5_25 vss {625k*rscale}
Cws5_25 s5_25 vss {cwire*cscale}
Mu5_26 t5 vbn s5_26 vss nmos_lvt l=40n nfin=1
Ru5_26 s5_26 vss {625k*rscale}
Cws5_26 s5_26 vss {cwire*cscale}
Mu5_27 t5 vbn s5_27 vss nmos_lvt l=40n nfin=1
Ru5_27 s5_27 vss {625k*rscale}
Cws5_27 s5_27 vss {cwire*cscale}
Mu5_28 t5 vbn s5_28 vss nmos_lvt l=40n nfin=1
Ru5_28 s5_28 vss {625k*rscale}
Cws5_28 s5_28 vss {cwire*cscale}
Mu5_29 t5 vbn s5_29 vss nmos_lvt l=40n nfin=1
Ru5_29 s5_29 vss {625k*rscale}
Cws5_29 s5_29 vss {cwire*cscale}
Mu5_30 t5 vbn s5_30 vss nmos_lvt l=40n nfin=1
Ru5_30 s5_30 vss {625k*rscale}
Cws5_30 s5_30 vss {cwire*cscale}
Mu5_31 t5 vbn s5_31 vss nmos_lvt l=40n nfin=1
Ru5_31 s5_31 vss {625k*rscale}
Cws5_31 s5_31 vss {cwire*cscale}

* bit 6
* nfin 4 complement drives the 64-fin dump switch
Mip6 db6 d6 vdd vdd pmos_rvt l=20n nfin=4
Min6 db6 d6 vss vss nmos_rvt l=20n nfin=4
Mson6 vc d6 t6 vss nmos_lvt l=20n nfin=64
Msoff6 vdd db6 t6 vss nmos_lvt l=20n nfin=64
Cwd6 db6 vss {cwire*cscale}
Cwt6 t6 vss {cwire*cscale}
Mu6_0 t6 vbn s6_0 vss nmos_lvt l=40n nfin=1
Ru6_0 s6_0 vss {625k*rscale}
Cws6_0 s6_0 vss {cwire*cscale}
Mu6_1 t6 vbn s6_1 vss nmos_lvt l=40n nfin=1
Ru6_1 s6_1 vss {625k*rscale}
Cws6_1 s6_1 vss {cwire*cscale}
Mu6_2 t6 vbn s6_2 vss nmos_lvt l=40n nfin=1
Ru6_2 s6_2 vss {625k*rscale}
Cws6_2 s6_2 vss {cwire*cscale}
Mu6_3 t6 vbn s6_3 vss nmos_lvt l=40n nfin=1
Ru6_3 s6_3 vss {625k*rscale}
Cws6_3 s6_3 vss {cwire*cscale}
Mu6_4 t6 vbn s6_4 vss nmos_lvt l=40n nfin=1
Ru6_4 s6_4 vss {625k*rscale}
Cws6_4 s6_4 vss {cwire*cscale}
Mu6_5 t6 vbn s6_5 vss nmos_lvt l=40n nfin=1
Ru6_5 s6_5 vss {625k*rscale}
Cws6_5 s6_5 vss {cwire*cscale}
Mu6_6 t6 vbn s6_6 vss nmos_lvt l=40n nfin=1
Ru6_6 s6_6 vss {625k*rscale}
Cws6_6 s6_6 vss {cwire*cscale}
Mu6_7 t6 vbn s6_7 vss nmos_lvt l=40n nfin=1
Ru6_7 s6_7 vss {625k*rscale}
Cws6_7 s6_7 vss {cwire*cscale}
Mu6_8 t6 vbn s6_8 vss nmos_lvt l=40n nfin=1
Ru6_8 s6_8 vss {625k*rscale}
Cws6_8 s6_8 vss {cwire*cscale}
Mu6_9 t6 vbn s6_9 vss nmos_lvt l=40n nfin=1
Ru6_9 s6_9 vss {625k*rscale}
Cws6_9 s6_9 vss {cwire*cscale}
Mu6_10 t6 vbn s6_10 vss nmos_lvt l=40n nfin=1
Ru6_10 s6_10 vss {625k*rscale}
Cws6_10 s6_10 vss {cwire*cscale}
Mu6_11 t6 vbn s6_11 vss nmos_lvt l=40n nfin=1
Ru6_11 s6_11 vss {625k*rscale}
Cws6_11 s6_11 vss {cwire*cscale}
Mu6_12 t6 vbn s6_12 vss nmos_lvt l=40n nfin=1
Ru6_12 s6_12 vss {625k*rscale}
Cws6_12 s6_12 vss {cwire*cscale}
Mu6_13 t6 vbn s6_13 vss nmos_lvt l=40n nfin=1
Ru6_13 s6_13 vss {625k*rscale}
Cws6_13 s6_13 vss {cwire*cscale}
Mu6_14 t6 vbn s6_14 vss nmos_lvt l=40n nfin=1
Ru6_14 s6_14 vss {625k*rscale}
Cws6_14 s6_14 vss {cwire*cscale}
Mu6_15 t6 vbn s6_15 vss nmos_lvt l=40n nfin=1
Ru6_15 s6_15 vss {625k*rscale}
Cws6_15 s6_15 vss {cwire*cscale}
Mu6_16 t6 vbn s6_16 vss nmos_lvt l=40n nfin=1
Ru6_16 s6_16 vss {625k*rscale}
Cws6_16 s6_16 vss {cwire*cscale}
Mu6_17 t6 vbn s6_17 vss nmos_lvt l=40n nfin=1
Ru6_17 s6_17 vss {625k*rscale}
Cws6_17 s6_17 vss {cwire*cscale}
Mu6_18 t6 vbn s6_18 vss nmos_lvt l=40n nfin=1
Ru6_18 s6_18 vss {625k*rscale}
Cws6_18 s6_18 vss {cwire*cscale}
Mu6_19 t6 vbn s6_19 vss nmos_lvt l=40n nfin=1
Ru6_19 s6_19 vss {625k*rscale}
Cws6_19 s6_19 vss {cwire*cscale}
Mu6_20 t6 vbn s6_20 vss nmos_lvt l=40n nfin=1
Ru6_20 s6_20 vss {625k*rscale}
Cws6_20 s6_20 vss {cwire*cscale}
Mu6_21 t6 vbn s6_21 vss nmos_lvt l=40n nfin=1
Ru6_21 s6_21 vss {625k*rscale}
Cws6_21 s6_21 vss {cwire*cscale}
Mu6_22 t6 vbn s6_22 vss nmos_lvt l=40n nfin=1
Ru6_22 s6_22 vss {625k*rscale}
Cws6_22 s6_22 vss {cwire*cscale}
Mu6_23 t6 vbn s6_23 vss nmos_lvt l=40n nfin=1
Ru6_23 s6_23 vss {625k*rscale}
Cws6_23 s6_23 vss {cwire*cscale}
Mu6_24 t6 vbn s6_24 vss nmos_lvt l=40n nfin=1
Ru6_24 s6_24 vss {625k*rscale}
Cws6_24 s6_24 vss {cwire*cscale}
Mu6_25 t6 vbn s6_25 vss nmos_lvt l=40n nfin=1
Ru6_25 s6_25 vss {625k*rscale}
Cws6_25 s6_25 vss {cwire*cscale}
Mu6_26 t6 vbn s6_26 vss nmos_lvt l=40n nfin=1
Ru6_26 s6_26 vss {625k*rscale}
Cws6_26 s6_26 vss {cwire*cscale}
Mu6_27 t6 vbn s6_27 vss nmos_lvt l=40n nfin=1
Ru6_27 s6_27 vss {625k*rscale}
Cws6_27 s6_27 vss {cwire*cscale}
Mu6_28 t6 vbn s6_28 vss nmos_lvt l=40n nfin=1
Ru6_28 s6_28 vss {625k*rscale}
Cws6_28 s6_28 vss {cwire*cscale}
Mu6_29 t6 vbn s6_29 vss nmos_lvt l=40n nfin=1
Ru6_29 s6_29 vss {625k*rscale}
Cws6_29 s6_29 vss {cwire*cscale}
Mu6_30 t6 vbn s6_30 vss nmos_lvt l=40n nfin=1
Ru6_30 s6_30 vss {625k*rscale}
Cws6_30 s6_30 vss {cwire*cscale}
Mu6_31 t6 vbn s6_31 vss nmos_lvt l=40n nfin=1
Ru6_31 s6_31 vss {625k*rscale}
Cws6_31 s6_31 vss {cwire*cscale}
Mu6_32 t6 vbn s6_32 vss nmos_lvt l=40n nfin=1
Ru6_32 s6_32 vss {625k*rscale}
Cws6_32 s6_32 vss {cwire*cscale}
Mu6_33 t6 vbn s6_33 vss nmos_lvt l=40n nfin=1
Ru6_33 s6_33 vss {625k*rscale}
Cws6_33 s6_33 vss {cwire*cscale}
Mu6_34 t6 vbn s6_34 vss nmos_lvt l=40n nfin=1
Ru6_34 s6_34 vss {625k*rscale}
Cws6_34 s6_34 vss {cwire*cscale}
Mu6_35 t6 vbn s6_35 vss nmos_lvt l=40n nfin=1
Ru6_35 s6_35 vss {625k*rscale}
Cws6_35 s6_35 vss {cwire*cscale}
Mu6_36 t6 vbn s6_36 vss nmos_lvt l=40n nfin=1
Ru6_36 s6_36 vss {625k*rscale}
Cws6_36 s6_36 vss {cwire*cscale}
Mu6_37 t6 vbn s6_37 vss nmos_lvt l=40n nfin=1
Ru6_37 s6_37 vss {625k*rscale}
Cws6_37 s6_37 vss {cwire*cscale}
Mu6_38 t6 vbn s6_38 vss nmos_lvt l=40n nfin=1
Ru6_38 s6_38 vss {625k*rscale}
Cws6_38 s6_38 vss {cwire*cscale}
Mu6_39 t6 vbn s6_39 vss nmos_lvt l=40n nfin=1
Ru6_39 s6_39 vss {625k*rscale}
Cws6_39 s6_39 vss {cwire*cscale}
Mu6_40 t6 vbn s6_40 vss nmos_lvt l=40n nfin=1
Ru6_40 s6_40 vss {625k*rscale}
Cws6_40 s6_40 vss {cwire*cscale}
Mu6_41 t6 vbn s6_41 vss nmos_lvt l=40n nfin=1
Ru6_41 s6_41 vss {625k*rscale}
Cws6_41 s6_41 vss {cwire*cscale}
Mu6_42 t6 vbn s6_42 vss nmos_lvt l=40n nfin=1
Ru6_42 s6_42 vss {625k*rscale}
Cws6_42 s6_42 vss {cwire*cscale}
Mu6_43 t6 vbn s6_43 vss nmos_lvt l=40n nfin=1
Ru6_43 s6_43 vss {625k*rscale}
Cws6_43 s6_43 vss {cwire*cscale}
Mu6_44 t6 vbn s6_44 vss nmos_lvt l=40n nfin=1
Ru6_44 s6_44 vss {625k*rscale}
Cws6_44 s6_44 vss {cwire*cscale}
Mu6_45 t6 vbn s6_45 vss nmos_lvt l=40n nfin=1
Ru6_45 s6_45 vss {625k*rscale}
Cws6_45 s6_45 vss {cwire*cscale}
Mu6_46 t6 vbn s6_46 vss nmos_lvt l=40n nfin=1
Ru6_46 s6_46 vss {625k*rscale}
Cws6_46 s6_46 vss {cwire*cscale}
Mu6_47 t6 vbn s6_47 vss nmos_lvt l=40n nfin=1
Ru6_47 s6_47 vss {625k*rscale}
Cws6_47 s6_47 vss {cwire*cscale}
Mu6_48 t6 vbn s6_48 vss nmos_lvt l=40n nfin=1
Ru6_48 s6_48 vss {625k*rscale}
Cws6_48 s6_48 vss {cwire*cscale}
Mu6_49 t6 vbn s6_49 vss nmos_lvt l=40n nfin=1
Ru6_49 s6_49 vss {625k*rscale}
Cws6_49 s6_49 vss {cwire*cscale}
Mu6_50 t6 vbn s6_50 vss nmos_lvt l=40n nfin=1
Ru6_50 s6_50 vss {625k*rscale}
Cws6_50 s6_50 vss {cwire*cscale}
Mu6_51 t6 vbn s6_51 vss nmos_lvt l=40n nfin=1
Ru6_51 s6_51 vss {625k*rscale}
Cws6_51 s6_51 vss {cwire*cscale}
Mu6_52 t6 vbn s6_52 vss nmos_lvt l=40n nfin=1
Ru6_52 s6_52 vss {625k*rscale}
Cws6_52 s6_52 vss {cwire*cscale}
Mu6_53 t6 vbn s6_53 vss nmos_lvt l=40n nfin=1
Ru6_53 s6_53 vss {625k*rscale}
Cws6_53 s6_53 vss {cwire*cscale}
Mu6_54 t6 vbn s6_54 vss nmos_lvt l=40n nfin=1
Ru6_54 s6_54 vss {625k*rscale}
Cws6_54 s6_54 vss {cwire*cscale}
Mu6_55 t6 vbn s6_55 vss nmos_lvt l=40n nfin=1
Ru6_55 s6_55 vss {625k*rscale}
Cws6_55 s6_55 vss {cwire*cscale}
Mu6_56 t6 vbn s6_56 vss nmos_lvt l=40n nfin=1
Ru6_56 s6_56 vss {625k*rscale}
Cws6_56 s6_56 vss {cwire*cscale}
Mu6_57 t6 vbn s6_57 vss nmos_lvt l=40n nfin=1
Ru6_57 s6_57 vss {625k*rscale}
Cws6_57 s6_57 vss {cwire*cscale}
Mu6_58 t6 vbn s6_58 vss nmos_lvt l=40n nfin=1
Ru6_58 s6_58 vss {625k*rscale}
Cws6_58 s6_58 vss {cwire*cscale}
Mu6_59 t6 vbn s6_59 vss nmos_lvt l=40n nfin=1
Ru6_59 s6_59 vss {625k*rscale}
Cws6_59 s6_59 vss {cwire*cscale}
Mu6_60 t6 vbn s6_60 vss nmos_lvt l=40n nfin=1
Ru6_60 s6_60 vss {625k*rscale}
Cws6_60 s6_60 vss {cwire*cscale}
Mu6_61 t6 vbn s6_61 vss nmos_lvt l=40n nfin=1
Ru6_61 s6_61 vss {625k*rscale}
Cws6_61 s6_61 vss {cwire*cscale}
Mu6_62 t6 vbn s6_62 vss nmos_lvt l=40n nfin=1
Ru6_62 s6_62 vss {625k*rscale}
Cws6_62 s6_62 vss {cwire*cscale}
Mu6_63 t6 vbn s6_63 vss nmos_lvt l=40n nfin=1
Ru6_63 s6_63 vss {625k*rscale}
Cws6_63 s6_63 vss {cwire*cscale}
.ends
