* quietpulse pins, sources and loads
* Decks set .param ft, wt and polarity before this file, and drive EN and PD
* themselves (benches/enable.spice).
* polarity = 1 holds POL high from 40 to 58 ns only, so the falling SQ edge near
* 50 ns samples a 1 and the edges before and after it sample a 0. A flip-flop
* on the wrong edge, or a latch open while SQ is high, then sends the second
* pulse with the first one's polarity.

* supply through its own resistance, sensed at the pin
VVDD vdd_source 0 {vdd}
Rsupply vdd_source vdd_sense 0.2
Vsense vdd_sense vdd 0

* bias current from the chip's reference
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg

* code bits and POL, all through 1 kohm
VFT3 ft3_source 0 {vdd*(floor(ft/8)-2*floor(ft/16))}
VFT2 ft2_source 0 {vdd*(floor(ft/4)-2*floor(ft/8))}
VFT1 ft1_source 0 {vdd*(floor(ft/2)-2*floor(ft/4))}
VFT0 ft0_source 0 {vdd*(ft-2*floor(ft/2))}
Rft3 ft3_source ft3 1k
Rft2 ft2_source ft2 1k
Rft1 ft1_source ft1 1k
Rft0 ft0_source ft0 1k
VWT2 wt2_source 0 {vdd*(floor(wt/4)-2*floor(wt/8))}
VWT1 wt1_source 0 {vdd*(floor(wt/2)-2*floor(wt/4))}
VWT0 wt0_source 0 {vdd*(wt-2*floor(wt/2))}
Rwt2 wt2_source wt2 1k
Rwt1 wt1_source wt1 1k
Rwt0 wt0_source wt0 1k
* POL's edges take 200 ps and a held POL is a plain level. Its breakpoints
* once stopped the reading and final runs at 58 ns with "timestep too small",
* and the sampling edge near 50 ns is 8 ns or more from either POL edge.
.if (polarity == 1)
VPOL pol_source 0 pwl(0 0 40n 0 40.2n {vdd} 58n {vdd} 58.2n 0)
.else
VPOL pol_source 0 0
.endif
Rpol pol_source pol 1k
VVTUNE vtune_source 0 0.6
Rvtune vtune_source vtune 1k

* loads
Rload outp outn 100
Cdivout divout 0 2p

XDUT vdd 0 ibias en pd pol vtune ft3 ft2 ft1 ft0 wt2 wt1 wt0 outp outn divout quietpulse
