VCO block testbench with bias, core and coil

.param ft=8
.param bit0={ft-2*floor(ft/2)}
.param bit1={floor(ft/2)-2*floor(ft/4)}
.param bit2={floor(ft/4)-2*floor(ft/8)}
.param bit3={floor(ft/8)-2*floor(ft/16)}

* supply and reference
Vsup supply 0 {vdd}
Rsup supply vdd 0.2
Iref 0 ibias 50u
Rref ibias 0 1Meg

* enable and trim pins
Ven en_drive 0 PWL(0 0 50p {vdd})
Ren en_drive en 1k
Vft0 ft0_drive 0 {vdd*bit0}
Rft0 ft0_drive ft0 1k
Vft1 ft1_drive 0 {vdd*bit1}
Rft1 ft1_drive ft1 1k
Vft2 ft2_drive 0 {vdd*bit2}
Rft2 ft2_drive ft2 1k
Vft3 ft3_drive 0 {vdd*bit3}
Rft3 ft3_drive ft3 1k
Vtune vtune_drive 0 0.6
Rtune vtune_drive vtune 1k

* blocks under test
Xbias vdd 0 ibias en 0 tail_bias nbias vblo vbclk vbdrv run bias
Vtail tail tail_bias 0
Xcore tp tn tail vtune ft0 ft1 ft2 ft3 0 vco_core
Xcoil tp tn vdd coil

* the other references, unused in this bench
Rvblo vblo 0 1Meg
Rvbclk vbclk 0 1Meg
Rvbdrv vbdrv 0 1Meg

* mixer and prescaler loads, 80 fF each per side
XLP tp 0 cap_cmim w=10.3u l=10.3u
XLN tn 0 cap_cmim w=10.3u l=10.3u

* start-up kick
* A charge of 1.6 fC is pushed into tp and pulled from tn at t = 0, which
* leaves 1 mV across the 1.58 pF tank. An .ic on tp/tn would instead force a
* DC current through the coil and start from several millivolts.
Vkickp kick_p 0 PWL(0 0 50p 1.6)
Vkickn kick_n 0 PWL(0 0 50p -1.6)
Ckickp kick_p tp 1f
Ckickn kick_n tn 1f

.options method=trap

.control
set num_threads=1
save v(tp) v(tn) v(tail) i(vtail) i(vsup)
tran 12p 50n 0 12p

* carrier from 30 periods after 40 ns
let vd = v(tp) - v(tn)
meas tran tfirst when vd=0 rise=1 td=40n
meas tran tlast when vd=0 rise=31 td=40n
let freq_ghz = 30/(tlast - tfirst)/1e9
echo "freq_ghz = $&freq_ghz"
echo "freq_code8_ghz = $&freq_ghz"

* amplitude over the last 10 ns, 1 ns windows
let amp_sum = 0
let amp_early = 0
let window = 0
while window < 10
  let t_from = 40e-9 + window*1e-9
  let t_to = t_from + 1e-9
  meas tran vmax max vd from=$&t_from to=$&t_to
  meas tran vmin min vd from=$&t_from to=$&t_to
  let amp_sum = amp_sum + (vmax - vmin)/2
  if window < 5
    let amp_early = amp_early + (vmax - vmin)/2
  end
  let window = window + 1
end
let amp_v = amp_sum/10
let amp_drift_pct = 100*(amp_sum - 2*amp_early)/amp_early
echo "amp_v = $&amp_v"
echo "amp_drift_pct = $&amp_drift_pct"

* start-up and tail settling
let vd_abs = abs(vd)
let amp90 = 0.9*amp_v
meas tran tstartup when vd_abs=$&amp90 rise=1
let startup_ns = tstartup*1e9
echo "startup_ns = $&startup_ns"
let itail = i(vtail)
meas tran tail_final avg itail from=40n to=50n
let tail90 = 0.9*tail_final
meas tran ttail when itail=$&tail90 rise=1
let tail90_ns = ttail*1e9
let tail_ma = tail_final*1e3
echo "tail_ma = $&tail_ma"
echo "tail90_ns = $&tail90_ns"
meas tran isup avg i(vsup) from=40n to=50n
let ivdd_ma = -isup*1e3
echo "ivdd_ma = $&ivdd_ma"

* device stress
let vds = v(tp) - v(tail)
meas tran pair_vds_max_v max vds from=40n to=50n
meas tran pair_vgd_max_v max vd from=40n to=50n
meas tran tp_max_v max v(tp) from=40n to=50n

* carrier against trim code
foreach code 0 1 2 13 14 15
  alterparam ft=$code
  reset
  save v(tp) v(tn)
  tran 12p 50n 0 12p
  let vd = v(tp) - v(tn)
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when vd=0 rise=1 td=40n
  meas tran tlast when vd=0 rise=31 td=40n
  meas tran vmax max vd from=40n to=50n
  meas tran vmin min vd from=40n to=50n
  let freq = 30/(tlast - tfirst)/1e9
  let amp = (vmax - vmin)/2
  echo "freq_code{$code}_ghz = $&freq"
  echo "amp_code{$code}_v = $&amp"
end
.endc

.end
