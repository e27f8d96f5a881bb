.subckt vco_stage vdd vss inp inn skp skn outp outn vc vbn fast slow trim0 trim1 trim2

* input pair
* nfin 32 l 40n: flips the latch with margin, twice the minimum length for flicker
Min1 outn inp tail vss nmos_lvt l=40n nfin=32
Min2 outp inn tail vss nmos_lvt l=40n nfin=32

* latch under vc control
* nfin 3: this half of the latch sets the band span
Mlat1 outp gp vdd vdd pmos_lvt l=40n nfin=3
Mlat2 outn gn vdd vdd pmos_lvt l=40n nfin=3
* passes the far output's low level and clamps its high level at vc less a threshold
Mctl1 gp vc outn vss nmos_lvt l=40n nfin=3
Mctl2 gn vc outp vss nmos_lvt l=40n nfin=3

* fixed latch
* nfin 2: keeps the swing near the rails at the lowest vc
Mfix1 outp outn vdd vdd pmos_lvt l=40n nfin=2
Mfix2 outn outp vdd vdd pmos_lvt l=40n nfin=2

* skewed inputs
* nfin 4: an eighth of the pair, so the slow group keeps its fundamental mode
Msk1 outp sgp vdd vdd pmos_lvt l=40n nfin=4
Msk2 outn sgn vdd vdd pmos_lvt l=40n nfin=4
* group switches, nfin 4 to match the skewed gate they drive
Msw1 sgp fast skn vss nmos_lvt l=20n nfin=4
Msw2 sgn fast skp vss nmos_lvt l=20n nfin=4
Msw3 sgp slow skp vss nmos_lvt l=20n nfin=4
Msw4 sgn slow skn vss nmos_lvt l=20n nfin=4

* tail
* nfin 9 base at 10 ua a fin from vbn, sets the bottom of the speed-up group
Mtb tail vbn vss vss nmos_lvt l=20n nfin=9
* nfin 24 more in the slow-down group, whose skewed pull-ups fight the pair, switch 2x the slice
Mtg tg vbn vss vss nmos_lvt l=20n nfin=24
Msg tail slow tg vss nmos_lvt l=20n nfin=48
* trim slices of 3, 6 and 12 fins
Mt0 t0 vbn vss vss nmos_lvt l=20n nfin=3
Mt1 t1 vbn vss vss nmos_lvt l=20n nfin=6
Mt2 t2 vbn vss vss nmos_lvt l=20n nfin=12
* switches 2x their slice so they drop little of the tail headroom
Ms0 tail trim0 t0 vss nmos_lvt l=20n nfin=6
Ms1 tail trim1 t1 vss nmos_lvt l=20n nfin=12
Ms2 tail trim2 t2 vss nmos_lvt l=20n nfin=24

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
.ends vco_stage
