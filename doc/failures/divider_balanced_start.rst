Second CML divider sat balanced
===============================

In the first divider_block run (schematic, tt) the second divide-by-2 never
toggled. The
simulator's devices make no noise and the divider is exactly symmetric, so
both latches stayed at their balanced point while the clock ran.

Fix: one master load in each CML divider is drawn 4% longer (85 um against
82 um of rsil). The offset decides the first state and is small against the
0.5 V swing. Any bench without mismatch relies on it to start, so it must not
be removed as a tidy-up.
