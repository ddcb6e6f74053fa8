Slow VCO tail switch
====================

Driven straight from the EN pin through the bench's 1 kohm, the gate of the
VCO's drain switch (about 0.8 pF) took the tail 0.59 ns to reach 90%.

Fix: two inverters in bias drive the switch gate, which brings the tail up in
0.28 ns at tt in the vco_block bench (schematic).
