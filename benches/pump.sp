pump currents, matching and guard at one corner
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vref bias
xcp vdd 0 up dn en guard n0 n1 n2 n3 n4 vref vbp vc charge_pump

* vc held at vdd - voff, the source current is the pump's
vvc vdd vc dc 0.25
.options itl1=1000 itl2=1000

* control inputs through kit inverters, sources hold the inverted level
* dc values serve the current sweeps, the pwl the guard transient at n = 16
vup upi 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0 4.04n 0 4.06n {vdd})
vdn dni 0 dc {vdd} pwl(0 {vdd} 4n {vdd} 4.02n 0 4.04n 0 4.06n {vdd} 6n {vdd} 6.02n 0 7n 0 7.02n {vdd})
ven eni 0 0
vguard guardi 0 dc {vdd} pwl(0 0 10n 0)
vn0 n0i 0 {vdd}
vn1 n1i 0 {vdd}
vn2 n2i 0 {vdd}
vn3 n3i 0 0
vn4 n4i 0 {vdd}
xiup 0 vdd upi up INVx1_ASAP7_75t_R
xidn 0 vdd dni dn INVx1_ASAP7_75t_R
xien 0 vdd eni en INVx1_ASAP7_75t_R
xiguard 0 vdd guardi guard INVx1_ASAP7_75t_R
xin0 0 vdd n0i n0 INVx1_ASAP7_75t_R
xin1 0 vdd n1i n1 INVx1_ASAP7_75t_R
xin2 0 vdd n2i n2 INVx1_ASAP7_75t_R
xin3 0 vdd n3i n3 INVx1_ASAP7_75t_R
xin4 0 vdd n4i n4 INVx1_ASAP7_75t_R

.control
op
let vs = v(vdd)
set vsv = "$&vs"

* n = 8
alter vup dc = 0
dc vvc 0.1 0.4 0.3
let iu = i(vvc)*1e6
let tmp = iu[0]
set up8t = "$&tmp"
let tmp = iu[1]
set up8b = "$&tmp"
alter vup dc = $vsv
alter vdn dc = 0
dc vvc 0.1 0.4 0.3
let id = -i(vvc)*1e6
let tmp = id[0]
set dn8t = "$&tmp"
let tmp = id[1]
set dn8b = "$&tmp"
alter vdn dc = $vsv
dc vvc 0.1 0.4 0.3
let ii = i(vvc)*1e9
let tmp = ii[0]
set idle8t = "$&tmp"
let tmp = ii[1]
set idle8b = "$&tmp"

* n = 16
alter vn3 dc = $vsv
alter vn4 dc = 0
alter vup dc = 0
dc vvc 0.1 0.4 0.3
let iu = i(vvc)*1e6
let tmp = iu[0]
set up16t = "$&tmp"
let tmp = iu[1]
set up16b = "$&tmp"
alter vup dc = $vsv
alter vdn dc = 0
dc vvc 0.1 0.4 0.3
let id = -i(vvc)*1e6
let tmp = id[0]
set dn16t = "$&tmp"
let tmp = id[1]
set dn16b = "$&tmp"
alter vdn dc = $vsv

* en low, up and dn both asserted
alter ven dc = $vsv
alter vup dc = 0
alter vdn dc = 0
dc vvc 0.1 0.4 0.3
let ioff = abs(i(vvc))*1e9
let tmp = ioff[0]
set off16t = "$&tmp"
let tmp = ioff[1]
set off16b = "$&tmp"

let m8t = 100*($dn8t - $up8t)/$up8t
let m8b = 100*($dn8b - $up8b)/$up8b
let m16t = 100*($dn16t - $up16t)/$up16t
let m16b = 100*($dn16b - $up16b)/$up16b
echo "i_up_ua_n8_top = $up8t"
echo "i_dn_ua_n8_top = $dn8t"
echo "mismatch_pct_n8_top = $&m8t"
echo "i_up_ua_n8_bottom = $up8b"
echo "i_dn_ua_n8_bottom = $dn8b"
echo "mismatch_pct_n8_bottom = $&m8b"
echo "i_up_ua_n16_top = $up16t"
echo "i_dn_ua_n16_top = $dn16t"
echo "mismatch_pct_n16_top = $&m16t"
echo "i_up_ua_n16_bottom = $up16b"
echo "i_dn_ua_n16_bottom = $dn16b"
echo "mismatch_pct_n16_bottom = $&m16b"
echo "i_idle_na_n8_top = $idle8t"
echo "i_idle_na_n8_bottom = $idle8b"
echo "i_off_na_top = $off16t"
echo "i_off_na_bottom = $off16b"
* guard transient, n = 16, guard on, vc at vdd - 0.25
alter ven dc = 0
alter vup dc = $vsv
alter vdn dc = $vsv
alter vvc dc = 0.25
tran 1p 9n
let icp = i(vvc)
meas tran t_up when v(up)=$vsv/2 rise=1
meas tran t_cut when icp=5e-6 fall=1 from=1.15n
meas tran t_dn when v(dn)=$vsv/2 rise=2
meas tran t_cutdn when icp=-5e-6 rise=1 from=6.15n
meas tran q_pair integ icp from=3.9n to=5.5n
let cut_up = (t_cut - t_up)*1e12
let cut_dn = (t_cutdn - t_dn)*1e12
let qpair = q_pair*1e15
echo "guard_cutoff_up_ps = $&cut_up"
echo "guard_cutoff_dn_ps = $&cut_dn"
echo "pair_40ps_net_charge_fc = $&qpair"
.endc
.end
