Slow window edges at ss_hot
===========================

The first window buffer ended in a 2.4 um / 4.8 um inverter after a
0.6 um / 1.2 um one. Into the 40 fF load it gave 127 ps rising and 122 ps
falling edges (10 to 90%) at ss_hot and 103 ps and 101 ps at ss_cold_bcs, over
the 100 ps that the driver's strobe needs (window_block bench, schematic).

Fix: the buffer now ends in 3.6 um / 7.2 um after 1 um / 2 um. The same bench
gives 95 ps and 93 ps at ss_hot, 79 ps at ss_cold_bcs and 60 ps at tt.
