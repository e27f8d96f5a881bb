.subckt charge_pump vdd vss up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vbn vbp vc

* gain reference, 3 + k dac units in sevenths of the k = 4 current
* the units are copies of the dac's own, so iu*r_l does not move with rscale
Mgr0 gs0 vbn gr0 vss nmos_lvt l=40n nfin=3
Mgr1 gs1 vbn gr1 vss nmos_lvt l=40n nfin=1
Mgr2 gs2 vbn gr2 vss nmos_lvt l=40n nfin=2
Mgr3 gs3 vbn gr3 vss nmos_lvt l=40n nfin=4
Rgr0 gr0 vss {208.33k*rscale}
Rgr1 gr1 vss {625k*rscale}
Rgr2 gr2 vss {312.5k*rscale}
Rgr3 gr3 vss {156.25k*rscale}
* gain switches, the base slice has an always-on copy for the same drop
Mgw0 pg vdd gs0 vss nmos_lvt l=20n nfin=3
Mgw1 pg g0 gs1 vss nmos_lvt l=20n nfin=1
Mgw2 pg g1 gs2 vss nmos_lvt l=20n nfin=2
Mgw3 pg g2 gs3 vss nmos_lvt l=20n nfin=4
* l 320n mirror into the unit bias, 0.1 to 0.3 ua a fin
Mgp pg pg vdd vdd pmos_lvt l=320n nfin=8
Mgq vbg pg vdd vdd pmos_lvt l=320n nfin=8
* unit bias diode, eight fins at the units' density
Mgd vbg vbg gd vss nmos_lvt l=40n nfin=8
Rgd gd vss {96.4k*rscale}
* holds vbg against drain kicks from the unit sinks
Cg vbg vss {1p*cscale}

* up sinks, nfin 3 a unit at 3/8 of the bias diode's current, 3 % more
* degeneration sets iu*r_l near 6.1 mV at k = 4
Mu0 a0 vbg su0 vss nmos_lvt l=40n nfin=3
Mu1 a1 vbg su1 vss nmos_lvt l=40n nfin=6
Mu2 a2 vbg su2 vss nmos_lvt l=40n nfin=12
Mu3 a3 vbg su3 vss nmos_lvt l=40n nfin=24
Mu4 a4 vbg su4 vss nmos_lvt l=40n nfin=48
Ru0 su0 vss {265k*rscale}
Ru1 su1 vss {132.5k*rscale}
Ru2 su2 vss {66.25k*rscale}
Ru3 su3 vss {33.125k*rscale}
Ru4 su4 vss {16.5625k*rscale}

* up weight select, one fin a unit
Mus0 hu n0 a0 vss nmos_rvt l=20n nfin=1
Mus1 hu n1 a1 vss nmos_rvt l=20n nfin=2
Mus2 hu n2 a2 vss nmos_rvt l=20n nfin=4
Mus3 hu n3 a3 vss nmos_rvt l=20n nfin=8
Mus4 hu n4 a4 vss nmos_rvt l=20n nfin=16

* up steering, the idle current goes to vx, a copy of vc
* one fin a unit at n = 16, as in the replica
Muon vc upon hu vss nmos_lvt l=20n nfin=16
Muoff vx upoff hu vss nmos_lvt l=20n nfin=16

* dn sources, two fins a unit, gate from the matching loop
Md0 b0 vbl vdd vdd pmos_lvt l=40n nfin=4
Md1 b1 vbl vdd vdd pmos_lvt l=40n nfin=8
Md2 b2 vbl vdd vdd pmos_lvt l=40n nfin=16
Md3 b3 vbl vdd vdd pmos_lvt l=40n nfin=32
Md4 b4 vbl vdd vdd pmos_lvt l=40n nfin=64

* dn weight select, two fins a unit for a few mV drop
Mds0 hd nb0 b0 vdd pmos_rvt l=20n nfin=4
Mds1 hd nb1 b1 vdd pmos_rvt l=20n nfin=8
Mds2 hd nb2 b2 vdd pmos_rvt l=20n nfin=16
Mds3 hd nb3 b3 vdd pmos_rvt l=20n nfin=32
Mds4 hd nb4 b4 vdd pmos_rvt l=20n nfin=64

* dn steering, the idle current goes to vx too
* hd then idles at vc, so turning dn on moves no charge out of vc into hd
Mdon vc dnon hd vdd pmos_lvt l=20n nfin=32
Mdoff vx dnoff hd vdd pmos_lvt l=20n nfin=32

* vx follower
* nfin 16 tail, about 14 uA, absorbs the whole idle current of n = 16 while a
* long pulse holds one side on; one unit let vx run off and cost 5 % of match
Mft fl tb vss vss nmos_lvt l=40n nfin=16
* slvt pair as in the matching amplifier, nfin 8 for 7 ua a side
Mfa fa vc fl vss nmos_slvt l=20n nfin=8
Mfb vx vx fl vss nmos_slvt l=20n nfin=8
* nfin 32 loads keep vx up to vdd-0.1 at ss_hot
Mfla fa fa vdd vdd pmos_lvt l=40n nfin=32
Mflb vx fa vdd vdd pmos_lvt l=40n nfin=32
* holds vx through a lone up or dn pulse, 11 ua for 100 ps moves it 5 mV
Cvx vx vss {200f*cscale}

* matching replica, one unit each side with its switches held on
Mrp rb vbl vdd vdd pmos_lvt l=40n nfin=4
Mrps rh vss rb vdd pmos_rvt l=20n nfin=4
Mrpo r vss rh vdd pmos_lvt l=20n nfin=2
Mrno r vdd rn vss nmos_lvt l=20n nfin=1
Mrns rn vdd ra vss nmos_rvt l=20n nfin=1
Mrn ra vbg rs vss nmos_lvt l=40n nfin=3
Rrn rs vss {265k*rscale}
* small on purpose, the loop's dominant pole sits on vbl
Cr r vss {100f*cscale}

* matching amplifier, moves vbl until the replica node sits at vc
* so dn equals up at any vc in the dac range
* symmetric ota, mirror loads give no systematic offset
* tail mirrored from vbp, about 0.9 uA
Mtp tb vbp vdd vdd pmos_lvt l=40n nfin=8
Mtd tb tb vss vss nmos_lvt l=40n nfin=1
Mt tl tb vss vss nmos_lvt l=40n nfin=1
* slvt pair works down to vc = 0.28 V at ss_hot
Mia da vc tl vss nmos_slvt l=20n nfin=2
Mib db r tl vss nmos_slvt l=20n nfin=2
* nfin 8 diodes sit about 0.15 V below vdd, leaving the pair its drain room with vc near vdd
Mla da da vdd vdd pmos_lvt l=40n nfin=8
Mlb db db vdd vdd pmos_lvt l=40n nfin=8
Mob vbl db vdd vdd pmos_lvt l=40n nfin=8
Moa na da vdd vdd pmos_lvt l=40n nfin=8
Mna na na vss vss nmos_lvt l=40n nfin=1
Mnb vbl na vss vss nmos_lvt l=40n nfin=1
* dominant pole on vbl, the series resistor puts a zero near the replica node's pole
Rz vbl vz {21k*rscale}
Cz vz vdd {2.5p*cscale}

* weight select inverters
Mnp0 nb0 n0 vdd vdd pmos_rvt l=20n nfin=1
Mnn0 nb0 n0 vss vss nmos_rvt l=20n nfin=1
Mnp1 nb1 n1 vdd vdd pmos_rvt l=20n nfin=1
Mnn1 nb1 n1 vss vss nmos_rvt l=20n nfin=1
Mnp2 nb2 n2 vdd vdd pmos_rvt l=20n nfin=1
Mnn2 nb2 n2 vss vss nmos_rvt l=20n nfin=1
Mnp3 nb3 n3 vdd vdd pmos_rvt l=20n nfin=1
Mnn3 nb3 n3 vss vss nmos_rvt l=20n nfin=1
Mnp4 nb4 n4 vdd vdd pmos_rvt l=20n nfin=1
Mnn4 nb4 n4 vss vss nmos_rvt l=20n nfin=1

* pulse guard
* same is high while up and dn agree, so the timer sees only the phase
* error and never the pfd's reset overlap
* one fin inverters, they only clear the timer and load up and dn lightly
Mip upbar up vdd vdd pmos_rvt l=20n nfin=1
Min upbar up vss vss nmos_rvt l=20n nfin=1
Mjp dnbar dn vdd vdd pmos_rvt l=20n nfin=1
Mjn dnbar dn vss vss nmos_rvt l=20n nfin=1
* xnor pull-up, both high or both low, two fins to clear fast at the late edge
Mxp1 x1 upbar vdd vdd pmos_lvt l=20n nfin=2
Mxp2 same dnbar x1 vdd pmos_lvt l=20n nfin=2
Mxp3 x2 up vdd vdd pmos_rvt l=20n nfin=2
Mxp4 same dn x2 vdd pmos_rvt l=20n nfin=2
* xnor pull-down, exactly one high, lvt since it starts the timer
Mxn1 same up x3 vss nmos_lvt l=20n nfin=2
Mxn2 x3 dnbar vss vss nmos_lvt l=20n nfin=2
Mxn3 same dn x4 vss nmos_lvt l=20n nfin=2
Mxn4 x4 upbar vss vss nmos_lvt l=20n nfin=2
* rc timer, slow charge while exactly one of up and dn is high, fast reset
* otherwise
Mtcp tp same vdd vdd pmos_lvt l=20n nfin=2
* 21k puts the later (dn) cut-off at 195 ps at ss_hot, 22k gave 199 ps
Rtc tp tm {21k*rscale}
Mtcn tm same vss vss nmos_rvt l=20n nfin=2
Ctc tm vss {4f*cscale}
* allow falls once a pulse outlasts the timer and returns when same clears it
Mgp1 allow tm vdd vdd pmos_rvt l=20n nfin=2
Mgp2 allow guard vdd vdd pmos_rvt l=20n nfin=2
Mgn1 allow tm gk vss nmos_lvt l=20n nfin=2
* lvt so gk keeps a leakage path while tm and guard are both low, with rvt
* the operating point at ff_cold went to nan
Mgn2 gk guard vss vss nmos_lvt l=20n nfin=2

* up gating, nand3 of up, en, allow
Map1 upoff up vdd vdd pmos_rvt l=20n nfin=2
Map2 upoff en vdd vdd pmos_rvt l=20n nfin=2
Map3 upoff allow vdd vdd pmos_lvt l=20n nfin=2
Man1 upoff up u1 vss nmos_rvt l=20n nfin=3
* lvt on en for the same reason, u1 sits between two off devices while disabled
Man2 u1 en u2 vss nmos_lvt l=20n nfin=3
Man3 u2 allow vss vss nmos_rvt l=20n nfin=3
Mbp1 upon upoff vdd vdd pmos_rvt l=20n nfin=2
Mbn1 upon upoff vss vss nmos_lvt l=20n nfin=2

* dn gating, same nand3 and two inverters for the pmos switch polarity
Mcp1 dnb dn vdd vdd pmos_rvt l=20n nfin=2
Mcp2 dnb en vdd vdd pmos_rvt l=20n nfin=2
Mcp3 dnb allow vdd vdd pmos_lvt l=20n nfin=2
Mcn1 dnb dn w1 vss nmos_rvt l=20n nfin=3
* lvt on en, as man2
Mcn2 w1 en w2 vss nmos_lvt l=20n nfin=3
Mcn3 w2 allow vss vss nmos_rvt l=20n nfin=3
Mep1 dnoff dnb vdd vdd pmos_rvt l=20n nfin=2
Men1 dnoff dnb vss vss nmos_lvt l=20n nfin=2
Mfp1 dnon dnoff vdd vdd pmos_lvt l=20n nfin=2
Mfn1 dnon dnoff vss vss nmos_rvt l=20n nfin=2

Cw1 a0 vss {cwire*cscale}
Cw2 a1 vss {cwire*cscale}
Cw3 a2 vss {cwire*cscale}
Cw4 a3 vss {cwire*cscale}
Cw5 a4 vss {cwire*cscale}
Cw6 su0 vss {cwire*cscale}
Cw7 su1 vss {cwire*cscale}
Cw8 su2 vss {cwire*cscale}
Cw9 su3 vss {cwire*cscale}
Cw10 su4 vss {cwire*cscale}
Cw11 hu vss {cwire*cscale}
Cw12 b0 vss {cwire*cscale}
Cw13 b1 vss {cwire*cscale}
Cw14 b2 vss {cwire*cscale}
Cw15 b3 vss {cwire*cscale}
Cw16 b4 vss {cwire*cscale}
Cw17 hd vss {cwire*cscale}
Cw18 rb vss {cwire*cscale}
Cw19 rh vss {cwire*cscale}
Cw20 rn vss {cwire*cscale}
Cw21 ra vss {cwire*cscale}
Cw22 rs vss {cwire*cscale}
Cw23 tb vss {cwire*cscale}
Cw24 tl vss {cwire*cscale}
Cw25 da vss {cwire*cscale}
Cw26 db vss {cwire*cscale}
Cw27 vbl vss {cwire*cscale}
Cw28 nb0 vss {cwire*cscale}
Cw29 nb1 vss {cwire*cscale}
Cw30 nb2 vss {cwire*cscale}
Cw31 nb3 vss {cwire*cscale}
Cw32 nb4 vss {cwire*cscale}
Cw33 x1 vss {cwire*cscale}
Cw34 same vss {cwire*cscale}
Cw35 tp vss {cwire*cscale}
Cw36 allow vss {cwire*cscale}
Cw37 gk vss {cwire*cscale}
Cw38 upoff vss {cwire*cscale}
Cw39 u1 vss {cwire*cscale}
Cw40 u2 vss {cwire*cscale}
Cw41 upon vss {cwire*cscale}
Cw42 dnb vss {cwire*cscale}
Cw43 w1 vss {cwire*cscale}
Cw44 w2 vss {cwire*cscale}
Cw45 dnoff vss {cwire*cscale}
Cw46 dnon vss {cwire*cscale}
Cw47 vc vss {cwire*cscale}
Cw48 na vss {cwire*cscale}
Cw49 vz vss {cwire*cscale}
Cw50 fl vss {cwire*cscale}
Cw51 fa vss {cwire*cscale}
Cw52 vx vss {cwire*cscale}
Cw53 gs0 vss {cwire*cscale}
Cw54 gs1 vss {cwire*cscale}
Cw55 gs2 vss {cwire*cscale}
Cw56 gs3 vss {cwire*cscale}
Cw57 gr0 vss {cwire*cscale}
Cw58 gr1 vss {cwire*cscale}
Cw59 gr2 vss {cwire*cscale}
Cw60 gr3 vss {cwire*cscale}
Cw61 pg vss {cwire*cscale}
Cw62 vbg vss {cwire*cscale}
Cw63 gd vss {cwire*cscale}
Cw64 upbar vss {cwire*cscale}
Cw65 dnbar vss {cwire*cscale}
Cw66 x2 vss {cwire*cscale}
Cw67 x3 vss {cwire*cscale}
Cw68 x4 vss {cwire*cscale}
Cw69 tm vss {cwire*cscale}
Cw70 r vss {cwire*cscale}
.ends
