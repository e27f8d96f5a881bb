.subckt driver vdd vss in out
* nfin 6: about a fifth of the output stage
Mp1 mid in vdd vdd pmos_lvt l=20n nfin=6
Mn1 mid in vss vss nmos_lvt l=20n nfin=6
* nfin 24: 10-90 % edges under 25 ps into 20 fF at tt
Mp2 out mid vdd vdd pmos_lvt l=20n nfin=24
Mn2 out mid vss vss nmos_lvt l=20n nfin=24

Cw1 mid vss {cwire*cscale}
Cw2 out vss {cwire*cscale}
.ends driver
