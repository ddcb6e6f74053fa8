quietpulse wake from power-down with EN low
.param ft=8 wt=4 polarity=0
.include benches/harness.spice

* EN low, PD falling at 20 ns
VEN en_source 0 0
Ren en_source en 1k
VPD pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rpd pd_source pd 1k

.include cells/quietpulse.spice

* The tank stays off, so gear and a long step are safe here.
.options method=gear

.control
set num_threads=1
save v(xdut.nbias) v(xdut.vblo) v(xdut.vbclk) v(xdut.vbdrv) v(xdut.xformer.starve) i(vsense)
tran 0.1n 520n 0 0.5n

* current before the wake
meas tran pd_current avg i(vsense) from=10n to=20n
let pd_current_ua = pd_current*1e6
echo "pd_current_ua = $&pd_current_ua"

* last time each line leaves its band
* The final value is the mean of the last 100 ns. The wake time is the whole
* run after PD if a line has not settled there (its two halves differ by more
* than a quarter of its band), ends below 0.1 V, or was not held away from its
* final value by PD. The measures are cleared after each line, so a failed
* one stops the deck rather than lending the last line's value.
let run_ns = 500
let wake_ns = 0
let unsettled = 0
foreach line nbias vblo vbclk vbdrv xformer.starve
  meas tran final avg v(xdut.$line) from=420n to=520n
  meas tran early avg v(xdut.$line) from=420n to=470n
  meas tran late avg v(xdut.$line) from=470n to=520n
  meas tran start find v(xdut.$line) at=20n
  let band = 0.01*abs(final)
  if band lt 2m
    let band = 2m
  end
  if abs(late - early) gt band/4
    let unsettled = 1
  end
  if final lt 0.1
    let unsettled = 1
  end
  if abs(final - start) lt 10*band
    let unsettled = 1
  end
  let outside = (abs(v(xdut.$line) - final) gt band)*(time gt 20.05n)
  let line_ns = vecmax(outside*time)*1e9 - 20
  if line_ns gt wake_ns
    let wake_ns = line_ns
  end
  echo "line $line final $&final wake $&line_ns ns"
  unlet final early late start
end

* supply current back at its idle value, with every wake copy off
meas tran final avg i(vsense) from=420n to=520n
let band = 0.01*final
let outside = (abs(i(vsense) - final) gt band)*(time gt 20.05n)
let supply_ns = vecmax(outside*time)*1e9 - 20
if supply_ns gt wake_ns
  let wake_ns = supply_ns
end
if final lt 1m
  let unsettled = 1
end
let idle_ma = final*1e3
echo "supply final $&idle_ma mA wake $&supply_ns ns"
unlet final
if unsettled gt 0
  let wake_ns = run_ns
end
echo "wake_ns = $&wake_ns"
.endc
.end
