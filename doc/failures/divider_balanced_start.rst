Second CML divider sat balanced
===============================

In the first divider_block run (schematic, tt) the second divide-by-2 never
toggled. The simulator's devices make no noise and the divider is exactly
symmetric, so both latches stayed at their balanced point while the clock ran.

The first fix drew one master load in each CML divider 4% longer. That put an
offset into the product for the sake of the simulator (design review R12), so
it was taken out again and both dividers are now exactly symmetric.

Fix: the benches start the dividers the way they start the tank. As EN rises,
a ramp of 1.6 V through 1 fF pushes 1.6 fC into one output of each master
latch over 1 ns. That leaves about 1 mV of offset while the tails turn on,
which the latches regenerate. The kick sits in the start-up kick section of
the whole-macro harness and in the divider_block bench, and any new bench that
holds a CML divider needs the same kick. A real part starts from its own
mismatch and noise.
