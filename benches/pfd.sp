pfd pulse widths and linearity around zero phase error
.param tper=4n
.param skew=0
.csparam vsup={vdd}
.option method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref and fb through kit inverters, both rise near 1n + k*tper, fb later by skew
Vref refs 0 pulse({vdd} 0 1n 20p 20p {tper/2-20p} {tper})
Vfb fbs 0 pulse({vdd} 0 {1n+skew} 20p 20p {tper/2-20p} {tper})
Xrefinv vss vdd refs ref INVx1_ASAP7_75t_R
Xfbinv vss vdd fbs fb INVx1_ASAP7_75t_R
Cwref ref vss {cwire*cscale}
Cwfb fb vss {cwire*cscale}

Xpfd vdd vss ref fb up dn pfd

* the start state, without it the operating point fails at ff_cold
* up and dn are held low through the operating point, a nodeset alone let
* a run start with up high and pair each fb edge with the previous ref edge
.ic v(up)=0 v(dn)=0
.nodeset v(xpfd.rst)=0 v(xpfd.rsb)={vdd} v(xpfd.rd1)=0 v(xpfd.rd2)={vdd} v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd} v(xpfd.uparm)={vdd} v(xpfd.dnarm)={vdd}

* the charge pump as load, enabled at n = 16 with the guard low and vc held at vdd - 0.25
Xbias vdd vss vbn vbp vref bias
Xcp vdd vss up dn en guard n0 n1 n2 n3 n4 vref vbp vc charge_pump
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

* acquisition flop, samples dn on the reference edge
Xacq vss vdd ref dn acqb DFFHQNx1_ASAP7_75t_R
Cwacq acqb vss {cwire*cscale}
.nodeset v(vbn)=0.35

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
let skews[7] = 150e-12
let skews[8] = -150e-12
let wup = vector(nskew)
let wdn = vector(nskew)
let qnet = vector(nskew)
let qpump = vector(nskew)
let tend = vector(nskew)
let ton = vector(nskew)
let k = 0
while k < nskew
  let sk = skews[k]
  alterparam skew = $&sk
  reset
  tran 1p 10n
  let tend[k] = time[length(time)-1]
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

  * pump turn-on, 50 % of the current 120 ps into a 150 ps pulse
  if k gt 6
    let tfirst = ur
    if k eq 8
      let tfirst = dr
    end
    let tbase = tfirst - 20p
    let tplat = tfirst + 120p
    meas tran ibase find i(Vvc) at=$&tbase
    meas tran iplat find i(Vvc) at=$&tplat
    let ihalf = (ibase + iplat)/2
    let thalf = -1
    meas tran thalf when i(Vvc)=$&ihalf cross=1 td=$&tbase
    let ton[k] = thalf - tfirst
  end
  let k = k + 1
end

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
let run_end_min_ns = vecmin(tend)*1e9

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
print run_end_min_ns
print reset_pulse_ps pump_on_up_ps pump_on_dn_ps reset_margin_ps
print pump_gain_1ps_pct pump_q_p20_fc pump_q_m20_fc
.endc
.end
