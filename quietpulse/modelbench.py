"""Model testbench: block simulations at the corner, the trim program, then the model's long spectrum.

signoff runs it once for each corner, in the project root:
    python3 -m quietpulse.modelbench
At tt it also runs the whole macro once and compares the model's -10 dB bandwidth
and mask margin with those of one transistor pulse.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, model, trim
from .measure import MeasureError
from .model import ModelError
from .trimbench import READINGS, TANK_STEP, TRIM_VDD, bench_main, simulate, simulate_each, trim_header
from .trimbench import deck as macro_deck
from .waveform import column, uniform

EDGE = 50e-12
# Code pins and the SQ driver's input step in 200 ps. With 50 ps steps the
# solver once stalled at a step while the tank was running (timestep too small).
CODE_EDGE = 200e-12

# the trim program's readings only, as the trim bench takes them
CARRIER_CODES = tuple(sorted({code for code, _ in READINGS}))
WIDTH_CODES = tuple(sorted({code for _, code in READINGS}))

# carrier readings, one code at a time with SQ held low
SWEEP_START = 12e-9
CODE_STEP = 3e-9
CODE_READ = 2e-9

# width readings, one width code a pulse at a mid-bank carrier code, in a deck
# of their own beside the carrier readings
WIDTH_PERIOD = 12e-9
FIRST_EDGE = 10e-9
WIDTH_SWEEP_CODE = 8
# div32's window about SQ's rise at tt, as the window_block bench finds it
WINDOW_LEAD = 5.2e-9
WINDOW_LAG = 4.1e-9

# pulses at the corner, a full 32 ns apart; the record ends once the second
# pulse's window has closed
CORNER_EDGES = (10e-9, 42e-9)
CORNER_STOP = 50e-9
CARRIER_SPAN = (14e-9, 40e-9)
# The leakage gap ends this long before the window starts to open, clear of
# the envelope filter's ringing.
LEAKAGE_GAP = 15e-9
LEAKAGE_GUARD = 1e-9

NOISE_BAND = (1e3, 100e9)

# the whole macro at tt, up to its first pulse, which has settled (trim bench)
MACRO_STOP = 42e-9
PULSE_MARGIN = 4e-9


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def code_sources(prefix, schedule, count, vdd):
    """One source per code bit through 1 kohm, stepping through (time, code) pairs."""
    lines = []
    for bit in range(count):
        if len(schedule) == 1:
            lines.append(f"V{prefix.upper()}{bit} {prefix}{bit}_source 0 {vdd * bits(schedule[0][1], count)[bit]:g}")
            lines.append(f"R{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
            continue
        points = [f"0 {vdd * bits(schedule[0][1], count)[bit]:g}"]
        for (time, code), (_, previous) in zip(schedule[1:], schedule[:-1]):
            before = vdd * bits(previous, count)[bit]
            after = vdd * bits(code, count)[bit]
            points.append(f"{time:.6g} {before:g} {time + CODE_EDGE:.6g} {after:g}")
        lines.append(f"V{prefix.upper()}{bit} {prefix}{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return "\n".join(lines)


def square_source(edges, vdd, high=16e-9):
    """SQ's driver input: it falls at each edge, so the inverter's output rises there."""
    if not edges:
        return f"VSQ sq_source 0 {vdd:g}"
    points = [f"0 {vdd:g}"]
    for edge in edges:
        points.append(f"{edge:.6g} {vdd:g} {edge + CODE_EDGE:.6g} 0 {edge + high:.6g} 0 "
                      f"{edge + high + CODE_EDGE:.6g} {vdd:g}")
    return f"VSQ sq_source 0 pwl({' '.join(points)})"


def window_source(edges, vdd, lead=WINDOW_LEAD, lag=WINDOW_LAG):
    """div32's window as a source: high from lead before each SQ rise to lag after it.

    Windows that would overlap are merged, as they would be in a sweep of
    closely spaced pulses.
    """
    spans = []
    for edge in sorted(edges):
        start, stop = max(edge - lead, EDGE), edge + lag
        if spans and start <= spans[-1][1] + EDGE:
            spans[-1][1] = stop
        else:
            spans.append([start, stop])
    if not spans:
        return "VWIN win_source 0 0"
    points = ["0 0"]
    for start, stop in spans:
        points.append(f"{start:.6g} 0 {start + EDGE:.6g} {vdd:g} {stop:.6g} {vdd:g} {stop + EDGE:.6g} 0")
    return f"VWIN win_source 0 pwl({' '.join(points)})"


def pulse_path_deck(header, netlist, name, vdd, carrier_schedule, width_schedule, edges, stop,
                    high=16e-9, saves="tank out"):
    """Bias, core, coil, prescaler, pulse former, mixer and driver as the top level connects them.

    div32 is left out: SQ comes from a copy of its output inverter, its clock
    input is a copy of its first inverter, and its window is a source.
    """
    vectors = {"tank": ("v(tp) v(tn)", "let tank = v(tp) - v(tn)"),
               "out": ("v(outp) v(outn)", "let out = v(outp) - v(outn)"),
               "cm": ("v(outp) v(outn)", "let cm = (v(outp) + v(outn)) / 2")}
    save = " ".join(dict.fromkeys(" ".join(vectors[item][0] for item in saves.split()).split()))
    lets = "\n".join(vectors[item][1] for item in saves.split())
    return f"""quietpulse model testbench, {name}
{header}
.include {netlist}

* supply, bias current, enable and pins, fed as the harness feeds the macro
VVDD vdd_source 0 {vdd:g}
Rsupply vdd_source vdd 0.2
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg
VEN en_source 0 pwl(0 0 {EDGE:g} {vdd:g})
Ren en_source en 1k
{code_sources("ft", carrier_schedule, 4, vdd)}
{code_sources("wt", width_schedule, 3, vdd)}
VVTUNE vtune_source 0 0.6
Rvtune vtune_source vtune 1k
VPOL pol_source 0 0
Rpol pol_source pol 1k

* SQ through div32's output inverter
{square_source(edges, vdd, high)}
Rsq sq_source sq_drive 1k
xsq_n sq sq_drive 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsq_p sq sq_drive vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* div32's window
{window_source(edges, vdd)}
Rwin win_source win 1k
Xwire_win win 0 cparasitic c=20f

* blocks
Xbias vdd 0 ibias en 0 tail nbias vblo vbclk vbdrv run bias
Xcore tp tn tail vtune ft0 ft1 ft2 ft3 0 vco_core
Xcoil tp tn vdd coil
Xprescaler vdd 0 run tp tn nbias vbclk ck prescaler
Xformer vdd 0 run sq pol wt0 wt1 wt2 nbias bbp bbn pulse_former
Xmixer tp tn vblo bbp bbn rfp rfn 0 mixer
Xdriver vdd 0 run rfp rfn vbdrv nbias win outp outn driver
Xdecap vdd 0 decap

* div32's clock input
xck_n ck_load ck 0 0 sg13_lv_nmos w=0.6u l=0.13u
xck_p ck_load ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* the top level's wire loads
Xwire_tp tp 0 cparasitic c=25f
Xwire_tn tn 0 cparasitic c=25f
Xwire_tail tail 0 cparasitic c=15f
Xwire_ck ck 0 cparasitic c=10f
Xwire_sq sq 0 cparasitic c=15f
Xwire_bbp bbp 0 cparasitic c=10f
Xwire_bbn bbn 0 cparasitic c=10f
Xwire_rfp rfp 0 cparasitic c=8f
Xwire_rfn rfn 0 cparasitic c=8f
Xwire_outp outp 0 cparasitic c=30f
Xwire_outn outn 0 cparasitic c=30f
Xwire_nbias nbias 0 cparasitic c=30f
Xwire_vblo vblo 0 cparasitic c=10f
Xwire_vbclk vbclk 0 cparasitic c=10f
Xwire_vbdrv vbdrv 0 cparasitic c=10f
Rload outp outn 100

* start-up kicks, the harness's 1.6 fC into the tank and each CML divider
* Current pulses carry the charge here. The harness's source and 1 fF once
* stalled the solver at a later breakpoint (timestep too small).
Ikickp 0 tp pwl(0 0 1p 32u 50p 32u 51p 0)
Ikickn tn 0 pwl(0 0 1p 32u 50p 32u 51p 0)
Ikick_first 0 xprescaler.xfirst.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)
Ikick_second 0 xprescaler.xsecond.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)

.options method=trap

.control
set num_threads=1
save {save}
tran 1p {stop:.4g} 0 {TANK_STEP:.3g}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saves}
.endc
.end
"""


def noise_deck(header, netlist, name, vdd, width_code, hold=None):
    """Delay chain's first ramp with the bias cell, SQ and EN high.

    Without hold, a DC sweep of the first ramp finds the point where its inverter
    switches. With hold, the ramp sits there and .noise gives the current noise
    of its pull-down, through a noiseless current-to-voltage sensor. The driver
    hangs on nbias through its tail line's mirror, with its window closed. The
    prescaler's tails are left out, which leaves nbias a little less
    capacitance and so a little more noise.
    """
    ramp = f"Vhold xformer.ramp1 0 {hold if hold is not None else 0:.6g}"
    if hold is None:
        analysis = f"""dc Vhold 0 {vdd:g} 2m
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(xformer.stage1)"""
    else:
        analysis = f"""op
let hold = i(Vhold)
echo "hold_current = $&hold"
noise v(sense) VVDD dec 40 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.txt onoise_spectrum"""
    return f"""quietpulse model testbench, {name}
{header}
.include {netlist}

* the supply is the noise analysis's nominal input
VVDD vdd_source 0 dc {vdd:g} ac 1
Rsupply vdd_source vdd 0.2
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg
Ren vdd en 1k
Rsq vdd sq 1k
Rpol pol 0 1k
{code_sources("wt", [(0.0, width_code)], 3, vdd)}

Xbias vdd 0 ibias en 0 tail nbias vblo vbclk vbdrv run bias
Vtail tail 0 0.35
Xformer vdd 0 run sq pol wt0 wt1 wt2 nbias bbp bbn pulse_former
Xdriver vdd 0 run rfp rfn vbdrv nbias win outp outn driver
Rwin win 0 1k
Rrfp rfp 0 100
Rrfn rfn 0 100
Rload outp outn 100
Xwire_nbias nbias 0 cparasitic c=30f

* first ramp held, its current read as a voltage
{ramp}
Hsense sense 0 Vhold 1

* KLU breaks .noise, so the older solver is used. The noise analysis solves its
* own operating point, which needs more gmin steps than the default.
.options sparse itl1=500 gminsteps=100

.control
set num_threads=1
{analysis}
.endc
.end
"""


def carrier_schedule(codes):
    """(time, code) steps of the carrier readings: the first code from t = 0, then one a CODE_STEP."""
    return [(0.0, codes[0])] + [(SWEEP_START + index * CODE_STEP, code) for index, code in enumerate(codes)
                                if index > 0]


def width_schedule(codes):
    """(time, code) steps of the width readings, each a quarter period before its SQ edge."""
    return [(0.0, codes[0])] + [(FIRST_EDGE + (index - 0.25) * WIDTH_PERIOD, code)
                                for index, code in enumerate(codes) if index > 0]


def carrier_sweep(table, codes):
    """Carrier at each code of the readings, from the last CODE_READ of its step."""
    time, tank = table["time"], column(table, "tank")
    carriers = {}
    for index, code in enumerate(codes):
        end = SWEEP_START + (index + 1) * CODE_STEP
        carriers[code] = measure.carrier_frequency(time, tank, end - CODE_READ, end - 0.1e-9)
    return carriers


def width_sweep(table, carrier, codes):
    """Half-envelope width of the pulse at each width code of the readings."""
    time, out = table["time"], column(table, "out")
    grid, env = measure.envelope(time, out, carrier)
    regions = measure.pulse_regions(grid, env)
    widths = {}
    for index, code in enumerate(codes):
        edge = FIRST_EDGE + index * WIDTH_PERIOD
        found = [region for region in regions if edge < region[0] < edge + 0.5 * WIDTH_PERIOD]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} pulses after the SQ edge at {edge:.3g} s, expected one")
        widths[code] = measure.half_envelope_width(grid, env, found[0])
    return widths


def ramp_switching_point(table, vdd):
    hold, stage = table["time"], column(table, "v(xformer.stage1)")
    points = measure.crossings(hold, stage, vdd / 2, "fall")
    if len(points) != 1:
        raise MeasureError(f"first inverter crosses half supply {len(points)} times in the sweep")
    return float(points[0])


def hold_current(log_path):
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith("hold_current = "):
            return abs(float(line.split("=")[1]))
    raise MeasureError(f"{log_path}: no hold_current line")


def jitter_estimate(folder, header, netlist, vdd, width_code, window):
    """Trailing-edge jitter, an estimate from .noise of the first ramp.

    The four ramps are taken as one of the pulse's width that carries the first
    ramp's noise, which is exact for white noise and larger for slow noise that
    the ramps share through nbias.
    """
    sweep = simulate(folder, "noise_sweep", noise_deck(header, netlist, "noise_sweep", vdd, width_code))
    point = ramp_switching_point(sweep, vdd)
    spectrum = simulate(folder, "noise_hold", noise_deck(header, netlist, "noise_hold", vdd, width_code, point))
    current = hold_current(folder / "noise_hold.log")
    frequency = spectrum["time"]
    density = column(spectrum, "onoise_spectrum") ** 2
    return model.ramp_jitter(frequency, density, current, window), point, current


def edges(grid, env, region, top, base=0.0):
    """10 to 90% rise and fall of one pulse's envelope, from the base between pulses to its top."""
    start, stop = region
    pad = stop - start
    times, values = measure.window(grid, env, start - pad, stop + pad)

    def first(fraction, direction, after, before):
        found = measure.crossings(times, values, base + fraction * (top - base), direction)
        found = found[(found >= after) & (found <= before)]
        if not len(found):
            raise MeasureError(f"envelope does not cross {fraction:.0%} of its top on the {direction}")
        return found[0] if direction == "rise" else found[-1]

    middle = 0.5 * (start + stop)
    rise = first(0.9, "rise", start - pad, middle) - first(0.1, "rise", start - pad, middle)
    fall = first(0.1, "fall", middle, stop + pad) - first(0.9, "fall", middle, stop + pad)
    return rise, fall


def top_level(grid, env, region):
    """Mean envelope over the middle half of a pulse."""
    start, stop = region
    quarter = 0.25 * (stop - start)
    _, values = measure.window(grid, env, start + quarter, stop - quarter)
    return float(values.mean())


def leakage_gap(windows, driver_window, start_of_record):
    """(start, stop) of the gap before a window in which the driver is off.

    It ends LEAKAGE_GUARD before the window starts to open and must start after
    the window before it has closed.
    """
    stop = driver_window.opening - LEAKAGE_GUARD
    start = stop - LEAKAGE_GAP
    if start < start_of_record:
        raise MeasureError(f"record starts after the leakage gap from {start:.3g} s")
    for earlier in windows:
        if earlier.opening < driver_window.opening and (earlier.closed is None or earlier.closed > start):
            raise MeasureError(f"the window at {earlier.opening:.3g} s is still open in the leakage gap "
                               f"from {start:.3g} s")
    return start, stop


def pulse_parameters(table, vdd):
    """Carrier, width, edges, top and leakage of the last pulse at the corner.

    The carrier leaks with the driver off between windows and with the driver
    on inside them, and the polarity spreads neither. The off part is taken
    over the gap before the pulse's window and the on part from where the
    window has opened to LEAKAGE_GUARD before the pulse, both found from the
    outputs' common mode. The leakage line is their mean over a period, each
    weighed by its share of the period.
    """
    time, tank, out, common_mode = table["time"], column(table, "tank"), column(table, "out"), column(table, "cm")
    carrier = measure.carrier_frequency(time, tank, *CARRIER_SPAN)
    pulse = measure.pulse_figures(time, out, carrier)
    grid, env = measure.envelope(time, out, carrier)
    region = measure.last_pulse(grid, env, after=CORNER_EDGES[-1] - 1e-9)

    windows = measure.common_mode_windows(time, common_mode, carrier)
    driver_window = measure.window_around(windows, region)
    gap = leakage_gap(windows, driver_window, time[0])
    _, gap_env = measure.window(grid, env, *gap)
    on_start, on_stop = driver_window.open, region[0] - LEAKAGE_GUARD
    if not on_stop - on_start >= LEAKAGE_GUARD:
        raise MeasureError(f"the window opens at {on_start:.3g} s, too close to the pulse at {region[0]:.3g} s")
    _, on_env = measure.window(grid, env, on_start, on_stop)
    period = model.DIVIDE_RATIO / carrier
    on_span = driver_window.closing - driver_window.opening
    off_v, on_v = max(gap_env.max(), 1e-12), max(on_env.max(), 1e-12)
    line_v = (off_v * (period - on_span) + on_v * on_span) / period
    peak = 0.5 * pulse["peak_to_peak"]
    leakage_db = 20.0 * np.log10(peak / line_v)

    top = top_level(grid, env, region)
    rise, fall = edges(grid, env, region, top, on_v)
    return {"carrier_hz": carrier, "amplitude_v": top, "width_s": pulse["width"], "rise_s": rise,
            "fall_s": fall, "leakage_db": float(leakage_db), "out_mvpp": 1e3 * pulse["peak_to_peak"],
            "leakage_off_db": float(20.0 * np.log10(peak / off_v)),
            "leakage_on_db": float(20.0 * np.log10(peak / on_v)), "window_ns": on_span * 1e9,
            "region": region, "gap": gap}


def recorded_slot(table, carrier, gap):
    """The record's last period as a complex envelope, less the leakage carrier in the gap before its pulse.

    The corner deck's two pulses are a period apart and the record ends as long
    after the second SQ edge as the period starts after the first, so the slot
    holds one whole period of the train: the second pulse and the first one's tail.
    """
    time, out = table["time"], column(table, "out")
    period = model.DIVIDE_RATIO / carrier
    start = time[-1] - period
    slot, envelope, step = model.recorded_envelope(time, out, carrier, start)
    quiet = (start + slot >= gap[0]) & (start + slot <= gap[1])
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("no gap before the corner pulse inside its slot")
    return envelope - envelope[quiet].mean(), step


def mask_figures(prefix, centres, level_dbm):
    """Least margin under the indoor mask, where it falls, and each segment's margin."""
    margins = model.mask_margins(centres, level_dbm)
    worst = model.worst_margin(margins)
    figures = {f"{prefix}_db": worst.margin_db, f"{prefix}_ghz": worst.frequency_hz / 1e9,
               f"{prefix}_limit_dbm": worst.limit_dbm}
    for margin in margins:
        figures[f"{prefix}_{margin.low_hz / 1e6:.0f}_{margin.high_hz / 1e6:.0f}_db"] = margin.margin_db
    return figures


def corner_mask(table, carrier, leakage_v, gap):
    """Peak density and mask margins of a PRBS9 train of the corner's recorded pulse."""
    envelope, step = recorded_slot(table, carrier, gap)
    train = model.recorded_train(carrier, envelope, step, leakage_v, model.prbs9())
    centres, level = model.bands(*model.real_output(train))
    return {"psd_prbs_peak_dbm_mhz": float(level.max()), **mask_figures("mask_margin", centres, level)}


def transistor_pulse(table):
    """One pulse of a whole-macro run: its -10 dB band and first sidelobe, and the mask margin of a
    random-polarity train of it."""
    time, tank, out = table["time"], column(table, "tank"), column(table, "out")
    carrier = measure.carrier_frequency(time, tank, 20e-9, time[-1])
    grid, env = measure.envelope(time, out, carrier)
    start, stop = measure.last_pulse(grid, env, after=20e-9)
    record_time, record = uniform(*measure.window(time, out, start - PULSE_MARGIN, stop + PULSE_MARGIN),
                                  measure.RESAMPLE_STEP)
    record = record - record.mean()
    bandwidth, low, high = model.pulse_bandwidth(record_time, record)
    centres, level = model.random_polarity_density(record_time, record, model.DIVIDE_RATIO / carrier)
    return {"bandwidth_hz": bandwidth, "low_hz": low, "high_hz": high,
            "sidelobe_db": model.pulse_sidelobe_db(record_time, record),
            "psd_peak_dbm_mhz": float(level.max()), "mask": mask_figures("mask_margin_transistor", centres, level)}


def run(environment, root):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    corner = environment["SIGNOFF_CORNER"]
    trim_conditions = trim_header(header)
    figures = {}

    # the trim readings at 1.2 V and 27 C
    carrier_stop = SWEEP_START + len(CARRIER_CODES) * CODE_STEP
    square_edges = [FIRST_EDGE + index * WIDTH_PERIOD for index in range(len(WIDTH_CODES))]
    carrier_table, width_table = simulate_each(folder, [
        ("carrier_codes", pulse_path_deck(trim_conditions, netlist, "carrier_codes", TRIM_VDD,
                                          carrier_schedule(CARRIER_CODES), [(0.0, 0)], [], carrier_stop,
                                          saves="tank")),
        ("width_codes", pulse_path_deck(trim_conditions, netlist, "width_codes", TRIM_VDD,
                                        [(0.0, WIDTH_SWEEP_CODE)], width_schedule(WIDTH_CODES), square_edges,
                                        square_edges[-1] + 4e-9, high=0.5 * WIDTH_PERIOD)),
    ])
    carriers = carrier_sweep(carrier_table, CARRIER_CODES)
    width_carrier = measure.carrier_frequency(width_table["time"], column(width_table, "tank"),
                                              FIRST_EDGE - CODE_READ, FIRST_EDGE)
    widths = width_sweep(width_table, width_carrier, WIDTH_CODES)
    for code, carrier in carriers.items():
        figures[f"carrier_ft{code}_ghz"] = carrier / 1e9
    for code, width in widths.items():
        figures[f"width_wt{code}_ns"] = width * 1e9

    # trim program on the readings that the trim bench takes
    ft_code = trim.frequency_code([(code, carriers[code] / trim.DIVIDE_RATIO) for code, _ in READINGS])
    wt_code = trim.width_code([(code, widths[code]) for _, code in READINGS])
    figures["ft_code"] = ft_code
    figures["wt_code"] = wt_code

    # the pulse at the corner with the chosen codes, and at tt the whole macro
    decks = [("corner_pulse", pulse_path_deck(header, netlist, "corner_pulse", vdd, [(0.0, ft_code)],
                                              [(0.0, wt_code)], list(CORNER_EDGES), CORNER_STOP,
                                              saves="tank out cm"))]
    macro = f"macro_ft{ft_code}_wt{wt_code}"
    if corner == "tt":
        decks.append((macro, macro_deck(header, netlist, root, ft_code, wt_code, MACRO_STOP, macro)))
    tables = simulate_each(folder, decks)
    pulse = pulse_parameters(tables[0], vdd)
    jitter, switching_point, current = jitter_estimate(folder, header, netlist, vdd, wt_code, pulse["width_s"])

    parameters = model.Parameters(
        carrier_hz=pulse["carrier_hz"], amplitude_v=pulse["amplitude_v"], width_s=pulse["width_s"],
        rise_s=pulse["rise_s"], fall_s=pulse["fall_s"], leakage_db=pulse["leakage_db"],
        lead_jitter_s=0.0, trail_jitter_s=jitter)
    figures["carrier_ghz"] = parameters.carrier_hz / 1e9
    figures["amplitude_mv"] = parameters.amplitude_v * 1e3
    figures["out_mvpp"] = pulse["out_mvpp"]
    figures["width_ns"] = parameters.width_s * 1e9
    figures["rise_ps"] = parameters.rise_s * 1e12
    figures["fall_ps"] = parameters.fall_s * 1e12
    figures["leakage_db"] = parameters.leakage_db
    for name in ("leakage_off_db", "leakage_on_db", "window_ns"):
        figures[name] = pulse[name]
    figures["ramp_switch_v"] = switching_point
    figures["ramp_current_ua"] = current * 1e6
    figures["lead_jitter_fs"] = parameters.lead_jitter_s * 1e15
    figures["trail_jitter_noise_estimate_fs"] = jitter * 1e15

    # the long spectrum
    result = model.figures(model.output_spectrum(parameters))
    figures["bandwidth_ghz"] = result.bandwidth_hz / 1e9
    figures["low_ghz"] = result.low_hz / 1e9
    figures["high_ghz"] = result.high_hz / 1e9
    figures["centre_ghz"] = result.centre_hz / 1e9
    figures["sidelobe_db"] = result.sidelobe_db
    figures["psd_peak_dbm_mhz"] = result.peak_dbm_per_mhz
    figures["psd_noise_like_dbm_mhz"] = result.noise_like_dbm_per_mhz
    figures["power_dbm"] = result.total_dbm

    # the corner's own pulse as a PRBS9 train against the indoor mask, with the leakage line
    figures.update(corner_mask(tables[0], parameters.carrier_hz, parameters.leakage_v, pulse["gap"]))

    # one transistor pulse of the whole macro
    if corner == "tt":
        macro_pulse = transistor_pulse(tables[1])
        figures["macro_bandwidth_ghz"] = macro_pulse["bandwidth_hz"] / 1e9
        figures["macro_low_ghz"] = macro_pulse["low_hz"] / 1e9
        figures["macro_high_ghz"] = macro_pulse["high_hz"] / 1e9
        figures["macro_sidelobe_db"] = macro_pulse["sidelobe_db"]
        figures["agreement_pct"] = 100 * abs(result.bandwidth_hz - macro_pulse["bandwidth_hz"]) / macro_pulse[
            "bandwidth_hz"]
        figures["psd_transistor_peak_dbm_mhz"] = macro_pulse["psd_peak_dbm_mhz"]
        figures.update(macro_pulse["mask"])
    return figures


def main():
    return bench_main("model", run, extra_errors=(ModelError,))


if __name__ == "__main__":
    sys.exit(main())
