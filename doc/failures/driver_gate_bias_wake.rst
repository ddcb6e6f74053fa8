vbdrv slow to settle after power-down
=====================================

With the strobed driver the wake deck first gave 152 ns at tt, and later
168 ns at ss_hot and 131 ns at ss_cold, against the 120 ns row (``signoff sim
signoff/quietpulse.toml wake``, and the first fresh-clone CI run of the
strobed driver). vbdrv was the last line to settle every time.

Cause: the pair's coupling capacitors grew from 1.5 to 3.5 pF each, and PD
clamps vbdrv, so after PD the line must charge about 7 pF through the gate
bias resistors (300 um of rsil, about 4 kohm a side) from a replica leg whose
node sits on a replica of the tail stack and is not stiff. The eight-leg wake
copy could not keep up either, and left vbdrv 5% low when boost ended.

Fix: the gate bias resistors are 100 um (the gate node is far lower at
4 GHz, so the swing lost about 3%), the replica leg runs at two legs' worth
(100 uA), and its wake copy has twenty-four legs of the old unit. The wake
deck then gives 76 to 112 ns over the six corners, ss_cold the slowest.
