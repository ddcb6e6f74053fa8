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
 IBIAS EN                          VTUNE  FT[3:0]
   |    |                            |      |
 +-v----v--+ tail  +------------------v------v--+
 |  bias   |------>|  vco_core                  |<--- coil (lumped, centre tap on VDD)
 +---------+       +-----+----------------+-----+
   nbias, vb*            | tank TP/TN     | tank TP/TN
                 +-------v------+   +-----v------+  RFP/RFN  +--------+
                 | prescaler    |   |   mixer    |---------->| driver |--> OUTP/OUTN (100 ohm)
                 | CML /2 /2,   |   +-----^------+           +--------+
                 | CML to CMOS  |         | BBP/BBN
                 +-------+------+   +-----+--------+
                   1 GHz |          | pulse_former |<--- WT[2:0]
                 +-------v------+SQ |  delay, AND, |
                 | div32 static |-->|  matched AND |
                 +-------+------+   +--------------+
                         +--> DIVOUT
```

## Results

Every figure below comes from one run of `signoff run signoff/quietpulse.toml`
on the schematic (no layout is drawn yet), over the five corners of the
specification's limits and 10 fixed-seed mismatch samples at tt. Trim is done
at 1.2 V and 27 C of each corner's process, and each row is then judged at its
corner with the chosen codes.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Divide ratio, typical | 127.5 to 128.5 | 128.01 | tt | |
| Divide ratio | 127.5 to 128.5 | 128.04 | ss_hot | 128.01 to 128.04 |
| Carrier after trim | 3.88 to 4.12 GHz | 4.021 GHz | ss_cold | 3.992 to 4.021 GHz |
| Pulse width at half envelope after trim | 0.75 to 1.25 ns | 1.220 ns | ss_cold | 0.982 to 1.220 ns |
| Output, differential peak-to-peak | at least 250 mV | 293 mV | ss_cold | 293 to 393 mV |
| Carrier leakage between pulses | at least 30 dB | 75.9 dB | ss_cold | 75.9 to 79.7 dB |
| Carrier leakage, mismatch samples | at least 30 dB | 52.7 dB | tt sample 5 | 52.7 to 71.6 dB |
| Start-up to 90% of final amplitude | at most 20 ns | 2.38 ns | ss_hot | 1.46 to 2.38 ns |
| Supply power | at most 34 mW | 26.5 mW | tt | |
| Output -10 dB bandwidth (model) | at least 1.0 GHz | not built | | |
| Model against one transistor pulse | at most 10% | not built | | |
| Leakage, stretch | at least 40 dB | 75.9 dB | ss_cold | |
| First sidelobe, stretch (model) | at least 20 dB | not built | | |

The sign-off ends SIGNOFF OPEN. What is still open is listed in
signoff/pending: the model and its rows, the drawn VCO core, the datasheet,
two of the planted faults, the runs at the crossings of the specification's
ranges and the bi-phase input.

## Known weak spots

- When EN rises, every tail leaves triode and pushes about 0.9 pC into nbias,
  which rises by about 70 mV and is still 8 mV high 39 ns later at tt (design
  review R7). Tail currents, and with them the first pulses after enable, are
  off by more than 15% for the first 20 ns. The vco bench runs 80 ns so that
  its final amplitude is taken after this.
- The driver gates see 0.195 V peak differential at ss_cold against the
  0.25 V aimed for, and the 160-unit driver tail carries about 7.2 mA rather
  than 8 mA (output_block bench, schematic). The output still meets its row.
- The first CML divider's tails keep only about 0.12 V at ss_hot (chain run
  with the prescaler's nodes saved, schematic). It counts, but its margin was
  not measured.
- In the trim bench the width drifts by up to +19% from its trim point at ss,
  1.08 V and -40 C, against the 10% budgeted for drift, which leaves 1.220 ns
  against the 1.25 ns limit. The width step at ss is 0.088 ns, over the
  0.08 ns budget.
- The VCO tank carries two 290 ohm rsil that limit its swing to about 0.5 V a
  side at tt (vco_block bench, schematic), so part of the 10 mA tail is spent
  in them.
- Each CML divider has one master load drawn 4% long on purpose. The
  simulator's devices are silent, and a perfectly symmetric divider can sit at
  its balanced point and never toggle.


## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IBIAS | input | 50 uA reference current into the macro |
| EN | input | high runs the macro; low opens every tail switch and clears the divider |
| VTUNE | input | varactor control, 0.6 V |
| FT3..FT0 | input | carrier trim code, a higher code gives a lower carrier |
| WT2..WT0 | input | pulse width code, a higher code gives a wider pulse |
| OUTP, OUTN | output | pulse output into 100 ohm differential |
| DIVOUT | output | CMOS carrier / 128 for the trim program, into 2 pF |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level quietpulse.spice |
| benches/ | the sign-off testbenches (vco.sp, chain.sp, the shared harness.spice) and the block benches in benches/blocks/ |
| quietpulse/ | measurements, the production trim program (`python3 -m quietpulse.trim`) and the bench scripts |
| signoff/ | the sign-off configuration, the locked limits and the list of open items (pending) |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review, simulation times and one note for each design failure met |

## Running

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the sign-off tool installed on the
design machines. Only `SIGNOFF PASS`, the last line of `signoff run`, means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

The main job runs the whole macro at the typical corner and prints its
figures:

    make chain

The tests run pytest and then `signoff run` on each configuration in signoff/:

    make test

The trim program takes two DIVOUT readings and two width readings, here the
ones that the trim bench took at tt, and prints the codes (8 and 3 here):

    python3 -m quietpulse.trim --divout 2:33.33e6 13:29.67e6 --width 1:0.854e-9 6:1.229e-9
