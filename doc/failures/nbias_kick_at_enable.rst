nbias jumps when EN rises
=========================

When EN closes the drain switches, every tail leaves triode and gives about a
third of its channel charge to nbias. With about 14 pF of tail gate on the
one-unit IBIAS diode, nbias rose by 72 mV within 1 ns of EN and was still
8 mV high 39 ns later (scratch copy of the vco deck with nbias saved, tt,
schematic). The tails surged with it. The vco bench then saw its final
amplitude still moving by 1.27% (ss_cold) and 1.21% (ff_hot) over 40 to 50 ns
and gave no start-up figure there, and the prescaler lost its count at ss_hot
(see the prescaler note).

Fix so far: the vco bench runs 80 ns, so its final amplitude is taken after
nbias has settled (it then moves by 0.09 to 0.82% over the last 10 ns in the
sign-off run, schematic), and the prescaler was made to count through the
kick. The cause itself is open. A ten-unit nbias multiplier was reviewed and
dropped because its ratio moves with supply and process (design review R7
and R8).
