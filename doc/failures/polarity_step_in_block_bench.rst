Polarity step in the output_block bench from nbias settling
===========================================================

The output_block bench first compared a POL = 0 pulse near 37 ns with a
POL = 1 pulse near 69 ns. At tt (schematic) the two came out 0.01 to 0.06 ns
apart in width, depending on the gate sizes tried, and the chain's delay from
sqb to delayn was 24 ps longer for the second pulse. With POL held low the
pulse near 69 ns came out with the same width as the POL = 1 pulse, so the
step was not the polarity's.

The bench feeds nbias from a bare diode, which carries the driver's large
tail mirror, so nbias settles over tens of nanoseconds after EN and the chain's
delay still moves between 37 and 69 ns. In the whole macro nbias comes from
its buffer, and the trim bench's final run at tt puts the POL = 0 pulse near
33.9 ns and the POL = 1 pulse near 65.8 ns only 0.002 ns apart in width.

Fix: the bench now runs to 104 ns and compares the pulses near 69 ns
(POL = 0) and 101 ns (POL = 1). POL rises 0.1 ns after the 69 ns pulse starts,
which also shows that the held polarity does not move inside a pulse.
