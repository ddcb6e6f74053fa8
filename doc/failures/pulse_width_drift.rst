Pulse width drifted from its trim point
=======================================

The width is trimmed at 1.2 V and 27 C and must then hold 0.80 to 1.20 ns at
every corner. In the first whole sign-off run it reached 1.220 ns at ss_cold,
19% over its trim point, and it ran the other way at hot and high supply.

What we saw
-----------

We reran the trim bench at ss_cold
(``signoff sim benches/blocks.toml trim --corner ss_cold --samples 0``,
schematic) and got the same readings as before: 1.026 and 1.464 ns at codes
1 and 6, code 1 chosen and 1.220 ns at the corner. A copy of its decks with
the chain's nodes saved split the width up:

=========================  ==================  =================
Code 1, trim bench decks   ss, 1.2 V, 27 C     ss, 1.08 V, -40 C
=========================  ==================  =================
chain (sqb to delayn)      1.037 ns            1.227 ns (+18%)
gate output (topp)         1.037 ns            1.193 ns (+15%)
starving gates over DC     +22 mV              +16 mV
=========================  ==================  =================

So the chain carried all of the drift, and the gates and attenuators took
about 3% back. The same pulse path run by hand from the output_block circuit
with EN high from the start (nbias at its DC value, ss with wcs passives,
code 3, schematic) showed the parts:

- Supply alone (1.2 to 1.08 V at 27 C) lengthened the chain by 7.5%, cold
  alone (27 to -40 C at 1.2 V) by 3.4%, together by 10.9%.
- Each ramp fell at 3.97 V/ns at 1.2 V but at 3.33 V/ns at 1.08 V. The 1 um
  switch above each starving device, with its gate still rising from the
  stage before, set the current rather than the mirror, so the current fell
  with the supply.
- The 2u/0.5u inverter on each ramp only passed VDD/2 with the ramp at
  0.41 V (1.2 V) or 0.31 V (1.08 V), far below its DC threshold of 0.64 V.
  The weak pmos added a slow tail at the bottom of each ramp, and that tail
  grew at low supply and cold.
- At code 1 the chain moved by +14% with nbias at its DC value and by +18%
  in the trim bench decks. The rest came from the nbias kick at EN. The
  14 ns RC filter on the starving gates lagged nbias, so at the measured
  pulse, about 33 ns after EN, the gates still sat 22 mV high at the trim
  point and 16 mV high at ss_cold. The trim point was shortened more than
  the corner.

The envelope through mixer and driver added less. At ff at 1.32 V the
envelope was 0.02 to 0.04 ns narrower than the gate output. Its width also
depends on the carrier phase at the pulse edges: moving the SQ edge by a
quarter carrier period changed it by up to 0.05 ns at ff, 1.32 V, 85 C, while
the baseband input moved by under 0.01 ns. That part is the edge budget and is
not trimmed away.

Fix
---

- The switches are 4 um wide, so the foot stays up and the starving device
  sets the ramp current at every supply.
- The inverters on the ramps are 1u/1u, which trip with little tail.
- Each ramp also carries a MIM behind an always-on pmos, as the binary width
  caps already did. It only takes charge while the ramp is above one pmos
  threshold, so it adds delay at high supply and removes it when cold, which
  cancels what the plain gates do. The binary width caps gave us the idea:
  in the old chain the sections with a width cap switched in hardly moved
  with supply.
- The starving devices copy 150 uA (three fingers of 4 um at 0.5 um, the
  diode's length, so the ratio holds at every corner). The ramp MIMs are
  2.79 um and the compensation MIMs 2.36 um square, and the width MIMs 3.47,
  5.55 and 7.62 um.
- The starving gates are fed through 2.5 kohm instead of 10 kohm, so the
  filter settles in about 3 ns and follows nbias after EN.

With these changes, the output_block circuit run by hand (code 3, DC nbias,
schematic) moved the gate output by -2.4% to +2.8% from each process's trim
point over the five corners and the three crossings, against -3.6% to +8.4%
before. The envelope moved by -4.0% to +2.5%.

Results
-------

These changes were first sized while nbias still jumped at EN. The kick had
made every width 5 to 10% shorter, and once nbias was buffered code 0 at ss
came to about 0.99 ns at 1.2 V and 27 C, over the 0.95 ns that the trim range
needs. The ramp MIMs went from 2.79 um to 2.35 um square and the
compensation MIMs from 2.36 um to 2.05 um.

The widths below come from the trim bench in ``make signoff`` (schematic,
extracted VCO core). The readings are at 1.2 V and 27 C of the corner's
process and passives.

============  =======  ========  ========  ========
Corner        wt_code  code 1    code 6    width_ns
============  =======  ========  ========  ========
tt            4        0.819 ns  1.156 ns  1.057
ss_cold       2        0.950 ns  1.314 ns  1.071
ss_hot        2        0.950 ns  1.314 ns  1.039
ff_cold       6        0.701 ns  1.021 ns  1.021
ff_hot        6        0.701 ns  1.021 ns  1.037
ss_cold_bcs   3        0.859 ns  1.182 ns  1.027
============  =======  ========  ========  ========

From the readings the step is 0.073 ns at ss and 0.064 ns at ff, code 0 at
ss is 0.88 ns and code 7 at ff is 1.09 ns. The two other crossings are in the
Crossings document.
