Prescaler lost its count after enable at ss_hot
===============================================

In the first whole-macro runs (chain and trim benches at ss_hot, schematic)
the divider miscounted for about 25 ns after EN
at ss_hot. DIVOUT fell first at 46.9 ns instead of near 23 ns, so the trim
bench found no complete pulse to read there.

Two things added up. When EN closes every tail switch, the tails leave triode
and push about 0.9 pC into nbias, which rose by about 70 mV and settled over
tens of ns. With nbias 20 to 30 mV high, the second CML divider's 16-unit
tails sat in triode (0.115 V on the tail node at ss_hot), its clock pair could
not turn the off side fully off, and its master latch lost its state in hold.
The AC-coupled CML-to-CMOS converter also needed about 10 ns after EN for its
input to settle back to the trip point.

Fix: the second divider's tails went down to 10 units, which leaves about
0.25 V under its clock pair at ss_hot, and the converter is now DC-coupled (an
NMOS pair with a PMOS mirror load on a 4-unit tail). In the chain bench (schematic)
DIVOUT now falls first at 18.1 to 20.5 ns over the five corners, and the
divider_block bench counted through a 66 mV nbias kick. The kick itself is
still open (design review R7). Since the bias cell is to drive nbias from a
low impedance, the divider_block bench no longer copies the kick, and the
prescaler is sized to divide with nbias at its DC value (see the note on the
second divider where rsil is low).
