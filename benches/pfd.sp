pfd pulse widths and linearity around zero phase error
.param tper=4n
.param skew=0
.param refdel=1n refwid={tper/2-20p} refper={tper}
.param fbdel={1n+skew} fbwid={tper/2-20p} fbper={tper}
.csparam vsup={vdd}
* chgtol near the charge of a lightly loaded node, not the 10 fC default
.option method=trap klu chgtol=1e-16

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref and fb through kit inverters, both rise near 1n + k*tper, fb later by skew
Vref refs 0 pulse({vdd} 0 {refdel} 20p 20p {refwid} {refper})
Vfb fbs 0 pulse({vdd} 0 {fbdel} 20p 20p {fbwid} {fbper})
Xrefinv vss vdd refs ref INVx1_ASAP7_75t_R
Xfbinv vss vdd fbs fb INVx1_ASAP7_75t_R
Cwref ref vss {cwire*cscale}
Cwfb fb vss {cwire*cscale}

Xpfd vdd vss ref fb up dn pfd

* start state, raised iteration limits and a 10 Gohm shunt on every node
* At ff_cold a 1 Tohm shunt left the operating point with the pump and the
* acquisition flop without a solution (nan in every node), and with the nodesets
* alone it came out with up high. Up and dn are held low for the operating point,
* and the flop starts holding a low dn.
.options itl1=1000 itl2=1000 rshunt=1e10
.nodeset v(up)=0 v(dn)=0 v(xpfd.rst)=0 v(xpfd.rsb)={vdd} v(xpfd.rd1)=0 v(xpfd.rd2)={vdd} v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd} v(xpfd.uparm)={vdd} v(xpfd.dnarm)={vdd}
.ic v(up)=0 v(dn)=0

* the charge pump as load, enabled at n = 16 and gain code 4 with the guard low and vc held at vdd - 0.25
Xbias vdd vss vbn vbp vref bias
Xcp vdd vss up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump
Vvc vdd vc dc 0.25
Ven ens 0 {vdd}
Ren ens en {1k*rscale}
Vguard guards 0 0
Rguard guards guard {1k*rscale}
Vn0 n0s 0 0
Rn0 n0s n0 {1k*rscale}
Vn1 n1s 0 0
Rn1 n1s n1 {1k*rscale}
Vn2 n2s 0 0
Rn2 n2s n2 {1k*rscale}
Vn3 n3s 0 0
Rn3 n3s n3 {1k*rscale}
Vn4 n4s 0 {vdd}
Rn4 n4s n4 {1k*rscale}
Vg0 g0s 0 0
Rg0 g0s g0 {1k*rscale}
Vg1 g1s 0 0
Rg1 g1s g1 {1k*rscale}
Vg2 g2s 0 {vdd}
Rg2 g2s g2 {1k*rscale}

* dn to the logic through the top's buffer, and the logic's acquisition flop,
* which samples it on the reference edge
Xdn1 vss vdd dn dnb INVx1_ASAP7_75t_R
Xdn2 vss vdd dnb pfd_dn INVx2_ASAP7_75t_R
Cwdnb dnb vss {cwire*cscale}
Cwpfd_dn pfd_dn vss {cwire*cscale}
Xacq vss vdd ref pfd_dn acqb DFFHQNx1_ASAP7_75t_R
Cwacq acqb vss {cwire*cscale}
.nodeset v(vbn)=0.35 v(acqb)={vdd} v(dnb)={vdd} v(pfd_dn)=0

.control
set noaskquit
let vh = vsup/2
let nskew = 9
let skews = vector(nskew)
let skews[0] = 0
let skews[1] = 20e-12
let skews[2] = -20e-12
let skews[3] = 5e-12
let skews[4] = -5e-12
let skews[5] = 1e-12
let skews[6] = -1e-12
let wup = vector(nskew)
let wdn = vector(nskew)
let qnet = vector(nskew)
let qpump = vector(nskew)
let tend = vector(nskew)
let ton = vector(nskew)
let k = 0
while k < 7
  let sk = skews[k]
  alterparam skew = $&sk
  reset
  tran 1p 8.5n
  let tend[k] = 8.5n - time[length(time)-1]
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up)=$&vh rise=1 td=4.5n
  meas tran uf when v(up)=$&vh fall=1 td=4.5n
  meas tran dr when v(dn)=$&vh rise=1 td=4.5n
  meas tran df when v(dn)=$&vh fall=1 td=4.5n
  meas tran qu integ v(up) from=4.5n to=8.5n
  meas tran qd integ v(dn) from=4.5n to=8.5n
  if ur > 0 & uf > ur
    let wup[k] = uf - ur
  end
  if dr > 0 & df > dr
    let wdn[k] = df - dr
  end
  let qnet[k] = (qu - qd)/vsup
  meas tran qp integ i(Vvc) from=4.5n to=8.5n
  let qpump[k] = qp
  let k = k + 1
end

* pump turn-on, 50 % of the current 120 ps after up or dn rises with the other input held
* The other input rises once at 0.5 ns and stays high, so up or dn stays high from its last
* rise whatever state the run starts in. A tri-state pfd started with an output high pairs
* each edge with the previous one.
alterparam fbdel = 0.5n
alterparam fbwid = 100n
alterparam fbper = 200n
reset
tran 1p 5.6n
let tend[7] = 5.6n - time[length(time)-1]
meas tran tup when v(up)=$&vh rise=last
let tbase = tup - 20p
let tplat = tup + 120p
meas tran ibase find i(Vvc) at=$&tbase
meas tran iplat find i(Vvc) at=$&tplat
let ihalf = (ibase + iplat)/2
meas tran thalf when i(Vvc)=$&ihalf cross=1 td=$&tbase
let ton[7] = thalf - tup

alterparam fbdel = 1n
alterparam fbwid = 1.98n
alterparam fbper = 4n
alterparam refdel = 0.5n
alterparam refwid = 100n
alterparam refper = 200n
reset
tran 1p 5.6n
let tend[8] = 5.6n - time[length(time)-1]
meas tran tdn when v(dn)=$&vh rise=last
let tbase = tdn - 20p
let tplat = tdn + 120p
meas tran ibase find i(Vvc) at=$&tbase
meas tran iplat find i(Vvc) at=$&tplat
let ihalf = (ibase + iplat)/2
meas tran thalf when i(Vvc)=$&ihalf cross=1 td=$&tbase
let ton[8] = thalf - tdn

let up_ps = wup[0]*1e12
let dn_ps = wdn[0]*1e12
let updn_mismatch_ps = (wup[0] - wdn[0])*1e12
let net_zero_ps = qnet[0]*1e12
let gain_p20 = (qnet[1] - qnet[0])/20e-12
let gain_m20 = (qnet[0] - qnet[2])/20e-12
let lin_err_p20_ps = (qnet[1] - qnet[0])*1e12 - 20
let lin_err_m20_ps = (qnet[2] - qnet[0])*1e12 + 20
let gain_p5 = (qnet[3] - qnet[0])/5e-12
let gain_m5 = (qnet[0] - qnet[4])/5e-12
let gain_p1 = (qnet[5] - qnet[0])/1e-12
let gain_m1 = (qnet[0] - qnet[6])/1e-12
let up_p20_ps = wup[1]*1e12
let dn_p20_ps = wdn[1]*1e12
let up_m20_ps = wup[2]*1e12
let dn_m20_ps = wdn[2]*1e12
let runs_short = mean(tend gt 1p)*length(tend)

* reset pulse against the pump's turn-on and the acquisition flop's hold
let reset_pulse_ps = wup[0]*1e12
if wdn[0] < wup[0]
  let reset_pulse_ps = wdn[0]*1e12
end
let pump_on_up_ps = ton[7]*1e12
let pump_on_dn_ps = ton[8]*1e12
let pump_on_ps = pump_on_up_ps
if pump_on_dn_ps > pump_on_up_ps
  let pump_on_ps = pump_on_dn_ps
end
let reset_margin_ps = reset_pulse_ps - pump_on_ps

* pump charge gain at 1 ps against 20 ps, a dead zone pulls it down
let pump_gain_1ps_pct = 100*(qpump[5] - qpump[6])/2/((qpump[1] - qpump[2])/40)
let pump_q_p20_fc = (qpump[1] - qpump[0])*1e15
let pump_q_m20_fc = (qpump[2] - qpump[0])*1e15
print up_ps dn_ps updn_mismatch_ps net_zero_ps
print gain_p20 gain_m20 lin_err_p20_ps lin_err_m20_ps
print gain_p5 gain_m5 gain_p1 gain_m1
print up_p20_ps dn_p20_ps up_m20_ps dn_m20_ps
print runs_short
print reset_pulse_ps pump_on_up_ps pump_on_dn_ps reset_margin_ps
print pump_gain_1ps_pct pump_q_p20_fc pump_q_m20_fc

* cpu time of this ngspice process from the kernel
* ngspice's own analysis timers read wall time in this build.
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); up = lambda p: p if stat(p)[0].endswith('(ngspice') else up(int(stat(p)[1].split()[1])); f = stat(up(os.getppid()))[1].split(); print(chr(10) + 'cpu_minutes', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
