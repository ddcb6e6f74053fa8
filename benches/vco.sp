quietpulse VCO start-up from enable
.param ft=8 wt=4
.include benches/harness.spice
.include cells/quietpulse.spice
.options method=trap

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) i(l.xdut.xcoil.l1) i(l.xdut.xcoil.l2)
tran 1p 80n 0 4p
let tank = v(xdut.tp) - v(xdut.tn)
let itail = i(l.xdut.xcoil.l2) - i(l.xdut.xcoil.l1)
set wr_singlescale
set wr_vecnames
wrdata vco.txt tank itail
.endc
.end
