Tails started before the wake with EN high
==========================================

With EN held high through a power-down, run followed PD at once: in the
EN-high order bench it rose 0.59 ns after PD fell, while the gate lines were
still at VSS and the wake copies had only begun to recharge them. The first
pulse then left 53.2 ns after run rose, against 34.0 ns once run waits for
the wake, so it came about 19 ns late
(``signoff sim benches/blocks.toml order_pd_en_high --corner tt``,
schematic, with the bias cell of that time). EN rising inside the wake
started the tails at once in the same way, since nothing but PD gated it
(read from the netlist, not run).

Cause: run was the AND of EN and not PD only, and nothing held the tails off
until the timer ended.

Fix: run is now EN and a latched ``ready``, which PD clears and the timer
sets once it has fallen about 70 mV under boost's threshold. The latch takes
the timer node itself, which sits at VDD while PD is high, so PD falling with
EN high passes no pulse of run. The same bench then gave run 87.7 ns after
PD fell at tt, with the first pulse 34.0 ns later.
