Wake timer slow at ss_cold
==========================

The first wake timer was ramped by a single 0.8u by 0.5u NMOS on the IBIAS
diode, meant to carry a fifth of IBIAS. The narrow device did not keep that
ratio: the timer fell at 8.6 mV/ns at tt but 6.2 mV/ns at ss_cold, so boost
lasted 93 ns after PD there against 72 ns at tt (scratch copy of the wake
deck saving every node, schematic). At ss_cold the wake bench gave
wake_ns = 93.5, set by the end of boost (``signoff sim benches/blocks.toml
wake --corner ss_cold``, schematic).

Fix: the ramp current comes from five devices of the diode's own size in
series. With the same timer capacitor the wake bench gave 76.4 ns at ss_cold,
now counting the supply current's return to idle as well.
