Wake copy of vbdrv off by 5.6 mV
================================

The first copies of the replica legs used one wide rsil in place of several
of the leg's own resistors (vbdrv's copy had w=4u against the leg's 0.5u, at
the same length). A wide rsil is not an exact multiple of a narrow one, so
while boost was high vbdrv sat at 0.9486 V against 0.9430 V once the copy was
cut off, at ff_cold. The release then left vbdrv outside its 1% band and it
came back with the leg's own slow time constant. The wake bench gave
wake_ns = 92.0 at ff_cold with vbdrv last outside its band 75.0 ns after PD
(``signoff sim benches/blocks.toml wake --corner ff_cold``, schematic, with a
scratch copy of the deck saving every node for the voltages).

Fix: every copy is built from the leg's own units, eight 0.5u by 427u rsil for
vbdrv, four of each divider resistor for vblo and two for vbclk. In the same
bench vbdrv was then inside its band 43.1 ns after PD at ff_cold.
