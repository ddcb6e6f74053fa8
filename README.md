# quietpulse

quietpulse is a hard-macro impulse-radio UWB pulse generator on IHP SG13G2. It
sends 1 ns pulses on a 4.0 GHz carrier every 32 ns into a 100 ohm differential
load, for a short-range ranging and WPAN radio. An NMOS LC VCO runs
continuously. A divide-by-128 turns the carrier into the 31.25 MHz pulse rate,
a pulse former cuts one baseband pulse with smooth 0.35 ns edges from each
rising edge and sends it to one of the mixer's two baseband inputs as POL
asks, and a double-balanced passive mixer commutates that pulse at the carrier
into a resistively loaded differential driver. With a pseudo-random POL the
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

Every figure below comes from one run of `.ci/run` on a fresh clone (`make
test`: pytest, then `signoff run signoff/quietpulse.toml` and `signoff run
signoff/vco_core.toml`), over the five corners of the specification's limits,
the crossing ss_cold_bcs (ss, 1.08 V, -40 C with bcs resistors and
capacitors) and 10 fixed-seed mismatch samples at tt. Every block is
simulated from its schematic except the VCO core, which is drawn and
simulated from its extracted netlist (capacitance only) in every bench. Trim
is done at 1.2 V and 27 C of each corner's process, and each row is then
judged at its corner with the chosen codes. Both configurations end SIGNOFF
PASS.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Divide ratio | 127.5 to 128.5 | 128.00 | every corner | 128.00 | schematic, extracted core |
| Carrier after trim | 3.88 to 4.12 GHz | 4.023 GHz | ss_cold | 3.992 to 4.023 GHz | schematic, extracted core |
| Pulse width at half envelope after trim | 0.75 to 1.25 ns | 1.100 ns | ss_hot | 0.981 to 1.100 ns | schematic, extracted core |
| Output, differential peak-to-peak | at least 250 mV | 261 mV | ss_cold_bcs | 261 to 410 mV | schematic, extracted core |
| Carrier leakage between pulses | at least 30 dB | 99.9 dB | ff_hot | 99.9 to 105.9 dB | schematic, extracted core |
| Carrier leakage, mismatch samples | at least 30 dB | 59.4 dB | tt sample 4 | 59.4 to 72.7 dB | schematic, extracted core |
| Start-up to 90% of final amplitude | at most 20 ns | 2.43 ns | ss_hot | 1.57 to 2.43 ns | schematic, extracted core |
| Supply power | at most 34 mW | 32.0 mW | tt | | schematic, extracted core |
| Output -10 dB bandwidth (model) | at least 1.0 GHz | 1.341 GHz | ff_hot | 1.341 to 1.443 GHz | model, parameters from block decks |
| Model against one transistor pulse | at most 10% | 0.8% | tt | | model against the whole macro |
| Leakage, stretch | at least 40 dB | 99.9 dB | ff_hot | | schematic, extracted core |
| First sidelobe, stretch (model) | at least 20 dB | 18.3 dB, missed | ff_hot | 18.3 to 20.7 dB | model |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| nbias buffer phase margin (bias_loop) | at least 60 degrees | 74.1 degrees | ff_cold | 74.1 to 79.9 degrees |
| Supply current within 5% of final after EN (vco) | at most 10 ns | 6.94 ns | ff_hot | 5.69 to 6.94 ns |
| Tank amplitude overshoot after EN (vco) | at most 10% | 1.22% | ff_cold | 1.00 to 1.22% |
| Carrier phase, POL = 1 against POL = 0 (trim) | 170 to 190 degrees | | | 179.98 to 180.02 degrees |
| Amplitude step between polarities (trim) | at most 0.5 dB | 0.009 dB | ss_cold_bcs | 0.002 to 0.009 dB |
| Width step between polarities (trim) | at most 0.05 ns | 0.0045 ns | ss_cold | 0.0007 to 0.0045 ns |
| Leakage for the emission mask (trim, corners and mismatch) | at least 36 dB | 59.4 dB | tt sample 4 | |
| Supply current with PD high (mode) | at most 20 uA | 15.5 uA | ss_hot | 2.3 to 15.5 uA |
| Wake after PD falls with EN low (wake) | at most 120 ns | 90.5 ns | ss_hot | 70.6 to 90.5 ns |
| First pulse after the wake against the pulse before PD, width (mode) | at most 0.05 ns | 0.0014 ns | ss_cold_bcs | |
| Same, amplitude (mode) | at most 0.5 dB | 0.026 dB | ff_cold | |
| Margin under the indoor mask, PRBS on POL (model) | at least 0 dB | 7.9 dB | ff_hot | 7.9 to 14.1 dB |
| Same, transistor pulse as a random-polarity train (tt) | at least 0 dB | 10.9 dB | tt | |

The bi-phase rows come from the trim bench's final run, whose POL is high
only around the second pulse's sampling edge, and the width, output and
leakage rows above are judged on that POL = 1 pulse. The mode bench sends a
pulse, raises PD while SQ is low, lets PD fall with EN low and raises EN 120
ns later, at every corner. The first pulse leaves 32.3 to 36.1 ns after that
EN rise. The drawn core is 14497 um^2 with 575 fF of wiring capacitance, and
its picture, doc/vco_core_layout.png, is written by layout/vco_core.py.

The planted faults are all caught: the div32 clock slip by the divide ratio
at tt, the quad gate slip by the model's bandwidth at tt (bandwidth_typical),
the polarity flip-flop clocked on the rising edge of SQ by the phase between
polarities at tt (0.006 degrees in one trim run at tt on a patched copy), and
the crossed bank plates by LVS.
signoff/pending is empty.

POL's setup and hold, measured outside CI by `make polarity-timing` at tt
only, are in the datasheet. The crossings of the specification's ranges are
recorded in doc/crossings.rst.

## Known weak spots

- A whole CI run takes 44 min 57 s on the 8-core design machine, with about
  290 minutes of CPU time, above the 30 minutes and the 150 CPU minutes
  that CI aims at (Simulation time). Most of it is the trim bench, which runs
  at six corners and ten mismatch samples, and the mode bench, which carries
  a 120 ns wake at the tank's 4 ps step at every corner.
- The first sidelobe (model) is 18.3 to 20.7 dB below the main lobe,
  so the 20 dB stretch row is missed at some corners even with shaped edges.
- The mask margin at the carrier is set by the main lobe against the
  -41.3 dBm/MHz limit. It rests on a pseudo-random POL. With POL held the
  comb's lines are -40.7 to -36.0 dBm/MHz, over that limit.
- PD current is highest at ss_hot (15.5 uA against 20 uA). Right after
  PD the mixer's gates still discharge into their coupling capacitors on the
  tank, with a time constant of about 7 ns, so an average taken earlier than
  15 ns after PD would read more.
- PD falling with EN high starts the tails before the gate lines have
  recharged. The datasheet forbids it, and it is not simulated.
- POL's setup and hold were measured at tt only. The polarity bench stopped
  without figures at ss_cold and ff_hot, because its sweep is not centred on
  the simulated DIVOUT edge (failure note on the POL timing sweep).
- The trim, block and model benches have not been rerun at the ff_lowv_hot
  crossings since the shaped pulse and the power-down. The mode and wake
  benches have, and hold (doc/crossings.rst).
- The output's worst corner is the crossing ss_cold_bcs at 261 mV, 5%
  above its row, where the bcs rsil loads are 30% low and the driver gates
  see only about 0.18 V peak.
- The gates' slew-limit bias leg adds about 50 uA with EN low.
- The leading edge's jitter is not estimated and is set to zero in the
  model.
- The first CML divider's clock pairs keep about 0.10 V at ss_hot, and the
  second divider gets only about 1.2 times its smallest working clock swing
  at ss_cold_bcs (divider_block).
- The VCO tank carries two 290 ohm rsil that limit its swing to about 0.5 V a
  side at tt, so part of the 10 mA tail is spent in them.
- DIVOUT is high while EN is low or PD is high, because the divider is held
  at the count just after its output rises.
- The bank's switch block is not mirrored exactly. bank3p has 32 fF and
  bank3n 36 fF to VSS in the extraction.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IBIAS | input | 50 uA reference current into the macro |
| EN | input | high runs the macro; low opens every tail switch, holds the divider at the count just after DIVOUT rises (so the first pulse follows a full count after EN) and clears the polarity, with the bias on (idle) |
| PD | input | high powers the macro down (bias, replica legs and tails off, EN ignored); EN may rise 120 ns after PD falls |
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

The block benches, the trim bench and the model bench at the three crossings
of the ranges run outside CI, one after the other, in about two and a half
hours:

    make crossings

The trim bench over 30 fixed-seed mismatch samples at tt runs outside CI and
writes doc/montecarlo.rst from its run folders:

    make montecarlo

POL's setup and hold about the falling edge of DIVOUT are measured outside CI
at tt, ss_cold and ff_hot, and recorded in the datasheet:

    make polarity-timing

The datasheet's plots in doc/plots/ are drawn from the outputs of a finished
`make signoff`:

    make datasheet

The trim program takes two DIVOUT readings and two width readings, here the
ones that the trim bench took at tt, and prints the codes (7 and 3 here):

    python3 -m quietpulse.trim --divout 2:32.618e6 13:29.605e6 --width 1:0.8268e-9 6:1.1961e-9
