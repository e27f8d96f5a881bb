.subckt bias vdd vss vbn vbp vref

* beta multiplier
* nfin 2 diode at 10 uA a fin is the tail reference the ring mirrors
Mn1 nb nb vss vss nmos_lvt l=20n nfin=2
* nfin 8: 4x density step sets about 0.1 V across rb
Mn2 nx nb ns vss nmos_lvt l=20n nfin=8
Rb ns vss {4.6k*rscale}
* nfin 4 keeps vsg near 0.38 V so mn2 stays saturated at ss_hot
Mp1 nx nx vdd vdd pmos_lvt l=20n nfin=4
Mp2 nb nx vdd vdd pmos_lvt l=20n nfin=4

* start-up
* long weak pull-up, overpowered by mns2 once nb is up
Mps1 st vss vdd vdd pmos_rvt l=200n nfin=1
Mns2 st nb vss vss nmos_lvt l=20n nfin=1
Mns3 nx st nb vss nmos_lvt l=20n nfin=1

* reference voltage, half the supply
Rt vdd vx {500k*rscale}
Rbt vx vss {500k*rscale}

* error amplifier
* l 60n sets about 5 uA from nb
Mt tail nb vss vss nmos_lvt l=60n nfin=1
* slvt pair keeps the tail in saturation with inputs at vdd/2
Mi1 od x tail vss nmos_slvt l=20n nfin=4
Mi2 vbp vx tail vss nmos_slvt l=20n nfin=4
Ml1 od od vdd vdd pmos_lvt l=40n nfin=4
Ml2 vbp od vdd vdd pmos_lvt l=40n nfin=4

* v/r reference, iref = vdd/2 over rr, about 0.96 uA at tt
* nfin 8: 0.12 uA a fin keeps vsg low and the drain saturated
Mr1 x vbp vdd vdd pmos_lvt l=40n nfin=8
Rr x vss {364.6k*rscale}
* dominant pole on x; the amplifier output stays fast
Cx x vss {2p*cscale}

* unit replica for the sinks, four units of 0.24 uA at 0.15 V degeneration
Mr2 vru vbp vdd vdd pmos_lvt l=40n nfin=8
Mu vru vru nu vss nmos_lvt l=40n nfin=4
Ru nu vss {156.25k*rscale}

* vref low-pass
* corner 1/(2 pi rf cref) about 40 khz at tt, far under the loop's 2 mhz, so the
* replica's noise stays off vc; vref feeds gates only, so rf drops no dc
Rf vru vref {2000k*rscale}
* holds vref against drain kicks from the dac and pump cells
Cref vref vss {2p*cscale}

* vbn low-pass, as vref's
* the ring moves 8 to 18 ghz/v with vbn, and below the loop's crossover the
* filter's own kt/c reaches the ring as frequency noise, so cbn is 10p
* (about 7 ps at ss_hot with 2p); 400k keeps the corner at 40 khz
Rfn nb vbn {400k*rscale}
Cbn vbn vss {10p*cscale}

* power-on bypass
* mor and mob short rf and rfn for about 1.3 us after vdd rises, so vref and
* vbn start with the bias in place of the filters' time constant
Rpor vdd por {1900k*rscale}
Cpor por vss {1p*cscale}
Mpp porb por vdd vdd pmos_lvt l=20n nfin=1
Mpn porb por vss vss nmos_lvt l=20n nfin=1
* slvt nfin 8 passes the replica's start-up surge onto cref
Mor vru porb vref vss nmos_slvt l=20n nfin=8
Mob nb porb vbn vss nmos_slvt l=20n nfin=8

Cw1 nb vss {cwire*cscale}
Cw2 nx vss {cwire*cscale}
Cw3 ns vss {cwire*cscale}
Cw4 st vss {cwire*cscale}
Cw5 vx vss {cwire*cscale}
Cw6 tail vss {cwire*cscale}
Cw7 od vss {cwire*cscale}
Cw8 vbp vss {cwire*cscale}
Cw9 nu vss {cwire*cscale}
Cw10 vru vss {cwire*cscale}
Cw11 porb vss {cwire*cscale}
Cw12 por vss {cwire*cscale}
Cw13 vbn vss {cwire*cscale}
.ends
