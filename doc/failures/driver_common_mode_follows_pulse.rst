Driver common mode follows the pulse
====================================

In the output block bench the output common mode moves by 4 to 7% of its
window step within 0.5 ns after the envelope ends, and by 2.4 to 4.3% in
the 2 ns before the envelope starts, against 2% (``signoff sim
benches/blocks.toml output_block``, pulse_hold_pct and pulse_lead_pct at
tt, ss_cold_bcs, ss_hot, ff_lowv_hot_bcs, ff_lowv_hot_wcs and ff_cold).

Cause: the headroom at ss_hot leaves the tail about 0.1 V, so it runs in
triode and its current follows the pair's common source. The baseband pulse
is common mode on the quad's outputs and reaches the pair's gates through
the 3.5 pF coupling capacitors, which lifts the common source by about
0.1 V for the length of the pulse. The tail current rises by a third during
the pulse, and the tail's drain couples the same step into vbtail, which
dips by 7 mV as the pulse ends. A saturated tail needs about 0.25 V, which
would leave the pair 0.1 V short at ss_hot. Using the switch as a cascode
was tried and does not hold the tail node, because at L = 0.13 um its drain
current still rises by 10% between 0.3 and 0.4 V.

Fix: none yet. The same window run with SQ held low keeps the common mode
within 0.4 to 1.3% of its step until 0.5 ns after the envelope's end at
every corner above (hold_error_pct), so the window's own closing edge is
clear of the pulse. The figures with the pulse stay in the bench and are
listed as unmet.
