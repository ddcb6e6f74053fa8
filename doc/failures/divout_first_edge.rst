First DIVOUT edge is not a full count
=====================================

The ripple divider toggles on the rising edge of the stage before it. In the
first cut EN low cleared every stage low, so every stage went high on the
first clock after EN and DIVOUT rose about 3 ns after enable (trim bench at
tt, schematic), long before a full count. The pulse that left with it came
while the VCO was still starting (design review R11).

The trim bench was first made to take the DIVOUT period between falling
edges, and the reading's pulse width from the last complete pulse after the
first falling edge.

Fix: div32 now clears every stage high. The chain counts down, so all ones is
the count just after stage 5 has risen, and the next rising edge of sq comes
on the 32nd ck edge after EN. sq and DIVOUT are therefore high while EN is
low, fall after 16 ck cycles and rise after 32. In the master the NAND with
run forces the output high, and in the slave the NOR with clear forces q_b
low. The master keeper then holds the master node to match, so releasing EN
with the clock high or low causes no extra toggle.

The converter gives ck its first rising edge as its tail turns on, about
0.6 ns after EN, close to the moment div32 leaves its clear. At tt the edge
comes 60 ps after the clear is released and is counted (a scratch run of the
divider_block deck, schematic). The divider_block bench sees 32 ck edges
before the first rising edge of sq at ff_cold and 33 at ss_hot, where the
first edge comes before the release. Either way the first edge of sq follows
a full count. Note that the two events are close, so an edge that lands
exactly on the release could leave stage 1 briefly undecided.

In the chain bench (schematic) DIVOUT now rises at 33.6, 65.7 and 97.7 ns at
tt and at 34.3, 65.0 and 95.7 ns at ss_cold_bcs.
