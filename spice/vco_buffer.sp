.subckt vco_buffer vdd vss inp inn out

* input amplifiers, one for each polarity
* The ring's common mode moves from about 0.45 to 0.65 v with band, code and
* corner, so a pair and not an inverter threshold takes the crossing.
* nfin 3 tail with its gate on vdd, about 60 ua an amplifier
Mta ta vdd vss vss nmos_lvt l=20n nfin=3
Ma1 xa inn ta vss nmos_lvt l=20n nfin=4
Ma2 ap inp ta vss nmos_lvt l=20n nfin=4
Mla1 xa xa vdd vdd pmos_lvt l=20n nfin=2
Mla2 ap xa vdd vdd pmos_lvt l=20n nfin=2
Mtb tb vdd vss vss nmos_lvt l=20n nfin=3
Mb1 xb inp tb vss nmos_lvt l=20n nfin=4
Mb2 an inn tb vss nmos_lvt l=20n nfin=4
Mlb1 xb xb vdd vdd pmos_lvt l=20n nfin=2
Mlb2 an xb vdd vdd pmos_lvt l=20n nfin=2

* restoring inverters
Mp1 bp ap vdd vdd pmos_lvt l=20n nfin=2
Mn1 bp ap vss vss nmos_lvt l=20n nfin=2
Mp2 bn an vdd vdd pmos_lvt l=20n nfin=2
Mn2 bn an vss vss nmos_lvt l=20n nfin=2

* cross-coupled pair
* nfin 1: pulls the two sides together so they switch at the crossing
Mp3 bp bn vdd vdd pmos_lvt l=20n nfin=1
Mn3 bp bn vss vss nmos_lvt l=20n nfin=1
Mp4 bn bp vdd vdd pmos_lvt l=20n nfin=1
Mn4 bn bp vss vss nmos_lvt l=20n nfin=1

* output
* nfin 4: drives the divider's first cell and the clock gate
Mp5 out bn vdd vdd pmos_lvt l=20n nfin=4
Mn5 out bn vss vss nmos_lvt l=20n nfin=4
* nfin 4: dummy output so both sides see the same load
Mp6 dum bp vdd vdd pmos_lvt l=20n nfin=4
Mn6 dum bp vss vss nmos_lvt l=20n nfin=4
* 1 ff, about the divider cell and gate on out: with its wire load alone dum
* is the fastest node of a ring deck and sets the simulator's step
Cdum dum vss {1f*cscale}

Cw1 ta vss {cwire*cscale}
Cw2 xa vss {cwire*cscale}
Cw3 ap vss {cwire*cscale}
Cw4 tb vss {cwire*cscale}
Cw5 xb vss {cwire*cscale}
Cw6 an vss {cwire*cscale}
Cw7 bp vss {cwire*cscale}
Cw8 bn vss {cwire*cscale}
Cw9 out vss {cwire*cscale}
Cw10 dum vss {cwire*cscale}
.ends vco_buffer
