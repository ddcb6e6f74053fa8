nbias jumps when EN rises
=========================

When EN closes the drain switches, every tail leaves triode and gives about a
third of its channel charge to nbias. With about 14 pF of tail gate on the
one-unit IBIAS diode, nbias rose by 72 mV within 1 ns of EN and was still
8 mV high 39 ns later (scratch copy of the vco deck with nbias saved, tt,
schematic). The tails surged with it. In the vco bench at tt the supply
current only came within 5% of its final value 43.7 ns after EN, and the tank
amplitude overshot its final value by 33% (``signoff sim
signoff/quietpulse.toml vco --corner tt`` with the first cut's bias cell and
the settling figures added to the bench, schematic).

Fix: nbias is now driven by a buffer in the bias cell whose DC value is still
the IBIAS diode's. A 40-unit shunt diode on nbias carries 2 mA and takes the
kick away in about 0.7 ns. A PMOS source feeds it, and a tail-less error
amplifier that compares nbias with the diode's voltage drives the PMOS gate,
with a 0.6 pF MIM as the dominant pole. The first sizing of the amplifier
had an offset of 2.6 mV sigma (bias_loop bench, 20 samples at tt), half of it
from a small PMOS mirror. With the mirror at 12 um by 1 um it is 1.9 mV.

With the buffer, nbias still peaks 22 to 59 mV above the diode for about a
nanosecond, but the supply current is within 5% of its final value 6.0 to
7.3 ns after EN and the tank amplitude overshoots by 0.99 to 1.29% at the five
corners and ss_cold_bcs (vco bench in ``make signoff``, schematic with the
extracted core). The vco bench prints both figures (settle_ns,
overshoot_pct), and the bias_loop bench prints the buffer's phase margin,
73.9 to 79.8 degrees. All three are rows of the sign-off.
