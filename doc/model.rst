Model of the output
===================

The model (quietpulse/model.py) describes the output as a train of pulses on
the carrier. The differential output into 100 ohm is
v(t) = Re{z(t) exp(j 2 pi fc t)} with the complex envelope

    z(t) = A sum_k e(t - k T) + a,    T = 128 / fc,

where e is one pulse's envelope, A its top and a = A 10^(-L/20) the carrier
that leaks through between pulses. Because the pulse rate is the carrier
divided by 128, every pulse starts at the same carrier phase and the spectrum
is a comb of lines at fc + n/T (31.25 MHz apart at 4.0 GHz) under the spectrum
of one pulse. The leakage carrier falls on the line at fc and is taken in
phase with the pulses, which is the worst case for that line.

Each envelope is a trapezoid with the measured width at half height and the
measured 10 to 90% rise and fall. Its leading and trailing edges each move by
their own Gaussian jitter, drawn afresh for every pulse from a fixed seed.
The model builds 1024 pulses on a 40 GS/s grid of z, each sample the mean of
the envelope over its interval so that edges between samples and jitter far
below a sample are kept, and takes the spectrum of the whole record. Its
figures are read at 1 MHz resolution bandwidth into 100 ohm:

- the -10 dB band, from the highest line out to where the lines first fall
  10 dB below it on each side, interpolated in dB between lines;
- the centre frequency, halfway between the -10 dB points;
- the first sidelobe, the higher of the two lobes beyond the first nulls,
  below the main lobe's peak;
- the peak power density in dBm/MHz, and the noise-like density that the same
  power would have if it were spread evenly over each line spacing.

The spectrum is that of z, so the mirror half of v around -fc, 8 GHz away, is
left out. For one pulse 1 ns wide with 0.15 ns edges on 4.0 GHz, the spectrum
of the real signal puts each first sidelobe up to 0.4 dB away from the
model's and the -10 dB bandwidth within 0.2%, depending on the carrier phase
at the pulse's start (the model's functions run once outside the bench).

Parameters
----------

The model bench (``python3 -m quietpulse.modelbench``, bench ``model`` of
signoff/quietpulse.toml) fills every parameter from its own block simulations
at its corner, through the same models, header and cells that sign-off uses.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - carrier at every code
     - Bias, VCO core, coil, prescaler, pulse former, mixer and driver as the
       top level connects them, SQ held low, at 1.2 V and 27 C. The frequency
       code steps from 0 to 15, 3 ns a code, and the carrier is read over the
       last 2 ns of each step.
   * - width at every code
     - The same blocks at 1.2 V and 27 C at frequency code 8, SQ from a copy
       of div32's output inverter rising every 12 ns, the width code stepping
       from 0 to 7 between pulses. This deck runs beside the carrier sweep.
   * - trim codes
     - The product trim program, from the tank frequency / 128 at codes 2
       and 13 and from the widths at codes 1 and 6, as the trim bench reads
       them.
   * - fc, A, width, rise, fall, L
     - The same blocks at the corner with the chosen codes, SQ rising at 10
       and 42 ns. The second pulse gives the width, edges and top, and the
       15 ns before it the leakage, by the same measurements as the trim
       bench.
   * - trailing-edge jitter
     - An estimate from .noise of the delay chain (below).
   * - leading-edge jitter
     - Not estimated, and set to zero. The leading edge follows SQ through
       three fast gates, and the jitter of the dividers before SQ is not
       simulated.

div32 is left out of the block decks. At tt the bench also runs the whole
macro once with the same codes (the trim bench's deck, 42 ns, up to its first
pulse, which the trim bench shows to be settled) and compares the model's
-10 dB bandwidth with that of the spectrum of that pulse (agreement_pct). It
prints the pulse's own first sidelobe (macro_sidelobe_db) beside the
model's.

A pulse's measured width moves by up to about 0.04 ns with the carrier phase
at its edges (width sweeps at tt with pulses 12 and 16 ns apart). In the
macro that phase is fixed, because SQ comes from the carrier, but the block
decks drive SQ from a free source, so the model bench's width readings and
its chosen width code can differ from the trim bench's by that much.

Jitter estimate from .noise
---------------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate from .noise. The deck holds the first
ramp of the delay chain at the voltage where its inverter switches (found by a
DC sweep), with the bias cell, the pulse former and the driver on nbias, EN
and SQ high. A noiseless sensor turns the current through the holding source
into a voltage, so .noise gives the current noise density S_i of the ramp's
pull-down, including the noise that the nbias buffer and the starving-gate
filter pass on. The ramp crosses its threshold when its charge reaches a fixed
value, so the time error is the noise charge over the current I at that
point:

    sigma_t^2 = (1 / I^2) int S_i(f) W^2 sinc^2(pi f W) df.

The four ramps are taken as one ramp of the pulse width W that carries the
first ramp's noise. That is exact for white noise and for the slow noise that
the ramps share through nbias. It overstates each ramp's own slow noise, and
W is longer than the four ramps together, so the figure is an upper
estimate. At tt the ramp current is 150 uA at a switching point of 0.58 V,
and the estimate is 1.11 ps rms, 1.11 to 1.31 ps over the six corners (model
bench in make signoff, schematic with the extracted core). The design review
of the nbias buffer expected about 1.3 ps. Such jitter lowers the lines by
exp(-(2 pi f sigma)^2) at an offset f from the carrier, less than 0.001 dB at
0.7 GHz.

The deck uses the Sparse solver, because KLU breaks .noise. The kit's rsil
makes thermal noise in .noise: a 0.5 um by 175 um rsil read 6.27 nV/rtHz,
which is 2.37 kohm (one .noise run outside the benches).

Known answers
-------------

tests/test_model.py checks the model against cases with known answers: a
rectangular envelope of width T has a -10 dB bandwidth of 1.4754/T and a first
sidelobe 13.26 dB down, a Gaussian envelope of sigma s has sqrt(ln 10)/(pi s),
Gaussian jitter of both edges lowers the lines by exp(-(2 pi f sigma)^2), a
leakage carrier at -30 dB raises the line at fc by 20 log10(1 + 10^(-1.5) T/W),
and a continuous carrier of peak A puts A^2/200 W into its line. Missing and
garbled parameters fail with an error that names them.
