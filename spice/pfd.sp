.subckt pfd vdd vss ref fb up dn
* up side arm node, charged while ref and reset are low
* nfin 2 stack: re-arms well inside the low half of ref at ss_hot
Mupra upa rst vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: series partner of the reset device above
Mupar uparm ref upa vdd pmos_rvt l=20n nfin=2
* nfin 2: clears the arm node quickly, it sets most of the reset pulse
Mupcl uparm rst vss vss nmos_rvt l=20n nfin=2

* up side evaluate node, pulled low by the ref edge while armed
* nfin 2: restores upb within the reset pulse
Mupre upb uparm vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: lower device of the ref stack, stays on while armed
Mupev upe uparm vss vss nmos_rvt l=20n nfin=2
* nfin 2: ref device next to the node for the fastest edge
Mupck upb ref upe vss nmos_rvt l=20n nfin=2

* keeper holds upb through long pulses and leakage at ss_hot
* nfin 1 l 40n: weak, loses easily to the stack and to the restore device
Mupkp upb up vdd vdd pmos_rvt l=40n nfin=1
* nfin 1 l 40n: weak hold of the low level
Mupkn upb up vss vss nmos_rvt l=40n nfin=1

* up driver
* nfin 3: drives the pump switch gate and the reset nand
Mupop up upb vdd vdd pmos_rvt l=20n nfin=3
* nfin 2: matched fall with the pmos above
Mupon up upb vss vss nmos_rvt l=20n nfin=2

* dn side, a copy of the up side on fb
* nfin 2: as the up side
Mdnra dna rst vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the up side
Mdnar dnarm fb dna vdd pmos_rvt l=20n nfin=2
* nfin 2: as the up side
Mdncl dnarm rst vss vss nmos_rvt l=20n nfin=2
* nfin 2: as the up side
Mdnre dnb dnarm vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the up side
Mdnev dne dnarm vss vss nmos_rvt l=20n nfin=2
* nfin 2: as the up side
Mdnck dnb fb dne vss nmos_rvt l=20n nfin=2
* nfin 1 l 40n: as the up side
Mdnkp dnb dn vdd vdd pmos_rvt l=40n nfin=1
* nfin 1 l 40n: as the up side
Mdnkn dnb dn vss vss nmos_rvt l=40n nfin=1
* nfin 3: as the up side
Mdnop dn dnb vdd vdd pmos_rvt l=20n nfin=3
* nfin 2: as the up side
Mdnon dn dnb vss vss nmos_rvt l=20n nfin=2

* reset, nand of up and dn
* nfin 1 pmos: two in parallel pull up
Mrspa rsb up vdd vdd pmos_rvt l=20n nfin=1
* nfin 1: parallel partner
Mrspb rsb dn vdd vdd pmos_rvt l=20n nfin=1
* nfin 2 stack: series pull-down no slower than one pmos
Mrsna rsb up rsn vss nmos_rvt l=20n nfin=2
* nfin 2: series partner
Mrsnb rsn dn vss vss nmos_rvt l=20n nfin=2

* reset delay, two inverters so the reset pulse outlasts the pump's dn turn-on
* nfin 1 l 40n: slow on purpose, the delay is wanted
Mrd1p rd1 rsb vdd vdd pmos_rvt l=40n nfin=1
* nfin 1: as the pmos
Mrd1n rd1 rsb vss vss nmos_rvt l=40n nfin=1
* nfin 1 l 40n: as the first
Mrd2p rd2 rd1 vdd vdd pmos_rvt l=40n nfin=1
* nfin 1: as the pmos
Mrd2n rd2 rd1 vss vss nmos_rvt l=40n nfin=1

* nfin 2: drives the eight reset gates of both sides
Mrstp rst rd2 vdd vdd pmos_rvt l=20n nfin=2
* nfin 2: as the pmos
Mrstn rst rd2 vss vss nmos_rvt l=20n nfin=2

* wiring
Cw1 upa vss {cwire*cscale}
Cw2 uparm vss {cwire*cscale}
Cw3 upb vss {cwire*cscale}
Cw4 upe vss {cwire*cscale}
Cw5 up vss {cwire*cscale}
Cw6 dna vss {cwire*cscale}
Cw7 dnarm vss {cwire*cscale}
Cw8 dnb vss {cwire*cscale}
Cw9 dne vss {cwire*cscale}
Cw10 dn vss {cwire*cscale}
Cw11 rsb vss {cwire*cscale}
Cw12 rsn vss {cwire*cscale}
Cw13 rst vss {cwire*cscale}
Cw14 rd1 vss {cwire*cscale}
Cw15 rd2 vss {cwire*cscale}
.ends pfd
