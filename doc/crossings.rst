Crossings
=========

The specification's ranges allow corners that the five locked ones do not
cover: slow transistors at low supply and cold with fast passives, and fast
transistors at low supply and hot with either passive corner. Each block's
bench, the two power-down orders, the trim bench and the model bench were run
once at each of them, outside CI, with the block benches' configuration,
which defines the three corners:

============================  =======  ======  =====  =========================
Corner                        Process  Supply  Temp   Resistors and capacitors
============================  =======  ======  =====  =========================
ss_cold_bcs                   ss       1.08 V  -40 C  bcs
ff_lowv_hot_bcs               ff       1.08 V  85 C   bcs
ff_lowv_hot_wcs               ff       1.08 V  85 C   wcs
============================  =======  ======  =====  =========================

Every figure below comes from the commands that ``make crossings`` runs on
the committed design, one bench after another, each with its three crossings
side by side::

    signoff sim benches/blocks.toml BENCH \
        --corner ss_cold_bcs,ff_lowv_hot_bcs,ff_lowv_hot_wcs -j 3 --samples 0 \
        --out build/signoff/cross.BENCH > build/crossings/BENCH.log 2>&1

Every block is simulated from its schematic and the VCO core from its
extracted netlist (59 MOS instances, with the wider fingers). Every transient
that carries the tank uses trapezoidal integration at a 12 ps maximum step,
which reads the tank about 0.76% low. The trim takes that out, but an
untrimmed carrier below (the VCO and model tables' codes) is not comparable
with one read at another step. ss_cold_bcs is also a corner of
signoff/quietpulse.toml, so CI holds every row there.

Strobed driver
--------------

Every bench below was run again at the three crossings once the driver was
strobed (``make crossings`` on the design of commit 06e6bae, beside a CI
run, so its run times are not comparable). The tables in the later sections
record the design before the strobe, except where this section replaces
them.

================  ===========  =========  ==========  =========  ========  ========
Corner            Output       CM step    Headroom    Ramp on    Ramp off  Leakage
================  ===========  =========  ==========  =========  ========  ========
ss_cold_bcs       314 mVpp     189 mV     374 mV      1.63 ns    1.79 ns   129.3 dB
ff_lowv_hot_bcs   362 mVpp     315 mV     119 mV      1.40 ns    1.76 ns   116.5 dB
ff_lowv_hot_wcs   371 mVpp     376 mV     34 mV       1.41 ns    1.72 ns   118.6 dB
================  ===========  =========  ==========  =========  ========  ========

These come from the output_block bench (code 4, tank stand-in, a window
source 5.0 ns before each SQ edge). Headroom is the conducting pair device's
drain-source voltage over its saturation voltage at the pulse peak, and the
ramps are the tail's 10 to 90% times, read on the outputs' common mode. The
headroom is least at ff_lowv_hot_wcs, where the loads are highest and the
supply lowest, and it stays positive (R46).

The window_block bench (div32 alone, a 1 GHz clock through 200 ohm, EN
dropped inside the fourth window and raised again) gives exactly ten
crossings of each of 0.2, 0.5 and 0.8 VDD for its five windows at every
crossing (window_ok = 1). The window is high for 9.49 ns at ss_cold_bcs and
9.26 ns at the ff_lowv_hot crossings, opens 27 ck edges after each EN rise
(27.4 and 27.1 ns), and closes 0.55 and 0.34 ns after EN falls.

The trim bench with the strobed driver, at the chosen codes:

================  =====  =====  =========  =========  ========  ==========  =========  =========  ========
Corner            FT     WT     Carrier    Width      Output    Leakage     Opening    Closing    Headroom
================  =====  =====  =========  =========  ========  ==========  =========  =========  ========
ss_cold_bcs       11     4      3.998 GHz  0.989 ns   314 mVpp  72.4 dB     2.80 ns    3.41 ns    361 mV
ff_lowv_hot_bcs   10     5      4.006 GHz  0.988 ns   372 mVpp  73.8 dB     3.02 ns    3.74 ns    116 mV
ff_lowv_hot_wcs   3      4      4.000 GHz  1.065 ns   387 mVpp  74.9 dB     3.03 ns    3.40 ns    29 mV
================  =====  =====  =========  =========  ========  ==========  =========  =========  ========

Opening and closing are the tail's settled lead before the envelope and its
lag after it at the widest width code, and headroom is the pair's
drain-source voltage over its saturation voltage at the pulse, least at
ff_lowv_hot_wcs (R46). The part of the output that POL does not flip stays
28.4, 34.0 and 24.4 dB under the indoor mask, and the common-mode step is
188, 313 and 373 mV. Every row of the specification and every project row
of the trim bench holds at the three crossings.

The bias_loop bench with the strobed driver keeps 79.1, 78.9 and 80.7
degrees of phase margin (ss_cold_bcs, ff_lowv_hot_bcs, ff_lowv_hot_wcs). The
wake deck settles in 90.7, 69.8 and 84.0 ns, inside the 120 ns row. The mode
bench (EN rising inside the wake) gives 4.9, 9.3 and 14.8 uA with PD high,
releases the tails 77.0, 70.0 and 84.7 ns after PD falls, and the first
pulse after the wake differs from the pulse before PD by 0.0017 ns and
0.077 dB at most. The mode_en_high bench (EN high throughout) gives 4.9, 9.3
and 14.8 uA, the same releases, and steps of 0.0017 ns and 0.061 dB at most.
The vco_block bench (no driver) gives the same carrier, amplitude and
start-up as before the strobe to the third digit, and the divider_block
bench, with div32's window latch, divides at every frequency and crossing
(range_ok = 1, sensitivity_ok = 1). The model bench gives a -10 dB bandwidth
of 1.399, 1.419 and 1.431 GHz and a mask margin of 12.9, 10.4 and 6.6 dB
with a PRBS on POL, its leakage line 74.7, 81.7 and 78.9 dB under the pulse
with the window counted; it exits 1 for its tt-only agreement row, as before.

All ten benches ran in 2808 s on the machine that a CI run shared (6518 s of
CPU), so these times are not comparable with the table under Run time.

Bias (bias_loop)
----------------

================  ============  ==============  =========  ==========  =============
Corner            Phase margin  Step overshoot  EN kick    Offset      Step settling
================  ============  ==============  =========  ==========  =============
ss_cold_bcs       76.5 deg      0.88%           21.6 mV    -1.01 mV    8.4 ns
ff_lowv_hot_bcs   76.4 deg      1.36%           34.6 mV    -1.74 mV    12.0 ns
ff_lowv_hot_wcs   78.5 deg      2.01%           35.4 mV    -1.75 mV    14.0 ns
================  ============  ==============  =========  ==========  =============

The nbias buffer keeps at least 76.4 degrees, so the project's 60 degree row
would hold at every crossing.

VCO (vco_block, code 8)
-----------------------

================  =========  ===========  ========  =========  =========  ===========
Corner            Carrier    Amplitude    Start-up  Tail       Code 1     Code 14
================  =========  ===========  ========  =========  =========  ===========
ss_cold_bcs       4.074 GHz  0.89 V pk    2.54 ns   9.38 mA    4.332 GHz  3.901 GHz
ff_lowv_hot_bcs   4.057 GHz  0.96 V pk    2.43 ns   10.26 mA   4.310 GHz  3.880 GHz
ff_lowv_hot_wcs   3.791 GHz  0.92 V pk    2.73 ns   10.28 mA   4.059 GHz  3.607 GHz
================  =========  ===========  ========  =========  =========  ===========

The amplitude is peak differential. The largest pair drain-source voltage is
1.01 V and the highest tank node reaches 1.57 V (ff_lowv_hot_bcs). Start-up
is far inside the specification's 20 ns, and code 1 and code 14 still lie on
either side of 4.0 GHz at the crossings, although that rule is only asked at
1.2 V and 27 C.

Divider (divider_block)
-----------------------

The prescaler and div32 divide by 128 at 3.5, 4.0 and 4.6 GHz and with the
weak 0.3 V tank at every crossing (range_ok = 1, sensitivity_ok = 1), and the
first rising edge of sq comes 33 ck cycles after EN at ss_cold_bcs and 32 at
the ff_lowv_hot crossings. The smallest clock swing at which each CML divider
still divides is given beside the swing that it gets in the prescaler, both
differential peak-to-peak at its clock gates. The search steps by about 0.6,
so a smallest swing is known to within one step.

================  =====  ==================  ==================  ==========
Corner            GHz    First divider       Second divider      Prescaler
================  =====  ==================  ==================  ==========
ss_cold_bcs       3.5    397 / 910 mV        273 / 370 mV        4.01 mA
ss_cold_bcs       4.0    396 / 906 mV        275 / 354 mV
ss_cold_bcs       4.6    239 / 900 mV        276 / 337 mV
ff_lowv_hot_bcs   3.5    154 / 900 mV        265 / 546 mV        4.54 mA
ff_lowv_hot_bcs   4.0    44 / 892 mV         138 / 507 mV
ff_lowv_hot_bcs   4.6    49 / 883 mV         151 / 464 mV
ff_lowv_hot_wcs   3.5    108 / 974 mV        271 / 621 mV        4.52 mA
ff_lowv_hot_wcs   4.0    155 / 964 mV        158 / 567 mV
ff_lowv_hot_wcs   4.6    251 / 954 mV        73 / 503 mV
================  =====  ==================  ==================  ==========

The second divider's 1.22 times margin at ss_cold_bcs and 4.6 GHz is the
smallest in the macro. That divider once stopped at this crossing, which is
why ss_cold_bcs is a corner of the sign-off (failure note "Second CML divider
stopped where rsil is low").

Pulse path (output_block, code 4, tank stand-in)
------------------------------------------------

================  ========  =========  =========  ========  ========
Corner            Width     Output     Leakage    Rise      Fall
================  ========  =========  =========  ========  ========
ss_cold_bcs       0.992 ns  272 mVpp   75.8 dB    0.405 ns  0.373 ns
ff_lowv_hot_bcs   0.949 ns  319 mVpp   81.6 dB    0.366 ns  0.372 ns
ff_lowv_hot_wcs   1.098 ns  307 mVpp   78.6 dB    0.295 ns  0.361 ns
================  ========  =========  =========  ========  ========

Rise and fall are the envelope's 10 to 90% edges. Between the two
polarities the amplitude moves by at most 0.014 dB, the width by at most
0.008 ns, and the carrier phase is 180.0 degrees within 0.07. This bench uses
a fixed width code and an ideal tank stand-in, so its width is untrimmed. The
trimmed rows come from the trim bench below. The bench's driver-gate window
first ran from 37.3 to 37.8 ns, which closes before the baseband pulse rises
at ss_cold_bcs (38.04 ns) and catches only its first 0.1 ns at the
ff_lowv_hot crossings. It now spans the pulse (37 to 40 ns), and a rerun of
this bench alone at the three crossings gives 175, 189 and 188 mV peak at the
driver gates (ss_cold_bcs, ff_lowv_hot_bcs, ff_lowv_hot_wcs), with the
output as above.

Whole macro after trim (trim)
-----------------------------

================  =======  =======  ========  ========  =========  ========  ========  ========  ===========
Corner            ft_code  wt_code  Code 1    Code 6    Carrier    Width     Output    Leakage   First pulse
================  =======  =======  ========  ========  =========  ========  ========  ========  ===========
ss_cold_bcs       11       4        0.827 ns  1.144 ns  3.997 GHz  0.997 ns  259 mVpp  106.4 dB  36.0 ns
ff_lowv_hot_bcs   10       5        0.665 ns  1.059 ns  4.006 GHz  1.002 ns  315 mVpp  100.0 dB  33.6 ns
ff_lowv_hot_wcs   3        3        0.803 ns  1.232 ns  4.000 GHz  1.012 ns  324 mVpp  98.1 dB   33.4 ns
================  =======  =======  ========  ========  =========  ========  ========  ========  ===========

Code 1 and code 6 are the width readings at 1.2 V and 27 C. Every row of the
specification holds at the three crossings (carrier, width, amplitude,
leakage and the stretch leakage row), and so do the project's leakage row for
the mask (36 dB) and its bi-phase rows: the phase is 179.9 to 180.0 degrees,
the amplitude step at most 0.010 dB and the width step at most 0.0044 ns.
The output at ss_cold_bcs is the lowest at the crossings, 3.7% over the
250 mV row.

Model (model)
-------------

================  =======  =======  =========  ========  =========  ===========  ========  ===========  ==========
Corner            ft_code  wt_code  Carrier    Width     Bandwidth  Sidelobe     Peak PSD  Mask margin  Jitter
================  =======  =======  =========  ========  =========  ===========  ========  ===========  ==========
ss_cold_bcs       11       4        3.997 GHz  0.997 ns  1.389 GHz  20.1 dB      -40.7     14.1 dB      1.21 ps
ff_lowv_hot_bcs   10       5        4.006 GHz  0.999 ns  1.403 GHz  18.8 dB      -38.8     11.8 dB      1.20 ps
ff_lowv_hot_wcs   3        3        3.999 GHz  1.009 ns  1.400 GHz  17.9 dB      -38.6     7.8 dB       1.12 ps
================  =======  =======  =========  ========  =========  ===========  ========  ===========  ==========

Bandwidth and sidelobe are the model's. The peak PSD is that of the comb
with POL held, in dBm/MHz at 1 MHz resolution, and the mask margin is the
project's figure with a pseudo-random POL. The smallest margins lie in 0.96
to 1.61 GHz at the ff_lowv_hot crossings and above 3.1 GHz at ss_cold_bcs.
The jitter is the trailing edge's rms jitter, an estimate from .noise. The
specification's bandwidth row and the project's mask row hold at the three
crossings. The stretch sidelobe row (20 dB) holds at ss_cold_bcs and is
missed at the two ff_lowv_hot crossings.

The model bench exits with status 1 here. The specification compares the
model with the transistor pulse at tt alone, so the bench prints
agreement_pct only there, and with the crossings in place of each row's
corners the agreement row finds no value. Every other figure of the bench was
printed at each crossing.

Power-down orders
-----------------

The mode benches run the macro sending pulses, raise PD while SQ is low after
the first pulse, hold it for 26 ns and let it fall. Order en-in-wake (bench
``mode``) lowers EN inside the power-down and raises it 10 ns after PD falls,
inside the wake. Order en-high (bench ``mode_en_high``) keeps EN high
throughout. In both, run stays low until the wake timer ends, so the tails
start at the same time whatever EN does. The second order ran at the six
sign-off corners side by side, as ``make mode-orders`` runs it::

    signoff sim benches/blocks.toml mode_en_high \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs -j 3 --samples 0 \
        --out build/signoff/orders > build/orders/orders.log 2>&1

Release is the time from PD's fall to run's rise, first pulse the time from
run's rise to the first pulse, and the steps compare that pulse with the last
pulse before PD.

================  ==========  ==========  ========  ===========  ==========  ==============
Corner            Order       PD current  Release   First pulse  Width step  Amplitude step
================  ==========  ==========  ========  ===========  ==========  ==============
tt                en-in-wake  6.40 uA     87.7 ns   34.0 ns      0.0011 ns   0.002 dB
tt                en-high     6.41 uA     87.7 ns   34.0 ns      0.0011 ns   0.002 dB
ss_cold           en-in-wake  9.07 uA     92.9 ns   35.2 ns      0.0018 ns   0.016 dB
ss_cold           en-high     9.07 uA     92.9 ns   35.2 ns      0.0018 ns   0.022 dB
ss_hot            en-in-wake  14.8 uA     89.2 ns   35.5 ns      0.0016 ns   0.003 dB
ss_hot            en-high     14.8 uA     89.2 ns   35.5 ns      0.0016 ns   0.002 dB
ff_cold           en-in-wake  2.25 uA     85.6 ns   33.1 ns      0.0013 ns   0.006 dB
ff_cold           en-high     2.25 uA     85.6 ns   33.1 ns      0.0013 ns   0.009 dB
ff_hot            en-in-wake  8.26 uA     81.1 ns   32.7 ns      0.0016 ns   0.015 dB
ff_hot            en-high     8.28 uA     81.1 ns   32.7 ns      0.0015 ns   0.014 dB
ss_cold_bcs       en-in-wake  4.20 uA     77.0 ns   35.3 ns      0.0015 ns   0.005 dB
ss_cold_bcs       en-high     4.20 uA     77.0 ns   35.3 ns      0.0015 ns   0.020 dB
ff_lowv_hot_bcs   en-in-wake  8.09 uA     70.0 ns   33.6 ns      0.0008 ns   0.018 dB
ff_lowv_hot_bcs   en-high     8.11 uA     70.0 ns   33.6 ns      0.0008 ns   0.010 dB
ff_lowv_hot_wcs   en-in-wake  13.6 uA     84.7 ns   34.8 ns      0.0014 ns   0.040 dB
ff_lowv_hot_wcs   en-high     13.6 uA     84.7 ns   34.8 ns      0.0014 ns   0.057 dB
================  ==========  ==========  ========  ===========  ==========  ==============

The en-in-wake rows at the five locked corners come from the mode bench of
one ``.ci/run`` on a fresh clone. The en-high row at ss_cold_bcs ran twice,
once with the crossings and once with the sign-off corners, and gave the
same figures. Against the sign-off:

* PD current meets the project's 20 uA row everywhere, 14.8 uA at ss_hot at
  most. It is the mean over the last 10 ns with PD high, while the current
  still falls, so within that window it peaks at 29.3 uA at ss_hot and
  22.3 uA at ff_lowv_hot_wcs.
* Width and amplitude steps meet the project's 0.05 ns and 0.5 dB rows
  everywhere, by a factor of at least 8.
* No row holds the release or the first pulse. Every release lies inside the
  datasheet's 120 ns wake (92.9 ns at ss_cold at most), and every first pulse
  leaves about one full count of div32 after run rises.

No locked row of the specification holds a power-down figure. The first pulse
after the wake gives 257 mVpp at ss_cold_bcs in both orders, as the pulse
before PD did.

The wake deck (bench ``wake``, PD high from the start and falling at 20 ns
with EN low) gives the time at which every line and the supply current have
settled after PD falls:

================  ==========  ========
Corner            PD current  Wake
================  ==========  ========
ss_cold_bcs       0.04 uA     76.7 ns
ff_lowv_hot_bcs   3.42 uA     69.4 ns
ff_lowv_hot_wcs   3.42 uA     84.1 ns
================  ==========  ========

The project's 120 ns wake row holds at the three crossings. Its PD current
is taken after a settled power-down, so it lies far below the mode benches'.

Run time
--------

CPU time is the user time of each signoff command with its simulators, from
``/usr/bin/time``, with three corners side by side (six simulators for the
trim bench, which reads two codes at once). The machine ran other work at the
same time.

==============================  ==========  ========  ===========
Bench                           CPU         Wall      Exit status
==============================  ==========  ========  ===========
bias_loop                       113 s       50 s      0
vco_block                       417 s       159 s     0
divider_block                   1332 s      475 s     0
output_block                    138 s       50 s      0
wake                            51 s        19 s      0
mode                            584 s       201 s     0
mode_en_high                    598 s       203 s     0
trim                            973 s       255 s     0
model                           404 s       118 s     1
All crossings                   4609 s      1530 s
mode_en_high, six corners       1010 s      355 s     0
==============================  ==========  ========  ===========
