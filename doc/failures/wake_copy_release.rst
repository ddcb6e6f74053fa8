Lines kicked when the wake copies were switched out
===================================================

The first wake copies shared the line node with their replica leg. The PMOS
copy was switched at its gate and the copy diode at its gate as well, both
from boost. When boost fell, the small diode gate emptied well before the
large PMOS gate had risen, and for about a nanosecond the PMOS copy's current
had nowhere to go but the line. vbdrv jumped by 74 mV and vbclk by 144 mV
(scratch copy of the wake deck with every node saved, tt, schematic), and
vbdrv then came back with its own slow time constant, so the wake time was
94 ns at tt (``signoff sim benches/blocks.toml wake --corner tt``, schematic),
set by the release rather than by the charging.

Fix: each copy is now a complete replica on its own node, switched on at its
PMOS mirror gate, and joins the line through a transmission gate while boost
is high. The copy sits at the line's voltage, so opening the gate leaves only
the gate's own charge on the line (under 3 mV on every line in the same
scratch run). The vbdrv copy also went from four legs to eight, and the timer
got two more inverters so that boost falls cleanly. The wake bench then gave
73 ns at tt.
