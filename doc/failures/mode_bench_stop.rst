Mode bench ended before the pulse after the wake
================================================

The first mode bench ran a fixed 240 ns. With PD falling at 84 ns and EN
rising 120 ns later, the first pulse after the wake came at 237.8 ns (tt,
schematic), inside the 2 ns that the measurement keeps clear of the record's
end, so the bench reported no pulse after the wake.

Fix: the deck takes its stop time from its own sequence, 40 ns after EN rises
again (.csparam stop_time), so a change of the wake time moves the end with
it.
