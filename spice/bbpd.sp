.subckt bbpd vdd vss ref fb q
* arbiter, two cross-coupled nands, the first rising edge wins
* both halves are identical and equally loaded, so the offset is mismatch alone
* nfin 2: pulls ra low within a few ps of the winning edge
Mar1pi ra ref vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: restores ra when ref falls
Mar1pf ra fa vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: top of the stack, cross-coupled
Mar1nf ra fa ar1 vss nmos_rvt l=20n nfin=2
* nfin 2: input device at the rail
Mar1ni ar1 ref vss vss nmos_rvt l=20n nfin=2
* nfin 2: mirror of the ref half
Mar2pi fa fb vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: mirror of the ref half
Mar2pf fa ra vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: mirror of the ref half
Mar2nf fa ra ar2 vss nmos_rvt l=20n nfin=2
* nfin 2: mirror of the ref half
Mar2ni ar2 fb vss vss nmos_rvt l=20n nfin=2

* input loads kept equal, the ref delay line starts with the same inverter
* nfin 1: dummy on fb, same size as the first delay inverter
Mdfbp fbx fb vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: dummy on fb
Mdfbn fbx fb vss vss nmos_rvt l=20n nfin=1
* nfin 2: dummy on ra, same as the capture input on fa
Mdfap rax ra vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: dummy on ra
Mdfan rax ra vss vss nmos_rvt l=20n nfin=2

* capture clock, ref delayed past the arbiter's settling
* nfin 1: minimum, the delay is wanted
Md1p d1 ref vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: minimum
Md1n d1 ref vss vss nmos_rvt l=20n nfin=1
* nfin 1 l 40n: long devices for delay without more stages
Md2p d2 d1 vdd vdd pmos_rvt l=40n nfin=1
* nfin 1 l 40n: as above
Md2n d2 d1 vss vss nmos_rvt l=40n nfin=1
* nfin 1 l 40n: as above
Md3p d3 d2 vdd vdd pmos_rvt l=40n nfin=1
* nfin 1 l 40n: as above
Md3n d3 d2 vss vss nmos_rvt l=40n nfin=1
* nfin 1 l 40n: as above
Md4p d4 d3 vdd vdd pmos_rvt l=40n nfin=1
* nfin 1 l 40n: as above
Md4n d4 d3 vss vss nmos_rvt l=40n nfin=1
* nfin 2: drives the capture flop's clock and the last inverter
Mckp ckb d4 vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the pmos
Mckn ckb d4 vss vss nmos_rvt l=20n nfin=2
* nfin 2: true capture clock for six gates
Mcp ck ckb vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the pmos
Mcn ck ckb vss vss nmos_rvt l=20n nfin=2

* capture master, clocked inverter on fa, transparent while ck is low
* nfin 2: settles the master well before the capture edge, fa loaded as ra
Mmpd mp fa vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: clock switch in series with the input
Mmpc m ck mp vdd pmos_rvt l=20n nfin=2
* nfin 2: clock switch in series with the input
Mmnc m ckb mn vss nmos_rvt l=20n nfin=2
* nfin 2: matches the pmos input
Mmnd mn fa vss vss nmos_rvt l=20n nfin=2
* nfin 1: master keeper inverter
Mmkp mk m vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: master keeper inverter
Mmkn mk m vss vss nmos_rvt l=20n nfin=1
* nfin 1: feedback, on only while the master holds
Mmfpd mfp mk vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: feedback clock switch
Mmfpc m ckb mfp vdd pmos_rvt l=20n nfin=1
* nfin 1: feedback clock switch
Mmfnc m ck mfn vss nmos_rvt l=20n nfin=1
* nfin 1: feedback
Mmfnd mfn mk vss vss nmos_rvt l=20n nfin=1

* capture slave, transparent while ck is high, static through the whole period
* nfin 1: slave clocked inverter
Mspd sp m vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: clock switch of the slave
Mspc s ckb sp vdd pmos_rvt l=20n nfin=1
* nfin 1: clock switch of the slave
Msnc s ck sn vss nmos_rvt l=20n nfin=1
* nfin 1: slave clocked inverter
Msnd sn m vss vss nmos_rvt l=20n nfin=1
* nfin 1: slave keeper inverter
Mskp sk s vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: slave keeper inverter
Mskn sk s vss vss nmos_rvt l=20n nfin=1
* nfin 1: feedback, on only while the slave holds
Msfpd sfp sk vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: feedback clock switch
Msfpc s ck sfp vdd pmos_rvt l=20n nfin=1
* nfin 1: feedback clock switch
Msfnc s ckb sfn vss nmos_rvt l=20n nfin=1
* nfin 1: feedback
Msfnd sfn sk vss vss nmos_rvt l=20n nfin=1

* output, q high when fb rose first and fa went low
* nfin 2: drives the logic's kit inverter and the wire
Mqp q s vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the pmos
Mqn q s vss vss nmos_rvt l=20n nfin=2

* wiring
Cw1 ra vss {cwire*cscale}
Cw2 fa vss {cwire*cscale}
Cw3 ar1 vss {cwire*cscale}
Cw4 ar2 vss {cwire*cscale}
Cw5 fbx vss {cwire*cscale}
Cw6 rax vss {cwire*cscale}
Cw7 d1 vss {cwire*cscale}
Cw8 d2 vss {cwire*cscale}
Cw9 d3 vss {cwire*cscale}
Cw25 d4 vss {cwire*cscale}
Cw10 ckb vss {cwire*cscale}
Cw11 ck vss {cwire*cscale}
Cw12 mp vss {cwire*cscale}
Cw13 m vss {cwire*cscale}
Cw14 mn vss {cwire*cscale}
Cw15 mk vss {cwire*cscale}
Cw16 mfp vss {cwire*cscale}
Cw17 mfn vss {cwire*cscale}
Cw18 sp vss {cwire*cscale}
Cw19 s vss {cwire*cscale}
Cw20 sn vss {cwire*cscale}
Cw21 sk vss {cwire*cscale}
Cw22 sfp vss {cwire*cscale}
Cw23 sfn vss {cwire*cscale}
Cw24 q vss {cwire*cscale}
.ends bbpd
