Operating point with EN low did not converge
============================================

The final run of the trim bench at ss_cold (code 4, width code 0) stopped
before its transient: gmin stepping and source stepping both failed on the
operating point with EN low (``signoff sim signoff/quietpulse.toml trim
--corner ss_cold``, schematic with the extracted core). Swapping cells in a
scratch copy of that deck showed that the new div32, held with every stage
high, was the cell that Newton could not settle, although its cleared state
is a consistent logic state.

Fix: both configurations set the ngspice option rshunt=1e10, a 10 Gohm shunt
from every node to ground. A .nodeset of the cleared counter worked as well,
but it would have been needed in every deck. The shunt draws picoamps, so no
figure moves.
