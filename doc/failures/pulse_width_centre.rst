Pulse width centred too short
=============================

The pulse former was sized in its block bench, where the width was read from
a running maximum of the output over half a carrier period. In the whole macro,
read at half of the analytic envelope by the trim bench, the same chain gave
0.65 ns at code 1 and 0.93 ns at code 6 at tt, so the width code ran out at the
ff corners (the trim needed code 11 there) and at one mismatch sample at tt.

Fix: the ramp MIMs went from 2.77 um to 3.6 um square and the three binary
width MIMs grew by 24% in area. At ff, -40 C the trim then reads 0.79 ns at
code 1 and 1.03 ns at code 6 and picks code 5 (trim bench, schematic, with
3.77 um ramps), and the steps are about 0.05 ns at ff and 0.08 ns at ss.
