.subckt vco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn

Xs1 vdd vss outn outp n8 p8 p1 n1 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs2 vdd vss p1 n1 outn outp p2 n2 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs3 vdd vss p2 n2 p1 n1 p3 n3 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs4 vdd vss p3 n3 p2 n2 p4 n4 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs5 vdd vss p4 n4 p3 n3 p5 n5 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs6 vdd vss p5 n5 p4 n4 p6 n6 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs7 vdd vss p6 n6 p5 n5 p7 n7 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs8 vdd vss p7 n7 p6 n6 p8 n8 vc vbn fast slow trim0 trim1 trim2 vco_stage
Xs9 vdd vss p8 n8 p7 n7 outp outn vc vbn fast slow trim0 trim1 trim2 vco_stage

Cwp1 p1 vss {cwire*cscale}
Cwn1 n1 vss {cwire*cscale}
Cwp2 p2 vss {cwire*cscale}
Cwn2 n2 vss {cwire*cscale}
Cwp3 p3 vss {cwire*cscale}
Cwn3 n3 vss {cwire*cscale}
Cwp4 p4 vss {cwire*cscale}
Cwn4 n4 vss {cwire*cscale}
Cwp5 p5 vss {cwire*cscale}
Cwn5 n5 vss {cwire*cscale}
Cwp6 p6 vss {cwire*cscale}
Cwn6 n6 vss {cwire*cscale}
Cwp7 p7 vss {cwire*cscale}
Cwn7 n7 vss {cwire*cscale}
Cwp8 p8 vss {cwire*cscale}
Cwn8 n8 vss {cwire*cscale}
Cwp9 outp vss {cwire*cscale}
Cwn9 outn vss {cwire*cscale}
.ends vco
