Bank switch straps added wiring
===============================

With one 16 um switch finger a unit, the first cut strapped both diffusion
strips of every finger on Metal2 over their whole length. The extracted
wiring rose from 572 fF to 611 fF (``signoff extract signoff/vco_core.toml
vco_core``). Most of it was between the two sides of each bit
(bank3p to bank3n 44 fF against 29 fF before) and from the bank nets to vss.
Both straps of a finger run side by side 0.31 um apart, and each bit's open
switch sees that coupling in series with its plates.

Fix: the straps and their vias now cover the upper half of each strip, where
the buses are joined. The wiring is 575 fF and bank3p to bank3n is 34 fF. The
lower half of each strip reaches the straps through Metal1 alone, which adds
about 1 ohm to each unit's switch (extraction is capacitance only, so the
simulations do not see it).
