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

* every N at 1.2*N*fref, then the slowest input at N = 16
* periods and duty read over output cycles 3 to 6
let fref = 250e6
let nrun = 10
compose fl values 2.4 2.7 3.0 3.3 3.6 3.9 4.2 4.5 4.8 2
compose nl values 8 9 10 11 12 13 14 15 16 16
let ratio = vector(nrun)
let duty = vector(nrun)
let pwr = vector(nrun)
let bad = 0*vector(nrun)
let short = vector(nrun)
let r = 0
while r < nrun
  let f = fl[r]*1e9
  let nn = nl[r]
  let ts = 7*nn/f + 0.5n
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
  * a run that stopped early counts as an error
  let bad[r] = short[r]
  let tp = vector(3)
  let th = vector(3)
  let k = 0
  while k < 3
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
    * an output period that is not N input periods is a count error
    if abs(tp[k]*f - nn) gt 0.25
      let bad[r] = bad[r] + 1
    end
    let k = k + 1
  end
  let ratio[r] = mean(tp)*f
  let duty[r] = 100*mean(th)/mean(tp)
  let tq = 3*nn/f
  meas tran ivdd avg i(Vdiv) from=$&tq to=$&ts
  let pwr[r] = -ivdd*vsup*1e3
  let r = r + 1
end

let count_errors = 9*mean(bad[0,8])
let ratio_n8 = ratio[0]
let ratio_n9 = ratio[1]
let ratio_n10 = ratio[2]
let ratio_n11 = ratio[3]
let ratio_n12 = ratio[4]
let ratio_n13 = ratio[5]
let ratio_n14 = ratio[6]
let ratio_n15 = ratio[7]
let ratio_n16 = ratio[8]
let duty_n8_pct = duty[0]
let duty_n9_pct = duty[1]
let duty_n10_pct = duty[2]
let duty_n11_pct = duty[3]
let duty_n12_pct = duty[4]
let duty_n13_pct = duty[5]
let duty_n14_pct = duty[6]
let duty_n15_pct = duty[7]
let duty_n16_pct = duty[8]
let duty_min_pct = vecmin(duty[0,8])
let duty_max_pct = vecmax(duty[0,8])
let power_4g8_uw = pwr[8]*1e3
* the slowest input leaves the dynamic nodes longest without a clock edge
let errors_n16_2g = bad[9]
let duty_n16_2g_pct = duty[9]
let runs_short = vecmax(short)
print count_errors duty_min_pct duty_max_pct power_4g8_uw runs_short
print ratio_n8 ratio_n9 ratio_n10 ratio_n11 ratio_n12 ratio_n13 ratio_n14 ratio_n15 ratio_n16
print duty_n8_pct duty_n9_pct duty_n10_pct duty_n11_pct duty_n12_pct duty_n13_pct duty_n14_pct duty_n15_pct duty_n16_pct
print errors_n16_2g duty_n16_2g_pct
.endc
.end
