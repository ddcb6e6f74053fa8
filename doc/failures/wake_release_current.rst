Wake time lengthened by the release gate
========================================

The first release gate was a plain inverter on the timer followed by a
latch of short devices. Its input edge follows the timer at about 8 mV/ns,
so the latch's input dwelt for several nanoseconds near its threshold, and
its crowbar current kept the supply outside the wake deck's 1% band until
the latch flipped. The wake row went from 78.8 ns to 91.1 ns at tt
(``signoff sim signoff/quietpulse.toml wake --corner tt``, schematic).

Fix: the timer drives the latch gate directly through long devices (1.5 by
1 um and 0.5 by 1 um), which draw little on the ramp, and the latch's own
feedback makes the edge. The wake row is then 87.1 ns at tt and 89.6 ns
at ss_hot. What is left over boost's end is the release itself, which the
wake now includes, since run cannot rise before it.
