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
* tail conducts dies with the tank in about 0.45 ns.
Vkickp kick_p 0 pwl(0 0 50p 1.6 300p 1.6 350p 3.2 600p 3.2 650p 4.8 900p 4.8 950p 6.4)
Vkickn kick_n 0 pwl(0 0 50p -1.6 300p -1.6 350p -3.2 600p -3.2 650p -4.8 900p -4.8 950p -6.4)
Ckickp kick_p xdut.tp 1f
Ckickn kick_n xdut.tn 1f

* The CML dividers are exactly symmetric and would sit balanced in the same
* way. 1.6 fC pushed into one side of each master latch over the first 1 ns
* leaves about 1 mV of offset while the tails turn on.
Vkick_divider kick_divider 0 pwl(0 0 1n 1.6)
Ckick_first kick_divider xdut.xprescaler.xfirst.master_p 1f
Ckick_second kick_divider xdut.xprescaler.xsecond.master_p 1f
