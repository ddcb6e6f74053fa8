* quietpulse pins, sources and loads
* Decks set .param ft and wt before this file.

* supply through its own resistance, sensed at the pin
VVDD vdd_source 0 {vdd}
Rsupply vdd_source vdd_sense 0.2
Vsense vdd_sense vdd 0

* bias current from the chip's reference
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg

* enable at t = 0 and code bits, all through 1 kohm with 50 ps edges
VEN en_source 0 pulse(0 {vdd} 0 50p 50p 1 2)
Ren en_source en 1k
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
VVTUNE vtune_source 0 0.6
Rvtune vtune_source vtune 1k

* loads
Rload outp outn 100
Cdivout divout 0 2p

XDUT vdd 0 ibias en vtune ft3 ft2 ft1 ft0 wt2 wt1 wt0 outp outn divout quietpulse

* start-up kick
* 1.6 fC pushed into tp and pulled from tn as EN rises leaves 1 mV across the
* 1.58 pF tank, because the devices are silent. An .ic on the tank would also
* force a DC current through the coil and store several times that energy.
Vkickp kick_p 0 pwl(0 0 50p 1.6)
Vkickn kick_n 0 pwl(0 0 50p -1.6)
Ckickp kick_p xdut.tp 1f
Ckickn kick_n xdut.tn 1f

* The CML dividers are exactly symmetric and would sit balanced in the same
* way. 1.6 fC pushed into one side of each master latch over the first 1 ns
* leaves about 1 mV of offset while the tails turn on.
Vkick_divider kick_divider 0 pwl(0 0 1n 1.6)
Ckick_first kick_divider xdut.xprescaler.xfirst.master_p 1f
Ckick_second kick_divider xdut.xprescaler.xsecond.master_p 1f
