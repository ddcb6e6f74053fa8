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
* the charge of benches/enable.spice again after the second rise.
.param k={en_again}
Ikickp 0 xdut.tp pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0
+ {k} 0 {k+1p} 32u {k+50p} 32u {k+51p} 0 {k+300p} 0 {k+301p} 32u {k+350p} 32u {k+351p} 0
+ {k+600p} 0 {k+601p} 32u {k+650p} 32u {k+651p} 0 {k+900p} 0 {k+901p} 32u {k+950p} 32u {k+951p} 0)
Ikickn xdut.tn 0 pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0
+ {k} 0 {k+1p} 32u {k+50p} 32u {k+51p} 0 {k+300p} 0 {k+301p} 32u {k+350p} 32u {k+351p} 0
+ {k+600p} 0 {k+601p} 32u {k+650p} 32u {k+651p} 0 {k+900p} 0 {k+901p} 32u {k+950p} 32u {k+951p} 0)
Ikick_first 0 xdut.xprescaler.xfirst.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0
+ {k} 0 {k+1p} 1.6u {k+1n} 1.6u {k+1.001n} 0)
Ikick_second 0 xdut.xprescaler.xsecond.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0
+ {k} 0 {k+1p} 1.6u {k+1n} 1.6u {k+1.001n} 0)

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
