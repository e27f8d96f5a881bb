divider ratio, duty and power, every N in one transient
.include spice/divider.sp
.csparam vsup={vdd}
* chgtol near the charge of a lightly loaded node, not the 10 fC default
.option method=trap klu chgtol=1e-16

* segments of the input clock
* N = 8 to 16 at 1.2 N fref, then N = 16 at 2 GHz. A segment holds four and a
* half output periods, five and a half for the first, which starts from rest.
.param fref=250e6
.param f0={9.6*fref} f1={10.8*fref} f2={12*fref} f3={13.2*fref} f4={14.4*fref}
.param f5={15.6*fref} f6={16.8*fref} f7={18*fref} f8={19.2*fref} f9=2e9
.param c0=44 c1={ceil(4.5*9)} c2=45 c3={ceil(4.5*11)} c4=54
.param c5={ceil(4.5*13)} c6=63 c7={ceil(4.5*15)} c8=72 c9=72
.param t0=0.2n
.param t1={t0+c0/f0} t2={t1+c1/f1} t3={t2+c2/f2} t4={t3+c3/f3} t5={t4+c4/f4}
.param t6={t5+c5/f5} t7={t6+c6/f6} t8={t7+c7/f7} t9={t8+c8/f8} tend={t9+c9/f9}
.csparam f0={f0} f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7} f8={f8} f9={f9}
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} t8={t8} t9={t9}
.csparam tend={tend}

* divider on its own supply for power
Vdd vdd 0 {vdd}
Vdiv vddd 0 {vdd}
Vss vss 0 0

* input clock through 1 kohm with 20 ps edges, one pulse source a segment in series
* A kit inverter here stops ff_cold runs with a time step too small in its own drain node.
Vck0 cks ck1 pulse(0 {vdd} {t0} 20p 20p {0.5/f0-20p} {1/f0} {c0})
Vck1 ck1 ck2 pulse(0 {vdd} {t1} 20p 20p {0.5/f1-20p} {1/f1} {c1})
Vck2 ck2 ck3 pulse(0 {vdd} {t2} 20p 20p {0.5/f2-20p} {1/f2} {c2})
Vck3 ck3 ck4 pulse(0 {vdd} {t3} 20p 20p {0.5/f3-20p} {1/f3} {c3})
Vck4 ck4 ck5 pulse(0 {vdd} {t4} 20p 20p {0.5/f4-20p} {1/f4} {c4})
Vck5 ck5 ck6 pulse(0 {vdd} {t5} 20p 20p {0.5/f5-20p} {1/f5} {c5})
Vck6 ck6 ck7 pulse(0 {vdd} {t6} 20p 20p {0.5/f6-20p} {1/f6} {c6})
Vck7 ck7 ck8 pulse(0 {vdd} {t7} 20p 20p {0.5/f7-20p} {1/f7} {c7})
Vck8 ck8 ck9 pulse(0 {vdd} {t8} 20p 20p {0.5/f8-20p} {1/f8} {c8})
Vck9 ck9 0 pulse(0 {vdd} {t9} 20p 20p {0.5/f9-20p} {1/f9} {c9})
Rck cks clk {1k*rscale}
Cwclk clk vss {cwire*cscale}

* ratio bits, each segment's N from its start
Vn0 n0 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd}
+ {t4} {vdd} {t4+20p} 0 {t5} 0 {t5+20p} {vdd} {t6} {vdd} {t6+20p} 0
+ {t7} 0 {t7+20p} {vdd} {t8} {vdd} {t8+20p} 0)
Vn1 n1 0 pwl(0 0 {t2} 0 {t2+20p} {vdd} {t4} {vdd} {t4+20p} 0 {t6} 0 {t6+20p} {vdd} {t8} {vdd} {t8+20p} 0)
Vn2 n2 0 pwl(0 0 {t4} 0 {t4+20p} {vdd} {t8} {vdd} {t8+20p} 0)
Vn3 n3 0 pwl(0 {vdd} {t8} {vdd} {t8+20p} 0)
Vn4 n4 0 pwl(0 0 {t8} 0 {t8+20p} {vdd})

Xdiv vddd vss clk n0 n1 n2 n3 n4 out tap divider
* next stage, the pfd, flop and edge counter inputs
Xload1 vss vdd out ld1 INVx1_ASAP7_75t_R
Xload2 vss vdd out ld2 INVx1_ASAP7_75t_R
Xload3 vss vdd out ld3 INVx1_ASAP7_75t_R
* the watchdog's clock input on the tap
Xload4 vss vdd tap ld4 INVx1_ASAP7_75t_R

.control
set noaskquit
let vh = vsup/2

* 100 steps a cycle of the fastest clock
* At 50 a cycle the run stopped at ff_cold with a time step too small on clk.
* The dynamic chain has no dc operating point, so the run starts from rest.
let tstep = 1/(100*f8)
tran $&tstep $&tend uic
let runs_short = (tend - time[length(time)-1]) gt 1p

* three output periods a segment from the first rise half an output period in
* (one and a half in the first), and the high phase after each of their rises
let nseg = 10
compose nl values 8 9 10 11 12 13 14 15 16 16
let fl = vector(nseg)
let ts = vector(nseg + 1)
let fl[0] = f0
let fl[1] = f1
let fl[2] = f2
let fl[3] = f3
let fl[4] = f4
let fl[5] = f5
let fl[6] = f6
let fl[7] = f7
let fl[8] = f8
let fl[9] = f9
let ts[0] = t0
let ts[1] = t1
let ts[2] = t2
let ts[3] = t3
let ts[4] = t4
let ts[5] = t5
let ts[6] = t6
let ts[7] = t7
let ts[8] = t8
let ts[9] = t9
let ts[10] = tend
let ratio = vector(nseg)
let duty = vector(nseg)
let bad = vector(nseg)*0
let pwr = 0
let s = 0
while s < nseg
  let f = fl[s]
  let nn = nl[s]
  let settle = 0.5
  if s = 0
    let settle = 1.5
  end
  let tw = ts[s] + settle*nn/f
  let rise = vector(4)
  let k = 0
  while k < 4
    let kk = k + 1
    let tr = -1
    meas tran tr when v(out)=$&vh rise=$&kk td=$&tw
    let rise[k] = tr
    let k = k + 1
  end
  * an output period that is not N input periods, or one past the segment, is a count error
  if rise[0] < 0 | rise[3] > ts[s+1]
    let bad[s] = 3
  end
  let tp = rise[1,3] - rise[0,2]
  let th = vector(3)
  let k = 0
  while k < 3
    let tr = rise[k]
    let tf = -1
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let th[k] = tf - tr
    if abs(tp[k]*f - nn) gt 0.25
      let bad[s] = bad[s] + 1
    end
    let k = k + 1
  end
  let ratio[s] = mean(tp)*f
  let duty[s] = 100*mean(th)/mean(tp)
  if s = 8
    let ta = rise[0]
    let tb = rise[3]
    meas tran ivdd avg i(Vdiv) from=$&ta to=$&tb
    let pwr = -ivdd*vsup
  end
  let s = s + 1
end

* tap at N = 16, eight rises four input periods apart in each of its two segments
let tap_errors = runs_short
let s = 8
while s < nseg
  let f = fl[s]
  let tw = ts[s] + 8/f
  let last = -1
  let k = 0
  while k < 8
    let kk = k + 1
    let tr = -1
    meas tran tr when v(tap)=$&vh rise=$&kk td=$&tw
    if tr < 0 | tr > ts[s+1]
      let tap_errors = tap_errors + 1
      let tr = -1
    else
      if last > 0
        if abs((tr - last)*f - 4) gt 0.25
          let tap_errors = tap_errors + 1
        end
      end
    end
    let last = tr
    let k = k + 1
  end
  let s = s + 1
end

let bad = bad + runs_short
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
let power_4g8_uw = pwr*1e6
* the slowest input leaves the dynamic nodes longest without a clock edge
let errors_n16_2g = bad[9]
let duty_n16_2g_pct = duty[9]
print count_errors duty_min_pct duty_max_pct power_4g8_uw runs_short
print ratio_n8 ratio_n9 ratio_n10 ratio_n11 ratio_n12 ratio_n13 ratio_n14 ratio_n15 ratio_n16
print duty_n8_pct duty_n9_pct duty_n10_pct duty_n11_pct duty_n12_pct duty_n13_pct duty_n14_pct duty_n15_pct duty_n16_pct
print errors_n16_2g duty_n16_2g_pct
print tap_errors

* cpu time of this ngspice process from the kernel
* ngspice's own analysis timers read wall time in this build.
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); up = lambda p: p if stat(p)[0].endswith('(ngspice') else up(int(stat(p)[1].split()[1])); f = stat(up(os.getppid()))[1].split(); print(chr(10) + 'cpu_minutes', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
