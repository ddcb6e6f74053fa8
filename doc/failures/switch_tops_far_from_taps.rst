Bank switch tops far from a substrate tap
=========================================

The kit's latch-up rule LU.b allows no part of an NMOS active more than 20 um
from a substrate tap. The only substrate taps near the bank switches were the
row along the core's bottom edge, whose top lies at y = -0.2 um, and each
switch is one finger of 16 um from y = 6.4 to 22.4 um, so the upper 2.6 um of
all 15 switches lay beyond reach (centres at y = 21.1 um). The kit's KLayout
deck flags only an active shape with no part in reach, so its own run and the
sign-off's DRC passed. tests/test_layout.py checks each part, and finds these
15 on that layout.

Fix: a second ptap1 row, 104.8 by 0.6 um, 0.6 um above the switches' tops,
whose Metal1 joins the vss bars at the core's edges. The part-by-part check
finds no NMOS active beyond 20 um of a tap, the sign-off's DRC and LVS pass,
and the extracted bank buses gain 0.1 to 0.2 fF each to vss (576 fF of
wiring in all, from 575).
