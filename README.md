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
| Divide ratio | 127.5 to 128.5 | 127.99 | ss_hot | 127.99 to 128.00 | schematic, extracted core |
| Carrier after trim | 3.88 to 4.12 GHz | 4.021 GHz | ss_cold | 3.983 to 4.021 GHz | schematic, extracted core |
| Pulse width at half envelope after trim | 0.75 to 1.25 ns | 1.099 ns | ss_hot | 0.981 to 1.099 ns | schematic, extracted core |
| Output, differential peak-to-peak | at least 250 mV | 259 mV | ss_cold_bcs | 259 to 408 mV | schematic, extracted core |
| Carrier leakage between pulses | at least 30 dB | 100.1 dB | ss_hot | 100.1 to 106.4 dB | schematic, extracted core |
| Carrier leakage, mismatch samples | at least 30 dB | 55.8 dB | tt sample 1 | 55.8 to 80.2 dB | schematic, extracted core |
| Start-up to 90% of final amplitude | at most 20 ns | 2.37 ns | ss_hot | 1.58 to 2.37 ns | schematic, extracted core |
| Supply power | at most 34 mW | 32.0 mW | tt | | schematic, extracted core |
| Output -10 dB bandwidth (model) | at least 1.0 GHz | 1.342 GHz | ff_hot | 1.342 to 1.444 GHz | model, parameters from block decks |
| Model against one transistor pulse | at most 10% | 0.6% | tt | | model against the whole macro |
| Leakage, stretch | at least 40 dB | 100.1 dB | ss_hot | | schematic, extracted core |
| First sidelobe, stretch (model) | at least 20 dB | 18.3 dB, missed | ff_hot | 18.3 to 20.7 dB | model |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| nbias buffer phase margin (bias_loop) | at least 60 degrees | 74.1 degrees | ff_cold | 74.1 to 79.9 degrees |
| Supply current within 5% of final after EN (vco) | at most 10 ns | 6.62 ns | ff_hot | 5.47 to 6.62 ns |
| Tank amplitude overshoot after EN (vco) | at most 10% | 0.43% | ff_hot | 0.18 to 0.43% |
| Carrier phase, POL = 1 against POL = 0 (trim) | 170 to 190 degrees | | | 179.98 to 180.00 degrees |
| Amplitude step between polarities (trim) | at most 0.5 dB | 0.035 dB | ss_hot | 0.002 to 0.035 dB |
| Width step between polarities (trim) | at most 0.05 ns | 0.0044 ns | ss_cold_bcs | 0.0006 to 0.0044 ns |
| Leakage for the emission mask (trim, corners and mismatch) | at least 36 dB | 55.8 dB | tt sample 1 | |
| Supply current with PD high (mode) | at most 20 uA | 14.8 uA | ss_hot | 2.2 to 14.8 uA |
| Wake after PD falls with EN low (wake) | at most 120 ns | 92.3 ns | ss_cold | 76.7 to 92.3 ns |
| First pulse after the wake against the pulse before PD, width (mode) | at most 0.05 ns | 0.0018 ns | ss_cold | |
| Same, amplitude (mode) | at most 0.5 dB | 0.016 dB | ss_cold | |
| Margin under the indoor mask, PRBS on POL (model) | at least 0 dB | 7.9 dB | ff_hot | 7.9 to 14.1 dB |
| Same, transistor pulse as a random-polarity train (tt) | at least 0 dB | 11.0 dB | tt | |

Every transient that carries the tank runs with trapezoidal integration at a
12 ps step, which reads the tank 0.76% low. The trim's readings share the
step, so the trimmed carrier is centred all the same, but an untrimmed
carrier reads that much low (doc/simulation_time.rst). The bi-phase rows come
from the trim bench's final run, whose POL is high only around the second
pulse's sampling edge, and the width, output and leakage rows above are
judged on that POL = 1 pulse. The mode bench sends a pulse, raises PD while
SQ is low, lowers EN, lets PD fall and raises EN again 10 ns later, inside
the wake, at every corner. The wake timer starts the tails 77.0 to 92.9 ns
after PD falls, whatever EN does, and the first pulse leaves 32.7 to 35.5 ns
after that. The drawn core is 14497 um^2 with 575 fF of wiring capacitance
and 59 MOS instances in its extraction, and its picture,
doc/vco_core_layout.png, is written by layout/vco_core.py.

The planted faults are all caught: the div32 clock slip by the divide ratio
at tt (64.0), the quad gate slip by the model's bandwidth at tt
(bandwidth_typical), the polarity flip-flop clocked on the rising edge of SQ
by the phase between polarities at tt, and the crossed bank plates by LVS.
signoff/pending is empty.

The run took 20 min 14 s on the 8-core design machine and 129.0 minutes of
CPU time. A second fresh-clone run of the same design gave the same figures
in 23 min 25 s and 147.1 CPU minutes, the machine being slower that time
(doc/simulation_time.rst). POL's setup and hold, measured outside CI
by `make polarity-timing` at tt, ss_cold and ff_hot, are in the datasheet.
The crossings of the specification's ranges and the second power-down order
(EN high throughout) are recorded in doc/crossings.rst.

## Known weak spots

- CI's CPU time is 129 to 147 minutes against the 150 that a 2-core machine
  allows, depending on how fast the machine runs that day. The trim bench is
  more than half of it, because it runs at six corners and ten mismatch
  samples, and every block drawn later adds its devices to every
  whole-macro deck.
- The output's worst corner is the crossing ss_cold_bcs at 259 mV, 3.7%
  above its row, where the bcs rsil loads are 30% low and the driver gates
  see only about 0.18 V peak.
- The first sidelobe (model) is 18.3 to 20.7 dB below the main lobe,
  so the 20 dB stretch row is missed at some corners even with shaped edges.
- The mask margin at the carrier is set by the main lobe against the
  -41.3 dBm/MHz limit. It rests on a pseudo-random POL. With POL held the
  comb's lines are -40.7 to -36.0 dBm/MHz, over that limit.
- PD current is highest at ss_hot (14.8 uA against 20 uA). The mode bench
  averages it 15 to 25 ns after PD rises, while the mixer's gates still
  discharge into their coupling capacitors on the tank, and within that
  window it peaks at 29 uA. After a settled power-down the wake deck reads
  0.04 to 3.8 uA.
- The wake release's margin against mismatch (the latch's threshold lies
  about 70 mV under boost's) is an estimate and was not simulated.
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
- The bank's buses are not mirrored exactly. bank3p has 36.9 fF and bank3n
  40.3 fF to VSS in the extraction. The wider bank switch units share no
  diffusion, so their junctions are larger than before, and the lower half
  of each unit's strips reaches its strap through Metal1 alone (about 1 ohm,
  which a capacitance-only extraction does not show).
- The mismatch record (`make montecarlo`) predates the shaped pulse and the
  12 ps step.
- The output_block bench's code sweep reads widths 0.06 to 0.08 ns longer
  than its own envelope width at the same code (1.053 against 0.992 ns at
  ss_cold_bcs), because it takes the first and last carrier half-cycles over
  half the peak and adds a fixed 125 ps. No row reads it, and it was not
  changed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IBIAS | input | 50 uA reference current into the macro |
| EN | input | high runs the macro; low opens every tail switch, holds the divider at the count just after DIVOUT rises (so the first pulse follows a full count after EN) and clears the polarity, with the bias on (idle) |
| PD | input | high powers the macro down (bias, replica legs and tails off, EN ignored); after PD falls the tails wait for the wake timer, 77 to 93 ns, whatever EN does |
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
with its three corners side by side, in about 26 minutes:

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
ones that the trim bench took at tt, and prints the codes (7 and 3 here):

    python3 -m quietpulse.trim --divout 2:32.618e6 13:29.605e6 --width 1:0.8268e-9 6:1.1961e-9
