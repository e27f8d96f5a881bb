vco_quick one band at three control levels
.param vdd_v={vdd}
.param fast_v={vdd} slow_v=0 trim0_v={vdd} trim1_v={vdd} trim2_v=0

Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}
Vss vss 0 0

* tail reference stand-in, same diode as the bias block
Ib vdd vbn 20u
Nref vbn vbn vss vss nmos_lvt l=20n nfin=2

* control voltage through the loop filter resistor, three levels
Vvc vcs 0 pwl(0 {vdd-0.10} 6n {vdd-0.10} 6.05n {vdd-0.25} 12n {vdd-0.25} 12.05n {vdd-0.40} 18n {vdd-0.40})
Rvc vcs vc {10k*rscale}
Vfast fast 0 {fast_v}
Vslow slow 0 {slow_v}
Vt0 trim0 0 {trim0_v}
Vt1 trim1 0 {trim1_v}
Vt2 trim2 0 {trim2_v}

Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 op on vco
Xbuf vddb vss op on out vco_buffer
Xl1 vss vddb out l1 INVx1_ASAP7_75t_R
Xl2 vss vddb out l2 INVx1_ASAP7_75t_R
Cl l1 vss 0.5f
Cl2 l2 vss 0.5f
.include spice/vco.sp

.ic v(xvco.p1)={vdd} v(xvco.n1)=0
.tran 1p 18n uic

* frequency over ten cycles late in each segment
.meas tran ta1 when v(out)='vdd_v/2' rise=1 from=3.5n
.meas tran tb1 when v(out)='vdd_v/2' rise=11 from=3.5n
.meas tran f_vc100_ghz param='10/(tb1-ta1)/1e9'
.meas tran ta2 when v(out)='vdd_v/2' rise=1 from=9.5n
.meas tran tb2 when v(out)='vdd_v/2' rise=11 from=9.5n
.meas tran f_vc250_ghz param='10/(tb2-ta2)/1e9'
.meas tran ta3 when v(out)='vdd_v/2' rise=1 from=15.5n
.meas tran tb3 when v(out)='vdd_v/2' rise=11 from=15.5n
.meas tran f_vc400_ghz param='10/(tb3-ta3)/1e9'

* ring and buffer power at mid control
.meas tran iring avg i(Vdd) from=9.5n to=12n
.meas tran ibuf avg i(Vbuf) from=9.5n to=12n
.meas tran p_ring_mw param='-iring*vdd_v*1e3'
.meas tran p_buf_mw param='-ibuf*vdd_v*1e3'

* duty cycle of the buffer output at mid control
.meas tran wa trig v(out) val='vdd_v/2' rise=3 td=9.5n targ v(out) val='vdd_v/2' fall=3 td=9.5n
.meas tran wb trig v(out) val='vdd_v/2' rise=3 td=9.5n targ v(out) val='vdd_v/2' fall=4 td=9.5n
.meas tran duty_pct param='100*(wa>0 ? wa : wb)*f_vc250_ghz*1e9'
.meas tran out_max max v(out) from=9.5n to=12n
.meas tran out_min min v(out) from=9.5n to=12n
.end
