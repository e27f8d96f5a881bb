.subckt vco_buffer vdd vss inp inn out

* input inverters
* nfin 2: light load on the ring, same on both sides
Mp1 ap inp vdd vdd pmos_lvt l=20n nfin=2
Mn1 ap inp vss vss nmos_lvt l=20n nfin=2
Mp2 an inn vdd vdd pmos_lvt l=20n nfin=2
Mn2 an inn vss vss nmos_lvt l=20n nfin=2

* cross-coupled pair
* nfin 1: pulls the two sides together so they switch at the crossing
Mp3 ap an vdd vdd pmos_lvt l=20n nfin=1
Mn3 ap an vss vss nmos_lvt l=20n nfin=1
Mp4 an ap vdd vdd pmos_lvt l=20n nfin=1
Mn4 an ap vss vss nmos_lvt l=20n nfin=1

* output
* nfin 4: drives the divider's first cell and the clock gate
Mp5 out ap vdd vdd pmos_lvt l=20n nfin=4
Mn5 out ap vss vss nmos_lvt l=20n nfin=4
* nfin 4: dummy output so both sides see the same load
Mp6 dum an vdd vdd pmos_lvt l=20n nfin=4
Mn6 dum an vss vss nmos_lvt l=20n nfin=4

Cw1 ap vss {cwire*cscale}
Cw2 an vss {cwire*cscale}
Cw3 out vss {cwire*cscale}
Cw4 dum vss {cwire*cscale}
.ends vco_buffer
