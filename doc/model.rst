Model of the output
===================

The model (quietpulse/model.py) describes the output as a train of pulses on
the carrier. The differential output into 100 ohm is
v(t) = Re{z(t) exp(j 2 pi fc t)} with the complex envelope

    z(t) = A sum_k b_k e(t - k T) + a,    T = 128 / fc,

where e is one pulse's envelope, A its top, b_k = +1 or -1 the polarity of
pulse k and a = A 10^(-L/20) the carrier that leaks through between pulses.
The leakage is one line at fc that the polarity does not spread. Because the
pulse rate is the carrier divided by 128, every pulse starts at the same
carrier phase. With every b_k = +1 the spectrum is therefore a comb of lines at
fc + n/T (31.25 MHz apart at 4.0 GHz) under the spectrum of one pulse. The
leakage carrier falls on the line at fc and is taken in phase with the pulses,
which is the worst case for that line.

For the comb figures each envelope is a trapezoid with the measured width at
half height and the measured 10 to 90% rise and fall. Its leading and trailing
edges each move by their own Gaussian jitter, drawn afresh for every pulse
from a fixed seed. The model builds 1024 pulses on a 40 GS/s grid of z, each
sample the mean of the envelope over its interval so that edges between
samples and jitter far below a sample are kept, and takes the spectrum of the
whole record. That averaging is a filter, and the spectrum is divided by its
sinc, which is 0.2 dB at 5 GHz from the carrier. The comb figures are read at
1 MHz resolution bandwidth into 100 ohm:

- the -10 dB band, from the highest line out to where the lines first fall
  10 dB below it on each side, interpolated in dB between lines;
- the centre frequency, halfway between the -10 dB points;
- the first sidelobe, the higher of the two lobes beyond the first nulls,
  below the main lobe's peak;
- the peak power density in dBm/MHz, and the noise-like density that the same
  power would have if it were spread evenly over each line spacing.

These comb figures are read from the spectrum of z, so the mirror half of v
around -fc, 8 GHz away, is left out of them. For one pulse 1 ns wide with
0.15 ns edges on 4.0 GHz, the spectrum of the real signal puts each first
sidelobe up to 0.4 dB away from the model's and the -10 dB bandwidth within
0.2%, depending on the carrier phase at the pulse's start (the model's
functions run once outside the bench). The mask margin below counts both
halves.

Parameters
----------

The model bench (``python3 -m quietpulse.modelbench``, bench ``model`` of
signoff/quietpulse.toml) fills every parameter from its own block simulations
at its corner, through the same models, header and cells that sign-off uses.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - carrier at codes 2 and 13
     - Bias, VCO core, coil, prescaler, pulse former, mixer and driver as the
       top level connects them, SQ and POL held low, at 1.2 V and 27 C. Code 2
       is held for the first 15 ns and code 13 for 3 ns after it, and the
       carrier is read over the last 2 ns of each (18 ns).
   * - width at codes 1 and 6
     - The same blocks at 1.2 V and 27 C at frequency code 8, SQ from a copy
       of div32's output inverter rising at 10 and 22 ns, the width code
       stepping from 1 to 6 between the pulses (26 ns). This deck runs beside
       the carrier readings.
   * - trim codes
     - The product trim program, from the tank frequency / 128 at codes 2
       and 13 and from the widths at codes 1 and 6, as the trim bench reads
       them.
   * - fc, A, width, rise, fall, L
     - The same blocks at the corner with the chosen codes, SQ rising at 10
       and 42 ns and div32's window as a source about each edge (5.2 ns
       before to 4.1 ns after, as the window_block bench finds at tt). The
       second pulse gives the width, edges and top. The leakage is taken
       with the driver off, over 15 ns that end 1 ns before the second
       pulse's window starts to open, which the outputs' common mode shows.
   * - recorded envelope for the mask
     - The last 32 ns of the same run (below).
   * - trailing-edge jitter
     - An estimate from .noise of the delay chain (below).
   * - leading-edge jitter
     - Not estimated, and set to zero. The leading edge follows SQ through
       three fast gates, and the jitter of the dividers before SQ is not
       simulated.

div32 is left out of the block decks. POL is driven through 1 kohm and held
low in every deck, so the pulses are those of polarity 0. At tt the bench
also runs the whole macro once with the same codes (the trim bench's deck with
POL held low, 42 ns, up to its first pulse, which the trim bench shows to be
settled) and compares the model's -10 dB bandwidth with that of the spectrum
of that pulse (agreement_pct). It prints the pulse's own first sidelobe
(macro_sidelobe_db) beside the model's, and the mask margin of a
random-polarity train of that pulse (below).

The full sweeps of every carrier code and every width code were dropped from
the bench, because the trim program needs only its two readings of each. At
tt the bench took 357 s of CPU time with the sweeps and 187 s without them,
and at ss_cold 263 s and 121 s (``signoff sim signoff/quietpulse.toml model
--corner CORNER``, schematic with the extracted core, /usr/bin/time). Without
the sweeps it took 119 to 121 s at ss_hot, ff_cold, ff_hot and ss_cold_bcs. At tt
the carrier sweep had taken 80 s and the width sweep 130 s, against 24 s and
34 s for the readings. The pulse at the corner (about 60 s) and the whole
macro at tt (75 s) are unchanged, and take most of what is left.

A pulse's measured width moves by up to about 0.04 ns with the carrier phase
at its edges (width sweeps at tt with pulses 12 and 16 ns apart). At tt, six
pulses 12 ns apart with the width code alternating between 1 and 6 read
0.847, 0.791 and 0.825 ns at code 1 and 1.188, 1.158 and 1.139 ns at code 6
(one run beside the bench), so the first pulse at 10 ns is as good as a later
one. In the
macro that phase is fixed, because SQ comes from the carrier, but the block
decks drive SQ from a free source, so the model bench's width readings and
its chosen width code can differ from the trim bench's by that much.

Polarity and the emission mask
------------------------------

With bi-phase, a pseudo-random POL spreads each comb line over the 31.25 MHz
between lines, so the peak density falls by 10 log10(31.25) = 14.95 dB. The
model takes b_k from PRBS9 (x^9 + x^5 + 1, register seeded with all ones,
+1 for a 0 out of it) over exactly one period of 511 pulses. Its spectrum is
then flat between the comb's places to within the 1 MHz bands' share of
bins, with no line left but the leakage's.

The mask figure uses the real output with both halves of z's spectrum. At a
frequency f > 0, v has Z(f - fc)/2 and the mirror conj(Z(-f - fc))/2, and the
two are added as amplitudes. Near 1.2 GHz the mirror of a 1 ns rectangular
pulse on 4 GHz is about half the main half in amplitude, so it must be
counted. The power is summed in
1 MHz bands from 0.5 to 12 GHz and set against the indoor limits of 47 CFR
15.517(c) for a 0 dBi antenna:

.. list-table::
   :header-rows: 1

   * - Band
     - Limit (EIRP)
     - Figure
   * - 0.96 to 1.61 GHz
     - -75.3 dBm/MHz
     - mask_margin_960_1610_db
   * - 1.61 to 1.99 GHz
     - -53.3 dBm/MHz
     - mask_margin_1610_1990_db
   * - 1.99 to 3.1 GHz
     - -51.3 dBm/MHz
     - mask_margin_1990_3100_db
   * - 3.1 to 10.6 GHz
     - -41.3 dBm/MHz
     - mask_margin_3100_10600_db
   * - 10.6 to 12 GHz
     - -51.3 dBm/MHz
     - mask_margin_10600_12000_db

A 1 MHz band that straddles a step is held to both limits, so the lower one
counts. mask_margin_db is the least margin over all five, negative where the
output is over the limit, and mask_margin_ghz and mask_margin_limit_dbm say
where it falls.

The mask figure does not use the trapezoid. Below the carrier the margin
depends on the shape of the edges more than on their length, and a trapezoid
fitted to a slow exponential edge would pass a corner that fails. The bench
takes the envelope that the corner's pulse path actually made. The corner deck
has its two pulses 32 ns apart and ends as long after the second SQ edge as
its last 32 ns start after the first, so the last period T = 128/fc of the
record is one whole period of the train (the second pulse and the tail of the
first). That period is resampled, taken as periodic, turned into its analytic
signal and brought down by the measured carrier, which gives the complex
envelope on the model's 40 GS/s grid. The analytic signal rolls off between
fc + 14 and fc + 18 GHz with a raised cosine, far above the mask. The mean of
the envelope over the same gap with the driver off is the leakage phasor,
which is taken off, and the leakage goes back in as the line a = A 10^(-L/20) in
phase with the pulse. The recorded envelope then carries the PRBS9 polarity.
The printed figures are psd_prbs_peak_dbm_mhz and the margins above.

At tt the bench also takes the whole macro's pulse p(t), with 4 ns either
side, as a train with independent random polarity every T. Such a train has
the density |P(f)|^2 / T and no lines, where P is the Fourier transform of one
pulse, and the bench reads it in each MHz from 0.5 to 12 GHz against the same
mask (mask_margin_transistor_db and the same family of figures, with
psd_transistor_peak_dbm_mhz). The leakage before and after the pulse is inside
its 9 ns window, so no separate line is added there.

.. list-table::
   :header-rows: 1

   * - Run (schematic, extracted core)
     - Corner
     - Codes
     - Peak density
     - Least margin
     - Margin, 3.1 to 10.6 GHz
   * - model bench, recorded envelope
     - tt
     - FT 7, WT 3
     - -52.06 dBm/MHz
     - -3.96 dB at 1.373 GHz
     - 10.76 dB
   * - model bench, whole-macro pulse
     - tt
     - FT 7, WT 3
     - -52.08 dBm/MHz
     - -6.99 dB at 1.478 GHz
     - 10.78 dB
   * - model bench, recorded envelope
     - ss_cold
     - FT 4, WT 2
     - -52.65 dBm/MHz
     - -4.77 dB at 1.607 GHz
     - 11.35 dB
   * - model bench, recorded envelope
     - ss_hot
     - FT 4, WT 2
     - -52.87 dBm/MHz
     - -4.87 dB at 1.610 GHz
     - 11.57 dB
   * - model bench, recorded envelope
     - ff_cold
     - FT 11, WT 5
     - -51.22 dBm/MHz
     - -9.97 dB at 1.518 GHz
     - 9.92 dB
   * - model bench, recorded envelope
     - ff_hot
     - FT 11, WT 5
     - -51.15 dBm/MHz
     - -3.83 dB at 1.476 GHz
     - 9.85 dB
   * - model bench, recorded envelope
     - ss_cold_bcs
     - FT 12, WT 3
     - -54.95 dBm/MHz
     - -4.16 dB at 1.573 GHz
     - 13.65 dB

Every margin falls in 0.96 to 1.61 GHz, which the nearly rectangular pulse of
today's pulse former was expected to miss by 4 to 8 dB until its edges are
shaped. ff_cold misses it by 10 dB. At tt the recorded envelope of the block
decks and the macro's own pulse differ by 3 dB there.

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

For the polarity and the mask, every +1 gives exactly the comb, alternating
signs move every line by half the pulse rate and leave nothing at fc, PRBS9
lowers the peak density by 14.95 dB (within 0.5 dB) and keeps the leakage as
one line of a^2/200 W. The real output with both halves matches the lines of
a densely sampled cos-modulated trapezoid within 0.05 dB up to 6.5 GHz (0.6 dB
at 10.5 and 11.5 GHz, 60 dB down, where the 40 GS/s grid aliases). A recorded
trapezoid gives its envelope back and the same banded spectrum as the
trapezoid model, and a rectangle's |P(f)|^2/T at fc is 2 (A W/2)^2/(T R). The
mask's margin is found with the right sign, band and frequency on synthetic
spectra, the worse of two bands is picked in either order, a band on a step
takes the lower limit, and a PRBS9 seed, a polarity (0, 0.5, 2, NaN, True,
text, wrong count) or a spectrum (short, with gaps, falling, NaN) that is
garbled fails.
