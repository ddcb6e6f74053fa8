Simulation time
===============

Every transient that carries the tank runs with trapezoidal integration and a
4 ps maximum step, on one ngspice thread. The times below are wall-clock times
on the 8-core design machine. The whole-macro benches simulate the extracted
VCO core with every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
   * - chain bench at tt (``signoff sim signoff/quietpulse.toml chain --corner tt``)
     - 100 ns
     - 2 min 55 s
   * - vco bench at tt
     - 80 ns
     - about 1 min 30 s
   * - bias_loop bench at tt
     - AC sweep and 60 ns without the tank
     - 10 s
   * - trim bench at tt (two readings and the final run)
     - 64 + 64 + 72 ns
     - 4 to 7 min, with other runs beside it
   * - core bench at tt (``signoff sim signoff/vco_core.toml core --corner tt``)
     - 3 x 30 ns
     - 1 min 34 s
   * - model bench at tt (carrier and width sweeps side by side, the pulse at
       the corner beside the whole macro, then the .noise decks)
     - 60 and 98 ns, then 46 and 42 ns
     - 8 min 38 s, with the mismatch record and a sign-off run beside it
   * - ``make signoff`` before the model bench: ``signoff run`` on
       signoff/quietpulse.toml (6 corners, 10 mismatch samples, 1 fault) and
       on signoff/vco_core.toml
     - 
     - 26 min 23 s (171 min of CPU time), with other runs beside it
   * - ``.ci/run`` on a fresh clone with an empty HOME, before the model bench
     - the same, after pytest and ``make layout``
     - 26 min 39 s (150 min of CPU time); the crossing runs shared the
       machine for its first 15 minutes
   * - ``make signoff`` with the model bench and its fault
     - 
     - 49 min 38 s, of which the rows took 39 min 22 s and the two faults
       8 min 19 s; the mismatch record ran beside it on three cores for its
       first 50 minutes
   * - ``.ci/run`` on a fresh clone with an empty HOME, whole, with the model
       bench and its fault
     - pytest, ``make layout``, then both sign-off runs
     - 32 min 46 s (219 min of CPU time), alone on the machine; the rows of
       signoff/quietpulse.toml took 23 min 24 s and its two faults 7 min 22 s
   * - ``make montecarlo`` (the trim bench at tt and 30 mismatch samples)
     - 31 x (64 + 64 + 72 ns)
     - about 90 min on three cores, beside other runs

A whole CI run now needs about 220 minutes of CPU time. On a 2-core machine
that is about 110 minutes, close to CI's 120 minutes, and on this 8-core
machine it is 33 minutes, above the 30 minutes that CI aims at. The model
bench and its fault added about 70 minutes of CPU time.

The model bench runs two ngspice processes at a time during its sweeps, and
at tt while the whole macro runs. The benches' time limits in the
configurations are three to five times these runs (bias_loop 5, vco 10,
chain 15, trim 30, model 30 and core 20 minutes). The crossing runs (``make
crossings``, 18 runs) take about two and a half hours one after the other and
stay outside CI. The model bench took about 4 minutes at each ff_lowv_hot
crossing, with the other one beside it.
