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
.nodeset v(up)=0 v(dn)=0 v(xpfd.rst)=0 v(xpfd.rsb)={vdd} v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd} v(xpfd.uparm)={vdd} v(xpfd.dnarm)={vdd}

* pump switch gates
Cup up vss {1f*cscale}
Cdn dn vss {1f*cscale}

.control
set noaskquit
let vh = vsup/2
let skews = vector(7)
let skews[0] = 0
let skews[1] = 20e-12
let skews[2] = -20e-12
let skews[3] = 5e-12
let skews[4] = -5e-12
let skews[5] = 1e-12
let skews[6] = -1e-12
let wup = vector(7)
let wdn = vector(7)
let qnet = vector(7)
let tend = vector(7)
let k = 0
while k < 7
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
print up_ps dn_ps updn_mismatch_ps net_zero_ps
print gain_p20 gain_m20 lin_err_p20_ps lin_err_m20_ps
print gain_p5 gain_m5 gain_p1 gain_m1
print up_p20_ps dn_p20_ps up_m20_ps dn_m20_ps
print run_end_min_ns
.endc
.end
