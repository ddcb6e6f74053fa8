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
EDGE = 50e-12

# The probe runs with POL held through DIVOUT's second fall. The first count
# after EN can take 32 or 33 clock edges, so only the second fall gives the
# phase that the sweep's periods will have.
PROBE_STOP = ENABLE_AT + 16 * CLOCK_PERIOD + SQUARE_PERIOD + 4e-9

# Offsets are taken about SQ's falling edge, which the flip-flop's pass gate
# follows within two inverters. Each offset costs two 32 ns periods, so the
# steps are 10 ps only where the sampling point can lie and 50 ps out to the
# edges that the far-edge check needs.
FINE = np.arange(-10, 11) * 10e-12
COARSE = np.arange(3, 7) * 50e-12
OFFSETS = np.concatenate((-COARSE[::-1], FINE, COARSE))

# POL edges farther than this from SQ's fall must all agree
REACH = 250e-12


def polarity_schedule(centre, offsets=OFFSETS, period=SQUARE_PERIOD):
    """POL edges, one a period, at each offset from the sampling estimate centre and its repeats.

    POL alternates, so each edge changes the value that the flip-flop takes.
    The second pass runs backwards, which tries every offset once rising and
    once falling whatever the number of offsets.
    """
    edges = []
    level = 0
    for index, offset in enumerate(np.concatenate((offsets, offsets[::-1]))):
        level = 1 - level
        edges.append((centre + index * period + offset, level))
    return edges


def pwl(edges, vdd):
    if not edges:
        return "0"
    points = ["0 0"]
    previous = 0
    for time, level in edges:
        points.append(f"{time:.9g} {previous * vdd:g}")
        points.append(f"{time + EDGE:.9g} {level * vdd:g}")
        previous = level
    return f"pwl({' '.join(points)})"


def deck(header, netlist, root, vdd, edges, stop, name, signals=("divout", "pol", "bbp", "bbn")):
    vectors = " ".join(f"v({signal})" for signal in signals)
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

Vpol pol_source 0 {pwl(edges, vdd)}
Rpol pol_source pol 1k

* blocks; the VCO tail is a resistor and the tank sits at VDD
Xbias vdd 0 ibias en pd tail nbias vblo vbclk vbdrv run bias
Rpair vdd tail 70
Xdivider vdd 0 run ck sq divout win div32
Cdivout divout 0 2p
Xwire_win win 0 cparasitic c=20f
Xformer vdd 0 run sq pol wt wt wt nbias bbp bbn pulse_former
Xmixer vdd vdd vblo bbp bbn rfp rfn 0 mixer
Rrf rfp rfn 100

.control
set num_threads=1
save {vectors}
tran 1p {stop:.4g} 0 20p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""


def taken_values(time, divout, pol, bbp, bbn, vdd):
    """(offset, rising, taken) for each POL edge.

    The offset is from the nearest falling edge of DIVOUT, and the edge is
    taken when the pulse after DIVOUT's next rise carries the new POL. A pulse
    on bbn carries POL = 1, one on bbp POL = 0.
    """
    falls = measure.crossings(time, divout, vdd / 2, "fall")
    rises = measure.crossings(time, divout, vdd / 2, "rise")
    pol_rises = measure.crossings(time, pol, vdd / 2, "rise")
    pol_falls = measure.crossings(time, pol, vdd / 2, "fall")
    pol_edges = sorted([(edge, True) for edge in pol_rises] + [(edge, False) for edge in pol_falls])
    results = []
    for edge, rising in pol_edges:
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
        results.append((edge - fall, rising, (high_n.max() > level) == rising))
    if not results:
        raise MeasureError("no POL edge with a pulse after it")
    return results


def probe_edges(table, vdd):
    """DIVOUT's second falling edge in the probe run, and the falling edge of SQ nearest to it."""
    time = table["time"]
    falls = measure.crossings(time, column(table, "v(divout)"), vdd / 2, "fall")
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} falling DIVOUT edges in the probe run, need two")
    divout_fall = falls[1]

    square_falls = measure.crossings(time, column(table, "v(sq)"), vdd / 2, "fall")
    if not len(square_falls):
        raise MeasureError("no falling SQ edge in the probe run")
    square_fall = square_falls[np.argmin(np.abs(square_falls - divout_fall))]
    if abs(square_fall - divout_fall) > 2 * CLOCK_PERIOD:
        raise MeasureError(f"SQ falls {(square_fall - divout_fall) * 1e9:.3g} ns from DIVOUT in the probe run")
    return divout_fall, square_fall


def direction_bounds(offsets, taken):
    """Setup and hold of one direction of POL, from its edges' offsets and answers.

    Setup is minus the latest offset up to which every edge was taken, and hold
    the earliest offset from which none was, so a window that is not monotonic
    comes out wider rather than failing.
    """
    # Ties sort untaken first, so an offset with both answers counts on neither side.
    order = np.lexsort((taken, offsets))
    offsets, taken = offsets[order], taken[order]
    leading = np.logical_and.accumulate(taken)
    trailing = np.logical_and.accumulate(~taken[::-1])[::-1]
    if not leading.any() or not trailing.any():
        raise MeasureError("the earliest POL edge was refused or the latest taken")
    return -offsets[leading].max(), offsets[trailing].min()


def setup_hold(results, centre, reach=REACH):
    """Setup and hold in seconds about DIVOUT's fall, from (offset, rising, taken) results.

    Each is the worse of the rising and the falling POL. Edges farther than
    reach from centre (the probe's estimate of the sampling point) must all
    agree. Returns the worse pair and the pair of each direction.
    """
    if not results:
        raise MeasureError("no POL edges in the sweep")
    offsets = np.array([offset for offset, _, _ in results], dtype=float)
    rising = np.array([bool(rising) for _, rising, _ in results])
    taken = np.array([bool(taken) for _, _, taken in results])

    # empty sides
    for direction, name in ((True, "rising"), (False, "falling")):
        chosen = rising == direction
        if not chosen.any():
            raise MeasureError(f"no {name} POL edge in the sweep")
        if not taken[chosen].any():
            raise MeasureError(f"no {name} POL edge of the sweep was taken, so it lies wholly after the sampling point")
        if taken[chosen].all():
            raise MeasureError(f"every {name} POL edge of the sweep was taken, "
                               "so it lies wholly before the sampling point")

    # far edges
    early = offsets < centre - reach
    late = offsets > centre + reach
    if not early.any() or not late.any():
        raise MeasureError(f"the sweep does not reach {reach * 1e12:.0f} ps past the sampling estimate on both sides")
    if not taken[early].all():
        raise MeasureError(f"{np.count_nonzero(~taken[early])} POL edges more than {reach * 1e12:.0f} ps "
                           "before the sampling estimate were not taken")
    if taken[late].any():
        raise MeasureError(f"{np.count_nonzero(taken[late])} POL edges more than {reach * 1e12:.0f} ps "
                           "after the sampling estimate were taken")

    rise = direction_bounds(offsets[rising], taken[rising])
    fall = direction_bounds(offsets[~rising], taken[~rising])
    return (max(rise[0], fall[0]), max(rise[1], fall[1])), rise, fall


def run(environment, root):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])

    # probe with POL held
    probe = simulate(folder, "probe", deck(header, netlist, root, vdd, [], PROBE_STOP, "probe",
                                           signals=("divout", "sq")))
    divout_fall, square_fall = probe_edges(probe, vdd)

    # sweep about SQ's fall
    edges = polarity_schedule(square_fall)
    stop = edges[-1][0] + SQUARE_PERIOD
    table = simulate(folder, "polarity", deck(header, netlist, root, vdd, edges, stop, "polarity"))
    results = taken_values(table["time"], column(table, "v(divout)"), column(table, "v(pol)"),
                           column(table, "v(bbp)"), column(table, "v(bbn)"), vdd)
    (setup, hold), rise, fall = setup_hold(results, square_fall - divout_fall)

    return {
        "divout_fall_ps": (divout_fall - ENABLE_AT - 16 * CLOCK_PERIOD - SQUARE_PERIOD) * 1e12,
        "sq_lead_ps": (divout_fall - square_fall) * 1e12,
        "pol_setup_ps": setup * 1e12,
        "pol_hold_ps": hold * 1e12,
        "pol_setup_rise_ps": rise[0] * 1e12,
        "pol_hold_rise_ps": rise[1] * 1e12,
        "pol_setup_fall_ps": fall[0] * 1e12,
        "pol_hold_fall_ps": fall[1] * 1e12,
        "pol_edges": len(results),
    }


def main():
    return bench_main("polarity", run)


if __name__ == "__main__":
    sys.exit(main())
