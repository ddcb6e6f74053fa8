output block: pulse former, mixer and driver into 100 ohm

.param wt=4
.param bit0={wt-2*floor(wt/2)}
.param bit1={floor(wt/2)-2*floor(wt/4)}
.param bit2={floor(wt/4)}
.param carrier=4e9 tank_peak=0.45
.param enable_at_start=0 window_at_start=0 pulse_on=1

* quad gate bias, one threshold above a copy of the baseband high level
.subckt ref_vblo vdd vss nbias out
xmir mirror nbias vss vss sg13_lv_nmos w=1.6u l=0.5u
xpd mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo out mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xrep out out copy vss sg13_lv_nmos w=12u l=0.13u ng=4
xpu top vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrt top copy vss rsil w=0.5u l=284u
xrb copy vss vss rsil w=0.5u l=113u
.ends ref_vblo

* driver gate bias, a pair replica on a replica of the tail stack
.subckt ref_vbdrv vdd vss nbias out
xmir mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u
xpd mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xpo out mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xpu top vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrx1 top out vss rsil w=0.5u l=1300u
xrx2 top out vss rsil w=0.5u l=1300u
xrep out out source vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xrs source vdd stack vss sg13_lv_nmos w=5.4u l=0.13u ng=2
xrt stack nbias vss vss sg13_lv_nmos w=12.4u l=0.5u ng=2
xf out vss cap_cmim w=20u l=20u
.ends ref_vbdrv

* supply and bias
vsup supply 0 {vdd}
rsup supply vdd 0.2
ibias vdd nbias 50u
rbias vdd nbias 1meg
xdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u

* the bias cell's 2 mA shunt diode, so that nbias has its low impedance
* Its current comes from ground to keep it out of the supply figure.
ishunt 0 nbias 2m
xshunt nbias nbias 0 0 sg13_lv_nmos w=160u l=0.5u ng=40

* logic inputs through 1k
vsq sqsource 0 pulse(0 {vdd*pulse_on} 5n 50p 50p 15.95n 32n)
rsq sqsource sq 1k
ven ensource 0 pwl(0 {vdd*enable_at_start} 1n {vdd*enable_at_start} 1.05n {vdd})
ren ensource en 1k
vpol polsource 0 pwl(0 0 69.1n 0 69.15n {vdd})
rpol polsource pol 1k

* window at its tightest over the corners
* From the second SQ edge on, it opens 5.0 ns before each SQ source edge,
* 5.5 ns ahead of the envelope's 10% point at tt, and closes 3.2 ns after it,
* 1.3 ns after the envelope ends at tt.
vwin winsource 0 pulse({vdd*window_at_start} {vdd} 32n 50p 50p 8.15n 32n)
rwin winsource win 1k
vw0 w0source 0 {vdd*bit0}
rw0 w0source wt0 1k
vw1 w1source 0 {vdd*bit1}
rw1 w1source wt1 1k
vw2 w2source 0 {vdd*bit2}
rw2 w2source wt2 1k

* tank stand-in
vtp tpsource 0 sin({vdd} {tank_peak} {carrier} 0 0 0)
rtp tpsource tp 70
vtn tnsource 0 sin({vdd} {tank_peak} {carrier} 0 0 180)
rtn tnsource tn 70

* references
xvblo vdd 0 nbias vblo ref_vblo
xvbdrv vdd 0 nbias vbdrv ref_vbdrv

* chain under test
xpulse vdd 0 en sq pol wt0 wt1 wt2 nbias bbp bbn pulse_former
xmix tp tn vblo bbp bbn rfp rfn 0 mixer
xdrv vdd 0 en rfp rfn vbdrv nbias win outp outn driver

* wire estimates and load
xwbp bbp 0 cparasitic c=10f
xwbn bbn 0 cparasitic c=10f
xwrp rfp 0 cparasitic c=10f
xwrn rfn 0 cparasitic c=10f
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
rload outp outn 100

.options method=trap

.control
set num_threads=1
save v(outp) v(outn) v(bbp) v(bbn) v(vblo) v(vbdrv) v(xdrv.gatep) v(xdrv.gaten) i(vsup) v(vdd) v(xpulse.sqb) v(xpulse.delayn) v(xpulse.topp) v(xpulse.topm)
save v(nbias) v(win) v(xdrv.vbtail) v(xdrv.switch_gate) v(xdrv.common)
save @n.xdrv.xpp.nsg13_lv_nmos[vds] @n.xdrv.xpp.nsg13_lv_nmos[vdss]
save @n.xdrv.xpn.nsg13_lv_nmos[vds] @n.xdrv.xpn.nsg13_lv_nmos[vdss]

* four pulses at code wt, enable rising at 1 ns
* The first pulse goes out with the tail off, and the gap figure takes in
* the opening of the second window.
* pol rises 0.1 ns after the third pulse starts, so that pulse (near 69 ns)
* must still go out on bbp and the fourth (near 101 ns) on bbn. The two
* polarities are compared on the last two pulses, which sit in identical
* windows long after enable.
tran 1p 104n 0 12p

let diff = v(outp)-v(outn)
meas tran pulse_max max diff from=37n to=40n
meas tran pulse_min min diff from=37n to=40n
meas tran inverted_max max diff from=101n to=104n
meas tran inverted_min min diff from=101n to=104n
meas tran gap_max max diff from=10n to=35n
meas tran gap_min min diff from=10n to=35n
meas tran flip_max max diff from=73n to=100n
meas tran flip_min min diff from=73n to=100n
meas tran supply avg i(vsup) from=35n to=67n
meas tran bb_high max v(bbp) from=37n to=40n
meas tran bb_rise when v(bbp)=0.14 rise=1 from=37n to=40n
meas tran bb_fall when v(bbp)=0.14 fall=1 from=37n to=40n
meas tran bbn_high max v(bbn) from=101n to=104n
meas tran bbn_max max v(bbn) from=69n to=72n
meas tran bbp_max max v(bbp) from=101n to=104n
let gate = v(xdrv.gatep)-v(xdrv.gaten)
meas tran gate_max max gate from=37n to=40n
meas tran gate_min min gate from=37n to=40n
meas tran vblo_dc avg v(vblo) from=10n to=30n
meas tran vbdrv_dc avg v(vbdrv) from=10n to=30n
meas tran idle_max max diff from=0.2n to=0.9n
meas tran idle_min min diff from=0.2n to=0.9n

let out_mvpp = (pulse_max-pulse_min)*1e3
let inverted_mvpp = (inverted_max-inverted_min)*1e3
let leakage_db = 20*log10((pulse_max-pulse_min)/(gap_max-gap_min))
let flip_leakage_db = 20*log10((pulse_max-pulse_min)/(flip_max-flip_min))
let ivdd_ma = -supply*1e3
let baseband_ns = (bb_fall-bb_rise)*1e9
let gate_mvpk = (gate_max-gate_min)*500
let disabled_mvpp = (idle_max-idle_min)*1e3
let bb_high_mv = bb_high*1e3
let bbn_high_mv = bbn_high*1e3
let bbn_max_mv = bbn_max*1e3
let bbp_max_mv = bbp_max*1e3
let vblo_v = vblo_dc
let vbdrv_v = vbdrv_dc
print out_mvpp inverted_mvpp leakage_db flip_leakage_db ivdd_ma
print baseband_ns gate_mvpk disabled_mvpp vblo_v vbdrv_v
print bb_high_mv bbn_high_mv bbn_max_mv bbp_max_mv

* envelope and phase by quadrature demodulation against the stand-in tank
* The products are averaged over half a carrier period (125 samples of 1 ps),
* which removes their 8 GHz term and adds only about 40 ps rms to each edge.
linearize v(outp) v(outn)
let carrier_hz = 4e9
let diff = v(outp)-v(outn)
let in_phase = integ(diff*cos(2*pi*carrier_hz*time))
let quadrature = integ(diff*sin(2*pi*carrier_hz*time))
let points = length(time)
let span = 125
let first_i = in_phase[span,points-1] - in_phase[0,points-1-span]
let first_q = quadrature[span,points-1] - quadrature[0,points-1-span]
let env = sqrt(first_i*first_i + first_q*first_q)*4*carrier_hz
let shifted = time[0,points-1-span]
setscale shifted
settype time shifted

meas tran peak_0 max env from=69n to=72n
meas tran peak_1 max env from=101n to=103.8n
let low_0 = 0.1*peak_0
let mid_0 = 0.5*peak_0
let high_0 = 0.9*peak_0
let low_1 = 0.1*peak_1
let mid_1 = 0.5*peak_1
let high_1 = 0.9*peak_1
meas tran rise_low_0 when env=low_0 rise=1 from=69n to=72n
meas tran rise_mid_0 when env=mid_0 rise=1 from=69n to=72n
meas tran rise_high_0 when env=high_0 rise=1 from=69n to=72n
meas tran fall_high_0 when env=high_0 fall=last from=69n to=72n
meas tran fall_mid_0 when env=mid_0 fall=last from=69n to=72n
meas tran fall_low_0 when env=low_0 fall=last from=69n to=72n
meas tran rise_low_1 when env=low_1 rise=1 from=101n to=103.8n
meas tran rise_mid_1 when env=mid_1 rise=1 from=101n to=103.8n
meas tran rise_high_1 when env=high_1 rise=1 from=101n to=103.8n
meas tran fall_high_1 when env=high_1 fall=last from=101n to=103.8n
meas tran fall_mid_1 when env=mid_1 fall=last from=101n to=103.8n
meas tran fall_low_1 when env=low_1 fall=last from=101n to=103.8n

* carrier phase of the fourth pulse against the third, at each one's middle
let centre_0 = (rise_mid_0+fall_mid_0)/2
let centre_1 = (rise_mid_1+fall_mid_1)/2
meas tran i_0 find first_i at=$&centre_0
meas tran q_0 find first_q at=$&centre_0
meas tran i_1 find first_i at=$&centre_1
meas tran q_1 find first_q at=$&centre_1
let norm = sqrt((i_0*i_0+q_0*q_0)*(i_1*i_1+q_1*q_1))
let cosine = (i_0*i_1+q_0*q_1)/norm
let sine = (i_0*q_1-q_0*i_1)/norm

let width_ns = (fall_mid_0-rise_mid_0)*1e9
let rise_ns = (rise_high_0-rise_low_0)*1e9
let fall_ns = (fall_low_0-fall_high_0)*1e9
let width_inverted_ns = (fall_mid_1-rise_mid_1)*1e9
let rise_inverted_ns = (rise_high_1-rise_low_1)*1e9
let fall_inverted_ns = (fall_low_1-fall_high_1)*1e9
let amplitude_step_db = 20*log10(peak_1/peak_0)
let width_step_ns = width_inverted_ns-width_ns
let phase_step_deg = 180/pi*atan(sine/cosine) + 180*(cosine lt 0)
print width_ns rise_ns fall_ns
print width_inverted_ns rise_inverted_ns fall_inverted_ns
print amplitude_step_db width_step_ns phase_step_deg

* window around the third pulse
* The output common mode is the tail current's image. It must lie within 2%
* of its step, against its value at the envelope's 10% point, from 2 ns
* before that point until 0.5 ns after the envelope ends. With a pulse the
* baseband's common mode reaches the pair through the coupling capacitors,
* so the same window is run again with SQ held low and judged at the same
* times.
set envelope_start = "$&rise_low_0"
set envelope_end = "$&fall_low_0"
setplot tran1
let env_start = $envelope_start
let env_end = $envelope_end
let lead_from = env_start-2e-9
let hold_to = env_end+0.5e-9
let common_mode = (v(outp)+v(outn))/2
meas tran cm_off avg common_mode from=50n to=63n
meas tran cm_on find common_mode at=$&env_start
let cm_step = cm_off-cm_on
let cm_error = abs(common_mode-cm_on)
meas tran pulse_lead_error max cm_error from=$&lead_from to=$&env_start
meas tran pulse_hold_error max cm_error from=$&env_end to=$&hold_to
let room_p = @n.xdrv.xpp.nsg13_lv_nmos[vds]-@n.xdrv.xpp.nsg13_lv_nmos[vdss]
let room_n = @n.xdrv.xpn.nsg13_lv_nmos[vds]-@n.xdrv.xpn.nsg13_lv_nmos[vdss]
meas tran room_p_min min room_p from=$&env_start to=$&env_end
meas tran room_n_min min room_n from=$&env_start to=$&env_end
meas tran common_source max v(xdrv.common) from=$&env_start to=$&env_end
meas tran nbias_max max v(nbias) from=60n to=80n
meas tran nbias_min min v(nbias) from=60n to=80n
let cm_step_mv = cm_step*1e3
let pulse_lead_pct = pulse_lead_error/cm_step*100
let pulse_hold_pct = pulse_hold_error/cm_step*100
let headroom_mv = min(room_p_min,room_n_min)*1e3
let common_source_v = common_source
let nbias_window_mv = (nbias_max-nbias_min)*1e3
print cm_step_mv pulse_lead_pct pulse_hold_pct headroom_mv common_source_v
print nbias_window_mv

* the same window without a pulse
alterparam pulse_on=0
reset
tran 1p 80n 0 12p
let env_start = $envelope_start
let env_end = $envelope_end
let lead_from = env_start-2e-9
let hold_to = env_end+0.5e-9
let common_mode = (v(outp)+v(outn))/2
meas tran window_supply avg v(vdd) from=50n to=60n
let win_mid = window_supply/2
meas tran win_open when v(win)=win_mid rise=1 from=60n to=70n
meas tran win_close when v(win)=win_mid fall=1 from=60n to=80n
meas tran tail_off avg common_mode from=50n to=63n
meas tran tail_on find common_mode at=$&env_start
let tail_step = tail_off-tail_on
let tail_10 = tail_off-0.1*tail_step
let tail_90 = tail_off-0.9*tail_step
meas tran on_10 when common_mode=tail_10 fall=1 from=$&win_open
meas tran on_90 when common_mode=tail_90 fall=1 from=$&win_open
meas tran off_90 when common_mode=tail_90 rise=1 from=$&win_close
meas tran off_10 when common_mode=tail_10 rise=1 from=$&win_close
let tail_error = abs(common_mode-tail_on)
let tail_band = 0.02*tail_step
meas tran settled when tail_error=tail_band cross=last from=$&win_open to=$&env_start
meas tran departed when tail_error=tail_band rise=1 from=$&env_end
meas tran lead_error max tail_error from=$&lead_from to=$&env_start
meas tran hold_error max tail_error from=$&env_end to=$&hold_to
meas tran vbtail_rest avg v(xdrv.vbtail) from=50n to=63n
meas tran vbtail_start find v(xdrv.vbtail) at=$&env_start
let vbtail_error = abs(v(xdrv.vbtail)-vbtail_rest)
meas tran vbtail_kick max vbtail_error from=60n to=80n
let ramp_on_ns = (on_90-on_10)*1e9
let ramp_off_ns = (off_10-off_90)*1e9
let open_ns = (settled-win_open)*1e9
let settle_lead_ns = (env_start-settled)*1e9
let hold_ns = (departed-env_end)*1e9
let lead_error_pct = lead_error/tail_step*100
let hold_error_pct = hold_error/tail_step*100
let vbtail_kick_mv = vbtail_kick*1e3
let vbtail_start_pct = abs(vbtail_start-vbtail_rest)/vbtail_rest*100
print ramp_on_ns ramp_off_ns open_ns settle_lead_ns hold_ns
print lead_error_pct hold_error_pct vbtail_kick_mv vbtail_start_pct
alterparam pulse_on=1

* width at codes 0, 4 and 7, enabled from the start so that nbias has settled
* The chain (sqb rising to delayn falling) and the gate output are printed
* beside the output, to tell the drift of the chain from that of the gates
* and of the envelope.
alterparam enable_at_start=1
alterparam window_at_start=1
foreach code 0 4 7
  alterparam wt=$code
  reset
  tran 12p 9n 0 12p
  meas tran code_supply avg v(vdd) from=1n to=4n
  let code_mid = code_supply/2
  meas tran chain_start when v(xpulse.sqb)=code_mid rise=1 from=4n
  meas tran chain_end when v(xpulse.delayn)=code_mid fall=1 from=4n
  meas tran gate_rise when v(xpulse.topp)=code_mid rise=1 from=4n
  meas tran gate_fall when v(xpulse.topp)=code_mid fall=1 from=4n
  let chain_ns_wt$code = (chain_end-chain_start)*1e9
  let gate_ns_wt$code = (gate_fall-gate_rise)*1e9
  print chain_ns_wt$code gate_ns_wt$code
  let diff = v(outp)-v(outn)
  let mag = abs(diff)
  meas tran code_peak max mag from=5n to=8n
  let code_half = code_peak/2
  meas tran code_rise when mag=code_half rise=1 from=5n to=8n
  meas tran code_fall when mag=code_half fall=last from=5n to=8n
  let width_ns_wt$code = (code_fall-code_rise+125p)*1e9
  print width_ns_wt$code
end
.endc

.end
