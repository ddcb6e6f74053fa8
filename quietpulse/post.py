"""Figures of the vco and chain testbenches, from the tables their decks write.

Run after the deck, in the project root, with SIGNOFF_DIR and SIGNOFF_VDD set:
    python3 -m quietpulse.post vco
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .waveform import WaveformError, column, read_table, uniform


SUPPLY_SPAN = 1e-9
SUPPLY_TOLERANCE = 0.05


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def vco_figures(table):
    time, tank, tail = table["time"], column(table, "tank"), column(table, "itail")
    startup, final, drift = measure.startup_time(time, tank, 0.0)

    # tail current averaged over whole carrier cycles
    grid, smooth = uniform(time, tail, 1e-12)
    cycle = int(round(1.0 / measure.carrier_frequency(time, tank, 40e-9, time[-1]) / 1e-12))
    smooth = np.convolve(smooth, np.ones(cycle) / cycle, mode="same")
    final_tail = smooth[(grid > 40e-9) & (grid < time[-1] - 1e-9)].mean()
    reached = grid[(smooth >= 0.9 * final_tail) & (grid > 0)]
    if not final_tail > 0 or not len(reached):
        raise MeasureError("tail current never reached 90% of its final value")

    # supply current over 1 ns, pulses and their baseband settling left out
    supply_grid, supply = measure.moving_average(time, column(table, "isupply"), SUPPLY_SPAN)
    ending = supply_grid >= time[-1] - 10e-9
    pulses = pulse_spans(time, column(table, "out"))
    quiet = ending.copy()
    for start, stop in pulses:
        quiet &= ~((supply_grid >= start) & (supply_grid <= stop))
    if np.count_nonzero(quiet) < 100:
        raise MeasureError("no quiet stretch in the last 10 ns to take the final supply current")
    final_supply = supply[quiet].mean()
    settle = measure.settle_time(supply_grid, supply, final_supply, SUPPLY_TOLERANCE, pulses)

    peaks = measure.cycle_peaks(time, tank)[1]
    nbias = column(table, "nbias")
    reference = column(table, "reference")
    at_end = time >= time[-1] - 10e-9

    return {
        "settle_ns": settle * 1e9,
        "overshoot_pct": 100 * measure.overshoot(peaks, final),
        "supply_ma": final_supply * 1e3,
        "nbias_peak_mv": 1e3 * (nbias - reference).max(),
        "nbias_offset_mv": 1e3 * (nbias[at_end] - reference[at_end]).mean(),
        "startup_ns": startup * 1e9,
        "amp_v": final,
        "amp_drift_pct": drift * 100,
        "freq_ghz": measure.carrier_frequency(time, tank, 30e-9, time[-1]) / 1e9,
        "itail_ma": final_tail * 1e3,
        "tail90_ns": reached[0] * 1e9,
    }


def pulse_spans(time, out, guard_before=1e-9, guard_after=3e-9):
    """Spans around each output pulse, where the baseband path draws its burst.

    A record with no pulse gives no span. The pulses are found on the output's
    own envelope at a quarter of its peak.
    """
    grid, env = uniform(time, np.abs(out), 1e-12)
    if not env.max() > 0:
        return []
    smooth = np.convolve(env, np.ones(250) / 250, mode="same")
    level = 0.25 * smooth.max()
    rises = measure.crossings(grid, smooth, level, "rise")
    falls = measure.crossings(grid, smooth, level, "fall")
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if len(later) else grid[-1]
        spans.append((rise - guard_before, stop + guard_after))
    return spans


def chain_figures(table, vdd):
    time = table["time"]
    tank, divout = column(table, "tank"), column(table, "divout")
    edges = measure.crossings(time, divout, vdd / 2, "rise")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges of DIVOUT, need two")
    start, stop = edges[-2], edges[-1]
    power = measure.average_power(time, column(table, "supply"), column(table, "isupply"), start, stop)
    return {
        "divide_ratio": measure.divide_ratio(time, tank, divout, vdd / 2),
        "power_mw": power * 1e3,
        "carrier_ghz": measure.carrier_frequency(time, tank, start, stop) / 1e9,
        "divout_mhz": 1e-6 / (stop - start),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("vco", "chain"):
        print("usage: python3 -m quietpulse.post vco|chain", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        table = read_table(run_dir() / f"{bench}.txt")
        figures = vco_figures(table) if bench == "vco" else chain_figures(table, supply_volts())
    except (MeasureError, WaveformError) as error:
        print(f"{bench}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
