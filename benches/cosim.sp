farin integral path in d_cosim on kit inverters

.param tref=4n tdecision=160n tstop=331n

vsupply vdd 0 {vdd}

* reference, loaded as a flop's clock pin
vreference ref_source 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
xref_buffer 0 vdd ref_source ref INVx1_ASAP7_75t_R
cref ref 0 {(0.5f+cwire)*cscale}

* decision, slow square wave
vdecision decision_source 0 pulse(0 {vdd} 2.1n 20p 20p {tdecision/2-20p} {tdecision})
xdecision_buffer 0 vdd decision_source decision INVx1_ASAP7_75t_R
cdecision decision 0 {(0.5f+cwire)*cscale}

* into the logic
* one threshold, so that no unknown state reaches the verilog clock and counts as a second edge
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aclock [ref decision] [clock_d decision_d] sense

* build/cosim/loop_wrapper.vvp must be compiled before the run. The tool turns $ROOT into the
* project's root and links the image into the run folder, and a relative path would not resolve.
.model integral d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/loop_wrapper.vvp"] delay=10p
alogic [clock_d decision_d] [dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d] integral

.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
adrive [dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d] [b0 b1 b2 b3 b4 b5 b6] drive

* bit drivers, loaded as the dac's switch gates
* the first name in the output list is dac[6], since d_cosim maps a vector msb first
xfirst0 0 vdd b0 nb0 INVx1_ASAP7_75t_R
xfirst1 0 vdd b1 nb1 INVx1_ASAP7_75t_R
xfirst2 0 vdd b2 nb2 INVx1_ASAP7_75t_R
xfirst3 0 vdd b3 nb3 INVx1_ASAP7_75t_R
xfirst4 0 vdd b4 nb4 INVx1_ASAP7_75t_R
xfirst5 0 vdd b5 nb5 INVx1_ASAP7_75t_R
xfirst6 0 vdd b6 nb6 INVx1_ASAP7_75t_R
xsecond0 0 vdd nb0 d0 INVx2_ASAP7_75t_R
xsecond1 0 vdd nb1 d1 INVx2_ASAP7_75t_R
xsecond2 0 vdd nb2 d2 INVx2_ASAP7_75t_R
xsecond3 0 vdd nb3 d3 INVx2_ASAP7_75t_R
xsecond4 0 vdd nb4 d4 INVx2_ASAP7_75t_R
xsecond5 0 vdd nb5 d5 INVx2_ASAP7_75t_R
xsecond6 0 vdd nb6 d6 INVx2_ASAP7_75t_R
cb0 b0 0 {cwire*cscale}
cb1 b1 0 {cwire*cscale}
cb2 b2 0 {cwire*cscale}
cb3 b3 0 {cwire*cscale}
cb4 b4 0 {cwire*cscale}
cb5 b5 0 {cwire*cscale}
cb6 b6 0 {cwire*cscale}
cnb0 nb0 0 {cwire*cscale}
cnb1 nb1 0 {cwire*cscale}
cnb2 nb2 0 {cwire*cscale}
cnb3 nb3 0 {cwire*cscale}
cnb4 nb4 0 {cwire*cscale}
cnb5 nb5 0 {cwire*cscale}
cnb6 nb6 0 {cwire*cscale}
cd0 d0 0 {(1f+cwire)*cscale}
cd1 d1 0 {(1f+cwire)*cscale}
cd2 d2 0 {(1f+cwire)*cscale}
cd3 d3 0 {(1f+cwire)*cscale}
cd4 d4 0 {(1f+cwire)*cscale}
cd5 d5 0 {(1f+cwire)*cscale}
cd6 d6 0 {(1f+cwire)*cscale}

.options method=trap
* a cap near 100p made the kit inverters fail with timestep too small after a d_cosim output
.tran 1p {tstop} 0 10p

.control
run

* dac code from the driven bits
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6)) / v(vdd)
let stop_ns = time[length(time) - 1] * 1e9
print stop_ns
meas tran dac_mean avg code from=11n to=331n
meas tran dac_min min code from=11n to=331n
meas tran dac_max max code from=11n to=331n

* slope over 8-cycle windows in each half of the decision wave
meas tran rise_early avg code from=15n to=47n
meas tran rise_late avg code from=47n to=79n
meas tran fall_early avg code from=95n to=127n
meas tran fall_late avg code from=127n to=159n
let up_lsb_per_cycle = (rise_late - rise_early) / 8
let down_lsb_per_cycle = (fall_late - fall_early) / 8
print up_lsb_per_cycle down_lsb_per_cycle
.endc

.end
