quietpulse VCO start-up from enable
.param ft=8 wt=4 polarity=0
.include benches/harness.spice
.include benches/enable.spice
.include cells/quietpulse.spice
.options method=trap

* The run ends before the driver's first window opens (about 28.5 ns after EN
* at tt, earlier on a fast carrier), so the final amplitude and supply current
* are taken over 17 to 27 ns.

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) i(l.xdut.xcoil.l1) i(l.xdut.xcoil.l2) i(vsense) v(outp) v(outn) v(xdut.nbias) v(ibias)
tran 1p 27n 0 12p
let tank = v(xdut.tp) - v(xdut.tn)
let itail = i(l.xdut.xcoil.l2) - i(l.xdut.xcoil.l1)
let isupply = i(vsense)
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let nbias = v(xdut.nbias)
let reference = v(ibias)
set wr_singlescale
set wr_vecnames
wrdata vco.txt tank itail isupply out cm nbias reference
.endc
.end
