Wake copy of the vblo divider on during power-down
==================================================

The first wake timer drove the replica copies from the timer alone, and the
timer sits at VDD while PD is high. The copy of the vblo divider has its own
PMOS top switch, which was then on, so the macro drew 745 uA with PD high
(``signoff sim benches/blocks.toml wake --corner tt``, pd_current_ua,
schematic). The other copies drew nothing, because their mirrors follow nbias,
which is clamped.

Fix: boost is the AND of the timer and not PD, so every copy is off during
power-down and only the time after PD falls is boosted.
