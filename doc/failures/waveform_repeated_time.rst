Repeated time point in the waveform tables
==========================================

The first vco and trim runs stopped with "time does not increase". ngspice
writes the last breakpoint of a transient twice, with the same time.

Fix: the table reader drops a sample whose time equals the next one and keeps
the later value. Time that runs backwards is still an error.
