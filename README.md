# quietpulse

quietpulse is a hard-macro impulse-radio UWB pulse generator on IHP SG13G2. It
sends 1 ns pulses on a 4.0 GHz carrier every 32 ns into a 100 ohm differential
load, for a short-range ranging and WPAN radio. An NMOS LC VCO runs
continuously. A divide-by-128 turns the carrier into the 31.25 MHz pulse rate,
a pulse former cuts one baseband pulse with smooth 0.35 ns edges from each
rising edge and sends it to one of the mixer's two baseband inputs as POL
asks, and a double-balanced passive mixer commutates that pulse at the carrier
into a resistively loaded differential driver, whose tail conducts only in a
window around each pulse. With a pseudo-random POL the
output fits the indoor UWB emission mask. PD powers the macro down to a few
microamperes. The carrier and the pulse width are set
once in production by a trim program that reads DIVOUT and the pulse width.

```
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
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit
06e6bae (`make test`: pytest, then `signoff run signoff/quietpulse.toml` and
`signoff run signoff/vco_core.toml`), over the five corners of the
specification's limits, the crossing ss_cold_bcs (ss, 1.08 V, -40 C with bcs
resistors and capacitors) and 10 fixed-seed mismatch samples at tt. Every
block is simulated from its schematic except the VCO core, which is drawn and
simulated from its extracted netlist (capacitance only) in every bench. Trim
is done at 1.2 V and 27 C of each corner's process, and each row is then
judged at its corner with the chosen codes. Both configurations end SIGNOFF
PASS.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Divide ratio | 127.5 to 128.5 | 127.99 | ss_hot | 127.99 to 128.00 | schematic, extracted core |
| Carrier after trim | 3.88 to 4.12 GHz | 4.021 GHz | ss_cold | 3.983 to 4.021 GHz | schematic, extracted core |
| Pulse width at half envelope after trim | 0.75 to 1.25 ns | 1.077 ns | ss_hot | 0.989 to 1.077 ns | schematic, extracted core |
| Output, differential peak-to-peak | at least 250 mV | 314 mV | ss_cold_bcs | 314 to 552 mV | schematic, extracted core |
| Carrier leakage between pulses | at least 30 dB | 68.7 dB | ss_cold | 68.7 to 76.5 dB | schematic, extracted core |
| Carrier leakage, mismatch samples | at least 30 dB | 43.0 dB | tt sample 3 | 43.0 to 65.2 dB | schematic, extracted core |
| Start-up to 90% of final amplitude | at most 20 ns | 2.55 ns | ss_hot | 1.75 to 2.55 ns | schematic, extracted core |
| Supply power | at most 34 mW | 27.8 mW | tt | | schematic, extracted core |
| Output -10 dB bandwidth (model) | at least 1.0 GHz | 1.305 GHz | ss_hot | 1.305 to 1.399 GHz | model, parameters from block decks |
| Model against one transistor pulse | at most 10% | 0.8% | tt | | model against the whole macro |
| Leakage, stretch | at least 40 dB | 68.7 dB | ss_cold | | schematic, extracted core |
| First sidelobe, stretch (model) | at least 20 dB | 18.4 dB, missed | ff_hot | 18.4 to 20.1 dB | model |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Output with margin for the drawn output path (trim) | at least 300 mV | 314 mV | ss_cold_bcs | 314 to 552 mV, 462 to 496 mV over the samples |
| Supply power with the strobed driver (chain) | at most 28 mW | 27.8 mW | tt | 22.2 to 34.2 mW over the corners |
| Driver tail settled before the envelope (trim) | at least 2 ns | 2.57 ns | ss_cold | 2.57 to 3.65 ns |
| Driver tail still settled after the envelope, widest width code (trim) | at least 0.5 ns | 2.88 ns | ss_hot | 2.88 to 4.52 ns |
| Lines of the part that POL does not flip, under the indoor mask (trim) | at least 6 dB | 25.7 dB | ss_cold | 25.7 to 38.8 dB |
| Same, mismatch samples | at least 6 dB | 7.5 dB | tt sample 3 | 7.5 to 26.2 dB |
| Driver pair drain-source voltage over its saturation voltage (trim) | at least 0 mV | 119 mV | ff_hot | 119 to 361 mV |
| nbias buffer phase margin (bias_loop) | at least 60 degrees | 77.0 degrees | ff_cold | 77.0 to 82.0 degrees |
| Supply current within 5% of final after EN (vco) | at most 10 ns | 7.82 ns | ss_hot | 6.25 to 7.82 ns |
| Tank amplitude overshoot after EN (vco) | at most 10% | 0.46% | ff_hot | 0.18 to 0.46% |
| Carrier phase, POL = 1 against POL = 0 (trim) | 170 to 190 degrees | | | 179.69 to 180.14 degrees with the samples |
| Amplitude step between polarities (trim) | at most 0.5 dB | 0.125 dB | tt sample 1 | |
| Width step between polarities (trim) | at most 0.05 ns | 0.025 ns | tt sample 6 | |
| Leakage for the emission mask (trim, corners and mismatch) | at least 36 dB | 43.0 dB | tt sample 3 | |
| Supply current with PD high (mode) | at most 20 uA | 15.7 uA | ss_hot | 2.7 to 15.7 uA |
| Wake after PD falls with EN low (wake) | at most 120 ns | 111.5 ns | ss_cold | 76.4 to 111.5 ns |
| First pulse after the wake against the pulse before PD, width (mode) | at most 0.05 ns | 0.0026 ns | ss_cold | |
| Same, amplitude (mode) | at most 0.5 dB | 0.062 dB | ss_cold_bcs | |
| Margin under the indoor mask, PRBS on POL (model) | at least 0 dB | 5.0 dB | ff_hot | 5.0 to 12.9 dB |
| Same, transistor pulse as a random-polarity train (tt) | at least 0 dB | 8.9 dB | tt | |

The driver's tail conducts only in a window that div32 opens five ck edges
before the count wraps and closes four after it, about 9 ns in every 32, and
its common mode steps by 188 to 407 mV at the pins at each window
(datasheet, Output stage). The leakage rows take the worse of two readings:
the carrier over 15 ns ending 3 ns before the pulse, mostly with the driver
off (101.4 dB or more at the corners), and the carrier with the tail
settled, up to 1 ns before the envelope (68.7 dB or more). Every transient
that carries the tank runs with trapezoidal integration at a 12 ps step,
which reads the tank 0.76% low. The trim's readings share the step, so the
trimmed carrier is centred all the same, but an untrimmed carrier reads that
much low (doc/simulation_time.rst). The bi-phase rows come from the trim
bench's final run, whose POL is high only around the second pulse's sampling
edge, and the width, output and leakage rows above are judged on that POL = 1
pulse. The mode bench sends a pulse, raises PD while SQ is low, lowers EN,
lets PD fall and raises EN again 10 ns later, inside the wake, at every
corner. The wake timer starts the tails 77.0 to 92.9 ns after PD falls,
whatever EN does, and the first pulse leaves 32.7 to 36.2 ns after that. The
drawn core is 14497 um^2 with 576 fF of wiring capacitance and 59 MOS
instances in its extraction (`.ci/run` of commit 88fa9d9, whose layout adds a
row of substrate taps to 06e6bae's), and its picture, doc/vco_core_layout.png, is
written by layout/vco_core.py.

The planted faults are all caught: the div32 clock slip by the divide ratio
at tt (64.0), the quad gate slip by the model's bandwidth at tt (0.58 GHz,
bandwidth_typical), the polarity flip-flop clocked on the rising edge of SQ
by the phase between polarities at tt, and the crossed bank plates by LVS.
signoff/pending is empty. That run took 40 min 56 s and 211 minutes of CPU
time (12649 s user, 50 s system) while `make crossings` shared the machine.

The strobed driver's first CI run, alone on the 8-core design machine, took
29 min 22 s and 193 minutes of CPU time, over the 150 minutes that a 2-core
machine allows (doc/simulation_time.rst); it stopped on two faults that the
second commit mends, before signoff/vco_core.toml. POL's setup and hold, measured outside
CI by `make polarity-timing` at tt, ss_cold and ff_hot before the strobe, are
in the datasheet. The crossings of the specification's ranges are recorded
in doc/crossings.rst.

## Known weak spots

- CI takes about 198 minutes of CPU time against the 150 that a 2-core
  machine allows (193 minutes for signoff/quietpulse.toml, about 4.5 for the
  core). Every bench took 30 to 60% longer than before the strobe. The trim
  bench is 61% of it. A later run of the same cells on the same machine
  took 94.8 minutes and 15 min 3 s, with every bench about twice as fast,
  for a reason not examined (doc/simulation_time.rst).
- The supply power at tt is 27.8 mW, 0.9% under the project's 28 mW row.
- The output at ss_cold_bcs is 314 mV, 4.6% over the project's 300 mV row.
- The driver's tail runs in triode at about 0.1 V, because a saturated tail
  would leave the pair short of headroom at ss_hot. Its current follows the
  pair's common source, so the outputs' common mode follows the baseband's
  common mode at the pair's gates, and it comes within 2% of its level at
  the envelope's start only 0.03 to 0.06 ns before the envelope
  (trim.window_settle_ns). The window rows use a band of a tenth of the
  step.
- The part of the output that POL does not flip is 7.5 dB under the mask in
  the worst mismatch sample, 1.5 dB over its row.
- The wake takes 111.5 ns at ss_cold against the 120 ns that the datasheet
  gives, because vbdrv carries the pair's 7 pF of coupling capacitors.
- The first sidelobe (model) is 18.4 to 20.1 dB below the main lobe,
  so the 20 dB stretch row is missed at five corners even with shaped edges.
- The least mask margin is 5.0 dB, at ff_hot, at the 1.61 GHz step where
  the mask falls to -75.3 dBm/MHz; at the other five corners it lies at the
  carrier, where the main lobe meets -41.3 dBm/MHz (model bench's
  mask_margin_ghz, `.ci/run` of commit e13e220). It rests on a
  pseudo-random POL. With POL held the comb's lines are -39.5 to
  -34.1 dBm/MHz, over that limit.
- PD current is highest at ss_hot (15.7 uA against 20 uA). The mode bench
  averages it 15 to 25 ns after PD rises, while the mixer's gates still
  discharge into their coupling capacitors.
- The wake release's margin against mismatch (the latch's threshold lies
  about 70 mV under boost's) is an estimate and was not simulated.
- The leading edge's jitter is not estimated and is set to zero in the
  model.
- The first CML divider's clock pairs keep about 0.10 V at ss_hot, and the
  second divider gets only about 1.2 times its smallest working clock swing
  at ss_cold_bcs (divider_block).
- The VCO tank carries two 290 ohm rsil that limit its swing to about 0.5 V a
  side at tt, so part of the 10 mA tail is spent in them.
- DIVOUT is high while EN is low or PD is high, because the divider is held
  at the count just after its output rises.
- The bank's buses are not mirrored exactly. bank3p has 37.0 fF and bank3n
  40.5 fF to VSS in the extraction of commit 88fa9d9's layout, and the lower half of each bank unit's
  strips reaches its strap through Metal1 alone (about 1 ohm, which a
  capacitance-only extraction does not show).
- The mismatch record (`make montecarlo`), the EN-high power-down order at
  the six corners (`make mode-orders`) and POL's setup and hold (`make
  polarity-timing`) predate the strobed driver and were not run again.
- The output_block bench's code sweep reads widths 0.06 to 0.08 ns longer
  than its own envelope width at the same code, because it takes the first
  and last carrier half-cycles over half the peak and adds a fixed 125 ps.
  No row reads it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IBIAS | input | 50 uA reference current into the macro |
| EN | input | high runs the macro; low opens every tail switch, holds the divider at the count just after DIVOUT rises (so the first pulse follows a full count after EN) and clears the polarity, with the bias on (idle) |
| PD | input | high powers the macro down (bias, replica legs and tails off, EN ignored); after PD falls the tails wait for the wake timer, 77 to 93 ns, whatever EN does; hold high through power-up and for at least 20 ns after VDD is within its range |
| POL | input | pulse polarity, sampled 0.3 to 0.7 ns before DIVOUT falls for the next pulse; change it on the rising edge of DIVOUT |
| VTUNE | input | varactor control, 0.6 V |
| FT3..FT0 | input | carrier trim code, a higher code gives a lower carrier |
| WT2..WT0 | input | pulse width code, a higher code gives a wider pulse |
| OUTP, OUTN | output | pulse output into 100 ohm differential |
| DIVOUT | output | CMOS carrier / 128 for the trim program and the POL timing, into 2 pF; high while EN is low or PD is high |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level quietpulse.spice |
| layout/ | vco_core.py, the KLayout script that draws the VCO core from the kit's PCells |
| benches/ | the sign-off testbenches (bias_loop.sp, vco.sp, chain.sp, the shared harness.spice), the block benches in benches/blocks/ and their configuration with the crossing corners (blocks.toml) |
| quietpulse/ | measurements, the production trim program (`python3 -m quietpulse.trim`), the model of the output spectrum (model.py), the bench scripts (trim, core and model benches) and the mismatch record (montecarlo.py) |
| signoff/ | the sign-off configurations (quietpulse.toml for the macro, vco_core.toml for the drawn core), the locked limits and the list of open items (pending) |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots/, drawn by doc/plots.py), the model, the mismatch record, the design review, the crossings, simulation times, the picture of the drawn core and one note for each design failure met |

## Running

The project needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with NumPy, pytest and matplotlib (the make
targets install requirements.txt), and `signoff`, the sign-off tool installed
on the design machines. Only `SIGNOFF PASS`, the last line of `signoff run`,
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

The VCO core's layout is drawn into build/gds/vco_core.gds, and its picture
into doc/vco_core_layout.png, by

    make layout

The main job draws the core and runs the whole macro at the typical corner
and prints its figures:

    make chain

The tests run pytest and then `signoff run` on each configuration in signoff/:

    make test

The block benches, both power-down orders, the trim bench and the model bench
at the three crossings of the ranges run outside CI, one bench after another
with its three corners side by side, in about 26 minutes on an idle machine
(47 minutes beside a CI run with the strobed driver):

    make crossings

The second power-down order, EN high while PD rises and falls, runs outside
CI at the six sign-off corners (the mode bench in CI runs the other order):

    make mode-orders

The trim bench over 30 fixed-seed mismatch samples at tt runs outside CI and
writes doc/montecarlo.rst from its run folders:

    make montecarlo

POL's setup and hold about the falling edge of DIVOUT are measured outside CI
at tt, ss_cold and ff_hot side by side, in about 22 minutes, and recorded in
the datasheet:

    make polarity-timing

The datasheet's plots in doc/plots/ are drawn from the outputs of a finished
`make signoff`:

    make datasheet

The trim program takes two DIVOUT readings and two width readings, here the
ones that the trim bench took at tt, and prints the codes (7 and 4 here):

    python3 -m quietpulse.trim --divout 2:32.609e6 13:29.607e6 --width 1:0.80611e-9 6:1.1793e-9
