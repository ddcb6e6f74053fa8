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
FINAL_SPAN = 10e-9
POWERDOWN_SPAN = 10e-9
# the driver's tail is off until its first window, so the outputs' common mode holds still
QUIET_FROM = 5e-9
QUIET_COMMON_MODE = 10e-3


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
    common_mode_moves(time, column(table, "cm"))
    startup, final, drift = measure.startup_time(time, tank, 0.0)

    # tail current averaged over whole carrier cycles
    late = time[-1] - FINAL_SPAN
    grid, smooth = uniform(time, tail, 1e-12)
    cycle = int(round(1.0 / measure.carrier_frequency(time, tank, late, time[-1]) / 1e-12))
    smooth = np.convolve(smooth, np.ones(cycle) / cycle, mode="same")
    final_tail = smooth[(grid > late) & (grid < time[-1] - 1e-9)].mean()
    reached = grid[(smooth >= 0.9 * final_tail) & (grid > 0)]
    if not final_tail > 0 or not len(reached):
        raise MeasureError("tail current never reached 90% of its final value")

    # supply current over 1 ns, pulses and their baseband settling left out
    supply_grid, supply = measure.moving_average(time, column(table, "isupply"), SUPPLY_SPAN)
    ending = supply_grid >= late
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
    at_end = time >= late

    return {
        "settle_ns": settle * 1e9,
        "overshoot_pct": 100 * measure.overshoot(peaks, final),
        "supply_ma": final_supply * 1e3,
        "nbias_peak_mv": 1e3 * (nbias - reference).max(),
        "nbias_offset_mv": 1e3 * (nbias[at_end] - reference[at_end]).mean(),
        "startup_ns": startup * 1e9,
        "amp_v": final,
        "amp_drift_pct": drift * 100,
        "freq_ghz": measure.carrier_frequency(time, tank, late, time[-1]) / 1e9,
        "itail_ma": final_tail * 1e3,
        "tail90_ns": reached[0] * 1e9,
    }


def common_mode_moves(time, common_mode):
    """Refuse a settling record in which the driver's window opened.

    The settling figures are taken while every tail but the driver's runs, and a
    window inside the record would put the driver's tail current into them.
    """
    later = time > QUIET_FROM
    if np.count_nonzero(later) < 2 or not np.all(np.isfinite(common_mode)):
        raise MeasureError("common mode after 5 ns is missing or not finite")
    swing = common_mode[later].max() - common_mode[later].min()
    if swing > QUIET_COMMON_MODE:
        raise MeasureError(f"outputs' common mode moves by {1e3 * swing:.1f} mV after "
                           f"{1e9 * QUIET_FROM:g} ns: a driver window opened inside the settling record")
    return swing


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
    """Divide ratio and supply power over the last whole DIVOUT period.

    DIVOUT is high at EN and first falls after half a count, so the period is
    taken between falling edges and holds one pulse.
    """
    time = table["time"]
    tank, divout = column(table, "tank"), column(table, "divout")
    edges = measure.crossings(time, divout, vdd / 2, "fall")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} falling edges of DIVOUT, need two")
    start, stop = edges[-2], edges[-1]
    power = measure.average_power(time, column(table, "supply"), column(table, "isupply"), start, stop)
    return {
        "divide_ratio": measure.divide_ratio(time, tank, divout, vdd / 2, "fall"),
        "power_mw": power * 1e3,
        "carrier_ghz": measure.carrier_frequency(time, tank, start, stop) / 1e9,
        "divout_mhz": 1e-6 / (stop - start),
    }


def mode_figures(table, vdd):
    """Current and output with PD high, the tails' restart, and the first pulse after it.

    The wake starts at the later of PD's fall and EN's last rise, whichever
    order the bench drives, and run must then rise exactly once, when the wake
    timer lets the tails start. The first pulse after that is compared with
    the last pulse before PD.
    """
    time = table["time"]
    tank, out, supply = column(table, "tank"), column(table, "out"), column(table, "isupply")
    powerdown, enable, run = column(table, "powerdown"), column(table, "enable"), column(table, "run")

    # PD high once, long enough for its current
    pd_rises = measure.crossings(time, powerdown, vdd / 2, "rise")
    pd_falls = measure.crossings(time, powerdown, vdd / 2, "fall")
    if len(pd_rises) != 1 or len(pd_falls) != 1:
        raise MeasureError(f"{len(pd_rises)} PD rises and {len(pd_falls)} PD falls, need one each")
    pd_rise, pd_fall = pd_rises[0], pd_falls[0]
    if pd_fall - pd_rise < POWERDOWN_SPAN + 10e-9:
        raise MeasureError(f"PD high for {(pd_fall - pd_rise) * 1e9:.3g} ns only")

    # wake start and the tails' release
    en_rises = measure.crossings(time, enable, vdd / 2, "rise")
    if not len(en_rises):
        raise MeasureError("EN never rises")
    wake_start = max(pd_fall, en_rises[-1])
    run_rises = measure.crossings(time, run, vdd / 2, "rise")
    releases = run_rises[run_rises > pd_rise]
    if len(releases) != 1:
        raise MeasureError(f"run rises {len(releases)} times after PD rose, need once")
    release = releases[0]
    if release < wake_start:
        raise MeasureError(f"run rose {(wake_start - release) * 1e9:.3g} ns before the wake started")

    # The power-down runs at a 0.5 ns step, so the window's ends are interpolated.
    held_from, held_to = pd_fall - POWERDOWN_SPAN - 0.5e-9, pd_fall - 0.5e-9
    _, current = measure.window(time, supply, held_from, held_to)
    pd_current = measure.mean_between(time, supply, held_from, held_to)
    _, quiet = measure.window(time, out, pd_rise + 3e-9, pd_fall)

    carrier = measure.carrier_frequency(time, tank, 20e-9, pd_rise)
    grid, env = measure.envelope(time, out, carrier)
    regions = measure.pulse_regions(grid, env, fraction=0.25, stop=grid[-1] - 2e-9)
    before = [region for region in regions if region[1] < pd_rise]
    after = [region for region in regions if region[0] > release]
    if not before or not after:
        raise MeasureError(f"{len(before)} pulses before PD and {len(after)} after run rose, need one each")

    def pulse(region):
        start, stop = region
        pad = stop - start
        _, samples = measure.window(time, out, start - pad, stop + pad)
        return start, measure.half_envelope_width(grid, env, region), samples.max() - samples.min()

    _, width_before, swing_before = pulse(before[-1])
    start_after, width_after, swing_after = pulse(after[0])
    return {
        "pd_current_ua": pd_current * 1e6,
        "pd_current_peak_ua": current.max() * 1e6,
        "pd_output_mvpp": (quiet.max() - quiet.min()) * 1e3,
        "pd_high_ns": (pd_fall - pd_rise) * 1e9,
        "en_after_pd_ns": (en_rises[-1] - pd_fall) * 1e9,
        "wake_release_ns": (release - pd_fall) * 1e9,
        "mode_first_pulse_ns": (start_after - release) * 1e9,
        "mode_width_ns": width_after * 1e9,
        "mode_out_mvpp": swing_after * 1e3,
        "mode_width_step_ns": abs(width_after - width_before) * 1e9,
        "mode_amplitude_step_db": abs(20.0 * np.log10(swing_after / swing_before)),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"vco": lambda table: vco_figures(table),
               "chain": lambda table: chain_figures(table, supply_volts()),
               "mode": lambda table: mode_figures(table, supply_volts())}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m quietpulse.post vco|chain|mode", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        table = read_table(run_dir() / f"{bench}.txt")
        figures = benches[bench](table)
    except (MeasureError, WaveformError) as error:
        print(f"{bench}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
