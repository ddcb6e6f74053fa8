Second CML divider stopped where rsil is low
============================================

With nbias held at the IBIAS diode's value (no kick at EN) and symmetric
dividers started by the bench kicks, the second divide-by-2 of the first cut
never toggled at ss_cold_bcs. Its output stayed below 1 mV while its clock
swung 0.36 to 0.47 V peak-to-peak differential, at 3.5 and 4.6 GHz with the
tank at 0.3 and 0.45 V per side. At ff_cold it failed with the tank at 0.3 V
(scratch prescaler runs beside the divider_block bench, schematic, not kept).
In the whole macro it had only toggled at ss_cold_bcs while the nbias kick at
EN lifted its tails (design review R13).

Both corners have bcs resistors at -40 C, where rsil is 0.68 times nominal.
With 10-unit tails and 99 um loads the second divider swung only about 0.19 V
there, too little loop gain for its latches to regenerate. More tail current
alone made it worse: with 14 units and the 18 um clock pair, the clock pair's
overdrive grew and the 0.36 V clock no longer steered the tail. The prescaler
also drew only 3.3 mA at tt, under its 4.5 to 6.5 mA budget.

Fix: the second divider has 20-unit tails, 75 um loads, a 36 um clock pair
that steers the whole tail with about 0.3 V of clock, 48 um data pairs and
56 um hold pairs. The first divider went to 28 units on 72 um loads, for more
clock into the second, with 56 um data pairs so that its clock pair keeps
about 0.1 V at ss_hot. With 40 um hold pairs the second divider already
divided everywhere, but at ss_cold_bcs with the tank at 0.3 V its 1 mV
start-up offset took about 13 ns to grow to 0.3 V. The 56 um hold pairs bring
that down to 3.5 ns.

In the same scratch runs the prescaler then divides by exactly 4 at all eight
corners and crossings, at 3.5, 4.0 and 4.6 GHz with 0.3 and 0.45 V per side,
and draws 4.6 mA at tt. The smallest mean voltages across the stack while
dividing, over 3.5 to 4.6 GHz and 0.3 to 0.45 V per side, are below (V,
the tail column includes the EN switch).

============  =======  =====  ==========  ==========  =====
Corner        Divider  Load   Data pair   Clock pair  Tail
============  =======  =====  ==========  ==========  =====
ss_cold       first    0.25   0.49        0.16        0.15
ss_cold       second   0.20   0.47        0.17        0.22
ss_hot        first    0.36   0.42        0.10        0.16
ss_hot        second   0.31   0.37        0.10        0.26
ss_cold_bcs   first    0.19   0.50        0.22        0.14
ss_cold_bcs   second   0.15   0.51        0.22        0.19
============  =======  =====  ==========  ==========  =====

The divider_block bench prints both dividers' sensitivities beside the swing
that each gets in the prescaler, as differential peak-to-peak mV at the clock
pair gates (signoff sim of divider_block, schematic). The search steps by
about 0.6, so each smallest swing is within one step of the true limit.

============  =====  ===========  ============  ============  =============
Corner        GHz    First, min   First, gets   Second, min   Second, gets
============  =====  ===========  ============  ============  =============
ss_hot        3.5    75           992           275           590
ss_hot        4.0    87           983           156           533
ss_hot        4.6    257          975           105           470
ff_cold       3.5    239          911           271           460
ff_cold       4.0    242          905           272           435
ff_cold       4.6    241          898           274           412
ss_cold_bcs   3.5    397          910           274           370
ss_cold_bcs   4.0    396          906           275           354
ss_cold_bcs   4.6    239          901           276           338
============  =====  ===========  ============  ============  =============
