quietpulse whole chain at FT = 8, WT = 4
.param ft=8 wt=4 polarity=0
.include benches/harness.spice
.include benches/enable.spice
.include cells/quietpulse.spice
.options method=trap

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(divout) v(outp) v(outn) v(vdd) i(vsense)
tran 1p 76n 0 4p
let tank = v(xdut.tp) - v(xdut.tn)
let out = v(outp) - v(outn)
let supply = v(vdd)
let isupply = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata chain.txt tank out divout supply isupply
.endc
.end
