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

    return {
        "startup_ns": startup * 1e9,
        "amp_v": final,
        "amp_drift_pct": drift * 100,
        "freq_ghz": measure.carrier_frequency(time, tank, 30e-9, time[-1]) / 1e9,
        "itail_ma": final_tail * 1e3,
        "tail90_ns": reached[0] * 1e9,
    }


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
