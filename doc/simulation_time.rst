Simulation time
===============

Every transient that carries the tank runs with trapezoidal integration and a
4 ps maximum step, on one ngspice thread. The times below are wall-clock times
of schematic runs on the 8-core design machine, measured while two or three
other simulations ran beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
   * - chain bench at tt (``signoff sim signoff/quietpulse.toml chain --corner tt``)
     - 100 ns
     - 3 min 8 s
   * - vco bench at tt
     - 50 ns
     - 1 min 44 s
   * - trim bench at tt (two readings and the final run)
     - 64 + 64 + 60 ns
     - 5 min 48 s
   * - ``signoff run signoff/quietpulse.toml``, whole
     - 5 corners, 10 mismatch samples, 1 fault
     - 20 to 24 min (139 to 142 min of CPU time)
   * - ``.ci/run`` on a fresh clone, whole
     - the same, after pytest
     - 25 min

The vco bench has since grown to 80 ns, about 2.8 minutes at the same rate.
One 100 ns run of the whole macro costs about 3 minutes, three times the
estimate in the plan. The benches' time limits in signoff/quietpulse.toml are
three to five times these runs (vco 10, chain 15 and trim 30 minutes). A whole
sign-off run needs about 142 minutes of CPU time, which is about 75 minutes on
a 2-core machine, inside CI's 120 minutes.
