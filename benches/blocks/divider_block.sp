divider block: prescaler and div32 from the tank stand-in

.param ftank=4.0e9 tank_peak=0.45
.param chain_on=1 first_on=0 first_peak=0 first_freq=4e9 second_on=0 second_peak=0 second_freq=2e9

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
rsupply_lone supply vdd_lone 0.2
vpre vdd_pre vdd_pre_in 0
vdivider vdd_div vdd_div_in 0
vreference vdd_ref vdd_ref_in 0

* bias
ibias 0 nbias 50u
rbias nbias 0 1Meg
xdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* tail gate load of the whole macro on nbias
* No kick is put on nbias at EN. The bias cell drives the tails' gate line
* from a low impedance at the IBIAS diode's value, so the divider must work
* with nbias at its DC value.
cgates nbias 0 13p
xref vdd_ref_in 0 nbias vbclk ref_vbclk

* enables
* The sensitivity searches run with the prescaler and div32 off, because a
* running div32 makes each transient about 2.5 times slower.
ven en_source 0 pulse(0 {vdd*chain_on} 1n 50p 50p 1 2)
ren en_source en 1k
vfirst first_source 0 pulse(0 {vdd*first_on} 1n 50p 50p 1 2)
rfirst first_source en_first 1k
vsecond second_source 0 pulse(0 {vdd*second_on} 1n 50p 50p 1 2)
rsecond second_source en_second 1k

* tank stand-in
vtp tp_source 0 sin({vdd} {tank_peak} {ftank} 0 0 0)
vtn tn_source 0 sin({vdd} {tank_peak} {ftank} 0 0 180)
rtp tp_source tp 70
rtn tn_source tn 70

* blocks
xpre vdd_pre_in 0 en tp tn nbias vbclk ck prescaler
xdiv vdd_div_in 0 en ck sq divout win div32

* loads
cdivout divout 0 2p
xsq_load sq 0 cparasitic c=20f
xwin_load win 0 cparasitic c=20f

* divider start-up kick
* The simulator's devices make no noise, so a symmetric CML divider can sit
* balanced and never toggle. As EN rises, 1.6 fC is pushed into one side of
* each master latch, which leaves about 1 mV of offset while the tails turn
* on.
vkick kick_source 0 pwl(1n 0 2n 1.6)
ckick_first kick_source xpre.xfirst.master_p 1f
ckick_second kick_source xpre.xsecond.master_p 1f
ckick_first_alone kick_source xfirst_alone.master_p 1f
ckick_first_load kick_source xfirst_load.master_p 1f
ckick_second_alone kick_source xsecond_alone.master_p 1f

* first divider alone, for its sensitivity
* Its own tank stand-in, the prescaler's tank coupling, and the second divider
* with its coupling and a copy of the converter's input pair as the load.
vfirst_p first_p_source 0 sin({vdd} {first_peak} {first_freq} 0 0 0)
vfirst_n first_n_source 0 sin({vdd} {first_peak} {first_freq} 0 0 180)
rfirst_p first_p_source first_p 70
rfirst_n first_n_source first_n 70
xfirst_cp first_p first_clock_p cap_cmim w=8u l=8u
xfirst_cn first_n first_clock_n cap_cmim w=8u l=8u
xfirst_bp first_clock_p vbclk 0 rsil w=0.5u l=350u
xfirst_bn first_clock_n vbclk 0 rsil w=0.5u l=350u
xfirst_alone vdd_lone 0 en_first first_clock_p first_clock_n nbias first_out_p first_out_n divide_first
xfirst_lcp first_out_p first_load_p cap_cmim w=14u l=14u
xfirst_lcn first_out_n first_load_n cap_cmim w=14u l=14u
xfirst_lbp first_load_p vbclk 0 rsil w=0.5u l=175u
xfirst_lbn first_load_n vbclk 0 rsil w=0.5u l=175u
xfirst_load vdd_lone 0 en_first first_load_p first_load_n nbias load_out_p load_out_n divide_second
xfirst_sp vdd_lone load_out_n load_common 0 sg13_lv_nmos w=4u l=0.13u ng=2
xfirst_sn vdd_lone load_out_p load_common 0 sg13_lv_nmos w=4u l=0.13u ng=2
xfirst_sw load_common en_first load_tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
xfirst_tail load_tail nbias 0 0 sg13_lv_nmos w=16u l=0.5u ng=4

* second divider alone, for its sensitivity
* It is clocked at half the tank frequency through the prescaler's coupling,
* from a source with the first divider's load resistance, and drives a copy of
* the converter's input pair.
vsecond_p second_p_source 0 sin({vdd} {second_peak} {second_freq} 0 0 0)
vsecond_n second_n_source 0 sin({vdd} {second_peak} {second_freq} 0 0 180)
xsecond_rp second_p_source second_p 0 rsil w=1u l=72u
xsecond_rn second_n_source second_n 0 rsil w=1u l=72u
xsecond_cp second_p second_clock_p cap_cmim w=14u l=14u
xsecond_cn second_n second_clock_n cap_cmim w=14u l=14u
xsecond_bp second_clock_p vbclk 0 rsil w=0.5u l=175u
xsecond_bn second_clock_n vbclk 0 rsil w=0.5u l=175u
xsecond_alone vdd_lone 0 en_second second_clock_p second_clock_n nbias second_out_p second_out_n divide_second
xsecond_sp vdd_lone second_out_n second_common 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsecond_sn vdd_lone second_out_p second_common 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsecond_sw second_common en_second second_tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsecond_tail second_tail nbias 0 0 sg13_lv_nmos w=16u l=0.5u ng=4

.options method=trap
.control
set num_threads=1
save v(tp) v(tn) v(tp_source) v(tn_source) v(ck) v(sq) v(divout) v(nbias) v(vbclk) i(vpre) i(vdivider) i(vreference)
save v(xpre.clock_p) v(xpre.clock_n) v(xpre.clock2_p) v(xpre.clock2_n)
save v(first_clock_p) v(first_clock_n) v(first_out_p) v(first_out_n)
save v(second_clock_p) v(second_clock_n) v(second_out_p) v(second_out_n)

* nominal tank
tran 12p 110n 0 12p
meas tran tank_first when v(tp_source)=v(tn_source) rise=100
meas tran tank_last when v(tp_source)=v(tn_source) rise=400
let tank_period = (tank_last - tank_first)/300
meas tran sq_first when v(sq)=0.6 rise=1
meas tran sq_last when v(sq)=0.6 rise=3
let divide_ratio = (sq_last - sq_first)/2/tank_period
meas tran divout_rise when v(divout)=0.6 rise=1
let first_rise_ns = (divout_rise - 1n)*1e9
meas tran ck_start when v(ck)=0.6 rise=5
meas tran ck_last when v(ck)=0.6 rise=105
let ck_ghz = 100/(ck_last - ck_start)/1e9

* ck edges before the first rising edge of sq
* A full count is 32. The converter gives its first edge as its tail turns
* on, and it can come just before div32 leaves its clear, so 33 is also a
* full count.
let ck_wave = v(ck)
let ck_samples = length(ck_wave)
let ck_earlier = ck_wave[0,ck_samples-2]
let ck_later = ck_wave[1,ck_samples-1]
let ck_moment = time[1,ck_samples-1]
let ck_rises = (ck_earlier lt 0.6) * (ck_later ge 0.6) * (ck_moment lt sq_first)
let first_rise_ck = floor(mean(ck_rises)*length(ck_rises) + 0.5)
meas tran ck_high when v(ck)=0.6 fall=105
let ck_duty = (ck_high - ck_last)*ck_ghz*1e9
meas tran nbias_peak max v(nbias) from=1n to=5n
meas tran nbias_end avg v(nbias) from=100n to=110n
let nbias_kick_mv = (nbias_peak - nbias_end)*1e3
meas tran ipre avg i(vpre) from=20n to=110n
meas tran idivider avg i(vdivider) from=20n to=110n
let ivdd_ma = (ipre + idivider)*1e3
let prescaler_ma = ipre*1e3
let div32_ma = idivider*1e3
meas tran ireference avg i(vreference) from=20n to=110n
meas tran vbclk_v avg v(vbclk) from=20n to=110n
let ref_vbclk_ma = ireference*1e3
let clock1 = v(xpre.clock_p) - v(xpre.clock_n)
let clock2 = v(xpre.clock2_p) - v(xpre.clock2_n)
meas tran clock1_pp pp clock1 from=60n to=80n
meas tran clock2_pp pp clock2 from=60n to=80n
let div1_clock_mv_4g0 = clock1_pp*1e3
let div2_clock_mv_4g0 = clock2_pp*1e3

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
echo "first_rise_ns = $&first_rise_ns"
echo "first_rise_ck = $&first_rise_ck"
echo "nbias_kick_mv = $&nbias_kick_mv"
echo "ck_ghz = $&ck_ghz"
echo "ck_duty = $&ck_duty"
echo "ivdd_ma = $&ivdd_ma"
echo "prescaler_ma = $&prescaler_ma"
echo "div32_ma = $&div32_ma"
echo "ref_vbclk_ma = $&ref_vbclk_ma"
echo "tank_r_kohm = $&tank_r_kohm"
echo "tank_c_ff = $&tank_c_ff"
set clock1_4g0 = "$&div1_clock_mv_4g0"
set clock2_4g0 = "$&div2_clock_mv_4g0"

* range: 3.5 GHz, 4.6 GHz, then 4.0 GHz at 0.3 V
* Each run counts the first two full periods of sq. The ratios are kept in
* shell variables because each run opens a new plot.
alterparam ftank=3.5e9
reset
tran 12p 80n 0 12p
meas tran sq_first when v(sq)=0.6 rise=1
meas tran sq_last when v(sq)=0.6 rise=2
let divide_ratio_3g5 = (sq_last - sq_first)*3.5e9
let clock1 = v(xpre.clock_p) - v(xpre.clock_n)
let clock2 = v(xpre.clock2_p) - v(xpre.clock2_n)
meas tran clock1_pp pp clock1 from=40n to=60n
meas tran clock2_pp pp clock2 from=40n to=60n
echo "divide_ratio_3g5 = $&divide_ratio_3g5"
set ratio_3g5 = "$&divide_ratio_3g5"
let clock = clock1_pp*1e3
set clock1_3g5 = "$&clock"
let clock = clock2_pp*1e3
set clock2_3g5 = "$&clock"

alterparam ftank=4.6e9
reset
tran 12p 80n 0 12p
meas tran sq_first when v(sq)=0.6 rise=1
meas tran sq_last when v(sq)=0.6 rise=2
let divide_ratio_4g6 = (sq_last - sq_first)*4.6e9
let clock1 = v(xpre.clock_p) - v(xpre.clock_n)
let clock2 = v(xpre.clock2_p) - v(xpre.clock2_n)
meas tran clock1_pp pp clock1 from=40n to=60n
meas tran clock2_pp pp clock2 from=40n to=60n
echo "divide_ratio_4g6 = $&divide_ratio_4g6"
set ratio_4g6 = "$&divide_ratio_4g6"
let clock = clock1_pp*1e3
set clock1_4g6 = "$&clock"
let clock = clock2_pp*1e3
set clock2_4g6 = "$&clock"

alterparam ftank=4.0e9
alterparam tank_peak=0.3
reset
tran 12p 80n 0 12p
meas tran sq_first when v(sq)=0.6 rise=1
meas tran sq_last when v(sq)=0.6 rise=2
let divide_ratio_weak = (sq_last - sq_first)*4.0e9
echo "divide_ratio_weak = $&divide_ratio_weak"
set ratio_weak = "$&divide_ratio_weak"

let range_ok = (abs($ratio_3g5 - 128) lt 0.5) * (abs($ratio_4g6 - 128) lt 0.5) * (abs($ratio_weak - 128) lt 0.5)
echo "range_ok = $&range_ok"

* sensitivity
* Each divider alone is clocked at a falling list of swings, and the search
* stops at the first that fails. A swing passes when the divider's
* differential output rises through +50 mV and falls through -50 mV exactly
* once in each of 8 periods of the divided clock, 5 ns after EN, and its
* rises are spaced
* by the divided period within 0.3%, which a divider that runs free near the
* right frequency does not meet. The smallest passing swing is printed as
* the differential peak-to-peak voltage at the clock pair gates. A search
* that finds no passing swing prints -1.
alterparam chain_on=0
alterparam tank_peak=0
set sensitivity_ok = 1
foreach divider 1 2
  if $divider = 1
    alterparam first_on=1
    alterparam second_on=0
    set division = 2
  else
    alterparam first_on=0
    alterparam first_peak=0
    alterparam second_on=1
    set division = 4
  end
  foreach band 35 40 46
    let frequency = $band*1e8
    let clock_frequency = frequency/2
    if $divider = 1
      alterparam first_freq=$&frequency
    else
      alterparam second_freq=$&clock_frequency
    end
    set smallest = -1
    foreach peak 0.2 0.12 0.07 0.04 0.025 0.015 0.009 0.005
      if $divider = 1
        alterparam first_peak=$peak
      else
        alterparam second_peak=$peak
      end
      reset
      let tran_stop = 6.3n + 8*$division/($band*1e8)
      tran 12p $&tran_stop 0 12p
      if $divider = 1
        let output = v(first_out_p) - v(first_out_n)
        let clock = v(first_clock_p) - v(first_clock_n)
      else
        let output = v(second_out_p) - v(second_out_n)
        let clock = v(second_clock_p) - v(second_clock_n)
      end
      let period = $division/($band*1e8)
      let start = 6n
      let stop = start + 8*period
      let samples = length(output)
      let earlier = output[0,samples-2]
      let later = output[1,samples-1]
      let moment = time[1,samples-1]
      let inside = (moment ge start) * (moment lt stop)
      let rises = (earlier lt 0.05) * (later ge 0.05) * inside
      let falls = (earlier gt -0.05) * (later le -0.05) * inside
      let rise_count = mean(rises)*length(rises)
      let fall_count = mean(falls)*length(falls)
      let last_rise = vecmax(moment*rises)
      let first_rise = vecmin(moment*rises + stop*(1 - rises))
      let spacing = (last_rise - first_rise)/(rise_count - 1 + 2*(rise_count lt 1.5))
      let spacing_error = abs(spacing/period - 1)
      let window = (time ge start) * (time lt stop)
      let clock_in = clock*window
      let clock_pp = vecmax(clock_in) - vecmin(clock_in)
      let passed = (abs(rise_count - 8) lt 0.5) * (abs(fall_count - 8) lt 0.5) * (spacing_error lt 0.003)
      set pass = "$&passed"
      if passed
        let clock_mv = clock_pp*1e3
        set smallest = "$&clock_mv"
      end
      destroy all
      if $pass = 0
        break
      end
    end
    if $divider = 1
      if $band = 35
        echo "div1_min_mv_3g5 = $smallest"
      end
      if $band = 40
        echo "div1_min_mv_4g0 = $smallest"
      end
      if $band = 46
        echo "div1_min_mv_4g6 = $smallest"
      end
    else
      if $band = 35
        echo "div2_min_mv_3g5 = $smallest"
      end
      if $band = 40
        echo "div2_min_mv_4g0 = $smallest"
      end
      if $band = 46
        echo "div2_min_mv_4g6 = $smallest"
      end
    end
    if $smallest < 0
      set sensitivity_ok = 0
    end
  end
end
echo "sensitivity_ok = $sensitivity_ok"

* swings that each divider gets in the prescaler from the nominal tank
echo "div1_clock_mv_3g5 = $clock1_3g5"
echo "div1_clock_mv_4g0 = $clock1_4g0"
echo "div1_clock_mv_4g6 = $clock1_4g6"
echo "div2_clock_mv_3g5 = $clock2_3g5"
echo "div2_clock_mv_4g0 = $clock2_4g0"
echo "div2_clock_mv_4g6 = $clock2_4g6"
.endc
.end
