Simulation time
===============

A whole ``.ci/run`` must finish within 30 minutes on 8 cores and within
150 minutes of CPU time, so that a machine with 2 cores still finishes it
well inside CI's 120 minutes. No row, corner or mismatch sample is left out
to get there. The time goes into ngspice's device evaluation, so we cut the
number of time points, the simulated time and the device count.

Step and time points
--------------------

Every transient that carries the tank runs with trapezoidal integration at a
12 ps maximum step, on one ngspice thread, and the step sets almost every
time point. Trapezoidal integration reads an LC tank low by about
(2 pi f h)^2 / 12, 0.76% at 12 ps and 4 GHz. The trim readings and the final
run share the step, so the trim takes that common scale out as it would any
other, and the carrier after trim is centred as before. An untrimmed
carrier, such as the chain and vco benches' at FT = 8, reads that much lower
than it would at a fine step.

One final trim deck at tt (72 ns, FT 7, WT 3, the core as drawn before its
fingers were widened) was run at several steps:

=======  ===========  =========  ========  ========  =========  ===========  =========
Step     Carrier      Width      Output    Leakage   POL phase  Time points  CPU
=======  ===========  =========  ========  ========  =========  ===========  =========
8 ps     4.0014 GHz   0.9810 ns  382.3 mV  100.2 dB  179.99     9106
10 ps    3.9939 GHz   0.9809 ns  381.7 mV  100.4 dB  179.99     7308
12 ps    3.9849 GHz   0.9808 ns  381.3 mV  100.6 dB  179.99     6152         139 s
14 ps    3.9788 GHz   0.9806 ns  381.2 mV  100.6 dB  180.00     5579
=======  ===========  =========  ========  ========  =========  ===========  =========

The carrier follows the formula within 0.02% between 8 and 12 ps. Width,
leakage and phase do not move, and the output reads 0.3% lower at 12 ps,
because its peak falls between samples more often. At 14 ps the pulse's
edges already set many steps, so it saves only 9% of the points while the
amplitude step between polarities grows to 0.04 dB, and we stay at 12 ps.
The 12 ps run took 139 s of CPU alone on the design machine, about 24000
Newton iterations or four a time point. Looser tolerances (reltol 2e-3 and
3e-3) saved under 4% of the iterations and were not taken.

Shorter decks
-------------

* The trim bench's readings stop at DIVOUT's second fall (``stop when``,
  about 48 ns at code 2 and 52 to 54 ns at code 13), and the chain deck does
  the same at FT = 8. The chain's divide ratio and power are taken over that
  period, which holds one pulse.
* The vco deck ends at 27 ns, before the driver's first window, and takes
  the final amplitude and supply current over 17 to 27 ns. It fails if the
  outputs' common mode moves by more than 10 mV after 5 ns.
* The mode bench runs in three decks. The first sends a pulse and raises PD
  (62 ns at the tank's step). The second carries the power-down and the wake
  with gear at a 0.5 ns step, because the tank has stopped, and ends when
  boost ends. The third starts the tails and sends the first pulse after the
  wake (54 ns at the tank's step). Each deck writes its node voltages with
  ``wrnodev``, and the next holds them for its operating point (failure note
  Mode bench state handover).
* The wake deck runs 520 ns instead of 1220 ns. Every line has settled
  about 90 ns after PD falls, and the final value is the mean of the last
  100 ns.
* The core bench of signoff/vco_core.toml reads the carrier from 12 to
  22 ns.

Device count
------------

signoff extracts the drawn core finger by finger. With 5 um pair fingers and
2 um switch fingers the core brought 228 MOS instances into every
whole-macro deck, against 18 in its schematic. Run side by side, a 20 ns
chain deck at tt spent 49 s in ngspice's analysis with the extracted core and
36 s with the schematic core. The core is now drawn with 12.5 um pair fingers, one 16 um
finger a bank unit and two 5 um fingers a varactor, 59 instances, which took
about a fifth off the chain deck at tt (132 s against 163 to 175 s at 8 ps,
on a shared machine).

One core a run
--------------

signoff gives every bench run one core. The trim and model benches used to
run two decks side by side, so on 8 cores up to 16 simulators shared the
machine, and every simulator's CPU time grew with the contention. With the
decks one after another the same run took 129 instead of 161 CPU minutes and
finished 3.5 minutes sooner.

CI run
------

The strobed driver's first fresh-clone ``.ci/run`` (commit f43c536, alone
on the 8-core design machine, an empty HOME) took 29 min 22 s and 193.3
minutes of CPU time (11552 s user, 43 s system), over the 150 minutes that a
2-core machine allows. That run stopped after signoff/quietpulse.toml, whose
wake row and bandwidth fault failed, so signoff/vco_core.toml (about 4.5
minutes) did not run and a whole run would take about 198 minutes. The
bench times are the spans of each run's folder, and every run uses one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time, strobed driver
     - CPU time before the strobe
   * - trim (two readings to DIVOUT's second fall, then 75 ns)
     - 6 corners and 10 mismatch samples
     - 117.9 min
     - 73.2 min
   * - mode (62 ns, the wake at 0.5 ns, 54 ns)
     - 6 corners
     - 22.9 min
     - 15.4 min
   * - model (readings, corner pulse to 50 ns, .noise; the whole macro at tt)
     - 6 corners
     - 17.6 min
     - 11.7 min
   * - chain
     - 6 corners
     - 12.0 min
     - 7.7 min
   * - vco (27 ns)
     - 6 corners
     - 6.4 min
     - 4.8 min
   * - bias_loop
     - 6 corners
     - 4.0 min
     - 3.1 min
   * - wake
     - 6 corners
     - 2.0 min
     - 1.4 min
   * - faults: chain, model and trim at tt
     - 3
     - 10.2 min
     - 7.5 min

Every bench took 30 to 60% longer than before the strobe. The bias_loop and
wake decks, whose circuits changed least, took 29% and 43% longer, so part
of the rise is the machine, whose speed has varied by 10 to 27% between
runs. The rest is the design: the trim bench's final run is 3 ns longer and
saves the pair's operating point, the driver and div32 add about 70 MOS
instances to every whole-macro deck, and the tail's ramps and the window's
edges add time points. The wall time, 29 min 22 s without
signoff/vco_core.toml, would come to just over the 30 minute aim with it.

The earlier design's runs, for comparison: 20 min 14 s and 129.0 CPU
minutes, and on a slower day 23 min 25 s and 147.1 minutes, with the same
figures.

The budget is not met. The trim bench is 61% of the run, and its 16 runs
each carry the whole macro for about 180 ns. The second CI run of this
design (commit 06e6bae), which gives the figures in the README and the
datasheet and ended SIGNOFF PASS in both configurations, ran beside ``make
crossings``. It took 40 min 56 s and 211.6 CPU minutes (12649 s user, 50 s
system), which the shared machine inflates, so its times are not used above.

A later fresh-clone ``.ci/run`` of the cells and CI benches of 06e6bae
(commit e13e220, which changed the datasheet and README only), alone on the 8-core
design machine with an empty HOME, took 15 min 3 s and 94.8 minutes of CPU
time (5657.5 s user, 28.4 s system, /usr/bin/time), inside both aims. Each
bench's folder spanned about half its time in the table above (trim
54.2 min, mode 11.5, model 8.1, chain 6.2, vco 3.0, bias_loop 2.1, wake 1.0),
so the whole run was about twice as fast, which the few changes since
f43c536 (the vbdrv leg and the model's leakage line) do not explain. Why the
machine ran at twice the speed was not examined, and one run does not show
that the budget is met on a slower day.

The fresh-clone ``.ci/run`` of commit f6e7881, whose cells differ from
06e6bae's in one comment and whose CI benches are the same, alone on the same
machine with an empty HOME, took 16 min 29 s (989 s) and 100.6 minutes of CPU
time (6006.3 s user, 32.5 s system, /usr/bin/time), and ended SIGNOFF PASS in
both configurations.

The fresh-clone ``.ci/run`` of commit 88fa9d9, which adds a row of substrate
taps to the drawn core (576 fF of extracted wiring, from 575) and
tests/test_layout.py, alone on the same machine with an empty HOME, took
14 min 21 s (861 s) and 86.6 minutes of CPU time (5166.5 s user, 27.0 s
system, /usr/bin/time); 336 tests passed and both configurations ended
SIGNOFF PASS. Its report's worst-case carrier (4.021 GHz), output
(314.0 mV), power (27.8 mW), wake (111.5 ns), PD current (15.7 uA), mask
margin (4.95 dB) and first sidelobe (18.4 dB) are those that the datasheet
gives; its other figures were not compared.

Outside CI
----------

``make crossings`` runs nine benches at the three crossings, three corners
side by side, in about 26 minutes (4609 s of CPU), and ``make mode-orders``
the EN-high order at the six sign-off corners in about 6 minutes. ``make
polarity-timing`` runs its three corners side by side in about 22 minutes
(1230 to 1313 s of CPU each).
