"""Writes the datasheet's plots into doc/plots/ from a sign-off run folder."""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The script is run by path, so the project's package is put on the path by hand.
sys.path.insert(0, str(ROOT))

from quietpulse import measure, model, modelbench, trim
from quietpulse.measure import MeasureError
from quietpulse.model import ModelError
from quietpulse.trimbench import READINGS
from quietpulse.waveform import WaveformError, column, read_table, uniform

DEFAULT_RUN = "build/signoff/quietpulse"
OUTPUT = ROOT / "doc" / "plots"

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs")
FREQUENCY_CODES = 16
WIDTH_CODES = 8

CARRIER_BAND_GHZ = (3.88, 4.12)
WIDTH_BAND_NS = (0.75, 1.25)
STARTUP_LIMIT_NS = 20.0

PULSE_AFTER = 20e-9
PULSE_SPAN = 3e-9
MASK_SPAN_HZ = (0.5e9, 12e9)
STARTUP_SPAN = 20e-9

# the rebuilt mask spectrum may differ from the bench's by the rounding of its printed figures
MARGIN_TOLERANCE_DB = 0.05

SIZE_INCHES = (6.0, 3.5)
DPI = 100
CAPTION_SIZE = 7
CAPTION_WIDTH = 115

MACRO_SOURCE = "whole macro, schematic blocks with the extracted VCO core"
TRIM_SOURCE = "trim bench: readings at 1.2 V and 27 C of each corner's process, whole macro"


class PlotError(RuntimeError):
    pass


# run folder

def require_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def number_of(text, where):
    try:
        number = float(text)
    except (TypeError, ValueError):
        number = None
    if number is None or not math.isfinite(number):
        raise PlotError(f"{where} {text!r} is not a number")
    return number


def corner_order(names):
    known = [name for name in CORNER_ORDER if name in names]
    return known + sorted(set(names) - set(known))


def model_corners(run):
    folder = run / "spec" / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no model bench folder")
    names = [path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
    if "tt" not in names:
        raise PlotError(f"{folder}: no tt corner (have {', '.join(sorted(names)) or 'none'})")
    return corner_order(names)


def read_values(run):
    """Sign-off rows as {(row, where): value}."""
    path = require_file(run / "spec" / "values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            values[record["row"], record["where"]] = number_of(record["value"], f"{path}:{number}: value")
    return values


def row_value(values, row, where):
    try:
        return values[row, where]
    except KeyError:
        raise PlotError(f"values.csv: no {row} row at {where}") from None


def check_corners(corners, values):
    """Fail when the sign-off rows name a corner that the model bench did not run.

    A model bench run at tt alone is accepted, with a note, so that the plots can
    be drawn before the other corners have run.
    """
    signed = {where for row, where in values if row == "carrier" and " sample " not in where}
    missing = corner_order(signed - set(corners))
    if not missing:
        return
    if corners == ["tt"]:
        print(f"plots: the model bench has run at tt only; {', '.join(missing)} are left out",
              file=sys.stderr)
        return
    raise PlotError(f"the model bench has no run at {', '.join(missing)}")


class BenchFigures:
    def __init__(self, path, figures):
        self.path = path
        self.figures = figures

    def __getitem__(self, name):
        try:
            return self.figures[name]
        except KeyError:
            raise PlotError(f"{self.path}: no figure {name}") from None

    def code(self, name, count):
        number = self[name]
        if number != int(number) or not 0 <= number < count:
            raise PlotError(f"{self.path}: {name} = {number:g} is not a code from 0 to {count - 1}")
        return int(number)


def read_figures(path):
    """The `name = value` lines that a command bench prints."""
    require_file(path)
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: not a figure line: {line!r}")
        name, text = match.groups()
        figures[name] = number_of(text, f"{path}:{number}: {name}")
    if not figures:
        raise PlotError(f"{path}: no figures")
    return BenchFigures(path, figures)


def check_rebuilt(figures, name, rebuilt):
    """Fail when the spectrum rebuilt here does not give the bench's own margin."""
    if abs(rebuilt - figures[name]) > MARGIN_TOLERANCE_DB:
        raise PlotError(f"{figures.path}: the spectrum rebuilt from the bench's records gives "
                        f"{name} = {rebuilt:.6g}, the bench printed {figures[name]:.6g}")


def last_pulse(table, margin):
    """Time, output and envelope around the last complete pulse of a whole-macro run."""
    time, tank, out = table["time"], column(table, "tank"), column(table, "out")
    carrier = measure.carrier_frequency(time, tank, PULSE_AFTER, time[-1])
    grid, env = measure.envelope(time, out, carrier)
    start, stop = measure.last_pulse(grid, env, after=PULSE_AFTER)
    span = (start - margin, stop + margin)
    return measure.window(time, out, *span), measure.window(grid, env, *span)


# drawing

def new_figure(title, source):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.015, textwrap.fill(source, CAPTION_WIDTH), fontsize=CAPTION_SIZE, color="0.3")
    axes.tick_params(labelsize=8)
    axes.grid(True, color="0.9", linewidth=0.6)
    return figure, axes


def finish(figure, axes, legend=True, outside=False):
    right = 0.97
    if legend and outside:
        # the code sweeps fill the whole plot, so their legend goes beside it
        axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), framealpha=0.9)
        right = 0.76
    elif legend:
        axes.legend(fontsize=7, loc="best", framealpha=0.9)
    figure.subplots_adjust(left=0.11, right=right, top=0.91, bottom=0.2)
    return figure


def corner_colours(corners):
    palette = plt.get_cmap("tab10").colors
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def pulse_plot(run, values):
    trim_folder = run / "spec" / "trim" / "tt"
    figures = read_figures(trim_folder / "command.log")
    ft_code = figures.code("ft_code", FREQUENCY_CODES)
    wt_code = figures.code("wt_code", WIDTH_CODES)
    table = read_table(require_file(trim_folder / f"final_ft{ft_code}_wt{wt_code}.txt"))
    (time, out), (grid, env) = last_pulse(table, PULSE_SPAN)

    figure, axes = new_figure(
        f"Output pulse at tt: {row_value(values, 'width', 'tt'):.3g} ns wide, "
        f"{row_value(values, 'amplitude', 'tt'):.0f} mV differential peak-to-peak",
        f"{MACRO_SOURCE}, trim bench final run at tt (ft {ft_code}, wt {wt_code}), last pulse")
    axes.plot(1e9 * time, 1e3 * out, color="tab:blue", linewidth=0.7, label="OUTP - OUTN")
    axes.plot(1e9 * grid, 1e3 * env, color="tab:red", linewidth=1.0,
              label="envelope, as the width is measured")
    axes.plot(1e9 * grid, -1e3 * env, color="tab:red", linewidth=1.0)
    axes.set_xlim(1e9 * time[0], 1e9 * time[-1])
    axes.set_xlabel("time after EN (ns)", fontsize=8)
    axes.set_ylabel("differential output (mV)", fontsize=8)
    return finish(figure, axes)


def mask_plot(run):
    folder = run / "spec" / "model" / "tt"
    figures = read_figures(folder / "command.log")
    vdd = 1.2

    # the corner's recorded pulse as a PRBS9 train, with its leakage line
    corner = read_table(require_file(folder / "corner_pulse.txt"))
    pulse = modelbench.pulse_parameters(corner, vdd)
    leakage = pulse["amplitude_v"] * 10 ** (-pulse["leakage_db"] / 20)
    envelope, step = modelbench.recorded_slot(corner, pulse["carrier_hz"], pulse["gap"])
    train = model.recorded_train(pulse["carrier_hz"], envelope, step, leakage, model.prbs9())
    centres, level = model.bands(*model.real_output(train))
    margin = model.worst_margin(model.mask_margins(centres, level))
    check_rebuilt(figures, "mask_margin_db", margin.margin_db)

    # one transistor pulse of the whole macro, |P(f)|^2 / T
    ft_code = figures.code("ft_code", FREQUENCY_CODES)
    wt_code = figures.code("wt_code", WIDTH_CODES)
    table = read_table(require_file(folder / f"macro_ft{ft_code}_wt{wt_code}.txt"))
    macro = modelbench.transistor_pulse(table)
    check_rebuilt(figures, "mask_margin_transistor_db", macro["mask"]["mask_margin_transistor_db"])
    time, tank, out = table["time"], column(table, "tank"), column(table, "out")
    carrier = measure.carrier_frequency(time, tank, 20e-9, time[-1])
    grid, env = measure.envelope(time, out, carrier)
    start, stop = measure.last_pulse(grid, env, after=20e-9)
    record_time, record = uniform(*measure.window(time, out, start - modelbench.PULSE_MARGIN,
                                                  stop + modelbench.PULSE_MARGIN), measure.RESAMPLE_STEP)
    macro_centres, macro_level = model.random_polarity_density(record_time, record - record.mean(),
                                                               model.DIVIDE_RATIO / carrier)

    figure, axes = new_figure(
        f"Output with a random polarity at tt: {margin.margin_db:.1f} dB under the indoor mask",
        f"model with PRBS9 on POL, the recorded pulse and leakage of the model bench at tt (ft {ft_code}, "
        f"wt {wt_code}); transistor pulse from the same bench's run of the {MACRO_SOURCE}; "
        "0 dBi antenna, both halves of the real output")
    keep = (centres >= MASK_SPAN_HZ[0]) & (centres <= MASK_SPAN_HZ[1])
    axes.plot(centres[keep] / 1e9, level[keep], color="tab:blue", linewidth=0.4,
              label="model, dBm in each 1 MHz")
    axes.plot(macro_centres / 1e9, macro_level, color="tab:orange", linewidth=1.0,
              label="transistor pulse, |P(f)|^2 / T")
    for number, (low, high, limit) in enumerate(model.INDOOR_MASK):
        axes.plot([low / 1e9, high / 1e9], [limit, limit], color="tab:red", linewidth=1.2,
                  label="indoor UWB limit, 0 dBi" if number == 0 else None)
    axes.plot(margin.frequency_hz / 1e9, margin.limit_dbm - margin.margin_db, color="black", marker="v",
              markersize=6, linestyle="none", label=f"least margin, {margin.frequency_hz / 1e9:.2f} GHz")
    axes.set_xlim(MASK_SPAN_HZ[0] / 1e9, MASK_SPAN_HZ[1] / 1e9)
    axes.set_ylim(-150, -30)
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("PSD (dBm/MHz)", fontsize=8)
    axes.legend(fontsize=6, loc="lower center", ncol=2, framealpha=0.9)
    return finish(figure, axes, legend=False)


def trim_plot(run, corners, values, carrier):
    """The trim program's fit through each corner's two readings, and the chosen code at the corner."""
    if carrier:
        title, unit, band, count = "Carrier against trim code", "GHz", CARRIER_BAND_GHZ, FREQUENCY_CODES
        label, row = "trim code FT", "carrier"
    else:
        title, unit, band, count = "Pulse width at half envelope against width code", "ns", WIDTH_BAND_NS, WIDTH_CODES
        label, row = "width code WT", "width"
    figure, axes = new_figure(
        title, f"{TRIM_SOURCE}; lines are the trim program's fit through the two readings (dots), markers "
               "the chosen code at the corner's own supply and temperature (sign-off row)")
    colours = corner_colours(corners)
    axes.axhspan(*band, color="tab:green", alpha=0.12, label=f"{band[0]:g} to {band[1]:g} {unit}")
    codes = np.arange(count)
    for corner in corners:
        figures = read_figures(run / "spec" / "trim" / corner / "command.log")
        if carrier:
            readings = [(code, figures[f"divout_ft{code}_mhz"] * 1e6) for code, _ in READINGS]
            fit = trim.frequency_fit(readings)
            line = np.array([trim.carrier_at(fit, code) for code in codes]) / 1e9
            dots = [(code, trim.DIVIDE_RATIO * divout / 1e9) for code, divout in readings]
            chosen = figures.code("ft_code", count)
        else:
            readings = [(code, figures[f"width_wt{code}_ns"] * 1e-9) for _, code in READINGS]
            offset, slope = trim.width_fit(readings)
            line = (offset + slope * codes) * 1e9
            dots = [(code, width * 1e9) for code, width in readings]
            chosen = figures.code("wt_code", count)
        axes.plot(codes, line, color=colours[corner], linewidth=1.0, label=corner)
        axes.plot(*zip(*dots), color=colours[corner], marker="o", markersize=4, linestyle="none")
        axes.plot(chosen, row_value(values, row, corner), color=colours[corner], marker="D", markersize=6,
                  markeredgecolor="black", markeredgewidth=0.6, linestyle="none")
    axes.plot([], [], color="0.6", marker="D", markersize=6, markeredgecolor="black", markeredgewidth=0.6,
              linestyle="none", label="chosen code")
    axes.set_xticks(codes)
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel(f"{row} ({unit})", fontsize=8)
    return finish(figure, axes, outside=True)


def startup_plot(run, corners, values):
    figure, axes = new_figure(
        "Tank amplitude after EN",
        f"{MACRO_SOURCE}, vco bench at each corner (codes FT 8, WT 4, untrimmed); half-cycle peaks, "
        "markers at the sign-off start-up time (90% of final)")
    colours = corner_colours(corners)
    for corner in corners:
        table = read_table(require_file(run / "spec" / "vco" / corner / "vco.txt"))
        time, tank = table["time"], column(table, "tank")
        peak_times, peaks = measure.cycle_peaks(time, tank)
        _, final, _ = measure.startup_time(time, tank, 0.0)
        early = peak_times <= STARTUP_SPAN
        startup = row_value(values, "startup", corner)
        axes.plot(1e9 * peak_times[early], peaks[early], color=colours[corner], linewidth=1.0,
                  label=f"{corner}, {startup:.2f} ns")
        axes.plot(startup, 0.9 * final, color=colours[corner], marker="o", markersize=5,
                  markeredgecolor="black", markeredgewidth=0.6, linestyle="none")
    axes.plot([], [], color="0.6", marker="o", markersize=5, markeredgecolor="black", markeredgewidth=0.6,
              linestyle="none", label="90% of final")
    axes.axvline(STARTUP_LIMIT_NS, color="tab:red", linewidth=1.0)
    axes.text(STARTUP_LIMIT_NS - 0.2, 0.05, f"{STARTUP_LIMIT_NS:g} ns start-up limit", color="tab:red",
              fontsize=7, ha="right", va="bottom", transform=axes.get_xaxis_transform())
    axes.set_xlim(0, STARTUP_LIMIT_NS + 0.5)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after EN (ns)", fontsize=8)
    axes.set_ylabel("tank peak, TP - TN (V)", fontsize=8)
    axes.legend(fontsize=7, loc="center right", framealpha=0.9)
    return finish(figure, axes, legend=False)


def draw(run):
    values = read_values(run)
    corners = model_corners(run)
    check_corners(corners, values)
    return {
        "pulse_tt.png": pulse_plot(run, values),
        "mask_tt.png": mask_plot(run),
        "carrier_codes.png": trim_plot(run, corners, values, carrier=True),
        "width_codes.png": trim_plot(run, corners, values, carrier=False),
        "startup.png": startup_plot(run, corners, values),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / DEFAULT_RUN), help="sign-off run folder")
    run = Path(parser.parse_args().run)
    if not run.is_dir():
        print(f"plots: {run}: no such run folder", file=sys.stderr)
        return 1

    # every plot is drawn before any is written, so a failure leaves the old set whole
    try:
        plots = draw(run)
    except (PlotError, MeasureError, ModelError, WaveformError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, figure in plots.items():
        path = OUTPUT / name
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
