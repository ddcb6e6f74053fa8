"""Trim testbench: two readings at 1.2 V and 27 C, the trim program, then the macro at its corner.

signoff runs it once for each corner and mismatch sample, in the project root:
    python3 -m quietpulse.trimbench
Every deck includes the same header, cells and top level in the same order and sets
the codes by parameter only, so each sees the same mismatch draw.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, model, trim
from .measure import MeasureError
from .model import ModelError
from .trim import TrimError
from .waveform import WaveformError, column, read_table

TRIM_VDD = 1.2
TRIM_TEMP = 27
READINGS = ((2, 1), (13, 6))  # (carrier code, width code) of each reading
# DIVOUT falls about 17 ns after EN and again one period later, 52.2 ns after
# EN at code 13 at tt and about 54 ns on slow capacitors. A reading stops at
# its second fall: 40 ns after EN DIVOUT is high between its two falls at every
# code and corner. The final run holds two whole pulses, and the second
# pulse's window closes inside it at slow corners too.
READING_STOP = 57e-9
DIVOUT_HIGH = 40e-9
FINAL_STOP = 75e-9
# Trapezoidal integration reads the tank low by about (2 pi f h)^2 / 12, 0.76%
# at 12 ps. The readings and the final run share the step, so the trim takes it
# out, as it would take out any common scale of the carrier.
TANK_STEP = 12e-12
CARRIER_SPAN = 8e-9

# the final run's own columns: (name, vectors saved, expression)
# The pair devices are PSP instances inside the kit's subcircuit, and their
# operating-point values are saved by the instance's flattened name.
PAIR = ("xpp", "xpn")
FINAL_VECTORS = (
    ("cm", "", "(v(outp) + v(outn)) / 2"),
    ("nbias", "v(xdut.nbias)", "v(xdut.nbias)"),
    ("vbtail", "v(xdut.xdriver.vbtail)", "v(xdut.xdriver.vbtail)"),
) + tuple((f"{device}_{quantity}", f"@n.xdut.xdriver.{device}.nsg13_lv_nmos[{quantity}]",
           f"@n.xdut.xdriver.{device}.nsg13_lv_nmos[{quantity}]")
          for device in PAIR for quantity in ("vds", "vdss", "ids"))

# the unsigned part starts this long before the first window
UNSIGNED_LEAD = 6e-9
LEAKAGE_GUARD = 1e-9
SETTLED_BAND = 0.1
FINE_BAND = 0.02
PHASE_SPAN = 6e-9


class BenchError(RuntimeError):
    pass


def trim_header(header):
    """The corner's header with the trim supply and temperature."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {TRIM_TEMP}", header)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={TRIM_VDD}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"header has {temps} .temp and {vdds} vdd lines, expected one each")
    return text


def deck(header, netlist, root, ft, wt, stop, name, polarity=0, until="", vectors=()):
    saves = " ".join(saved for _, saved, _ in vectors if saved)
    lets = "".join(f"\nlet {column} = {expression}" for column, _, expression in vectors)
    columns = "".join(f" {column}" for column, _, _ in vectors)
    return f"""quietpulse trim testbench, {name}
{header}
.include {netlist}
.include {root}/cells/quietpulse.spice
.param ft={ft} wt={wt} polarity={polarity}
.include {root}/benches/harness.spice
.include {root}/benches/enable.spice
.options method=trap

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(divout) v(outp) v(outn){" " + saves if saves else ""}
{until}
tran 1p {stop:.3g} 0 {TANK_STEP:.3g}
let tank = v(xdut.tp) - v(xdut.tn)
let out = v(outp) - v(outn){lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt tank out divout{columns}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in its own ngspice and read its table."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    table = folder / f"{name}.txt"
    if table.exists():
        table.unlink()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?im)^\s*error", log_text):
        raise BenchError(f"{name}: ngspice failed (exit {process.returncode}); see {name}.log")
    return read_table(table)


def simulate_each(folder, decks):
    """Run each (name, deck text) in turn and read their tables.

    One deck at a time, because signoff gives every bench run one core, and
    two simulators on a core's share of the machine cost more CPU time.
    """
    return [simulate(folder, name, text) for name, text in decks]


def reading(table, vdd):
    """DIVOUT frequency and pulse width of one reading transient.

    The first DIVOUT edge can come from the divider's release rather than a full
    count, so the period is taken between falling edges and the pulse after the
    first of them.
    """
    time, divout = table["time"], column(table, "divout")
    falls = measure.crossings(time, divout, vdd / 2, "fall")
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} falling DIVOUT edges, need two")
    frequency = 1.0 / (falls[-1] - falls[-2])

    grid, env = measure.envelope(time, column(table, "out"), trim.DIVIDE_RATIO * frequency)
    return frequency, measure.half_envelope_width(grid, env, measure.last_pulse(grid, env, after=falls[0]))


def run(environment, root):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    figures = {}

    divout_readings, width_readings = [], []
    names = [f"reading_ft{ft}_wt{wt}" for ft, wt in READINGS]
    until = f"stop when time gt {DIVOUT_HIGH:.3g} when v(divout) lt {0.1 * TRIM_VDD:.3g}"
    tables = simulate_each(folder, [(name, deck(trim_header(header), netlist, root, ft, wt, READING_STOP, name,
                                                    until=until))
                                        for name, (ft, wt) in zip(names, READINGS)])
    for (ft, wt), table in zip(READINGS, tables):
        divout, width = reading(table, TRIM_VDD)
        divout_readings.append((ft, divout))
        width_readings.append((wt, width))
        figures[f"divout_ft{ft}_mhz"] = divout / 1e6
        figures[f"width_wt{wt}_ns"] = width * 1e9

    ft_code = trim.frequency_code(divout_readings)
    wt_code = trim.width_code(width_readings)
    fit = trim.frequency_fit(divout_readings)
    figures["ft_code"] = ft_code
    figures["wt_code"] = wt_code
    figures["ft_residual_pct"] = 100 * (trim.carrier_at(fit, ft_code) / trim.CARRIER_TARGET_HZ - 1)

    name = f"final_ft{ft_code}_wt{wt_code}"
    table = simulate(folder, name, deck(header, netlist, root, ft_code, wt_code, FINAL_STOP, name, polarity=1,
                                        vectors=FINAL_VECTORS))
    time, tank, out = table["time"], column(table, "tank"), column(table, "out")
    carrier = measure.carrier_frequency(time, tank, 20e-9, time[-1])
    pulse = measure.pulse_figures(time, out, carrier)
    figures["carrier_ghz"] = carrier / 1e9
    figures["width_ns"] = pulse["width"] * 1e9
    figures["out_mvpp"] = pulse["peak_to_peak"] * 1e3
    figures["leakage_db"] = pulse["leakage_db"]

    # POL = 0 pulse against the POL = 1 pulse
    polarity = measure.polarity_figures(time, out, tank, carrier)
    figures["biphase_phase_deg"] = polarity["phase_deg"]
    figures["biphase_amplitude_db"] = polarity["amplitude_db"]
    figures["biphase_width_ns"] = polarity["width"] * 1e9

    # first pulse after EN beside the last one
    first = measure.first_pulse(time, out, carrier)
    first_carrier = measure.carrier_frequency(time, tank, first["start"] - CARRIER_SPAN, first["start"])
    last_carrier = measure.carrier_frequency(time, tank, pulse["start"] - CARRIER_SPAN, pulse["start"])
    figures["first_pulse_ns"] = first["start"] * 1e9
    figures["first_width_ns"] = first["width"] * 1e9
    figures["first_out_mvpp"] = first["peak_to_peak"] * 1e3
    figures["first_carrier_ghz"] = first_carrier / 1e9
    figures["last_pulse_ns"] = pulse["start"] * 1e9
    figures["last_carrier_ghz"] = last_carrier / 1e9

    figures.update(window_figures(table, carrier, width_increase(width_readings, wt_code, pulse["width"]),
                                  pulse["peak_to_peak"]))
    figures["leakage_gap_db"] = figures["leakage_db"]
    figures["leakage_db"] = min(figures["leakage_gap_db"], figures["leakage_on_db"])
    return figures


def table_columns(table, *names):
    try:
        return [table["time"]] + [column(table, name) for name in names]
    except (KeyError, WaveformError) as error:
        raise MeasureError(f"final run: {error}") from None


def width_increase(width_readings, code, measured):
    """How much wider the widest width code is than the chosen one.

    The trim program's fit is made at 1.2 V and 27 C, so its step is scaled by
    the measured width over the fitted width at the chosen code.
    """
    offset, slope = trim.width_fit(width_readings)
    fitted = offset + slope * code
    if not fitted > 0 or not measured > 0:
        raise MeasureError(f"width {measured:.3g} s against a fitted {fitted:.3g} s at code {code}")
    return max(0.0, slope * (trim.WIDTH_CODES - 1 - code) * measured / fitted)


def unsigned_margin(frequency, power):
    """Least margin of lines under the indoor mask, each line whole in its 1 MHz band: (dB, hertz)."""
    spacing = frequency[1] - frequency[0]
    keep = (frequency >= model.INDOOR_MASK[0][0] - spacing) & (frequency <= model.INDOOR_MASK[-1][1] + spacing)
    centres, level = model.bands(frequency[keep], power[keep])
    worst = model.worst_margin(model.mask_margins(centres, level))
    return worst.margin_db, worst.frequency_hz


def window_figures(table, carrier, width_increase, peak_to_peak):
    """Figures of the driver's window on the final run, which the outputs' common mode shows.

    The clearance, step and headroom are of the last pulse's window. The bias
    lines and the tank's phase are taken across the last window with PHASE_SPAN
    of record after it, at FINAL_STOP the first one, and the figure says where
    that window opened.
    """
    time, tank, out, common_mode, nbias, vbtail = table_columns(table, "tank", "out", "cm", "nbias", "vbtail")
    pair = [table_columns(table, f"{device}_vds", f"{device}_vdss", f"{device}_ids")[1:] for device in PAIR]
    windows = measure.common_mode_windows(time, common_mode, carrier)
    grid, env = measure.envelope(time, out, carrier)
    region = measure.last_pulse(grid, env, after=time[0])
    last = measure.window_around(windows, region)

    # clearance of the settled tail around the last pulse, for the widest width code
    rise, fall = measure.envelope_edges(grid, env, region)
    # The tail's current follows the baseband's common mode at the pair's gates
    # for a few ns, so the rows take it as settled within a tenth of its step;
    # the lead to a 2% band is printed beside them.
    smooth = measure.smoothed(time, common_mode, 1.0 / carrier)
    settled = measure.settled_span(*smooth, last, rise, fall, SETTLED_BAND)
    lead, lag = measure.window_clearance(settled, rise, fall, width_increase)
    figures = {"window_open_ns": lead * 1e9, "window_close_ns": lag * 1e9, "cm_step_mv": last.step * 1e3}
    fine = measure.settled_span(*smooth, last, rise, fall, FINE_BAND)
    figures["window_settle_ns"] = (rise - fine[0]) * 1e9

    # carrier leaking while the tail is on, up to 1 ns before the envelope
    figures["leakage_on_db"] = measure.leakage_between(grid, env, peak_to_peak, settled[0], rise - LEAKAGE_GUARD)

    # what does not flip with POL, as lines against the mask
    period = trim.DIVIDE_RATIO / carrier
    span_end = time[-1] - period
    if windows[0].closed is None or windows[0].closed > span_end:
        raise MeasureError(f"the first window is still open at {span_end:.3g} s, where the unsigned part is held")
    frequency, power = measure.unsigned_lines(time, out, period, windows[0].opening - UNSIGNED_LEAD, span_end)
    margin, where = unsigned_margin(frequency, power)
    figures["unsigned_margin_db"] = margin
    figures["unsigned_margin_ghz"] = where / 1e9

    # bias lines and tank across the last window that closes PHASE_SPAN before the record ends
    room = [candidate for candidate in windows
            if candidate.closed is not None and candidate.closed + PHASE_SPAN <= time[-1]]
    if not room:
        raise MeasureError(f"no window closes {PHASE_SPAN:.3g} s before the record ends")
    figures["nbias_window_mv"] = 1e3 * measure.line_deviation(time, nbias, room[-1])
    figures["vbtail_window_mv"] = 1e3 * measure.line_deviation(time, vbtail, room[-1])
    figures["phase_window_deg"] = measure.phase_step(time, tank, room[-1].opening, room[-1].closed, PHASE_SPAN)
    figures["phase_window_ns"] = room[-1].opening * 1e9

    # pair headroom while the last pulse is above half its peak
    figures["pair_headroom_mv"] = 1e3 * measure.pair_headroom(time, *region, *pair)
    return figures


def bench_main(bench, run, extra_errors=()):
    """Run a command bench from the project root and print its figures; 1 if it failed."""
    root = Path.cwd().resolve()
    try:
        figures = run(os.environ, root)
    except KeyError as error:
        print(f"{bench}: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, TrimError, WaveformError, OSError) + tuple(extra_errors) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return bench_main("trim", run, extra_errors=(ModelError,))


if __name__ == "__main__":
    sys.exit(main())
