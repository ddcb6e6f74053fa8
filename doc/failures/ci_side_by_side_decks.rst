CI over its CPU budget with decks side by side
==============================================

The first fresh-clone ``.ci/run`` with the 12 ps step, the shorter decks, the
three-deck mode bench and the wider-finger core was green in 23 min 45 s but
took 160.7 minutes of CPU time (``/usr/bin/time``), against 150.

Cause: signoff runs eight bench runs at once on 8 cores, one core each, and
the trim and model benches still started two of their decks side by side.
Up to 16 simulators then shared the machine, and each one's CPU time grew
with the contention. The chain runs, which have one deck, took about 115 s
each, against about 94 s estimated for one alone.

Fix: both benches run their decks one after another. The next ``.ci/run`` on
a fresh clone took 129.0 CPU minutes and 20 min 14 s.
