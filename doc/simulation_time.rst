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
* The vco deck ends at 30 ns, before the first pulse, and takes the final
  amplitude and supply current over 20 to 30 ns. The amplitude moves by
  0.14% at most across that span.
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

The figures below come from one ``.ci/run`` on a fresh clone with an empty
HOME, alone on the 8-core design machine. Both configurations ended SIGNOFF
PASS. The bench times are the spans of each run's folder. Every run uses one
core, so they stand for its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated at the tank's step
     - Runs
     - CPU time
   * - trim (two readings to DIVOUT's second fall, then 72 ns)
     - about 172 ns
     - 6 corners and 10 mismatch samples
     - 73.2 min (4.5 min a run)
   * - mode (62 ns, the wake at 0.5 ns, 54 ns)
     - 116 ns
     - 6 corners
     - 15.4 min
   * - model (readings, corner pulse, .noise; the whole macro at tt)
     - 18 to 48 ns decks
     - 6 corners
     - 11.7 min
   * - chain
     - about 50 ns
     - 6 corners
     - 7.7 min
   * - vco
     - 30 ns
     - 6 corners
     - 4.8 min
   * - bias_loop (AC and 60 ns without the tank)
     -
     - 6 corners
     - 3.1 min
   * - wake (EN low, 0.5 ns step)
     - 520 ns
     - 6 corners
     - 1.4 min
   * - faults: chain, model and trim at tt
     -
     - 3
     - 7.5 min
   * - signoff/vco_core.toml (DRC, LVS, extraction, core bench at 5 corners,
       layout fault)
     -
     -
     - about 4.5 min

.. list-table::
   :header-rows: 1

   * - Whole run
     - Value
   * - wall time on 8 cores
     - 20 min 14 s
   * - CPU time, user and system (``/usr/bin/time``)
     - 129.0 min (7709 s user, 31 s system)
   * - signoff/quietpulse.toml rows, wall time
     - 15 min 12 s
   * - its three faults, wall time
     - 3 min 53 s

A second ``.ci/run`` of the same design on a fresh clone (commit 11a9bc6,
which changed only comments and documents) gave the same figures to the
last digit but took 23 min 25 s and 147.1 minutes of CPU time (8784 s user,
39 s system). Every bench ran 10 to 27% slower than in the first run, so the
machine itself varied by that much between the two runs. The budget held in
both, with 3 minutes to spare in the slower.

On a 2-core machine the run would need 65 to 75 minutes. The trim bench is
still more than half of it, and each block that is drawn later adds its own
configuration and its extracted devices to every whole-macro deck, so the
next drawn block needs its own saving.

Outside CI
----------

``make crossings`` runs nine benches at the three crossings, three corners
side by side, in about 26 minutes (4609 s of CPU), and ``make mode-orders``
the EN-high order at the six sign-off corners in about 6 minutes. ``make
polarity-timing`` runs its three corners side by side in about 22 minutes
(1230 to 1313 s of CPU each).
