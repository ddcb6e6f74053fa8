Mode bench state handover
=========================

The mode bench runs the power-down and the wake with gear at a 0.5 ns step
and hands the macro's state from one deck to the next as node voltages
written by ``wrnodev``. Two first tries failed, both in the wake deck at tt
(``signoff sim signoff/quietpulse.toml mode --corner tt``, schematic blocks,
extracted core).

With the written ``.ic`` lines and ``uic``, the deck skipped its operating
point and the devices started from zero charge. The first steps drew 140 mA
from the supply, EN's pin swung to -0.43 V and run rose to 0.23 V, so the
bench's own check that run stays low stopped it.

Without ``uic`` the ``.ic`` lines hold every node for the operating point.
Nodes that a voltage source, the coil's 1.52 ohm or a MIM's 55 mohm series
resistor joins were then held at six-digit values that disagree by a few
microvolts, which drove megaamperes through those branches, and the deck
stopped at its first point with "timestep too small".

The fix leaves the supply and source nodes, the tank nodes, the coil's inner
nodes and the MIMs' inner nodes to the operating point, and holds the other
270 nodes. We checked it at tt against one continuous deck from EN to PD's
fall, both at the 8 ps step of that time and with PD rising 52 ns after EN.
The supply current after PD agreed within 3% in every window, and over the
PD current's window (65.5 to 75.5 ns) the handed-on deck read 9.11 uA against
8.97 uA.

The bench's own PD current then read 8.41 uA from the same tables, because
its window began at the first sample inside it, and the wake deck's samples
are 0.5 ns apart while the current still falls. The window's ends are now
interpolated.
