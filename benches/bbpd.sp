bbpd offset by a 1 ps vernier sweep, and clock to q
.param tper=4n
.param lead0=12p
.csparam vsup={vdd}
.csparam tper={tper}
* The default chgtol of 10 fC hides the fF-scale node charges from the step
* control, and the run then stopped at one corner or another.
.option method=trap chgtol=1e-16

Vdd vdd 0 {vdd}
Vss vss 0 0

* sources through 1 kohm into kit inverters
* ref, one kit inverter per flop so the two flops do not load each other
Vref refv 0 pulse({vdd} 0 1n 20p 20p {tper/2-20p} {tper})
Rref refv refs {1k*rscale}
Xrefa vss vdd refs refa INVx1_ASAP7_75t_R
Xrefb vss vdd refs refb INVx1_ASAP7_75t_R
Cwrs refs vss {cwire*cscale}
Cwra refa vss {cwire*cscale}
Cwrb refb vss {cwire*cscale}

* sweep, fb period 1 ps longer so the skew steps by 1 ps a cycle from -lead0
Vfba fbav 0 pulse({vdd} 0 {1n-lead0} 20p 20p {tper/2-20p} {tper+1p})
Rfba fbav fbas {1k*rscale}
Xfba vss vdd fbas fba INVx1_ASAP7_75t_R
Cwfs fbas vss {cwire*cscale}
Cwfa fba vss {cwire*cscale}
Xsweep vdd vss refa fba qa bbpd
Xqa vss vdd qa qab INVx1_ASAP7_75t_R
Cwqa qa vss {cwire*cscale}
Cwqab qab vss {cwire*cscale}

* clock to q, fb at half the ref rate and 1 ns early so q toggles every cycle
Vfbb fbbv 0 pulse({vdd} 0 0 20p 20p {tper-20p} {2*tper})
Rfbb fbbv fbbs {1k*rscale}
Xfbb vss vdd fbbs fbb INVx1_ASAP7_75t_R
Cwfbs fbbs vss {cwire*cscale}
Cwfb fbb vss {cwire*cscale}
Xtoggle vdd vss refb fbb qb bbpd
Xqb vss vdd qb qbb INVx1_ASAP7_75t_R
Cwqb qb vss {cwire*cscale}
Cwqbb qbb vss {cwire*cscale}

* start state and a 10 Gohm shunt on every node
* The operating point fails at ff_cold without them, and with 1 Tohm at ss and -40 C.
.option rshunt=1e10
.nodeset v(xsweep.ra)={vdd} v(xsweep.fa)={vdd} v(xsweep.m)=0 v(xsweep.mk)={vdd} v(xsweep.s)={vdd} v(xsweep.sk)=0 v(qa)=0
.nodeset v(xtoggle.ra)={vdd} v(xtoggle.fa)={vdd} v(xtoggle.m)=0 v(xtoggle.mk)={vdd} v(xtoggle.s)={vdd} v(xtoggle.sk)=0 v(qb)=0

.control
set noaskquit
let ncyc = 25
tran 4p 102n
let tend_ns = time[length(time)-1]*1e9
let vh = vsup/2
let skew = vector(ncyc)
let qv = vector(ncyc)
let k = 0
while k < ncyc
  let kk = k + 1
  let tr = -1
  let tf = -1
  meas tran tr when v(refa)=$&vh rise=$&kk
  meas tran tf when v(fba)=$&vh rise=$&kk
  let skew[k] = (tf - tr)*1e12
  let ts = tr + 3n
  meas tran qs find v(qa) at=$&ts
  let qv[k] = qs gt vh
  let skewk = skew[k]
  let qk = qv[k]
  echo "bbpd_point $&k $&skewk $&qk"
  let k = k + 1
end

* clock to q on the toggling flop, cycles 3 to 6
let tq = vector(4)
let k = 0
while k < 4
  let kk = k + 3
  let tr = -1
  let tqq = -1
  meas tran tr when v(refb)=$&vh rise=$&kk
  let ts = tr + 1p
  meas tran tqq when v(qb)=$&vh cross=1 td=$&ts
  let tq[k] = (tqq - tr)*1e12
  let k = k + 1
end
let clk_to_q_ps = vecmax(tq)
let clk_to_q_min_ps = vecmin(tq)

* q low and high levels held to the end of the cycle
meas tran qlow min v(qb) from=13.5n to=16.9n
meas tran qhigh max v(qb) from=9.5n to=12.9n
meas tran qhigh_min min v(qb) from=9.5n to=12.9n
meas tran qlow_max max v(qb) from=13.5n to=16.9n
let q_swing_pct = 100*(qhigh_min - qlow_max)/vsup

print clk_to_q_ps clk_to_q_min_ps q_swing_pct tend_ns

* cpu time of this ngspice process from the kernel
* ngspice's own analysis timers read wall time in this build.
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); up = lambda p: p if stat(p)[0].endswith('(ngspice') else up(int(stat(p)[1].split()[1])); f = stat(up(os.getppid()))[1].split(); print(chr(10) + 'cpu_minutes', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
