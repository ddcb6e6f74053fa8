* EN at t = 0, PD low, and the start-up kicks

VEN en_source 0 pulse(0 {vdd} 0 50p 50p 1 2)
Ren en_source en 1k
VPD pd_source 0 0
Rpd pd_source pd 1k

* start-up kicks
* The devices are silent, so 1.6 fC pushed into tp and pulled from tn leaves
* 1 mV across the 1.58 pF tank. An .ic on the tank would also force a DC
* current through the coil and store several times that energy. The charge is
* pushed four times over the first 0.9 ns, because a kick that comes before the
* tail conducts dies with the tank in about 0.45 ns. Current pulses carry it,
* because a source behind 1 fF adds a branch on which the solver once stalled
* with "timestep too small".
Ikickp 0 xdut.tp pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0)
Ikickn xdut.tn 0 pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0)

* The CML dividers are exactly symmetric and would sit balanced in the same
* way. 1.6 fC pushed into one side of each master latch over the first 1 ns
* leaves about 1 mV of offset while the tails turn on.
Ikick_first 0 xdut.xprescaler.xfirst.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)
Ikick_second 0 xdut.xprescaler.xsecond.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)
