# quietpulse

quietpulse is a hard-macro impulse-radio UWB pulse generator on IHP SG13G2. It
sends 1 ns pulses on a 4.0 GHz carrier every 32 ns into a 100 ohm differential
load, for a short-range ranging and WPAN radio. An NMOS LC VCO runs
continuously. A divide-by-128 turns the carrier into the 31.25 MHz pulse rate,
a pulse former cuts one rectangular baseband pulse from each rising edge, and a
double-balanced passive mixer commutates that pulse at the carrier into a
resistively loaded differential driver. The carrier and the pulse width are set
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

Every figure below comes from one run of `make signoff` (`signoff run
signoff/quietpulse.toml`, then `signoff run signoff/vco_core.toml`), over the
five corners of the specification's limits, the crossing ss_cold_bcs (ss,
1.08 V, -40 C with bcs resistors and capacitors) and 10 fixed-seed mismatch
samples at tt. Every block is simulated from its schematic except the VCO
core, which is drawn and simulated from its extracted netlist (capacitance
only) in every bench. Trim is done at 1.2 V and 27 C of each corner's
process, and each row is then judged at its corner with the chosen codes.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Divide ratio, typical | 127.5 to 128.5 | 128.00 | tt | | schematic, extracted core |
| Divide ratio | 127.5 to 128.5 | 128.00 | ff_cold | 128.00 | schematic, extracted core |
| Carrier after trim | 3.88 to 4.12 GHz | 4.024 GHz | ss_cold | 3.992 to 4.024 GHz | schematic, extracted core |
| Carrier after trim, core bench | 3.88 to 4.12 GHz | 3.990 GHz | tt | 3.990 to 4.009 GHz | extracted core with schematic loads |
| Pulse width at half envelope after trim | 0.75 to 1.25 ns | 1.071 ns | ss_cold | 1.021 to 1.071 ns | schematic, extracted core |
| Output, differential peak-to-peak | at least 250 mV | 261 mV | ss_cold_bcs | 261 to 418 mV | schematic, extracted core |
| Carrier leakage between pulses | at least 30 dB | 75.9 dB | ss_hot | 75.9 to 82.2 dB | schematic, extracted core |
| Carrier leakage, mismatch samples | at least 30 dB | 57.2 dB | tt sample 2 | 57.2 to 75.5 dB | schematic, extracted core |
| Start-up to 90% of final amplitude | at most 20 ns | 3.37 ns | ss_hot | 2.31 to 3.37 ns | schematic, extracted core |
| Supply power | at most 34 mW | 32.0 mW | tt | | schematic, extracted core |
| Output -10 dB bandwidth (model) | at least 1.0 GHz | 1.349 GHz | ff_cold | 1.349 to 1.561 GHz | model, parameters from block decks (schematic, extracted core) |
| Model against one transistor pulse | at most 10% | 2.7% | tt | | model against the whole macro (schematic, extracted core) |
| Leakage, stretch | at least 40 dB | 75.9 dB | ss_hot | | schematic, extracted core |
| First sidelobe, stretch (model) | at least 20 dB | 14.1 dB, missed | ss_cold_bcs | 14.1 to 14.8 dB | model, parameters from block decks |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| nbias buffer phase margin (bias_loop) | at least 60 degrees | 73.9 degrees | ff_cold | 73.9 to 79.8 degrees |
| Supply current within 5% of final after EN (vco) | at most 10 ns | 7.27 ns | ff_hot | 6.01 to 7.27 ns |
| Tank amplitude overshoot after EN (vco) | at most 10% | 1.29% | ff_cold | 0.99 to 1.29% |

The first pulse leaves 32.0 to 36.3 ns after EN, once the oscillator and the
bias have settled, and has the same width, amplitude and carrier as the later
ones (trim bench, final run, first_* figures). The drawn core is 11592 um^2
(vco_core.area_um2) with 572 fF of wiring capacitance over all its nets
(vco_core.wiring_fF), 34 fF from each tank side to VSS. Its picture,
doc/vco_core_layout.png, is written by layout/vco_core.py.

The model's rows come from the model bench (see Model of the output). At tt
the model's -10 dB bandwidth is 1.561 GHz and that of one pulse of the whole
macro at the same codes 1.520 GHz. The trailing-edge
jitter, an estimate from .noise of the delay chain with the bias cell, is
1.11 to 1.31 ps rms.

`signoff run signoff/vco_core.toml` ends SIGNOFF PASS: DRC and LVS clean, the
carrier row met at the five corners, and the planted layout fault caught.
`signoff run signoff/quietpulse.toml` ends SIGNOFF PASS: every row met, the
stretch sidelobe row printed as missed, and both planted circuit faults
caught (the div32 clock slip by the divide ratio, the quad gate slip by the
model's bandwidth, which falls to 0.035 GHz at tt). signoff/pending lists
what the specification still asks for: the bi-phase input.

The trim bench's figures over 30 mismatch samples (`make montecarlo`) are
recorded under Mismatch record, and the macro is described for its users in
the quietpulse datasheet.

The crossings of the specification's ranges are recorded in
doc/crossings.rst.

## Known weak spots

- The first sidelobe (model) is 14.1 to 14.8 dB below the main lobe, 5.2 to
  5.9 dB short of the stretch row's 20 dB. The pulse has fast edges (the
  mixer commutes a baseband edge of a few tens of picoseconds), so it is
  nearly rectangular, and a rectangle's sidelobe is 13.3 dB down. The model
  reaches 20 dB only with edges of about 0.35 to 0.4 ns, which would cost
  about 5% of the -10 dB bandwidth (the model with a 1.0 ns width, run
  outside the bench) and needs a shaped baseband drive. The pulse was not
  changed for this stretch row.
- The comb's peak power density is -35.8 to -40.0 dBm/MHz (model), 1.3 to
  5.5 dB above the indoor UWB emission limit of -41.3 dBm/MHz for a 0 dBi
  antenna. The bi-phase input will remove the lines (datasheet, Output
  spectrum).
- The block decks of the model bench drive SQ from a free source, so a
  pulse's measured width moves by up to about 0.04 ns with the carrier phase
  at its edges. The model bench can pick a width code one away from the trim
  bench's (3 against 4 at tt) and a carrier code one away at ss (5 against 4).
- The leading edge's jitter is not estimated and is set to zero in the
  model.
- A whole CI run takes 32 min 46 s on the 8-core design machine (about
  220 minutes of CPU time), above the 30 minutes that CI aims at. The model
  bench and its planted fault added about 70 minutes of CPU time. On a
  2-core machine the run would take about 110 minutes, close to CI's 120.
- The output's worst corner is the crossing ss_cold_bcs at 261 mV, 4% above
  its row. There the bcs rsil loads are 30% low and the driver gates see only
  about 0.18 V peak, so the pair does not switch fully.
- Supply power at tt is 32.0 mW against 34 mW, after the driver tail went to
  10 mA for that crossing and the nbias buffer added 2.1 mA.
- When EN rises, nbias still jumps 22 to 59 mV above the reference for about
  a nanosecond before the buffer's shunt takes the kick away (vco bench). The
  supply current is within 5% 6 to 7.3 ns after EN.
- The first CML divider's clock pairs keep about 0.10 V at ss_hot, and the
  second divider gets only about 1.2 times its smallest working clock swing
  at ss_cold_bcs (divider_block).
- The width trim picks codes 2 to 6. At ff, code 7 reaches 1.09 ns at 1.2 V
  and 27 C, only 0.04 ns above the 1.05 ns that the plan asks for.
- The VCO tank carries two 290 ohm rsil that limit its swing to about 0.5 V a
  side at tt, so part of the 10 mA tail is spent in them.
- DIVOUT is high while EN is low, because the divider is held at the count
  just after its output rises.
- The bank's switch block is not mirrored exactly. bank3p has 32 fF and
  bank3n 36 fF to VSS in the extraction.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IBIAS | input | 50 uA reference current into the macro |
| EN | input | high runs the macro; low opens every tail switch, holds the divider at the count just after DIVOUT rises (so the first pulse follows a full count after EN) and clears the polarity, with the bias on (idle) |
| PD | input | high powers the macro down (bias, replica legs and tails off, EN ignored); EN may rise 120 ns after PD falls |
| POL | input | pulse polarity, taken on the falling edge of DIVOUT for the next pulse; change it on the rising edge of DIVOUT |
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
ones that the trim bench took at tt, and prints the codes (7 and 4 here):

    python3 -m quietpulse.trim --divout 2:32.881e6 13:29.793e6 --width 1:0.819e-9 6:1.156e-9
