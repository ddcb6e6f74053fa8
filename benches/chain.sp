quietpulse whole chain at FT = 8, WT = 4
.param ft=8 wt=4 polarity=0
.include benches/harness.spice
.include benches/enable.spice
.include cells/quietpulse.spice
.options method=trap

* DIVOUT's second fall ends the run. 40 ns after EN DIVOUT is high between
* its two falls at every corner.
.csparam divout_low={0.1*vdd}

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(divout) v(outp) v(outn) v(vdd) i(vsense)
stop when time gt 40n when v(divout) lt $&divout_low
tran 1p 56n 0 12p
let tank = v(xdut.tp) - v(xdut.tn)
let out = v(outp) - v(outn)
let supply = v(vdd)
let isupply = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata chain.txt tank out divout supply isupply
.endc
.end
