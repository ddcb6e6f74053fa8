divider block: prescaler and div32 from the tank stand-in

.param ftank=4.0e9 tank_peak=0.45

* vbclk reference
* The replica is one finger of the clock pair at its current density at the
* clock crossing (about 30 uA/um). It stands on an rsil that leaves about
* 0.2 V for the tail and its EN switch.
.subckt ref_vbclk vdd vss nbias out
xsink mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xsource out mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xreplica out out headroom vss sg13_lv_nmos w=3u l=0.13u ng=1
xheadroom headroom vss vss rsil w=0.5u l=145u
xfilter out vss cap_cmim w=20u l=20u
.ends ref_vbclk

* supplies
vsupply supply 0 {vdd}
rpre supply vdd_pre 0.2
rdiv supply vdd_div 0.2
rref supply vdd_ref 0.2
vpre vdd_pre vdd_pre_in 0
vdivider vdd_div vdd_div_in 0
vreference vdd_ref vdd_ref_in 0

* bias
ibias 0 nbias 50u
rbias nbias 0 1Meg
xdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* nbias kick at EN
* In the macro every tail leaves triode when its switch closes, and the
* released channel charge lifts nbias by about 70 mV. We copy that with the
* macro's tail gate load and 1 pC pushed in as EN rises.
cgates nbias 0 13p
vkick kick_source 0 pwl(0 0 1n 0 1.05n 1)
ckick kick_source nbias 1p
xref vdd_ref_in 0 nbias vbclk ref_vbclk

* enable
ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_source en 1k

* tank stand-in
vtp tp_source 0 sin({vdd} {tank_peak} {ftank} 0 0 0)
vtn tn_source 0 sin({vdd} {tank_peak} {ftank} 0 0 180)
rtp tp_source tp 70
rtn tn_source tn 70

* blocks
xpre vdd_pre_in 0 en tp tn nbias vbclk ck prescaler
xdiv vdd_div_in 0 en ck sq divout div32

* loads
cdivout divout 0 2p
xsq_load sq 0 cparasitic c=20f

.options method=trap
.control
set num_threads=1
save v(tp) v(tn) v(tp_source) v(tn_source) v(ck) v(sq) v(divout) v(nbias) v(vbclk) i(vpre) i(vdivider) i(vreference)

* nominal tank
tran 4p 150n 0 4p
meas tran tank_first when v(tp_source)=v(tn_source) rise=100
meas tran tank_last when v(tp_source)=v(tn_source) rise=500
let tank_period = (tank_last - tank_first)/400
meas tran sq_first when v(sq)=0.6 rise=2
meas tran sq_last when v(sq)=0.6 rise=4
let divide_ratio = (sq_last - sq_first)/2/tank_period
meas tran divout_fall when v(divout)=0.6 fall=1
let first_fall_ns = (divout_fall - 1n)*1e9
meas tran nbias_peak max v(nbias) from=1n to=5n
meas tran nbias_end avg v(nbias) from=140n to=150n
let nbias_kick_mv = (nbias_peak - nbias_end)*1e3
meas tran ck_first when v(ck)=0.6 rise=40
meas tran ck_last when v(ck)=0.6 rise=140
let ck_ghz = 100/(ck_last - ck_first)/1e9
meas tran ck_high when v(ck)=0.6 fall=140
let ck_duty = (ck_high - ck_last)*ck_ghz*1e9
meas tran ipre avg i(vpre) from=20n to=150n
meas tran idivider avg i(vdivider) from=20n to=150n
let ivdd_ma = (ipre + idivider)*1e3
let prescaler_ma = ipre*1e3
let div32_ma = idivider*1e3
meas tran ireference avg i(vreference) from=20n to=150n
meas tran vbclk_v avg v(vbclk) from=20n to=150n
let ref_vbclk_ma = ireference*1e3

* tank load per side
* Both sides are summed and halved. The real part of the fundamental gives
* the parallel resistance, the part in quadrature the capacitance.
let tank_mid = (v(tp_source) + v(tn_source))/2
let swing_p = v(tp) - tank_mid
let swing_n = v(tn) - tank_mid
let current_p = (v(tp_source) - v(tp))/70
let current_n = (v(tn_source) - v(tn))/70
let power_sum = current_p*swing_p + current_n*swing_n
let reactive_sum = current_p*deriv(swing_p) + current_n*deriv(swing_n)
let square_sum = swing_p*swing_p + swing_n*swing_n
meas tran power_avg avg power_sum from=40n to=60n
meas tran reactive_avg avg reactive_sum from=40n to=60n
meas tran square_avg avg square_sum from=40n to=60n
let tank_r_kohm = square_avg/power_avg/1e3
let tank_c_ff = reactive_avg/((2*pi/tank_period)^2*square_avg)*1e15

echo "divide_ratio = $&divide_ratio"
echo "first_fall_ns = $&first_fall_ns"
echo "nbias_kick_mv = $&nbias_kick_mv"
echo "ck_ghz = $&ck_ghz"
echo "ck_duty = $&ck_duty"
echo "ivdd_ma = $&ivdd_ma"
echo "prescaler_ma = $&prescaler_ma"
echo "div32_ma = $&div32_ma"
echo "ref_vbclk_ma = $&ref_vbclk_ma"
echo "tank_r_kohm = $&tank_r_kohm"
echo "tank_c_ff = $&tank_c_ff"

* range: 3.5 GHz, 4.6 GHz, then 4.0 GHz at 0.3 V
* These runs are shorter, so only one period of sq is counted. The ratios are
* kept in shell variables because each run opens a new plot.
alterparam ftank=3.5e9
reset
tran 4p 100n 0 4p
meas tran sq_first when v(sq)=0.6 rise=2
meas tran sq_last when v(sq)=0.6 rise=3
let divide_ratio_3g5 = (sq_last - sq_first)*3.5e9
echo "divide_ratio_3g5 = $&divide_ratio_3g5"
set ratio_3g5 = "$&divide_ratio_3g5"

alterparam ftank=4.6e9
reset
tran 4p 100n 0 4p
meas tran sq_first when v(sq)=0.6 rise=2
meas tran sq_last when v(sq)=0.6 rise=3
let divide_ratio_4g6 = (sq_last - sq_first)*4.6e9
echo "divide_ratio_4g6 = $&divide_ratio_4g6"
set ratio_4g6 = "$&divide_ratio_4g6"

alterparam ftank=4.0e9
alterparam tank_peak=0.3
reset
tran 4p 100n 0 4p
meas tran sq_first when v(sq)=0.6 rise=2
meas tran sq_last when v(sq)=0.6 rise=3
let divide_ratio_weak = (sq_last - sq_first)*4.0e9
echo "divide_ratio_weak = $&divide_ratio_weak"
set ratio_weak = "$&divide_ratio_weak"

let range_ok = (abs($ratio_3g5 - 128) lt 0.5) * (abs($ratio_4g6 - 128) lt 0.5) * (abs($ratio_weak - 128) lt 0.5)
echo "range_ok = $&range_ok"
.endc
.end
