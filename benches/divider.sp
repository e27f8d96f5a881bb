divider ratio, duty, top input frequency and power
.include spice/divider.sp
.param fin=4e9
.param nval=16
.param b0={floor(nval/1)-2*floor(nval/2)}
.param b1={floor(nval/2)-2*floor(nval/4)}
.param b2={floor(nval/4)-2*floor(nval/8)}
.param b3={floor(nval/8)-2*floor(nval/16)}
.param b4={floor(nval/16)-2*floor(nval/32)}
.csparam vsup={vdd}
.option method=trap

* divider on its own supply for power
Vdd vdd 0 {vdd}
Vdiv vddd 0 {vdd}
Vss vss 0 0

* input clock through 1 kohm with 20 ps edges
* A kit inverter here stops ff_cold runs with a time step too small in its own drain node.
Vck cks 0 pulse(0 {vdd} 0.2n 20p 20p {0.5/fin-20p} {1/fin})
Rck cks clk {1k*rscale}
Cwclk clk vss {cwire*cscale}

* ratio bits
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vn3 n3 0 {b3*vdd}
Vn4 n4 0 {b4*vdd}

Xdiv vddd vss clk n0 n1 n2 n3 n4 out divider
* next stage, the pfd, flop and watchdog inputs
Xload1 vss vdd out ld1 INVx1_ASAP7_75t_R
Xload2 vss vdd out ld2 INVx1_ASAP7_75t_R
Xload3 vss vdd out ld3 INVx1_ASAP7_75t_R

.control
set noaskquit
let vh = vsup/2

* runs as input GHz and N, ratio and duty read over output cycles 3 to 7
let nrun = 8
compose fl values 4 4 4 5 7 7 10 2
compose nl values 8 12 16 16 16 15 16 16
let ratio = vector(nrun)
let pmin = vector(nrun)
let pmax = vector(nrun)
let duty = vector(nrun)
let pwr = vector(nrun)
let ok = vector(nrun)
let short = vector(nrun)
let r = 0
while r < nrun
  let f = fl[r]*1e9
  let nn = nl[r]
  let ts = 8*nn/f + 0.5n
  let tstep = 0.01/f
  * 2 ps at most, a 5 ps step at 2 GHz stops the ss_hot run
  if tstep gt 2p
    let tstep = 2p
  end
  alterparam fin = $&f
  alterparam nval = $&nn
  reset
  * the dynamic chain has no dc operating point, so each run starts from rest
  tran $&tstep $&ts uic
  let short[r] = (ts - time[length(time)-1]) gt 1p
  let tp = vector(4)
  let th = vector(4)
  let k = 0
  while k < 4
    let ka = k + 3
    let kb = k + 4
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(out)=$&vh rise=$&ka
    meas tran t2 when v(out)=$&vh rise=$&kb
    meas tran t3 when v(out)=$&vh fall=1 td=$&t1
    let tp[k] = t2 - t1
    let th[k] = t3 - t1
    let k = k + 1
  end
  let ratio[r] = mean(tp)*f
  let pmin[r] = vecmin(tp)*f
  let pmax[r] = vecmax(tp)*f
  let duty[r] = 100*mean(th)/mean(tp)
  let ok[r] = (pmin[r] gt nn - 0.05) & (pmax[r] lt nn + 0.05)
  let tq = 3*nn/f
  meas tran ivdd avg i(Vdiv) from=$&tq to=$&ts
  let pwr[r] = -ivdd*vsup*1e3
  let r = r + 1
end

let ratio_n8 = ratio[0]
let ratio_n12 = ratio[1]
let ratio_n16 = ratio[2]
let duty_n8_pct = duty[0]
let duty_n12_pct = duty[1]
let duty_n16_pct = duty[2]
let power_4g_uw = pwr[2]*1e3
let pass_n16_5g = ok[3]
let pass_n16_7g = ok[4]
let pass_n15_7g = ok[5]
let pass_n16_10g = ok[6]
* the slowest input leaves the dynamic nodes longest without a clock edge
let pass_n16_2g = ok[7]
let duty_n16_2g_pct = duty[7]
let fmax_n16_ghz = 0
if ok[2]
  let fmax_n16_ghz = 4
end
if ok[3] & ok[2]
  let fmax_n16_ghz = 5
end
if ok[4] & ok[3] & ok[2]
  let fmax_n16_ghz = 7
end
if ok[6] & ok[4] & ok[3] & ok[2]
  let fmax_n16_ghz = 10
end
let runs_short = vecmax(short)
print ratio_n8 ratio_n12 ratio_n16 duty_n8_pct duty_n12_pct duty_n16_pct power_4g_uw
print pass_n16_2g duty_n16_2g_pct pass_n16_5g pass_n16_7g pass_n15_7g pass_n16_10g fmax_n16_ghz runs_short
.endc
.end
