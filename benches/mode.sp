quietpulse power-down and wake while sending pulses
.param ft=8 wt=4 polarity=0
.include benches/harness.spice
.include cells/quietpulse.spice
.options method=trap

* mode sequence
* PD rises 58 ns after EN, while SQ is low after the first pulse, and EN falls
* inside the power-down. PD falls with EN low, and EN rises again one wake time
* later.
.param pd_rise=58n en_fall=68n pd_fall=84n wake=120n
.param en_again={pd_fall+wake}
.csparam stop_time={pd_fall+wake+40n}
VEN en_source 0 pwl(0 0 50p {vdd} {en_fall} {vdd} {en_fall+50p} 0 {en_again} 0 {en_again+50p} {vdd})
Ren en_source en 1k
VPD pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise+50p} {vdd} {pd_fall} {vdd} {pd_fall+50p} 0)
Rpd pd_source pd 1k

* start-up kicks after each EN rise
* The tank and the CML latches have died out while EN was low, so both get
* the charge of benches/enable.spice again, spread over the turn-on window.
Vkickp kick_p 0 pwl(0 0 50p 1.6 300p 1.6 350p 3.2 600p 3.2 650p 4.8 900p 4.8 950p 6.4
+ {en_again} 6.4 {en_again+50p} 8 {en_again+300p} 8 {en_again+350p} 9.6
+ {en_again+600p} 9.6 {en_again+650p} 11.2 {en_again+900p} 11.2 {en_again+950p} 12.8)
Ckickp kick_p xdut.tp 1f
Bkickn kick_n 0 v=-v(kick_p)
Ckickn kick_n xdut.tn 1f
Vkick_divider kick_divider 0 pwl(0 0 1n 1.6 {en_again} 1.6 {en_again+1n} 3.2)
Ckick_first kick_divider xdut.xprescaler.xfirst.master_p 1f
Ckick_second kick_divider xdut.xprescaler.xsecond.master_p 1f

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(divout) i(vsense) v(pd) v(en)
tran 1p $&stop_time 0 4p
let tank = v(xdut.tp) - v(xdut.tn)
let out = v(outp) - v(outn)
let isupply = i(vsense)
let enable = v(en)
let powerdown = v(pd)
set wr_singlescale
set wr_vecnames
wrdata mode.txt tank out divout isupply enable powerdown
.endc
.end
