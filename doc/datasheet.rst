quietpulse datasheet
====================

quietpulse is a hard-macro impulse-radio UWB pulse generator on IHP SG13G2.
It sends 1 ns pulses on a 4.0 GHz carrier every 32 ns into a 100 ohm
differential load. An NMOS LC VCO runs continuously while EN is high, a
divide-by-128 sets the 31.25 MHz pulse rate from the carrier, a pulse former
cuts one baseband pulse from each rising edge of the divided square wave, and
a double-balanced passive mixer commutates that pulse at the carrier into a
resistively loaded differential driver. The carrier and the pulse width are
set once in production from two readings of each, through the FT and WT pins.

Because the pulse rate is the carrier divided by 128, every pulse starts at
the same carrier phase. The output spectrum is therefore a comb of lines
31.25 MHz apart under the spectrum of one pulse (see Output spectrum).

Block diagram
-------------

::

     IBIAS EN PD                       VTUNE  FT[3:0]
       |    | |                          |      |
     +-v----v-v+ tail  +------------------v------v--+
     |  bias   |------>|  vco_core                  |<--- coil (lumped, centre tap on VDD)
     +---------+       +-----+----------------+-----+
       nbias, vb*            | tank TP/TN     | tank TP/TN
                     +-------v------+   +-----v------+  RFP/RFN  +--------+
                     | prescaler    |   |   mixer    |---------->| driver |--> OUTP/OUTN (100 ohm)
                     | CML /2 /2,   |   +-----^------+           +--------+
                     | CML to CMOS  |         | BBP/BBN
                     +-------+------+   +-----+--------+
                       1 GHz |          | pulse_former |<--- WT[2:0], POL
                     +-------v------+SQ |  delay, POL  |
                     | div32 static |-->|  flip-flop,  |
                     |              |   |  two gates   |
                     +-------+------+   +--------------+
                             +--> DIVOUT

The coil (1 nH differential, 3.04 ohm in series, 78 fF across) is outside the
core and is modelled as lumped elements.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IBIAS
     - input
     - 50 uA reference current into the macro, always on
   * - EN
     - input
     - High runs the VCO, dividers, pulse former and driver. Low opens every
       tail switch, holds the divider at the count just after DIVOUT rises
       and clears the polarity, while the bias stays on (idle).
   * - PD
     - input
     - High powers the macro down: bias, replica legs and tails off, every
       block held as with EN low. EN has no effect while PD is high. After
       PD falls, the tails wait for the wake timer (77 to 93 ns) whatever EN
       does. Hold high through power-up and for at least 20 ns after VDD
       is within its range (Power-down, Power-up row).
   * - POL
     - input
     - Pulse polarity, sampled on the falling edge of SQ, 0.3 to 0.7 ns
       before DIVOUT falls, and applied to the next pulse. 0 sends the pulse
       as with POL absent, 1 sends it inverted.
   * - VTUNE
     - input
     - Varactor control, held at 0.6 V
   * - FT3..FT0
     - input
     - Carrier trim code. A higher code gives a lower carrier.
   * - WT2..WT0
     - input
     - Pulse width code. A higher code gives a wider pulse.
   * - OUTP, OUTN
     - output
     - Pulse output into 100 ohm differential
   * - DIVOUT
     - output
     - CMOS carrier / 128 for the trim program and the polarity timing,
       into up to 2 pF. High while EN is low or PD is high.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 85 C
   * - IBIAS
     - 50 uA
   * - VTUNE
     - 0.6 V
   * - Load on OUTP, OUTN
     - 100 ohm differential
   * - Load on DIVOUT
     - 2 pF

Every figure below was simulated at the five corners of the specification
(tt at 1.2 V and 27 C; ss at 1.08 V with wcs resistors and capacitors at -40
and 85 C; ff at 1.32 V with bcs resistors and capacitors at -40 and 85 C) and
at the crossing ss_cold_bcs (ss, 1.08 V, -40 C with bcs resistors and
capacitors).

Enable timing
-------------

IBIAS and the references stay on while EN is low. The figures below hold from
idle once the gate lines have settled, that is after a power-up with PD held
high for at least 20 ns after VDD is within its range as given in Power-down
(Power-up row), or after a power-down's wake. When EN rises, the VCO reaches
90% of its final amplitude in 1.75 to 2.55 ns, and the supply current is within
5% of its final value 6.25 to 7.82 ns after EN, with a tank amplitude overshoot
of at most 0.46% (vco bench). The final values are taken from 17 to 27 ns after
EN, before the driver's first window opens (about 28 ns after EN), because from
then on the supply current pulses at the pulse rate. The driver's tail line
starts with EN and is settled well before that window. The divider counts a
full 32 cycles of its 1 GHz clock before the first rising edge of SQ, so the
first pulse leaves 32.6 to 36.0 ns after EN (corners and mismatch samples). By
then the carrier and the amplitude have settled, and the first pulse has the
same width, amplitude and carrier as the later ones (trim bench final run,
first_* figures). Pulses then follow every 128 carrier cycles while EN stays
high. EN only takes effect once a power-down's wake has ended (see Power-down).

.. image:: plots/startup.png

Polarity
--------

POL inverts chosen pulses. A static master-slave flip-flop in the pulse former
takes POL on the falling edge of SQ, the divider's internal square wave, and
holds it through the next rising edge, so the pulse that follows carries that
polarity and the polarity never changes inside a pulse. POL = 0 sends the
pulse to the mixer's bbp input, POL = 1 to bbn, which inverts the carrier
under the envelope. EN low or PD high clears the flip-flop to 0. The first
pulse after EN takes the POL that was present at the first falling edge of
DIVOUT, about 16 ns after EN.

The integrator should change POL on the rising edge of DIVOUT. That edge is
half a period, 16 ns, from the sampling edge on either side, so any
reasonable logic meets setup and hold.

.. list-table::
   :header-rows: 1

   * - Timing about the falling edge of DIVOUT (2 pF)
     - tt
     - ss_cold
     - ff_hot
     - Worst
   * - SQ falls before DIVOUT
     - 0.43 ns
     - 0.66 ns
     - 0.32 ns
     -
   * - Setup (POL stable before DIVOUT falls)
     - 0.44 ns
     - 0.68 ns
     - 0.33 ns
     - 0.68 ns
   * - Hold (POL stable after DIVOUT falls)
     - -0.38 ns
     - -0.59 ns
     - -0.28 ns
     - -0.28 ns
   * - Recommended change of POL
     - rising edge of DIVOUT
     -
     -
     - 16 ns from the sampling edge

The figures come from the polarity bench (``make polarity-timing``, one run
a corner, schematic of the bias cell, div32, pulse former and mixer). The
bench drives the divider from a 1 GHz clock through an inverter, finds where
SQ and DIVOUT fall in a first short run, and then moves a POL edge across
SQ's fall in 10 ps steps within 100 ps and 50 ps steps out to 300 ps, once
rising and once falling at each offset. Setup and hold are taken for each
direction and the worse is given. A rising POL needs 40 to 80 ps more setup
than a falling one. The flip-flop samples SQ, which leads DIVOUT by the
output buffer's delay into 2 pF, so the window lies before DIVOUT's edge and
a negative hold means that POL may already change that long before DIVOUT
falls. POL must therefore be steady from 0.68 ns to 0.28 ns before DIVOUT
falls.

The two polarities are mirror images down to the attenuators. Between a
POL = 0 and a POL = 1 pulse the carrier phase steps by 179.98 to 180.00
degrees, the amplitude by at most 0.035 dB and the width by at most 0.0044 ns
over the six corners, and by 179.78 to 180.19 degrees, 0.072 dB and 0.018 ns
over the 10 mismatch samples at tt (trim bench final run with POL changing,
``.ci/run`` on a fresh clone, schematic with the extracted core).

Output stage
------------

The driver is an AC-coupled NMOS pair with 65 ohm loads to VDD, and its tail
conducts only in a window around each pulse. A latch in div32 opens the
window five ck edges before the count wraps (about 5.2 ns before SQ rises)
and closes it four ck edges after (about 4.1 ns after SQ rises), so the tail
is on for about 9 ns of every 32. A starved inverter ramps the tail switch's
gate, so the tail current rises and falls over about 1.1 to 2.1 ns with
smooth edges (output_block bench). The tail's gate has its own line, a
diode of 30 units at 1.5 mA, so the channel charge at each window edge stays
off nbias. EN low and PD high close the window and hold the switch off.

Between windows the pair is off and both pins sit at VDD. Inside a window
the outputs' common mode falls by the step given below, so a balun or antenna
that sees the pins must reject that step: a 12 mV common-mode residue at its
output puts the step's lines near 1 GHz at about -83 dBm, against the
indoor mask's -75.3 dBm/MHz, so a rejection of about 30 dB keeps 6 dB of
margin there. The part of the output that POL does not flip (the leakage
and whatever of the step mismatch turns differential) is held at least 6 dB
under the mask, line by line, at every corner and mismatch sample.

The window and output figures by corner come from the trim bench's final
run (``.ci/run`` on a fresh clone of commit 06e6bae, schematic blocks with the
extracted core), and the supply power from the chain bench at FT = 8 and
WT = 4 of the same run. The tail counts as settled once the outputs' common
mode stays within a tenth of its step of its value at the envelope's start
(or end), and the figure after the envelope stands for the widest width code.
The tank's phase and the bias lines are taken across the first window, which
has 6 ns of record after it. The unsigned lines are half the sum of the POL = 0 period and the
POL = 1 period, taken as a periodic signal, each 31.25 MHz line against the
indoor mask.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (mV)
     - Common-mode step (mV)
     - Tail settled before the envelope (ns)
     - after it, widest code (ns)
     - Unsigned lines under the mask (dB)
     - Pair headroom (mV)
     - nbias across a window (mV)
     - Carrier phase across a window (deg)
     - Supply power (mW)
   * - tt
     - 479
     - 321
     - 2.88
     - 3.87
     - 37.0
     - 179
     - 1.6
     - 1.9
     - 27.8
   * - ss_cold
     - 382
     - 227
     - 2.57
     - 3.13
     - 25.7
     - 276
     - 2.6
     - 2.4
     - 22.2
   * - ss_hot
     - 355
     - 316
     - 3.16
     - 2.88
     - 31.6
     - 137
     - 1.7
     - 3.6
     - 22.3
   * - ff_cold
     - 552
     - 310
     - 3.65
     - 4.52
     - 38.8
     - 258
     - 1.7
     - 1.0
     - 34.2
   * - ff_hot
     - 534
     - 407
     - 3.16
     - 4.38
     - 34.0
     - 119
     - 1.5
     - 1.8
     - 33.7
   * - ss_cold_bcs
     - 314
     - 188
     - 2.80
     - 3.41
     - 28.4
     - 361
     - 3.3
     - 1.1
     - 22.4
   * - 10 samples at tt
     - 462 to 496
     - 310 to 336
     - 2.69 to 3.22
     - 3.72 to 3.96
     - 7.5 to 26.2
     - 152 to 201
     - 1.4 to 1.8
     - 0.4 to 2.4
     -

Power-down
----------

EN low is the idle state. The tails are open and the divider is held, but
IBIAS, the nbias buffer and the replica legs stay on, so every line is
settled and the enable timing above holds. The driver's tail line is off.
The macro then draws 2.73 mA at tt (wake deck).

PD high is the power-down state. The nbias buffer's amplifier and source are
switched off, nbias and the three gate lines (vblo, vbclk, vbdrv) are
clamped to VSS, every replica leg and tail is off and every block is held as
with EN low, whatever EN does. The macro then draws 2.7 to 15.7 uA from VDD
(mode bench, mean over the last 10 ns of 26 ns with PD high, ``.ci/run`` on a
fresh clone, schematic with the extracted core). The current is still
falling then, as the mixer's gates discharge into their coupling
capacitors. Settled, with PD high from the start, the macro draws 0.05 to
4.7 uA, most at ff_hot (wake deck, mean over the 10 ns before PD falls,
``signoff sim signoff/quietpulse.toml wake`` at the six corners on commit
12e82c2, schematic with the extracted core). IBIAS keeps flowing into its
own diode and is not counted.

After PD falls, a timer in the bias cell (a MIM discharged by a fraction of
IBIAS) connects copies of the replica legs to the gate lines, so the lines
recharge in tens of nanoseconds. When the copies let go, the timer also
releases the tails: run, the enable of every tail and block, is EN and a
latch that PD clears and the timer sets. The tails therefore start 77 to
93 ns after PD falls whatever EN does, and EN may rise at any time. The wake
deck, with EN low, finds every line and the supply current within 1% of their
idle values 76 to 112 ns after PD falls. The slowest is vbdrv, which carries
the driver pair's coupling capacitors. The wake time is given as 120 ns.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Rule
   * - Power-up
     - Hold PD high while VDD ramps and keep it high for at least 20 ns after
       VDD is within its range, because the wake timer's capacitor charges only
       while PD is high and lags a fast ramp. PD clamps the gate lines, so
       after that hold the macro starts from the state that the wake deck
       starts from and wakes as in Leave power-down. A whole-macro run at
       ss_cold, schematic with the extracted core, outside the project's
       benches (VDD ramped in 10 ns, PD falling 20 ns and EN rising 20 ns after
       VDD was up, commit b4b1af6), started the tails 92.9 ns after PD fell,
       reached 90% of the final amplitude 2.42 ns after them and sent the first
       pulse 35.9 ns after them, within 0.03 dB of the later ones. A second run
       at ss_cold, with PD falling as VDD reached its range, found the timer at
       0.55 V of 1.08 V when PD fell, and its first pulse was 1.0 dB low. No
       other corner was run with this order, and no bench of the project ramps
       the supply. With PD low through the ramp the gate lines charge through
       their replica legs alone, without the wake's boost, and vbdrv settles
       slowly. The start-up figures are not given for that order.
   * - Enter power-down
     - PD may rise at any time. The gates then stop a pulse under way (the
       mode benches raise PD while SQ is low, between pulses).
   * - Leave power-down
     - PD may fall with EN high or low. The tails start when the wake timer
       ends, 77 to 93 ns after PD falls.
   * - EN during the wake
     - EN may rise at any time. The macro starts when the wake has ended.
   * - First pulse after the wake
     - Leaves 32.7 to 36.2 ns after the tails start, with the width and
       amplitude of a pulse before the power-down.

Two benches run the orders at every corner. The mode bench (in CI) lets EN
rise at t = 0 and a pulse leave, raises PD 58 ns after EN while SQ is low,
lowers EN 10 ns later, lets PD fall after 26 ns and raises EN again 10 ns
after that, inside the wake. The bench mode_en_high (``make mode-orders``,
outside CI) keeps EN high throughout. Both hold the tails' start-up kicks
over the whole window in which the timer can release them.

.. list-table::
   :header-rows: 1

   * - Figure
     - EN inside the wake (mode)
     - EN high throughout (mode_en_high)
   * - Tails start after PD falls
     - 77.0 to 92.9 ns
     - 77.0 to 92.9 ns
   * - First pulse after the tails start
     - 32.7 to 36.2 ns
     - 32.7 to 35.5 ns
   * - Width step against the pulse before PD
     - 0.0026 ns at most
     - 0.0018 ns at most
   * - Amplitude step against the pulse before PD
     - 0.062 dB at most
     - 0.022 dB at most

The mode figures come from ``.ci/run`` on a fresh clone of commit 06e6bae,
with the strobed driver. The mode_en_high figures come from ``make
mode-orders`` on the design before the strobe and were not run again; the
crossings ran mode_en_high with the strobe. Both are over the six corners
above with the schematic blocks and the extracted core. The crossings give
the same picture (Crossings, Power-down orders).

Trim procedure
--------------

The trim is done once per part at 1.2 V and 27 C, through the FT and WT pins,
with DIVOUT and the output pulse width as readings.

1. Hold POL and PD low. Set FT = 2 and WT = 1, enable the macro and read
   the DIVOUT frequency and the output pulse width at half envelope.
2. Set FT = 13 and WT = 6 and read both again.
3. Run the trim program on the readings. It fits 1/f^2 of the carrier
   (128 times DIVOUT) as a line in FT, because the tank's capacitance is
   linear in the code, and picks the code whose fitted carrier lies nearest
   4.0 GHz. It fits the width as a line in WT and picks the code nearest
   1.0 ns. A reading that is missing, garbled or outside its range (DIVOUT
   20 to 45 MHz, width 0.2 to 3 ns), or a target outside the codes, fails.
4. Write the two codes to the part's FT and WT pins.

Example, the readings of the trim bench at tt:

::

    $ python3 -m quietpulse.trim --divout 2:32.609e6 13:29.607e6 --width 1:0.80611e-9 6:1.1793e-9
    ft_code = 7
    wt_code = 4
    carrier_fit_ghz = 3.9854

One FT step moves the carrier by about 1%, so the trim leaves at most about
half a step, 0.5%, at the trim point. The readings above were simulated at a
12 ps step, which reads the tank 0.76% low, so the fitted carrier carries
that scale too. A part's own readings carry no such scale, and the program
picks its code the same way.

Electrical characteristics
--------------------------

Every figure comes from one ``.ci/run`` on a fresh clone of commit 06e6bae (``signoff run`` on
signoff/quietpulse.toml and then on signoff/vco_core.toml, both SIGNOFF
PASS) over the six corners above and, where the source says so, the 10
fixed-seed mismatch samples at tt, each trimmed with its own readings. Every
block is simulated from its schematic and the VCO core from its extracted
netlist, with trapezoidal integration at a 12 ps step (see the project's notes on
simulation time). Min and max are over the six corners and, where a
mismatch range is given, over the samples as well. Typ is tt. The model's
figures come from the model (see Model of the output), with its parameters
from the model bench's block simulations at each corner, and have no
mismatch run.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 35

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Carrier after trim
     - 3.980
     - 3.983
     - 4.021
     - GHz
     - trim bench; 3.980 to 4.011 over the mismatch samples
   * - Carrier of the core alone after trim
     - 3.981
     - 3.998
     - 4.000
     - GHz
     - core bench on the extracted core with schematic loads, signoff/vco_core.toml (five corners, codes 4, 7 and 11)
   * - Pulse width at half envelope after trim
     - 0.969
     - 1.044
     - 1.077
     - ns
     - trim bench; 0.969 to 1.057 over the mismatch samples
   * - Output, differential peak-to-peak into 100 ohm
     - 314
     - 479
     - 552
     - mV
     - trim bench, worst at ss_cold_bcs; 462 to 496 over the mismatch samples
   * - Carrier leakage between pulses, below pulse peak
     - 43.0
     - 75.7
     -
     - dB
     - trim bench; 68.7 or more at the corners, 43.0 or more over the mismatch samples
   * - Divide ratio, carrier to pulse rate
     - 127.99
     - 128.00
     - 128.00
     -
     - chain bench
   * - Oscillator at 90% of final amplitude after EN
     - 1.75
     - 2.08
     - 2.55
     - ns
     - vco bench, from idle with the gate lines settled (see Power-down, Power-up row)
   * - Supply current within 5% of final after EN
     - 6.25
     - 6.89
     - 7.82
     - ns
     - vco bench, final over 17 to 27 ns
   * - Tank amplitude overshoot after EN
     - 0.18
     - 0.18
     - 0.46
     - %
     - vco bench, final over 17 to 27 ns
   * - First pulse after EN
     - 32.6
     - 34.1
     - 36.0
     - ns
     - trim bench final run, corners and mismatch samples
   * - Supply power, EN high
     - 22.2
     - 27.8
     - 34.2
     - mW
     - chain bench at codes FT 8, WT 4; the specification bounds it at tt only (34 mW), the project at 28 mW
   * - nbias buffer phase margin
     - 77.0
     - 79.7
     - 82.0
     - degrees
     - bias_loop bench
   * - Output -10 dB bandwidth
     - 1.305
     - 1.341
     - 1.399
     - GHz
     - model, worst at ss_hot
   * - -10 dB band, lower and upper edge
     - 3.298
     -
     - 4.715
     - GHz
     - model; lower edge 3.298 to 3.367, upper edge 4.653 to 4.715
   * - Centre frequency of the -10 dB band
     - 3.983
     - 3.983
     - 4.021
     - GHz
     - model
   * - First sidelobe below the main lobe
     - 18.4
     - 19.1
     - 20.1
     - dB
     - model; stretch row 20 dB
   * - Peak power density, POL held
     - -39.5
     - -35.1
     - -34.1
     - dBm/MHz
     - model
   * - Peak power density, PRBS9 on POL
     - -54.2
     - -50.0
     - -49.0
     - dBm/MHz
     - model with each corner's recorded pulse
   * - Margin under the indoor UWB mask, PRBS9 on POL
     - 5.0
     - 8.7
     - 12.9
     - dB
     - model; 8.9 dB for the transistor pulse at tt
   * - Carrier phase, POL = 1 against POL = 0
     - 179.69
     - 179.99
     - 180.14
     - degrees
     - trim bench final run; 179.69 to 180.14 over the mismatch samples
   * - Amplitude step between polarities
     -
     - 0.007
     - 0.125
     - dB
     - same; 0.125 at most over the mismatch samples, 0.024 at the corners
   * - Width step between polarities
     -
     - 0.002
     - 0.025
     - ns
     - same; 0.025 at most over the mismatch samples, 0.0055 at the corners
   * - Supply current, EN low (idle)
     -
     - 2.73
     -
     - mA
     - wake deck, after the wake at tt
   * - Supply current, PD high
     - 2.7
     - 6.9
     - 15.7
     - uA
     - mode bench, mean over the last 10 ns of 26 ns; IBIAS not counted
   * - Wake time after PD falls (EN low)
     - 76.4
     - 87.0
     - 111.5
     - ns
     - wake deck; the datasheet value is 120 ns
   * - Tails start after PD falls
     - 77.0
     - 87.7
     - 92.9
     - ns
     - mode bench, EN rising inside the wake
   * - Mean output power
     - -25.1
     - -20.9
     - -19.8
     - dBm
     - model
   * - Trailing-edge jitter, estimate from .noise
     - 1.13
     - 1.19
     - 1.23
     - ps rms
     - model bench's .noise deck of the delay chain with the bias cell
   * - Model against one transistor pulse, -10 dB bandwidth
     -
     - 0.8
     -
     - %
     - model bench at tt (model 1.341 GHz, transistor pulse 1.352 GHz)

The model bench trims its own part from its block decks, whose SQ is not
locked to the carrier, so its width readings can differ from the trim
bench's by a few tens of picoseconds and it may pick a width code one away.
The mismatch record of 30 samples (``make montecarlo``) predates the shaped
pulse and the 12 ps step, and no figure above is taken from it.

Output spectrum
---------------

Every pulse starts at the same carrier phase, so with POL held the output is
a comb of lines 31.25 MHz apart under the spectrum of one pulse, and all the
power of each 31.25 MHz slice sits in one 1 MHz bin. The peak line is then
-39.5 to -34.1 dBm/MHz (model), above the indoor UWB limit of -41.3 dBm/MHz for
a 0 dBi antenna.

With a pseudo-random sequence on POL the mean pulse is zero, the lines give
way to a continuous density 10 log10(31.25) = 14.9 dB lower, and only the
carrier that leaks between pulses stays a line. The pulse's envelope edges
are shaped in the baseband drive to about 0.35 ns (10 to 90%) with rounded
ends, so its sidelobes 2 to 3 GHz from the carrier are far down. The model
takes each corner's recorded pulse and leakage as a PRBS9 train and compares
both halves of the real output with the whole indoor mask of 47 CFR 15.517
(-75.3 dBm/MHz from 0.96 to 1.61 GHz, -53.3 to 1.99 GHz, -51.3 to 3.1 GHz,
-41.3 to 10.6 GHz and -51.3 above). The least margin is 5.0 dB (ff_hot) to
12.9 dB over the corners, 8.7 dB at tt. At five corners it lies at the
carrier, where the main lobe meets -41.3 dBm/MHz, and at ff_hot at the
1.61 GHz step (1.608 GHz), where the mask falls to -75.3 dBm/MHz below it. The
transistor pulse of the whole macro at tt, taken as a random-polarity train,
gives 8.9 dB.

.. image:: plots/mask_tt.png

The -10 dB bandwidth is 1.305 to 1.399 GHz and the first sidelobe
18.4 to 20.1 dB below the main lobe. Every figure of this section comes from
the model bench in the ``.ci/run`` on a fresh clone of commit 06e6bae that
Electrical characteristics names: the model, with its parameters from the
block decks, and at tt the transistor pulse of the whole macro. The
frequency of each corner's least margin (mask_margin_ghz) is read from the
model bench of the ``.ci/run`` on a fresh clone of commit e13e220, whose
cells are those of 06e6bae and whose figures above are the same.

.. image:: plots/pulse_tt.png

Trim curves
-----------

.. image:: plots/carrier_codes.png

.. image:: plots/width_codes.png

Drawn core
----------

The VCO core (cross-coupled pair, varactors and trim bank) is drawn with the
kit's device cells and is simulated from its extracted netlist (capacitance
only) in every figure above. It covers 14497 um^2 with 576 fF of wiring
capacitance over all its nets (extraction in the ``.ci/run`` of commit
88fa9d9, whose layout adds a row of substrate taps to 06e6bae's), and passes DRC and LVS (``signoff run
signoff/vco_core.toml``). A second row of substrate taps runs along the tops
of the bank switches, so that no part of an NMOS active lies more than 20 um
from a tap, the kit's latch-up rule LU.b taken part by part
(tests/test_layout.py). The pair's fingers are 12.5 um wide, each bank unit
switch is one finger of 16 um and each varactor has two fingers of 5 um, so
the extraction has 59 MOS instances, which keeps every whole-macro
simulation short.

.. image:: vco_core_layout.png

The plots in doc/plots/ are generated by doc/plots.py (``make datasheet``)
from the outputs of one ``make signoff`` run, and the picture of the core by
layout/vco_core.py (``make layout``).
