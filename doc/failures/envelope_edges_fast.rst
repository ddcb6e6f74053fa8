Envelope edges too fast for the emission mask
=============================================

The first cut of the slew-limited pulse gates starved the middle inverter of
each gate to about 200 uA from both rails (16 um sources at 0.5 um). In the
output_block bench at tt (schematic) the output envelope's 10 to 90% edges
came out at 0.21 to 0.24 ns. We wrote the bench's demodulated envelope out
from a copy of its deck and took its spectrum with NumPy. From 2.39 to
3.04 GHz away from the carrier (the 0.96 to 1.61 GHz band) it was only 26 dB
below its peak, against the 30 dB or more that the mask needs there.

With equal sources (10 um each) the leading edge also came out about 0.05 ns
slower than the trailing edge (0.39 against 0.34 ns), so the pull-down side
got the larger source.

Fix: the NMOS sources went to 11 um and the PMOS sources to 8.8 um (about 140
and 110 uA). The envelope edges then read as follows (schematic; the trim
bench's figures are from its final run, with the extracted core, and its
envelope taken by the project's envelope measurement).

=============  ========================  ========================  ================
Corner         Edges, output_block       Edges, trim final run     0.96 to 1.61 GHz
=============  ========================  ========================  ================
tt             0.37 and 0.37 ns          0.36 and 0.38 ns          36.6 dB down
ss_cold        0.39 and 0.38 ns          0.38 and 0.38 ns          38.9 dB down
ff_hot         0.31 and 0.37 ns          0.33 and 0.37 ns          32.5 dB down
ss_cold_bcs    0.41 and 0.37 ns          0.42 and 0.37 ns          35.9 dB down
=============  ========================  ========================  ================

The last column is the spectrum of one pulse of the trim final run (16 ns
around it, NumPy), highest point in that band against the peak near the
carrier. The ff_hot final run was made by hand from the bench's own deck and
readings, because its trim run stopped in a reading deck (see the width codes
note).
