Extracted core trimmed three codes low
======================================

With the core drawn, the core bench trimmed the extracted core to code 5 at
tt, 2 at ss and 8 at ff, where the schematic core without wire loads gave
code 8 at tt (``signoff sim signoff/vco_core.toml core --corner tt``, with
and without ``--schematic``). The pair's finger wiring and the bank plates add
about 90 fF differential to the tank. At ss, code 1 then lay only 0.6% above
4.0 GHz. Shorter via rows in the pair and strapped bank plates each moved
the tank by less than 1 fF.

Fix: the fixed tank MIMs went from 16.1 to 15.1 um square in the schematic
and the layout. The extracted core now trims to codes 5, 8 and 11 at ss, tt
and ff, with code 2 above 4.1 GHz at ss.
