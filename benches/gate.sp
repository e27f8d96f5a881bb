gate shortest output phase while the clock gate opens and closes
.param fclk=4e9
.param tper={1/fclk}
.param skew=0
.csparam tper={tper}
.csparam vsup={vdd}
* chgtol near the charge of a lightly loaded node, not the 10 fC default
.option method=trap chgtol=1e-16

* separate supplies so gate and driver power read apart
Vsrc vdds 0 {vdd}
Vgate vddg 0 {vdd}
Vdrv vddd 0 {vdd}
Vss vss 0 0

* clock through a kit inverter, clk rises at (k+0.5)*tper
Vck ck0 0 pulse(0 {vdd} 0 20p 20p {tper/2-20p} {tper})
Xckinv vss vdds ck0 clk INVx1_ASAP7_75t_R
Cwclk clk vss {cwire*cscale}

* enable toggles, no relation to clk, at phases 0 .02 .25 .75 .5 .48 -.02 0 of the period after a clk rise
* skew moves them all together to probe the sampling window
Ven en0 0 pwl(0 {vdd}
+ {(8.50+skew)*tper} {vdd} {(8.50+skew)*tper+20p} 0
+ {(16.52+skew)*tper} 0 {(16.52+skew)*tper+20p} {vdd}
+ {(24.75+skew)*tper} {vdd} {(24.75+skew)*tper+20p} 0
+ {(33.25+skew)*tper} 0 {(33.25+skew)*tper+20p} {vdd}
+ {(41.00+skew)*tper} {vdd} {(41.00+skew)*tper+20p} 0
+ {(48.98+skew)*tper} 0 {(48.98+skew)*tper+20p} {vdd}
+ {(56.48+skew)*tper} {vdd} {(56.48+skew)*tper+20p} 0
+ {(64.50+skew)*tper} 0 {(64.50+skew)*tper+20p} {vdd})
Xeninv vss vdds en0 en INVx1_ASAP7_75t_R
Cwen en vss {cwire*cscale}

* device under test
Xgate vddg vss clk en gclk closed clock_gate
* the logic's input on the closed report
Xclosed_load vss vdds closed closed_load INVx1_ASAP7_75t_R
Xdrv vddd vss gclk out driver
Cload out vss {20f*cscale}

* start from a closed gate without an operating point
* the floating stack nodes of the clocked inverters leave the dc solution singular at ff_cold
.ic v(xgate.a1)={vdd} v(xgate.a1k)=0 v(xgate.b1)=0 v(xgate.b1k)={vdd}
.ic v(xgate.a2)={vdd} v(xgate.a2k)=0 v(xgate.b2)=0 v(xgate.b2k)={vdd}
.ic v(xgate.c)={vdd} v(xgate.l)=0 v(xgate.gn)={vdd} v(gclk)=0 v(xdrv.mid)={vdd} v(out)=0
.ic v(clk)={vdd} v(xgate.clkb)=0 v(en)=0
.ic v(xgate.closedb)=0 v(closed)={vdd} v(closed_load)=0

.control
let t0 = tper
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let tstop = 76*t0
let tstep = t0/50
tran $&tstep $&tstop 0 $&tstep uic
let tend = time[length(time)-1]
if tend < 0.999*tstop
  echo "error: run stopped at $&tend"
end

* phases of out between crossings at 10, 50 and 90 % of vdd, after the flops have flushed their start-up state
* a runt that never reaches vdd/2 still shows as a short phase at 10 or 90 %
foreach level 0.1 0.5 0.9
  let vt = $level*vsup
  let s = v(out) gt vt
  let np = length(s)
  let d = abs(s[1,np-1] - s[0,np-2])
  let ncross = mean(d)*length(d)
  let k = 1
  let tlast = 0
  let minp = 1
  let nphase = 0
  while k <= ncross
    let tc = -1
    meas tran tc when v(out)=$&vt cross=$&k
    if tc < 0
      echo "error: crossing $&k at $level of vdd not found"
      let minp = 0
      break
    end
    if tlast > 4*t0
      let p = tc - tlast
      let nphase = nphase + 1
      if p < minp
        let minp = p
      end
    end
    let tlast = tc
    let k = k + 1
  end
  if nphase < 48
    echo "error: only $&nphase output phases at $level of vdd"
    let minp = 0
  end
  if tend < 0.999*tstop
    let minp = 0
  end
  if $level = 0.5
    let min_pulse_ps = minp*1e12
    let phases = nphase
  end
  if $level = 0.1
    let min_pulse_10_ps = minp*1e12
  end
  if $level = 0.9
    let min_pulse_90_ps = minp*1e12
  end
end
print min_pulse_ps phases min_pulse_10_ps min_pulse_90_ps

* output held low while closed, from three clk cycles after each closing
let closed_max_mv = 0
let wa = 4*t0
let wb = 8.4*t0
meas tran hi max v(out) from=$&wa to=$&wb
if hi*1000 > closed_max_mv
  let closed_max_mv = hi*1000
end
let wa = 20.5*t0
let wb = 24.7*t0
meas tran hi max v(out) from=$&wa to=$&wb
if hi*1000 > closed_max_mv
  let closed_max_mv = hi*1000
end
let wa = 37.3*t0
let wb = 40.9*t0
meas tran hi max v(out) from=$&wa to=$&wb
if hi*1000 > closed_max_mv
  let closed_max_mv = hi*1000
end
let wa = 53*t0
let wb = 56.4*t0
meas tran hi max v(out) from=$&wa to=$&wb
if hi*1000 > closed_max_mv
  let closed_max_mv = hi*1000
end
let wa = 68.5*t0
let wb = 76*t0
meas tran hi max v(out) from=$&wa to=$&wb
if hi*1000 > closed_max_mv
  let closed_max_mv = hi*1000
end
print closed_max_mv

* closed report high in each closed window and low in each open one, from
* four clk cycles after each enable edge, by when the latch has taken it
compose shut_from values 4 20.5 37.3 53 68.5
compose shut_to values 8.4 24.7 40.9 56.4 76
compose open_from values 12 28.5 44.5 60
compose open_to values 16.5 33.2 48.9 64.4
let report_errors = 0
let k = 0
while k < length(shut_from)
  let wa = shut_from[k]*t0
  let wb = shut_to[k]*t0
  let lo = -1
  meas tran lo min v(closed) from=$&wa to=$&wb
  if lo < vhi
    let report_errors = report_errors + 1
  end
  let k = k + 1
end
let k = 0
while k < length(open_from)
  let wa = open_from[k]*t0
  let wb = open_to[k]*t0
  let hi = 2*vsup
  meas tran hi max v(closed) from=$&wa to=$&wb
  if hi > vlo
    let report_errors = report_errors + 1
  end
  let k = k + 1
end
print report_errors

* first output edge after the first opening, in clk cycles
let wa = 8.5*t0
let topen = -1
meas tran topen when v(out)=$&vh rise=1 td=$&wa
let open_latency_cycles = (topen - wa)/t0
print open_latency_cycles

* open window, five whole cycles
let wa = 12*t0
let wb = 17*t0
meas tran ig avg i(vgate) from=$&wa to=$&wb
meas tran id avg i(vdrv) from=$&wa to=$&wb
let power_gate_uw = -ig*vsup*1e6
let power_driver_uw = -id*vsup*1e6
let power_uw = power_gate_uw + power_driver_uw
print power_gate_uw power_driver_uw power_uw
let wa = 20.5*t0
let wb = 24.5*t0
meas tran igc avg i(vgate) from=$&wa to=$&wb
let power_closed_uw = -igc*vsup*1e6
print power_closed_uw

* edges and duty inside the open window
let wa = 12*t0
meas tran tr trig v(out) val=$&vlo rise=1 td=$&wa targ v(out) val=$&vhi rise=1 td=$&wa
meas tran tf trig v(out) val=$&vhi fall=1 td=$&wa targ v(out) val=$&vlo fall=1 td=$&wa
let rise_ps = tr*1e12
let fall_ps = tf*1e12
print rise_ps fall_ps
meas tran tu1 when v(out)=$&vh rise=1 td=$&wa
meas tran td1 when v(out)=$&vh fall=1 td=$&tu1
meas tran tu2 when v(out)=$&vh rise=1 td=$&td1
let duty_pct = 100*(td1 - tu1)/(tu2 - tu1)
print duty_pct
meas tran tc1 when v(clk)=$&vh rise=1 td=$&wa
let delay_ps = (tu1 - tc1)*1e12
print delay_ps

* cpu time of this ngspice process from the kernel
* ngspice's own analysis timers read wall time in this build.
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); up = lambda p: p if stat(p)[0].endswith('(ngspice') else up(int(stat(p)[1].split()[1])); f = stat(up(os.getppid()))[1].split(); print(chr(10) + 'cpu_minutes', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
