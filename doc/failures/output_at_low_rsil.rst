Output too small at ss_cold_bcs
===============================

Once the second CML divider counted at ss_cold_bcs (ss, 1.08 V, -40 C with
bcs passives), the trim bench there gave 220 mVpp at the output against the
250 mV row (``signoff sim signoff/quietpulse.toml trim --corner ss_cold_bcs``,
schematic with the extracted core). The bcs rsil at -40 C is about 30% low,
so the 60 ohm loads fall to about 41 ohm, and the driver gates see only about
0.18 V peak, so the pair does not switch fully.

Fix: the driver tail went from 160 to 200 units (10 mA) and the loads from
60 to 65 ohm. The same bench then gave 261 mVpp there. In the last ``make
signoff`` the trim bench gives 325 to 418 mVpp at the other corners. Supply
power at tt rose to 32.0 mW against 34 mW.
