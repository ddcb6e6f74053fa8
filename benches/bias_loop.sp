quietpulse nbias buffer: loop gain, enable kick and reference step

* supply, reference current and its step
* IBIAS steps by 10% at 30 ns with a 100 ps edge. nbias must follow vref
* without ringing, which shows the buffer's loop is stable with its real load.
VVDD vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg
ISTEP vdd_source ibias pulse(0 5u 30n 100p 100p 1 2) ac 1u

* enable at 1 ns through 1 kohm
VEN en_source 0 pwl(0 0 1n 0 1.05n {vdd})
Ren en_source en 1k
VWT0 wt_source 0 {vdd}
Rwt0 wt_source wt0 1k
Rwt1 wt_source wt1 1k
Rwt2 0 wt2 1k
VSQ sq_source 0 0
Rsq sq_source sq 1k
Rpol sq_source pol 1k
Rpd sq_source pd 1k

* everything that hangs on nbias
* The VCO pair is replaced by a resistor that puts its common source near
* 0.5 V at 10 mA, and the tank by its DC level through the coil's halves.
Xbias vdd 0 ibias en pd tail nbias vblo vbclk vbdrv run bias
Rpair vdd tail 70
Rtank_p vdd tp 1.52
Rtank_n vdd tn 1.52
Xprescaler vdd 0 run tp tn nbias vbclk ck prescaler
Cck ck 0 10f
Xformer vdd 0 run sq pol wt0 wt1 wt2 nbias bbp bbn pulse_former
Xmixer tp tn vblo bbp bbn rfp rfn 0 mixer
* the driver's window stays closed; its tail hangs on its own line
Xdriver vdd 0 run rfp rfn vbdrv nbias win outp outn driver
Rwin win 0 1k
Rload outp outn 100

.control
set num_threads=1
save v(nbias) v(ibias)

ac dec 20 100k 10G
let gain = db(v(nbias)/v(ibias))
meas ac gain_peak max gain
meas ac gain_dc find gain at=1e6
let bandwidth_level = gain_dc - 3
meas ac corner_hz when gain=bandwidth_level fall=1
let peaking = gain_peak - gain_dc
let bandwidth_mhz = corner_hz/1e6
echo "peaking_db = $&peaking"
echo "bandwidth_mhz = $&bandwidth_mhz"

* loop gain from the closed loop
* vref reaches only the amplifier's other input, so nbias = A (vref - nbias)
* and the loop gain is A = H / (1 - H) with H = nbias / vref.
let follow = v(nbias)/v(ibias)
let loop = follow/(1 - follow)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac loop_dc_db find loop_db at=1e6
let phase_margin = 180 + unity_deg
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_mhz = $&unity_mhz"
echo "loop_gain_db = $&loop_dc_db"

tran 2p 60n 0 20p
let offset = v(nbias) - v(ibias)
meas tran kick max offset from=1n to=10n
meas tran before avg v(nbias) from=25n to=30n
meas tran after avg v(nbias) from=55n to=60n
meas tran reference_before avg v(ibias) from=25n to=30n
meas tran reference_after avg v(ibias) from=55n to=60n
meas tran highest max v(nbias) from=30n to=55n
meas tran offset_end avg offset from=55n to=60n
let step = after - before
let step_mv = step*1e3
let overshoot_pct = 100*(highest - after)/step
let follow_pct = 100*step/(reference_after - reference_before)
let kick_mv = kick*1e3
let offset_mv = offset_end*1e3
let settle_level = after - 0.02*step
meas tran settled when v(nbias)=settle_level rise=1 from=30n
let settle_ns = settled*1e9 - 30
echo "kick_mv = $&kick_mv"
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "follow_pct = $&follow_pct"
echo "settle_ns = $&settle_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
