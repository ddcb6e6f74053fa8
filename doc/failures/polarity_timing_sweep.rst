POL timing sweep off its sampling point
=======================================

The polarity bench moves a POL edge across the point where the pulse
former's flip-flop samples it, once rising and once falling at each offset,
and reads from the next pulse whether the new value was taken. Setup is how
long before DIVOUT falls POL must have changed to be taken, and hold how long
after DIVOUT falls it must stay to keep the old value. Both are given about
DIVOUT's fall, so a negative hold means that POL may already change that long
before DIVOUT falls.

What we saw
-----------

The first bench placed its POL edges at fixed offsets (plus or minus 0.8 ns
in 50 ps steps) about where it expected DIVOUT to fall, 0.6 ns after the
16th clock period from EN. At tt it found the sampling point 0.42 ns before
DIVOUT's edge. At ss_cold and ff_hot (``signoff sim benches/blocks.toml
polarity``, schematic) it stopped without figures. At ff_hot the far edges
were not all taken on the right side, and at ss_cold no edge was left
untaken, which the setup search met as an empty list and raised a ValueError
rather than a measurement error (design review, R41).

The first centred run at tt (50 ps steps) then gave a setup of 402.8 ps and
a hold of -402.6 ps, a window of well under a picosecond. Read per direction,
the same run showed a rising POL refused at 402.6 ps before DIVOUT's fall
while a falling one was taken at 402.8 ps.

Cause
-----

DIVOUT does not fall where the fixed guess put it. It first falls 0.69 ns
after EN plus 16 clock periods at tt, 2.36 ns at ss_cold and 0.39 ns at
ff_hot, so at ss_cold every POL edge came before the sampling point. The
far-edge check was also taken about DIVOUT's edge rather than about the
sampling point. It called every edge more than about 0.3 ns before DIVOUT
far, and at ff_hot the rising POL is sampled 0.33 ns before DIVOUT.

The flip-flop needs 40 to 80 ps more setup for a rising POL than for a
falling one. The search pooled both directions, so the falling edge's answer
stood in for the rising one, and the setup came out up to one step short.

Fix
---

The bench now runs a short probe first (the same deck with POL held low,
through DIVOUT's second fall, about 54 ns). It takes DIVOUT's second fall and
the falling edge of SQ next to it, and centres the sweep on SQ's fall, which
the flip-flop's pass gate follows within two inverters. We use the second fall
because the first count after EN can take 32 or 33 clock edges. The offsets
are 10 ps apart within 100 ps of SQ's fall and 50 ps apart out to 300 ps,
each tried rising and falling (58 POL edges, 1.9 us). Edges more than 250 ps
from SQ's fall must all agree, and a direction with no edge taken, or none
refused, fails as a measurement error, as does a sweep that does not reach
past that distance on both sides. Setup and hold are found for each
direction and the worse of the two is printed.

Results
-------

The figures below come from ``signoff sim benches/blocks.toml polarity
--corner NAME --samples 0`` (schematic of bias, div32, pulse_former and
mixer, with an ideal-edged 1 GHz clock through an inverter), one run per
corner. Offsets are from DIVOUT's fall, and DIVOUT's fall is given after
EN plus 48 clock periods.

=================================  ==============  ==============  ==============
Figure                             tt              ss_cold         ff_hot
=================================  ==============  ==============  ==============
DIVOUT fall after reference        692.5 ps        2407.8 ps       370.9 ps
SQ falls before DIVOUT             429.9 ps        662.5 ps        320.9 ps
Rising POL sampled between         -442 / -432 ps  -675 / -665 ps  -333 / -323 ps
Falling POL sampled between        -393 / -383 ps  -596 / -586 ps  -293 / -284 ps
Setup (pol_setup_ps)               442.4 ps        675.4 ps        332.7 ps
Hold (pol_hold_ps)                 -383.2 ps       -586.3 ps       -283.6 ps
CPU time of the run                1313 s          1282 s          1230 s
=================================  ==============  ==============  ==============

The worst of the three corners is a setup of 675 ps (ss_cold) and a hold of
-284 ps (ff_hot), so POL must be steady from 0.68 ns to 0.28 ns before
DIVOUT falls. POL changed on DIVOUT's rising edge is 16 ns away from this
window at every corner. The rising POL is sampled up to 13 ps before SQ's
fall and the falling POL 28 to 76 ps after it, at all three corners.
