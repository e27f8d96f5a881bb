.subckt vco_stage vdd vss inp inn skp skn outp outn vc vbn fast slow trim0 trim1 trim2

* input pair
* nfin 48: keeps the gain above one with diode loads and leaves the tail 0.12 v or more
Min1 outn inp tail vss nmos_lvt l=20n nfin=48
Min2 outp inn tail vss nmos_lvt l=20n nfin=48

* diode loads
* 1.5 load fins a tail fin, so every band runs at one current density and swing
Mdb1 outp outp vdd vdd pmos_lvt l=20n nfin=15
Mdb2 outn outn vdd vdd pmos_lvt l=20n nfin=15

* load slices, switched with their tail slices
* An nmos switch passes the slice only near the low level, where the diode carries
* current, so no inverted bits are needed. Switches of half the slice keep the
* capacitance the slices add small.
Mdg1 dgp outp vdd vdd pmos_lvt l=20n nfin=20
Mdg2 dgn outn vdd vdd pmos_lvt l=20n nfin=20
Mxg1 dgp fast outp vss nmos_slvt l=20n nfin=10
Mxg2 dgn fast outn vss nmos_slvt l=20n nfin=10
Md01 d0p outp vdd vdd pmos_lvt l=20n nfin=3
Md02 d0n outn vdd vdd pmos_lvt l=20n nfin=3
Mx01 d0p trim0 outp vss nmos_slvt l=20n nfin=2
Mx02 d0n trim0 outn vss nmos_slvt l=20n nfin=2
Md11 d1p outp vdd vdd pmos_lvt l=20n nfin=6
Md12 d1n outn vdd vdd pmos_lvt l=20n nfin=6
Mx11 d1p trim1 outp vss nmos_slvt l=20n nfin=3
Mx12 d1n trim1 outn vss nmos_slvt l=20n nfin=3
Md21 d2p outp vdd vdd pmos_lvt l=20n nfin=12
Md22 d2n outn vdd vdd pmos_lvt l=20n nfin=12
Mx21 d2p trim2 outp vss nmos_slvt l=20n nfin=6
Mx22 d2n trim2 outn vss nmos_slvt l=20n nfin=6

* latch under vc control, one size for every band
* The control devices clamp the latch gates at vc less a threshold. Over the
* dac's range this turns the latch from a weak latch into a load, which raises
* the frequency as vc falls.
Mlat1 outp gp sl1 vdd pmos_slvt l=40n nfin=8
Mlat2 outn gn sl2 vdd pmos_slvt l=40n nfin=8
Mctl1 gp vc outn vss nmos_slvt l=40n nfin=2
Mctl2 gn vc outp vss nmos_slvt l=40n nfin=2
* 1 kohm source resistors cap the load at code 127, where the low bands' swing
* would otherwise collapse
Rs1 vdd sl1 {1k*rscale}
Rs2 vdd sl2 {1k*rscale}
* bleed about 1 ua so the clamp follows vc instead of floating
Rb1 gp vss {200k*rscale}
Rb2 gn vss {200k*rscale}

* skewed inputs
* nfin 4 against 15 to 48 load fins keeps the skewed share small (higher mode)
Msk1 outp sgp vdd vdd pmos_lvt l=40n nfin=4
Msk2 outn sgn vdd vdd pmos_lvt l=40n nfin=4
* slvt group switches pass the whole swing of the earlier stage
Msw1 sgp fast skn vss nmos_slvt l=20n nfin=2
Msw2 sgn fast skp vss nmos_slvt l=20n nfin=2
Msw3 sgp slow skp vss nmos_slvt l=20n nfin=2
Msw4 sgn slow skn vss nmos_slvt l=20n nfin=2

* tail at 10 ua a fin from vbn
Mtb tail vbn vss vss nmos_lvt l=20n nfin=10
* speed-up group slice
Mtg tg vbn vss vss nmos_lvt l=20n nfin=13
Msg tail fast tg vss nmos_lvt l=20n nfin=26
* trim slices of 2, 4 and 8 fins, switches twice their slice
Mt0 t0 vbn vss vss nmos_lvt l=20n nfin=2
Mt1 t1 vbn vss vss nmos_lvt l=20n nfin=4
Mt2 t2 vbn vss vss nmos_lvt l=20n nfin=8
Ms0 tail trim0 t0 vss nmos_lvt l=20n nfin=4
Ms1 tail trim1 t1 vss nmos_lvt l=20n nfin=8
Ms2 tail trim2 t2 vss nmos_lvt l=20n nfin=16

* delay
* 7 ff a side sets the band step
Cd1 outp vss {7f*cscale}
Cd2 outn vss {7f*cscale}

Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 gp vss {cwire*cscale}
Cw4 gn vss {cwire*cscale}
Cw5 sgp vss {cwire*cscale}
Cw6 sgn vss {cwire*cscale}
Cw7 tail vss {cwire*cscale}
Cw8 tg vss {cwire*cscale}
Cw9 t0 vss {cwire*cscale}
Cw10 t1 vss {cwire*cscale}
Cw11 t2 vss {cwire*cscale}
Cw12 dgp vss {cwire*cscale}
Cw13 dgn vss {cwire*cscale}
Cw14 d0p vss {cwire*cscale}
Cw15 d0n vss {cwire*cscale}
Cw16 d1p vss {cwire*cscale}
Cw17 d1n vss {cwire*cscale}
Cw18 d2p vss {cwire*cscale}
Cw19 d2n vss {cwire*cscale}
Cw20 sl1 vss {cwire*cscale}
Cw21 sl2 vss {cwire*cscale}
.ends vco_stage
