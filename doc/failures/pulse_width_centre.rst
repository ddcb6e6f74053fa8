Pulse width centred too short
=============================

The pulse former was sized in its block bench, where the width was read from
a running maximum of the output over half a carrier period. In the whole macro,
read at half of the analytic envelope by the trim bench (schematic), the same
chain gave
0.65 ns at code 1 and 0.93 ns at code 6 at tt, so the width code ran out at the
ff corners (the trim needed code 11 there) and at one mismatch sample at tt.

Fix: the ramp MIMs went from 2.77 um to 3.6 um square and the three binary
width MIMs grew by 24% in area. In the whole sign-off run (trim bench,
schematic) the readings at 1.2 V and 27 C are 0.85 and 1.23 ns at codes 1 and
6 for tt process, 0.74 and 1.01 ns for ff and 1.03 and 1.46 ns for ss, and the
trim picks codes 3, 6 and 1. The steps are about 0.05 ns at ff and 0.088 ns
at ss, which is over the 0.08 ns of design review R10.

The chain has since been reworked against its drift after trim, and its code
range re-centred with it (see Pulse width drifted from its trim point).
