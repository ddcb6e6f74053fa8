Width codes off centre after the slew limit
===========================================

Once the pulse gates were slew-limited, the trim bench's readings at 1.2 V
and 27 C came out short. The first mismatch sample of a trim run at tt
(schematic, extracted core) read 0.71 ns at code 1 and 1.08 ns at code 6, and
the same sample at ss_cold read 0.84 and 1.19 ns. The chain had been sized
for ss code 0 at 0.88 ns and ff code 7 at 1.09 ns, so by our estimate ff code
7 fell below the 1.05 ns that design review R10 asks for. ff was not run with
this cut.

The cause is the gates' own delay. The slew-limited middle inverter delays the
start of the pulse more than its end, so the pulse at topp is 0.1 to 0.33 ns
shorter than the chain's delay from sqb to delayn (output_block deck,
schematic, at ss_cold and at ff with 1.2 V and 27 C).

Fix: the four ramp MIMs went from 2.35 to 2.7 um square. A first try at
3.1 um overshot. tt read 0.92 and 1.27 ns and ff 0.76 and 1.13 ns, which by
our estimate puts ss code 0 near 1.0 ns (ss was not run with 3.1 um). With
2.7 um the trim bench reads, at 1.2 V and 27 C:

=======  ========  ========  ========  ==================
Process  Code 1    Code 6    Step      End code
=======  ========  ========  ========  ==================
ss       0.958 ns  1.325 ns  0.073 ns  code 0 at 0.885 ns
ff       0.664 ns  1.058 ns  0.079 ns  code 7 at 1.137 ns
=======  ========  ========  ========  ==================

The ss readings come from ``signoff sim signoff/quietpulse.toml trim --corner
ss_cold --samples 0`` and the ff readings from the same bench at ff_hot
(schematic, extracted core). Codes 0 and 7 are taken on linearly from codes 1
and 6, as the trim program does. At ff_hot the second reading deck stopped
with "Timestep too small" exactly at its stop time (64 ns) after writing its
waveform, and a rerun of the same deck stopped the same way, so the bench
gave no figures. Both ff widths were read from the written waveforms with the
bench's own reading function. With the codes that the trim program picks from
them (carrier 11, width 5), the bench's final deck run at ff_hot gives
1.050 ns after trim.
