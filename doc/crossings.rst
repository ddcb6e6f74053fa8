Crossings
=========

The specification's ranges allow corners that the five locked ones do not
cover: slow transistors at low supply and cold with fast passives, and fast
transistors at low supply and hot with either passive corner. Each block's
bench, the trim bench and the model bench were run once at each of them, outside CI, with the
block benches' configuration, which defines the three corners:

============================  =======  ======  =====  =========================
Corner                        Process  Supply  Temp   Resistors and capacitors
============================  =======  ======  =====  =========================
ss_cold_bcs                   ss       1.08 V  -40 C  bcs
ff_lowv_hot_bcs               ff       1.08 V  85 C   bcs
ff_lowv_hot_wcs               ff       1.08 V  85 C   wcs
============================  =======  ======  =====  =========================

Every figure below comes from ``signoff sim benches/blocks.toml BENCH
--corner CORNER --samples 0`` on the committed design, the commands that
``make crossings`` runs one after the other. For these records each command
ran in its own copy of the tree, so that several could run at once. Every
block is simulated from its schematic and the VCO core from its extracted
netlist. ss_cold_bcs is also a corner of signoff/quietpulse.toml, so CI holds
every row there.

Bias (bias_loop)
----------------

================  ============  ==============  =========  ==========
Corner            Phase margin  Step overshoot  EN kick    Offset
================  ============  ==============  =========  ==========
ss_cold_bcs       76.3 deg      0.98%           21.3 mV    -0.88 mV
ff_lowv_hot_bcs   76.3 deg      1.60%           40.0 mV    -1.63 mV
ff_lowv_hot_wcs   78.4 deg      2.14%           40.5 mV    -1.64 mV
================  ============  ==============  =========  ==========

VCO (vco_block, code 8)
-----------------------

================  =========  ===========  ========  =========  =========  ===========
Corner            Carrier    Amplitude    Start-up  Tail       Code 1     Code 14
================  =========  ===========  ========  =========  =========  ===========
ss_cold_bcs       4.109 GHz  0.90 V pk    2.50 ns   9.39 mA    4.379 GHz  3.929 GHz
ff_lowv_hot_bcs   4.086 GHz  0.97 V pk    2.42 ns   10.24 mA   4.359 GHz  3.901 GHz
ff_lowv_hot_wcs   3.816 GHz  0.93 V pk    2.71 ns   10.25 mA   4.101 GHz  3.626 GHz
================  =========  ===========  ========  =========  =========  ===========

The amplitude is peak differential. The largest pair drain-source voltage is
1.01 V.

Divider (divider_block)
-----------------------

The prescaler and div32 divide by 128 at 3.5, 4.0 and 4.6 GHz and with the
weak 0.3 V tank at every crossing (range_ok = 1), and the first rising edge of
sq comes 32 or 33 ck cycles after EN. The smallest clock swing at which each
CML divider still divides is given beside the swing that it gets in the
prescaler, both differential peak-to-peak at its clock gates. The search
steps by about 0.6, so a smallest swing is known to within one step.

================  =====  ==================  ==================  ==========
Corner            GHz    First divider       Second divider      Prescaler
================  =====  ==================  ==================  ==========
ss_cold_bcs       3.5    397 / 910 mV        273 / 370 mV        4.01 mA
ss_cold_bcs       4.0    397 / 906 mV        275 / 354 mV
ss_cold_bcs       4.6    239 / 901 mV        276 / 338 mV
ff_lowv_hot_bcs   3.5    88 / 900 mV         265 / 546 mV        4.54 mA
ff_lowv_hot_bcs   4.0    44 / 892 mV         138 / 508 mV
ff_lowv_hot_bcs   4.6    49 / 883 mV         151 / 466 mV
ff_lowv_hot_wcs   3.5    108 / 975 mV        271 / 622 mV        4.52 mA
ff_lowv_hot_wcs   4.0    156 / 964 mV        158 / 568 mV
ff_lowv_hot_wcs   4.6    251 / 954 mV        73 / 506 mV
================  =====  ==================  ==================  ==========

The second divider's 1.2 times margin at
ss_cold_bcs and 4.6 GHz is the smallest in the macro.

Pulse path (output_block, code 4, tank stand-in)
------------------------------------------------

================  ========  =========  =========  ==========
Corner            Width     Output     Leakage    Driver gate
================  ========  =========  =========  ==========
ss_cold_bcs       1.151 ns  276 mVpp   52.6 dB    175 mV pk
ff_lowv_hot_bcs   0.933 ns  324 mVpp   79.7 dB    192 mV pk
ff_lowv_hot_wcs   1.061 ns  312 mVpp   61.3 dB    191 mV pk
================  ========  =========  =========  ==========

This bench uses a fixed width code and an ideal tank stand-in, so its width
is untrimmed. The trimmed rows come from the trim bench below.

Whole macro after trim (trim)
-----------------------------

================  =======  =======  ========  ========  =========  ========  ========  ========  ===========
Corner            ft_code  wt_code  Code 1    Code 6    Carrier    Width     Output    Leakage   First pulse
================  =======  =======  ========  ========  =========  ========  ========  ========  ===========
ss_cold_bcs       12       3        0.859 ns  1.182 ns  4.002 GHz  1.027 ns  261 mVpp  77.2 dB   36.3 ns
ff_lowv_hot_bcs   11       6        0.701 ns  1.021 ns  4.000 GHz  0.999 ns  320 mVpp  79.3 dB   33.0 ns
ff_lowv_hot_wcs   4        4        0.750 ns  1.111 ns  3.994 GHz  0.975 ns  327 mVpp  86.0 dB   33.2 ns
================  =======  =======  ========  ========  =========  ========  ========  ========  ===========

Code 1 and code 6 are the width readings at 1.2 V and 27 C. Every row of the
specification holds at the three crossings. The output at ss_cold_bcs is the
lowest of the macro. There the driver first gave 220 mVpp with an 8 mA tail
and 60 ohm loads, and it was mended to a 10 mA tail and 65 ohm loads (design
review R13). The second CML divider stopped there before it was mended, which
is why that crossing is a corner of the sign-off.

Model (model)
-------------

The model bench was added after the records above, and its runs at the two
ff_lowv_hot crossings were made the same way. Its ss_cold_bcs row comes from
the model bench in ``make signoff``, where that crossing is a corner.

================  =======  =======  =========  ========  =========  ===========  ========  ==========
Corner            ft_code  wt_code  Carrier    Width     Bandwidth  Sidelobe     Peak PSD  Jitter
================  =======  =======  =========  ========  =========  ===========  ========  ==========
ss_cold_bcs       12       3        4.003 GHz  1.066 ns  1.372 GHz  14.1 dB      -40.0     1.31 ps
ff_lowv_hot_bcs   11       6        4.000 GHz  0.995 ns  1.459 GHz  14.8 dB      -38.7     1.21 ps
ff_lowv_hot_wcs   4        4        3.994 GHz  0.996 ns  1.447 GHz  15.7 dB      -38.7     1.12 ps
================  =======  =======  =========  ========  =========  ===========  ========  ==========

Bandwidth and sidelobe are the model's, the peak PSD is in dBm/MHz at 1 MHz
resolution, and the jitter is the trailing edge's rms jitter, an estimate
from .noise. The bandwidth row holds at the three crossings, and the stretch
sidelobe row is missed there as at the locked corners.

Power-down, wake and POL timing
-------------------------------

The mode and wake benches ran once at the two ff_lowv_hot crossings (``signoff
sim benches/blocks.toml mode|wake --corner ...``, schematic with the extracted
core) after the pulse former, the bias cell's power-down and the new kicks
were in place. ss_cold_bcs is a sign-off corner, so its figures are those of
the CI run.

================  ===========  ========  ===========  ==========  ===========
Corner            PD current   Wake      First pulse  Width step  Output
================  ===========  ========  ===========  ==========  ===========
ff_lowv_hot_bcs   8.2 uA       62.1 ns   32.8 ns      0.001 ns    315 mVpp
ff_lowv_hot_wcs   13.9 uA      75.5 ns   34.7 ns      0.0004 ns   327 mVpp
================  ===========  ========  ===========  ==========  ===========

Every power-down and wake row holds there. The trim, block and model records
above were made before the shaped pulse and the power-down and were not
rerun at the crossings.

The polarity bench (``make polarity-timing``) gave figures at tt only. At
ss_cold and ff_hot it stopped without figures, because its sweep of POL
edges (plus or minus 0.8 ns about the expected edge) did not reach past the
sampling point there (see the failure note on the POL timing sweep).
