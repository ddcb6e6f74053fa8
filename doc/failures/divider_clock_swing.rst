Second divider lost its clock at the corners
============================================

With the first sizing (divider_block bench and scratch prescaler runs,
schematic) the second divider did not divide at ss_cold, where
its clock was only about 0.2 V peak-to-peak per side, and it free-ran at
1.8 GHz at ff_cold with 0.3 V on the tank at 4.6 GHz. The first divider's
swing follows rsil, which runs from 0.68 to 1.34 times nominal across the
corners while the tail current stays fixed.

Fix: more swing in both dividers, a larger coupling capacitor (14 um square)
into the second divider's clock pair, and a wider clock pair there. The
divider_block bench then divides by 128 at 3.5, 4.0 and 4.6 GHz and with
0.3 V per side at tt, ss_cold and ff_hot (schematic).
