Window edges kick nbias and the tail line
=========================================

In the first strobed driver the starving devices hung on the shared bias
lines. At tt nbias jumped by 3.3 mV for about 100 ps as each window closed,
against 3 mV across a window, because the NMOS starving device on nbias
swings its drain by a volt (scratch deck from the output block bench, tt,
schematic). The starving PMOS shared its gate with the tail line's PMOS
diode, which dipped by 14 mV as each window opened and passed the kick to
vbtail (same deck, ss_hot).

Fix: both starving devices now hang on their own diodes, the NMOS one fed
from the line's mirror and the PMOS one straight from nbias through a
single unit. nbias now moves by 0.2 to 0.39 mV across a window at the six
corners run (nbias_window_mv).
