window block: div32's window latch from a 1 GHz clock, EN dropped with the window open

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* clock, the prescaler's converter stand-in
vck ck_source 0 pulse(0 {vdd} 0.5n 60p 60p 440p 1n)
rck ck_source ck 200

* enable
* EN rises at 1 ns, falls at 130 ns inside the fourth window (after the wrap,
* with SQ high) and rises again at 140 ns.
ven en_source 0 pwl(0 0 1n 0 1.05n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd})
ren en_source en 1k

xdiv vdd 0 en ck sq divout win div32

* loads as in the macro
xsq_load sq 0 cparasitic c=15f
cdivout divout 0 2p
xwin_load win 0 cparasitic c=40f

.control
set num_threads=1
save v(supply) v(ck) v(en) v(sq) v(divout) v(win)
save v(xdiv.set) v(xdiv.keep) v(xdiv.state)
tran 5p 180n 0 5p

meas tran vdd_level avg v(supply) from=0 to=1n
let half = vdd_level/2
let low = vdd_level*0.2
let high = vdd_level*0.8
let edge_start = vdd_level*0.1
let edge_end = vdd_level*0.9

* crossings of win at three levels
* A runt shows as a pair of crossings at one level that the others lack.
let wave = v(win)
let points = length(wave)
let earlier = wave[0,points-2]
let later = wave[1,points-1]
let moment = time[1,points-1]
let samples = length(moment)
let mid_up = (earlier lt half) * (later ge half)
let mid_down = (earlier ge half) * (later lt half)
let low_up = (earlier lt low) * (later ge low)
let low_down = (earlier ge low) * (later lt low)
let high_up = (earlier lt high) * (later ge high)
let high_down = (earlier ge high) * (later lt high)
let mid_rises = floor(mean(mid_up)*samples + 0.5)
let mid_falls = floor(mean(mid_down)*samples + 0.5)
let low_rises = floor(mean(low_up)*samples + 0.5)
let low_falls = floor(mean(low_down)*samples + 0.5)
let high_rises = floor(mean(high_up)*samples + 0.5)
let high_falls = floor(mean(high_down)*samples + 0.5)
let win_mid_crossings = mid_rises + mid_falls
let win_low_crossings = low_rises + low_falls
let win_high_crossings = high_rises + high_falls

* first window against the wrap
meas tran en_rise when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran en_second when v(en)=$&half rise=2
meas tran win_open when v(win)=$&half rise=1
meas tran win_close when v(win)=$&half fall=1
meas tran win_open3 when v(win)=$&half rise=3
meas tran win_close3 when v(win)=$&half fall=3
meas tran win_close4 when v(win)=$&half fall=4
meas tran win_open5 when v(win)=$&half rise=5
meas tran sq_rise when v(sq)=$&half rise=1
meas tran divout_rise when v(divout)=$&half rise=1
meas tran win_rise_time trig v(win) val=$&edge_start rise=1 targ v(win) val=$&edge_end rise=1
meas tran win_fall_time trig v(win) val=$&edge_end fall=1 targ v(win) val=$&edge_start fall=1

let ck_wave = v(ck)
let ck_samples = length(ck_wave)
let ck_earlier = ck_wave[0,ck_samples-2]
let ck_later = ck_wave[1,ck_samples-1]
let ck_moment = time[1,ck_samples-1]
let ck_rises = (ck_earlier lt half) * (ck_later ge half)
let ck_before = ck_rises*(ck_moment lt en_rise)
let wrap_rise = floor(mean(ck_before)*length(ck_before) + 0.5) + 32
meas tran wrap_edge when v(ck)=$&half rise=$&wrap_rise
let first_edges = ck_rises*(ck_moment gt en_rise)*(ck_moment lt win_open)
let second_edges = ck_rises*(ck_moment gt en_second)*(ck_moment lt win_open5)
let first_window_edges = floor(mean(first_edges)*length(first_edges) + 0.5)
let second_window_edges = floor(mean(second_edges)*length(second_edges) + 0.5)

let win_high_ns = (win_close - win_open)*1e9
let win_high3_ns = (win_close3 - win_open3)*1e9
let win_rise_from_sq_ns = (win_open - sq_rise)*1e9
let win_fall_from_sq_ns = (win_close - sq_rise)*1e9
let win_rise_from_wrap_ns = (win_open - wrap_edge)*1e9
let win_fall_from_wrap_ns = (win_close - wrap_edge)*1e9
let sq_delay_ns = (sq_rise - wrap_edge)*1e9
let divout_delay_ns = (divout_rise - wrap_edge)*1e9
let win_rise_ps = win_rise_time*1e12
let win_fall_ps = win_fall_time*1e12
let first_window_ns = (win_open - en_rise)*1e9
let second_window_ns = (win_open5 - en_second)*1e9
let en_close_ns = (win_close4 - en_fall)*1e9

* intended record
* Five windows open and close: three whole ones, the fourth closed by EN
* falling, and the first after EN rises again. Each opens 27 ck edges after
* EN, at count 4.
let crossings_ok = (win_mid_crossings eq 10) * (win_low_crossings eq 10) * (win_high_crossings eq 10)
let sides_ok = (mid_rises eq 5) * (low_rises eq 5) * (high_rises eq 5)
let edges_ok = (first_window_edges eq 27) * (second_window_edges eq 27)
let close_ok = (en_close_ns gt 0) * (en_close_ns lt 1)
let window_ok = crossings_ok * sides_ok * edges_ok * close_ok

echo "win_mid_crossings = $&win_mid_crossings"
echo "win_low_crossings = $&win_low_crossings"
echo "win_high_crossings = $&win_high_crossings"
echo "win_high_ns = $&win_high_ns"
echo "win_high3_ns = $&win_high3_ns"
echo "win_rise_from_sq_ns = $&win_rise_from_sq_ns"
echo "win_fall_from_sq_ns = $&win_fall_from_sq_ns"
echo "win_rise_from_wrap_ns = $&win_rise_from_wrap_ns"
echo "win_fall_from_wrap_ns = $&win_fall_from_wrap_ns"
echo "win_rise_ps = $&win_rise_ps"
echo "win_fall_ps = $&win_fall_ps"
echo "sq_delay_ns = $&sq_delay_ns"
echo "divout_delay_ns = $&divout_delay_ns"
echo "first_window_ns = $&first_window_ns"
echo "first_window_edges = $&first_window_edges"
echo "second_window_ns = $&second_window_ns"
echo "second_window_edges = $&second_window_edges"
echo "en_close_ns = $&en_close_ns"
echo "window_ok = $&window_ok"

* A glitch or a missing window ends the run with an error.
if window_ok = 0
  quit 1
end
.endc
.end
