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

from quietpulse import measure, model
from quietpulse.measure import MeasureError
from quietpulse.model import ModelError
from quietpulse.waveform import WaveformError, column, read_table, uniform

DEFAULT_RUN = "build/signoff/quietpulse"
OUTPUT = ROOT / "doc" / "plots"

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs")
FREQUENCY_CODES = 16
WIDTH_CODES = 8

CARRIER_BAND_GHZ = (3.88, 4.12)
WIDTH_BAND_NS = (0.75, 1.25)
STARTUP_LIMIT_NS = 20.0
EMISSION_LIMIT_DBM_MHZ = -41.3

PULSE_AFTER = 20e-9
PULSE_SPAN = 3e-9
SPECTRUM_SPAN_HZ = (2e9, 6e9)
STARTUP_SPAN = 20e-9

# the rebuilt model may differ from the bench's by the rounding of its printed parameters
EDGE_TOLERANCE_GHZ = 0.01
LEVEL_TOLERANCE_DB = 0.1

SIZE_INCHES = (6.0, 3.5)
DPI = 100
CAPTION_SIZE = 7
CAPTION_WIDTH = 115

MACRO_SOURCE = "whole macro, schematic blocks with the extracted VCO core"
PATH_SOURCE = "model bench: the macro's pulse path without div32, extracted VCO core"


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


def model_parameters(figures):
    return model.Parameters(
        carrier_hz=figures["carrier_ghz"] * 1e9,
        amplitude_v=figures["amplitude_mv"] * 1e-3,
        width_s=figures["width_ns"] * 1e-9,
        rise_s=figures["rise_ps"] * 1e-12,
        fall_s=figures["fall_ps"] * 1e-12,
        leakage_db=figures["leakage_db"],
        lead_jitter_s=figures["lead_jitter_fs"] * 1e-15,
        trail_jitter_s=figures["trail_jitter_noise_estimate_fs"] * 1e-15)


def check_rebuilt(figures, result):
    """Fail when the model rebuilt here does not give the bench's own figures."""
    pairs = [("low_ghz", result.low_hz / 1e9, EDGE_TOLERANCE_GHZ),
             ("high_ghz", result.high_hz / 1e9, EDGE_TOLERANCE_GHZ),
             ("psd_noise_like_dbm_mhz", result.noise_like_dbm_per_mhz, LEVEL_TOLERANCE_DB),
             ("psd_peak_dbm_mhz", result.peak_dbm_per_mhz, LEVEL_TOLERANCE_DB)]
    for name, rebuilt, tolerance in pairs:
        if abs(rebuilt - figures[name]) > tolerance:
            raise PlotError(f"{figures.path}: the model rebuilt from the printed parameters gives "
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


def spectrum_plot(run):
    folder = run / "spec" / "model" / "tt"
    figures = read_figures(folder / "command.log")
    spectrum = model.output_spectrum(model_parameters(figures))
    result = model.figures(spectrum)
    check_rebuilt(figures, result)
    centres, band_dbm = spectrum.bands()
    keep = (centres >= SPECTRUM_SPAN_HZ[0]) & (centres <= SPECTRUM_SPAN_HZ[1])

    # one transistor pulse, scaled so that its peak meets the noise-like level
    ft_code = figures.code("ft_code", FREQUENCY_CODES)
    wt_code = figures.code("wt_code", WIDTH_CODES)
    table = read_table(require_file(folder / f"macro_ft{ft_code}_wt{wt_code}.txt"))
    (time, out), _ = last_pulse(table, PULSE_SPAN)
    record_time, record = uniform(time, out, measure.RESAMPLE_STEP)
    frequency, energy = model.real_spectrum(record_time, record - record.mean())
    shape_db = 10 * np.log10(np.maximum(energy, 1e-300))
    shown = (frequency >= SPECTRUM_SPAN_HZ[0]) & (frequency <= SPECTRUM_SPAN_HZ[1])
    shape_db = shape_db - shape_db.max() + result.noise_like_dbm_per_mhz

    figure, axes = new_figure(
        f"Output spectrum at tt: -10 dB band {result.low_hz / 1e9:.2f} to {result.high_hz / 1e9:.2f} GHz",
        f"model, parameters from the model bench at tt (ft {ft_code}, wt {wt_code}); pulse shape from the "
        f"same bench's run of the {MACRO_SOURCE}")
    axes.axvspan(result.low_hz / 1e9, result.high_hz / 1e9, color="tab:green", alpha=0.12,
                 label=f"-10 dB band, {result.bandwidth_hz / 1e9:.2f} GHz")
    axes.plot(centres[keep] / 1e9, band_dbm[keep], color="tab:blue", linewidth=0.5,
              label="model, dBm in each 1 MHz")
    axes.plot(frequency[shown] / 1e9, shape_db[shown], color="tab:orange", linewidth=1.0,
              label="one transistor pulse, shape only")
    axes.axhline(result.noise_like_dbm_per_mhz, color="tab:purple", linestyle="--", linewidth=0.8,
                 label=f"noise-like level, {result.noise_like_dbm_per_mhz:.1f} dBm/MHz")
    axes.axhline(EMISSION_LIMIT_DBM_MHZ, color="tab:red", linewidth=1.0,
                 label=f"indoor UWB emission limit, 0 dBi antenna ({EMISSION_LIMIT_DBM_MHZ} dBm/MHz)")
    top = max(result.peak_dbm_per_mhz, EMISSION_LIMIT_DBM_MHZ)
    axes.set_ylim(result.noise_like_dbm_per_mhz - 45, top + 24)
    axes.set_xlim(SPECTRUM_SPAN_HZ[0] / 1e9, SPECTRUM_SPAN_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("PSD (dBm/MHz)", fontsize=8)
    axes.legend(fontsize=6, loc="upper center", ncol=2, framealpha=0.9)
    return finish(figure, axes, legend=False)


def code_plot(run, corners, sweep, chosen, at_corner, count, quantity, unit, band, title, label):
    """One line a corner over the sweep figures `{sweep}{code}_{unit}`, and the chosen code's marker."""
    figure, axes = new_figure(
        title, f"{PATH_SOURCE}; lines at 1.2 V and 27 C of each corner's process, "
               "markers at the chosen code at the corner's own supply and temperature")
    colours = corner_colours(corners)
    axes.axhspan(*band, color="tab:green", alpha=0.12, label=f"{band[0]:g} to {band[1]:g} {unit}")
    codes = np.arange(count)
    for corner in corners:
        figures = read_figures(run / "spec" / "model" / corner / "command.log")
        readings = [figures[f"{sweep}{code}_{unit.lower()}"] for code in codes]
        axes.plot(codes, readings, color=colours[corner], linewidth=1.0, marker=".", markersize=4,
                  label=corner)
        axes.plot(figures.code(chosen, count), figures[at_corner], color=colours[corner], marker="D",
                  markersize=6, markeredgecolor="black", markeredgewidth=0.6, linestyle="none")
    axes.plot([], [], color="0.6", marker="D", markersize=6, markeredgecolor="black", markeredgewidth=0.6,
              linestyle="none", label="chosen code")
    axes.set_xticks(codes)
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel(f"{quantity} ({unit})", fontsize=8)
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
        "spectrum_tt.png": spectrum_plot(run),
        "carrier_codes.png": code_plot(
            run, corners, "carrier_ft", "ft_code", "carrier_ghz", FREQUENCY_CODES, "carrier", "GHz",
            CARRIER_BAND_GHZ, "Carrier against trim code", "trim code FT"),
        "width_codes.png": code_plot(
            run, corners, "width_wt", "wt_code", "width_ns", WIDTH_CODES, "width", "ns",
            WIDTH_BAND_NS, "Pulse width at half envelope against width code", "width code WT"),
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
