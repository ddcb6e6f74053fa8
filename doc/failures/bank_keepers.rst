Bank keepers loaded the tank
============================

The open bank switches first had their plates held by 14 kohm rsil. The
resistor's own substrate capacitance (about 47 fF) raised an open unit's
capacitance from 3 to 15 fF and shrank the tuning range (scratch runs of the
bank unit beside the vco_block bench, schematic, not kept).

Fix: weak NMOS keepers (w = 0.3 um, l = 1 um) with their gates on vtune hold
each plate at vss instead.
