Delay chain kicked its own starving gates
=========================================

The starving devices of the pulse former first sat straight on nbias. Each
edge of the chain kicked their foot nodes, and the gate coupling moved nbias
by about 20 mV in the output_block bench (schematic), so the delay of a
section depended on the edges before it.

Fix: the starving gates have their own node, fed from nbias through a 10 kohm
rsil and held by a 30 um square MIM. The rsil carries no current, so its
temperature coefficient does not reach the delay.
