Planted quad fault missed by the model with the strobed driver
==============================================================

The first fresh-clone CI run of the strobed driver no longer caught the
planted quad gate fault: with xq4's gate pasted from lop the model's
bandwidth at tt was 1.167 GHz, over the 1.0 GHz row, and its leakage read
42.3 dB (``signoff run``, faults, quad_gate_pasted).

Cause: the model took its leakage line from the gap before the pulse's
window, where the driver is off, so the LO that the fault lets through
while the window is open never reached the line.

Fix: the model's leakage line is the mean over a period of the carrier
with the driver off and with it on, each weighed by its share of the period
(the window's 10% points). With the fault the bandwidth at tt is 0.578 GHz
and the row fails as it should; without it the bandwidth is unchanged at
1.341 GHz.
