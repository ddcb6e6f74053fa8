Slow DIVOUT edges
=================

The first DIVOUT buffer gave 1.6 ns edges into the 2 pF load at ss_hot (a
scratch run of div32 alone, schematic, not kept), which
would blur the trim program's period reading.

Fix: a three-inverter buffer tapered by about five, ending at 12 um / 24 um.
The edge is now 0.88 ns (10 to 90%) at ss_hot in the same kind of scratch run.
