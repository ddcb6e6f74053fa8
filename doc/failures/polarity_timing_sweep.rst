POL timing sweep off its sampling point
=======================================

The polarity bench places its POL edges at fixed offsets (plus or minus
0.8 ns in 50 ps steps) about where it expects DIVOUT to fall, 0.6 ns after
the 16th clock edge. At tt it found the sampling point 0.42 ns before
DIVOUT's edge. At ss_cold and ff_hot (``signoff sim benches/blocks.toml
polarity``, schematic) it stopped without figures: at ff_hot the far edges
were not all taken on the right side, and at ss_cold no edge was left
untaken, which the setup search met as an empty list and raised a ValueError
rather than a measurement error.

Not yet fixed. The sweep should be centred on DIVOUT's edge as simulated
(a first short run), and an empty side of the sweep should fail as a
measurement error.
