"""POL setup and hold about the falling edge of DIVOUT, from the divider and the pulse former.

signoff runs it once for each corner, in the project root:
    python3 -m quietpulse.polaritybench
"""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .trimbench import BenchError, bench_main, simulate
from .waveform import column

CLOCK_PERIOD = 1e-9
SQUARE_PERIOD = 32 * CLOCK_PERIOD
ENABLE_AT = 2e-9
# DIVOUT first falls 16 clock periods after EN, plus about 0.6 ns through the
# divider's stages and its output buffer; the offsets are taken from the edges
# as simulated
FIRST_FALL = ENABLE_AT + 16 * CLOCK_PERIOD + 0.6e-9
OFFSETS = np.arange(-800e-12, 801e-12, 50e-12)
EDGE = 50e-12


def polarity_schedule(offsets=OFFSETS, first_fall=FIRST_FALL, period=SQUARE_PERIOD):
    """POL edges, one a period, at each offset from the expected falling edge of SQ.

    Every offset is tried once with a rising and once with a falling POL, so
    POL alternates and each edge changes the value that the flip-flop takes.
    Period 0 is left out because the flip-flop has just been cleared there.
    """
    edges = []
    level = 0
    for index, offset in enumerate(np.concatenate((offsets, offsets)), start=1):
        level = 1 - level
        edges.append((first_fall + index * period + offset, level))
    return edges


def pwl(edges, vdd):
    points = ["0 0"]
    previous = 0
    for time, level in edges:
        points.append(f"{time:.6g} {previous * vdd:g}")
        points.append(f"{time + EDGE:.6g} {level * vdd:g}")
        previous = level
    return " ".join(points)


def deck(header, netlist, root, vdd, edges, stop, name):
    cells = "\n".join(f".include {root}/cells/{cell}.spice" for cell in ("bias", "div32", "pulse_former", "mixer"))
    return f"""quietpulse POL timing testbench, {name}
{header}
.include {netlist}
{cells}

* supply, bias current and enable
VVDD vdd_source 0 {vdd:g}
Rsupply vdd_source vdd 0.2
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg
VEN en_source 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + EDGE:g} {vdd:g})
Ren en_source en 1k
Rpd 0 pd 1k
Rwidth 0 wt 1k

* the prescaler's 1 GHz clock through a copy of its output inverter
Vclock clock_source 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})
Rclock clock_source clock_drive 1k
xck_n ck clock_drive 0 0 sg13_lv_nmos w=1u l=0.13u
xck_p ck clock_drive vdd vdd sg13_lv_pmos w=2u l=0.13u

Vpol pol_source 0 pwl({pwl(edges, vdd)})
Rpol pol_source pol 1k

* blocks; the VCO tail is a resistor and the tank sits at VDD
Xbias vdd 0 ibias en pd tail nbias vblo vbclk vbdrv run bias
Rpair vdd tail 70
Xdivider vdd 0 run ck sq divout div32
Cdivout divout 0 2p
Xformer vdd 0 run sq pol wt wt wt nbias bbp bbn pulse_former
Xmixer vdd vdd vblo bbp bbn rfp rfn 0 mixer
Rrf rfp rfn 100

.control
set num_threads=1
save v(divout) v(pol) v(bbp) v(bbn)
tran 1p {stop:.4g} 0 20p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(divout) v(pol) v(bbp) v(bbn)
.endc
.end
"""


def taken_values(time, divout, pol, bbp, bbn, vdd):
    """For each POL edge: its offset from DIVOUT's falling edge before the next pulse, and whether the pulse took it.

    A pulse on bbn carries POL = 1, one on bbp POL = 0.
    """
    falls = measure.crossings(time, divout, vdd / 2, "fall")
    rises = measure.crossings(time, divout, vdd / 2, "rise")
    pol_edges = np.sort(np.concatenate((measure.crossings(time, pol, vdd / 2, "rise"),
                                        measure.crossings(time, pol, vdd / 2, "fall"))))
    results = []
    for edge in pol_edges:
        fall = falls[np.argmin(np.abs(falls - edge))]
        later = rises[rises > fall]
        if not len(later):
            break
        start, stop = later[0], later[0] + SQUARE_PERIOD / 2
        _, high_p = measure.window(time, bbp, start, stop)
        _, high_n = measure.window(time, bbn, start, stop)
        level = 0.5 * max(high_p.max(), high_n.max())
        if not level > 0.05:
            raise MeasureError(f"no baseband pulse after {start:.4g} s")
        if (high_p.max() > level) == (high_n.max() > level):
            raise MeasureError(f"pulse after {start:.4g} s on both or neither baseband input")
        new_level = float(np.interp(edge + 2 * EDGE, time, pol)) > vdd / 2
        results.append((edge - fall, (high_n.max() > level) == new_level))
    if not results:
        raise MeasureError("no POL edge with a pulse after it")
    return results


def setup_hold(results):
    """Setup: the latest POL edge before the sampling edge that is still taken.
    Hold: the earliest edge after it that is no longer taken. Both positive when
    outside the sampling edge, in seconds, with the sweep's step as resolution.
    """
    offsets = np.array([offset for offset, _ in results])
    taken = np.array([taken for _, taken in results])
    if not taken[offsets < offsets.min() / 2].all() or taken[offsets > offsets.max() / 2].any():
        raise MeasureError("POL edges far before the sampling edge must be taken and far after it must not")
    setup = -offsets[taken].max()
    hold = offsets[~taken].min()
    return setup, hold


def run(environment, root):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])

    edges = polarity_schedule()
    stop = edges[-1][0] + SQUARE_PERIOD
    table = simulate(folder, "polarity", deck(header, netlist, root, vdd, edges, stop, "polarity"))
    time = table["time"]
    results = taken_values(time, column(table, "v(divout)"), column(table, "v(pol)"),
                           column(table, "v(bbp)"), column(table, "v(bbn)"), vdd)
    setup, hold = setup_hold(results)
    return {"pol_setup_ps": setup * 1e12, "pol_hold_ps": hold * 1e12, "pol_edges": len(results)}


def main():
    return bench_main("polarity", run)


if __name__ == "__main__":
    sys.exit(main())
