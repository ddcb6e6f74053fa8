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

RESULTS_TABLE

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

The trim program takes two DIVOUT readings and two width readings:

    python3 -m quietpulse.trim --divout 2:33.32e6 13:29.66e6 --width 1:0.649e-9 6:0.932e-9
