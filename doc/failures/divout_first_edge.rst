First DIVOUT edge is not a full count
=====================================

The ripple divider toggles on the rising edge of the stage before it, so
every stage goes high on the first clock after EN and DIVOUT rises about
3 ns after enable (trim bench at tt, schematic), long before a full count. A period taken from that edge,
and the pulse that leaves with it while the VCO is still starting, would
corrupt the trim readings.

Fix: the trim bench takes the DIVOUT period between falling edges, and the
reading's pulse width from the last complete pulse after the first falling
edge. The final run measures the last complete pulse and the 15 ns of gap
before it.
