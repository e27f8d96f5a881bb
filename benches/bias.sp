bias block at one corner
* chgtol near the charge of a lightly loaded node, not the 10 fC default
.option chgtol=1e-16
.param rd=625k
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vref bias

* vbn copy at the ring tail's drain level
vtail tail 0 0.4
Ntail tail vbn 0 0 nmos_lvt l=20n nfin=2

* dac unit and pump up unit on vref, drains at mid vc range
vdu du 0 {vdd-0.25}
Ndu du vref su 0 nmos_lvt l=40n nfin=1
Rdu su 0 {rd*rscale}
vpu pu 0 {vdd-0.25}
Npu pu vref sp 0 nmos_lvt l=40n nfin=3
Rpu sp 0 {220.8k*rscale}

* pump source unit on vbp
vps ps 0 {vdd-0.25}
Nps ps vbp vdd vdd pmos_lvt l=40n nfin=8

* wire load on the unit sources
Cwdu su 0 {cwire*cscale}
Cwpu sp 0 {cwire*cscale}

.csparam vsup={vdd}
.csparam rl={10k*rscale}

.control
tran 1n 2u uic
meas tran i_unit avg i(vdu) from=1.5u to=2u
meas tran i_u avg i(vpu) from=1.5u to=2u
meas tran i_vbn avg i(vtail) from=1.5u to=2u
meas tran i_sup avg i(vsup) from=1.5u to=2u
meas tran i_src avg i(vps) from=1.5u to=2u
meas tran vref_v avg v(vref) from=1.5u to=2u
meas tran vbp_v avg v(vbp) from=1.5u to=2u
meas tran vbn_v avg v(vbn) from=1.5u to=2u
let i_unit_ua = -i_unit*1e6
let iu_ua = -i_u*1e6
let i_src_ua = i_src*1e6
let i_vbn_ua = -i_vbn*1e6
let iu_rl_mv = -i_u*rl*1e3
let power_uw = -i_sup*vsup*1e6
print i_unit_ua iu_ua i_src_ua i_vbn_ua iu_rl_mv power_uw

* cpu time of this ngspice process from the kernel
* ngspice's own analysis timers read wall time in this build.
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); up = lambda p: p if stat(p)[0].endswith('(ngspice') else up(int(stat(p)[1].split()[1])); f = stat(up(os.getppid()))[1].split(); print(chr(10) + 'cpu_minutes', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
