Simulation time
===============

Every transient that carries the tank runs with trapezoidal integration and a
4 ps maximum step, on one ngspice thread. The whole-macro benches simulate
the extracted VCO core with every other block from its schematic. The figures
below come from one ``.ci/run`` on a fresh clone with an empty HOME, alone on
the 8-core design machine, with the power-down, bi-phase and shaped pulse in
place. Per-run times are the spans of each run folder's files, taken while
eight runs shared the machine, so they are longer than a run alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs
     - Sum of run spans
   * - trim (two 60 ns readings side by side, then a 72 ns final run)
     - 192 ns
     - 6 corners and 10 mismatch samples
     - 154 min (of which the samples 77 min)
   * - mode (pulse, PD, 120 ns wake, EN, pulse)
     - 244 ns
     - 6 corners
     - 46 min
   * - chain
     - 76 ns
     - 6 corners
     - 29 min
   * - model (readings, corner pulse, .noise; the whole macro at tt)
     - 18 to 48 ns decks
     - 6 corners
     - 18 min
   * - vco
     - 50 ns
     - 6 corners
     - 14 min
   * - wake (EN low, 0.5 ns step)
     - 1220 ns
     - 6 corners
     - 2 min
   * - bias_loop
     - AC and 60 ns without the tank
     - 6 corners
     - 2 min

.. list-table::
   :header-rows: 1

   * - Part of ``.ci/run``
     - Wall time
   * - pytest, layout and install
     - about 1 min
   * - rows of signoff/quietpulse.toml
     - 36 min 28 s
   * - its three faults (chain, model and trim at tt)
     - 5 min 50 s
   * - signoff/vco_core.toml (DRC, LVS, extraction, core bench, fault)
     - about 2 min 30 s
   * - whole run
     - 44 min 57 s, 290 min of CPU time (user)

The run misses both aims, 30 minutes on 8 cores and about 150 minutes of CPU
time. On a 2-core machine it would take about 145 minutes, past CI's 120. The
trim bench over its ten mismatch samples and the mode bench at six corners
are most of it. The model bench now simulates only its trim readings, which
halved its time (357 s to 187 s of CPU at tt, measured on the model bench
alone), and its planted fault reruns it at tt only.

The POL timing bench (``make polarity-timing``) took about 7 minutes at tt
for 66 POL edges over 2.1 us of divider and pulse former.
