Tail settles late after the window opens
========================================

With the window opening 5.5 ns ahead of the envelope, the tail must settle
within 3.5 ns of win. The output block bench with SQ held low gives 3.6 ns
at tt, 3.7 ns at ff_lowv_hot_bcs and ff_lowv_hot_wcs, 4.1 ns at ss_hot and
4.35 ns at ss_cold_bcs, and 2.85 ns at ff_cold (``signoff sim
benches/blocks.toml output_block``, open_ns).

Cause: the tail runs in triode, so the switch's resistance counts until its
gate reaches VDD, and at 1.08 V the starved pull-up slows over the last
0.15 V. The starving current also rises by 22% from ss to ff_cold, and the
10 to 90% ramp, which must stay at least 1 ns at ff_cold (1.14 ns), is 1.6 ns
at ss_cold_bcs.

Tried: a follower that lifts the switch gate to the edge of conduction in
about 0.4 ns, which stays. A pull-up
on a fixed delay after win came too early at ff_cold, where it cut the ramp
to 0.82 ns, and too late at ss. A pull-up triggered by the switch gate's own
level latched the switch on with the window closed in its first form, and
once gated it fired at about 0.93 V at ss_hot, too late to gain anything. A
diode clamp on the switch gate took the ramp current from about 0.6 V and
slowed every corner.

Fix: none yet. The macro's own lead (5.5 to 6.2 ns over the corners) decides
the margin, and the window timing of div32 is needed to judge it.
