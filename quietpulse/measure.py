"""Waveform measurements for the quietpulse benches and the trim program."""

import math
from dataclasses import dataclass

import numpy as np

from .model import LOAD_OHM
from .waveform import WaveformError, uniform

RESAMPLE_STEP = 1e-12


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, interpolated between samples."""
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    return time[keep], value[keep]


def carrier_frequency(time, value, start, stop):
    """Mean frequency from rising zero crossings between start and stop."""
    edges = crossings(*window(time, value, start, stop), 0.0)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} carrier crossings between {start:.3g} s and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_peaks(time, value):
    """Peak magnitude of each half cycle, placed at its time of peak.

    Suits a clean tank signal with no baseband content.
    """
    grid, samples = uniform(time, value, RESAMPLE_STEP)
    sign = np.signbit(samples)
    bounds = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(bounds) < 3:
        raise MeasureError("fewer than two half cycles")
    peak_times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        segment = np.abs(samples[first:last])
        top = int(np.argmax(segment))
        peak_times.append(grid[first + top])
        peaks.append(segment[top])
    return np.array(peak_times), np.array(peaks)


def analytic(time, value, centre, half_band=3.5e9, taper=1e9):
    """Analytic signal of a band around centre, on a uniform grid.

    The band edges are raised-cosine tapers, so the filter rings for about 1/taper.
    """
    grid, samples = uniform(time, value, RESAMPLE_STEP)
    samples = samples - samples.mean()
    count = len(samples)
    spectrum = np.fft.fft(samples)
    frequency = np.fft.fftfreq(count, RESAMPLE_STEP)

    ramp = np.clip((half_band + taper / 2 - np.abs(frequency - centre)) / taper, 0.0, 1.0)
    gain = 0.5 - 0.5 * np.cos(math.pi * ramp)
    gain[frequency <= 0] = 0.0
    return grid, np.fft.ifft(2.0 * spectrum * gain)


def envelope(time, value, centre, half_band=3.5e9, taper=1e9):
    """Envelope of a band around centre."""
    grid, signal = analytic(time, value, centre, half_band, taper)
    return grid, np.abs(signal)


def pulse_regions(grid, env, fraction=0.5, stop=None):
    """(start, stop) of each complete run of the envelope above fraction of its peak.

    Only runs that end before stop count, and the peak is taken before stop too.
    """
    stop = grid[-1] if stop is None else stop
    peak = env[grid <= stop].max()
    if not peak > 0:
        raise MeasureError("envelope is zero")
    level = fraction * peak
    rises = crossings(grid, env, level, "rise")
    falls = crossings(grid, env, level, "fall")
    regions = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            regions.append((rise, later[0]))
    return regions


def half_envelope_width(grid, env, region):
    """Width of one pulse at half of its own envelope peak."""
    start, stop = region
    pad = stop - start
    _, local = window(grid, env, start - pad, stop + pad)
    peak = local.max()
    rises = crossings(grid, env, 0.5 * peak, "rise")
    falls = crossings(grid, env, 0.5 * peak, "fall")
    rise = rises[(rises >= start - pad) & (rises <= stop)]
    fall = falls[(falls >= start) & (falls <= stop + pad)]
    if not len(rise) or not len(fall):
        raise MeasureError("pulse edges not found")
    return fall[-1] - rise[0]


def last_pulse(grid, env, after, end_margin=2e-9):
    """Region of the last complete pulse that starts after a time and ends clear of the record's end."""
    regions = [region for region in pulse_regions(grid, env, stop=grid[-1] - end_margin)
               if region[0] > after]
    if not regions:
        raise MeasureError(f"no complete pulse after {after:.3g} s")
    return regions[-1]


def first_pulse(time, vdiff, carrier_hz, end_margin=2e-9):
    """Start, width and differential peak-to-peak of the first complete pulse.

    Pulses are found at a quarter of the record's peak, because the first one
    can be weaker than the later ones, and each width is taken at half of its own peak.
    """
    grid, env = envelope(time, vdiff, carrier_hz)
    regions = pulse_regions(grid, env, fraction=0.25, stop=grid[-1] - end_margin)
    if not regions:
        raise MeasureError("no complete pulse")
    start, stop = regions[0]
    pad = stop - start
    _, pulse = window(time, vdiff, start - pad, stop + pad)
    return {"start": start, "width": half_envelope_width(grid, env, regions[0]),
            "peak_to_peak": pulse.max() - pulse.min()}


def pulse_figures(time, vdiff, carrier_hz, gap=15e-9, guard=3e-9):
    """Width, differential peak-to-peak and gap leakage of the last complete pulse.

    Leakage compares the pulse's peak (half its peak-to-peak) with the largest
    carrier envelope over gap seconds before it, ending guard seconds before
    its edge. The gap is band-limited around the carrier, so baseband settling
    there does not count as leakage.
    """
    grid, env = envelope(time, vdiff, carrier_hz)
    region = last_pulse(grid, env, after=time[0] + gap + guard)
    start, stop = region

    width = half_envelope_width(grid, env, region)
    pad = stop - start
    _, pulse = window(time, vdiff, start - pad, stop + pad)
    peak_to_peak = pulse.max() - pulse.min()

    _, gap_env = window(grid, env, start - guard - gap, start - guard)
    leakage = 20.0 * math.log10(0.5 * peak_to_peak / max(gap_env.max(), 1e-12))
    return {"start": start, "width": width, "peak_to_peak": peak_to_peak, "leakage_db": leakage}


def polarity_figures(time, vdiff, tank, carrier_hz, end_margin=2e-9):
    """Carrier phase, amplitude and width of the last complete pulse against the first.

    Each pulse's phase is taken against the tank, as the angle of the output's
    analytic signal times the tank's conjugate over the part of the pulse above
    half its own peak. The pulse rate is locked to the tank, so two pulses of
    one polarity read the same phase. The phase step is given from 0 to 360
    degrees, the amplitude and width steps as magnitudes.
    """
    grid, output = analytic(time, vdiff, carrier_hz)
    _, reference = analytic(time, tank, carrier_hz)
    env = np.abs(output)
    regions = pulse_regions(grid, env, fraction=0.25, stop=grid[-1] - end_margin)
    if len(regions) < 2:
        raise MeasureError(f"{len(regions)} complete pulses, need two")

    pulses = []
    for region in (regions[0], regions[-1]):
        start, stop = region
        pad = stop - start
        _, local = window(grid, env, start - pad, stop + pad)
        top = (grid >= start - pad) & (grid <= stop + pad) & (env >= 0.5 * local.max())
        phase = np.angle(np.sum(output[top] * np.conj(reference[top])))
        _, raw = window(time, vdiff, start - pad, stop + pad)
        pulses.append({"start": start, "phase": phase, "peak_to_peak": raw.max() - raw.min(),
                       "width": half_envelope_width(grid, env, region)})

    first, last = pulses
    if not first["peak_to_peak"] > 0 or not last["peak_to_peak"] > 0:
        raise MeasureError("a pulse has no amplitude")
    return {
        "first_start": first["start"],
        "last_start": last["start"],
        "phase_deg": math.degrees(last["phase"] - first["phase"]) % 360.0,
        "amplitude_db": abs(20.0 * math.log10(last["peak_to_peak"] / first["peak_to_peak"])),
        "width": abs(last["width"] - first["width"]),
    }


def divide_ratio(time, tank, square, threshold, direction="rise"):
    """Carrier cycles in the last full period of the divided square wave, between edges of one direction."""
    edges = crossings(time, square, threshold, direction)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} {direction} edges of the divided output, need two")
    start, stop = edges[-2], edges[-1]
    return carrier_frequency(time, tank, start, stop) * (stop - start)


def square_frequency(time, square, threshold):
    """Frequency of a square wave from its last two rising edges."""
    edges = crossings(time, square, threshold, "rise")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges, need two")
    return 1.0 / (edges[-1] - edges[-2])


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, with the ends interpolated between samples."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"no record from {start:.3g} s to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, value), points) / (stop - start)


def average_power(time, supply_voltage, supply_current, start, stop):
    """Mean of v*i between start and stop; current into the circuit is positive."""
    return mean_between(time, supply_voltage * supply_current, start, stop)


def startup_time(time, tank, enable_time, settle=10e-9, tolerance=0.01):
    """Time from enable until the tank first reaches 90% of its final amplitude.

    The final amplitude is the mean over the last settle seconds, and its two
    halves must agree within tolerance, else the record is too short to tell.
    """
    peak_times, peaks = cycle_peaks(time, tank)
    end = time[-1]
    tail = peak_times >= end - settle
    early = tail & (peak_times < end - settle / 2)
    late = tail & (peak_times >= end - settle / 2)
    if np.count_nonzero(early) < 4 or np.count_nonzero(late) < 4:
        raise MeasureError("too few cycles to take the final amplitude")
    final = peaks[tail].mean()
    drift = abs(peaks[late].mean() - peaks[early].mean()) / final
    if drift > tolerance:
        raise MeasureError(f"amplitude still moving by {100 * drift:.2f}% over the last {settle:.3g} s")
    level = 0.9 * final
    reached = np.nonzero((peak_times > enable_time) & (peaks >= level))[0]
    if not len(reached) or reached[0] == 0:
        raise MeasureError("never reached 90% of the final amplitude")

    # Interpolate between the half-cycle peaks on either side of the 90% level
    index = reached[0]
    t0, t1 = peak_times[index - 1], peak_times[index]
    p0, p1 = peaks[index - 1], peaks[index]
    crossing = t0 + (level - p0) * (t1 - t0) / (p1 - p0) if p1 > p0 else t1
    return max(crossing, enable_time) - enable_time, final, drift


def moving_average(time, value, span, step=RESAMPLE_STEP):
    """Mean over the span before each point of a uniform grid."""
    grid, samples = uniform(time, value, step)
    count = max(1, int(round(span / step)))
    if count > len(samples):
        raise MeasureError(f"record shorter than the {span:.3g} s average")
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    mean = (sums[count:] - sums[:-count]) / count
    return grid[count - 1:], mean


def settle_time(grid, value, final, tolerance, exclude=()):
    """Time after which value stays within tolerance of final, outside the excluded spans.

    Returns grid[0] if it never leaves the band. A value that is still outside the
    band at the end of the record has not settled.
    """
    outside = np.abs(value - final) > tolerance * abs(final)
    for start, stop in exclude:
        outside &= ~((grid >= start) & (grid <= stop))
    index = np.nonzero(outside)[0]
    if not len(index):
        return grid[0]
    if index[-1] == len(grid) - 1:
        raise MeasureError("still outside the settling band at the end of the record")
    return grid[index[-1] + 1]


def overshoot(peaks, final):
    """Largest peak above the final value, as a fraction of it (0 when none is above)."""
    if not final > 0:
        raise MeasureError("final value is not positive")
    return max(0.0, peaks.max() / final - 1.0)


# driver window, from the outputs' common mode

# A window steps the common mode by about 0.4 V. Less than 0.1 V over the whole
# record is the tail left on or off, not a window.
WINDOW_STEP_MIN = 0.1


@dataclass(frozen=True)
class Window:
    """One window of the driver's tail, as the outputs' common mode shows it.

    opening and open are where the downward step has made 10% and 90% of itself,
    closing and closed the same for the upward step (closed is None when the
    record ends first). The levels are medians over the middle half of the span
    before the window and of the window.
    """

    opening: float
    open: float
    closing: float
    closed: float
    off_level: float
    on_level: float

    @property
    def step(self):
        return self.off_level - self.on_level


def checked_record(time, *values):
    """Time and values as float arrays, refused when short, unequal, not finite or not rising."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or len(time) < 3 or any(array.shape != time.shape for array in arrays):
        raise MeasureError("record is too short or its columns are unequal")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise MeasureError("record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("record's time does not rise")
    return (time, *arrays)


def smoothed(time, value, span):
    """Centred moving average over span on a uniform grid, the part that the average fully covers."""
    grid, samples = uniform(time, value, RESAMPLE_STEP)
    count = max(1, int(round(span / RESAMPLE_STEP)))
    if count >= len(samples):
        raise MeasureError(f"record shorter than the {span:.3g} s average")
    mean = np.convolve(samples, np.ones(count) / count, mode="valid")
    offset = (count - 1) / 2 * RESAMPLE_STEP
    return grid[:len(mean)] + offset, mean


def middle_median(grid, value, start, stop):
    keep = (grid >= start + 0.25 * (stop - start)) & (grid <= stop - 0.25 * (stop - start))
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples to take a level between {start:.3g} s and {stop:.3g} s")
    return float(np.median(value[keep]))


def common_mode_windows(time, common_mode, carrier_hz):
    """Every complete window of the driver's tail, in order.

    The common mode is averaged over one carrier period first. A window is a run
    below the level halfway between the record's extremes that ends inside the
    record, and a common mode that never moves by WINDOW_STEP_MIN has none.
    """
    time, common_mode = checked_record(time, common_mode)
    if not carrier_hz > 0:
        raise MeasureError(f"carrier {carrier_hz} must be positive")
    grid, level = smoothed(time, common_mode, 1.0 / carrier_hz)
    swing = level.max() - level.min()
    if swing < WINDOW_STEP_MIN:
        raise MeasureError(f"outputs' common mode moves by {1e3 * swing:.1f} mV only: no driver window")
    middle = 0.5 * (level.max() + level.min())
    falls = crossings(grid, level, middle, "fall")
    rises = crossings(grid, level, middle, "rise")

    def through(fraction_level, direction, start, stop, last):
        found = crossings(grid, level, fraction_level, direction)
        found = found[(found >= start) & (found <= stop)]
        if not len(found):
            return None
        return found[-1] if last else found[0]

    windows = []
    for fall in falls:
        later = rises[rises > fall]
        if not len(later):
            continue
        rise = later[0]
        earlier = rises[rises < fall]
        before = earlier[-1] if len(earlier) else grid[0]
        following = falls[falls > rise]
        after = following[0] if len(following) else grid[-1]
        off_level = middle_median(grid, level, before, fall)
        on_level = middle_median(grid, level, fall, rise)
        step = off_level - on_level
        if step < 0.5 * WINDOW_STEP_MIN:
            raise MeasureError(f"window at {fall:.3g} s steps by {1e3 * step:.1f} mV only")

        # The driver's off level is the same before and after a window. It is
        # taken before, because the last window's gap can end with the record.
        opening = through(off_level - 0.1 * step, "fall", before, fall, last=True)
        opened = through(off_level - 0.9 * step, "fall", fall, rise, last=False)
        closing = through(on_level + 0.1 * step, "rise", fall, rise, last=True)
        closed = through(on_level + 0.9 * step, "rise", rise, after, last=False)
        if opening is None or opened is None or closing is None:
            raise MeasureError(f"window at {fall:.3g} s: its steps do not cross their 10 and 90% levels")
        windows.append(Window(opening, opened, closing, closed, off_level, on_level))
    if not windows:
        raise MeasureError("no complete driver window in the record")
    return windows


def window_around(windows, region):
    """The one window that overlaps a pulse's region."""
    start, stop = region
    found = [candidate for candidate in windows if candidate.opening < stop and candidate.closing > start]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} driver windows around the pulse at {start:.3g} s, need one")
    return found[0]


def envelope_edges(grid, env, region, fraction=0.1):
    """First rise and last fall of one pulse's envelope through a fraction of its own peak."""
    start, stop = region
    pad = stop - start
    times, values = window(grid, env, start - pad, stop + pad)
    level = fraction * values.max()
    rises = crossings(times, values, level, "rise")
    falls = crossings(times, values, level, "fall")
    rises, falls = rises[rises <= start], falls[falls >= stop]
    if not len(rises) or not len(falls):
        raise MeasureError(f"pulse at {start:.3g} s does not cross {fraction:.0%} of its peak on both edges")
    return rises[0], falls[-1]


def settled_span(grid, level, driver_window, rise, fall, fraction=0.02):
    """Where the common mode last came within fraction of the window's step of its level at the
    envelope's rise, and where it first leaves that band about its level at the envelope's fall.

    grid and level are the common mode averaged over one carrier period.
    """
    band = fraction * driver_window.step
    at_rise, at_fall = np.interp([rise, fall], grid, level)
    before = (grid >= driver_window.opening) & (grid <= rise)
    outside = before & (np.abs(level - at_rise) > band)
    if not np.any(before) or not np.any(outside):
        raise MeasureError(f"common mode before the envelope at {rise:.3g} s has no step to settle from")
    after = (grid >= fall) & (grid <= (driver_window.closed if driver_window.closed is not None else grid[-1]))
    leaving = after & (np.abs(level - at_fall) > band)
    if not np.any(leaving):
        raise MeasureError(f"common mode after the envelope at {fall:.3g} s never leaves its band")
    return float(grid[outside][-1]), float(grid[leaving][0])


def window_clearance(settled, rise, fall, width_increase):
    """Lead of the settled tail before the envelope and its lag after it, for the widest width code.

    settled is the span that settled_span gives. The lag is less how much later
    the envelope would end at the widest code.
    """
    start, stop = settled
    return rise - start, stop - fall - max(0.0, width_increase)


def leakage_between(grid, env, peak_to_peak, start, stop, shortest=1e-9):
    """Pulse peak over the largest carrier envelope from start to stop, in dB."""
    if not stop - start >= shortest:
        raise MeasureError(f"span {start:.3g} to {stop:.3g} s is shorter than {shortest:.3g} s")
    _, inside = window(grid, env, start, stop)
    return 20.0 * math.log10(0.5 * peak_to_peak / max(inside.max(), 1e-12))


def line_deviation(time, value, driver_window, before=4e-9, after=3e-9):
    """Largest deviation of a bias line across a window from its mean just before it.

    The mean is over before seconds up to where the window starts to open, and
    the deviation from there until after seconds past where it has closed.
    """
    time, value = checked_record(time, value)
    opening, closed = driver_window.opening, driver_window.closed
    if closed is None or closed + after > time[-1]:
        raise MeasureError(f"record ends before {after:.3g} s after the window at {opening:.3g} s closes")
    reference = mean_between(time, value, opening - before, opening)
    _, inside = window(time, value, opening, closed + after)
    return float(np.abs(inside - reference).max())


def phase_step(time, tank, start, stop, span=6e-9):
    """Largest carrier phase error, in degrees, after a disturbance from start to stop.

    The tank's rising zero crossings over span before start are fitted as a
    straight line of phase against time, and each crossing over span after stop
    is set against that line. Every crossing in between is counted, so a whole
    cycle gained or lost shows as 360 degrees.
    """
    time, tank = checked_record(time, tank)
    if start - span < time[0] or stop + span > time[-1] or not stop > start:
        raise MeasureError(f"record does not hold {span:.3g} s either side of {start:.3g} to {stop:.3g} s")
    edges = crossings(*window(time, tank, start - span, stop + span), 0.0, "rise")
    index = np.arange(len(edges))
    fitted, later = edges <= start, edges >= stop
    if np.count_nonzero(fitted) < 3 or not np.any(later):
        raise MeasureError(f"{np.count_nonzero(fitted)} tank crossings before and {np.count_nonzero(later)} "
                           "after the window")
    slope, intercept = np.polyfit(edges[fitted] - start, index[fitted], 1)
    if not slope > 0 or edges[later][0] > stop + 2 / slope or edges[later][-1] < stop + span - 2 / slope:
        raise MeasureError(f"tank crossings do not fill the {span:.3g} s after {stop:.3g} s")
    error = index[later] - (intercept + slope * (edges[later] - start))
    return float(360.0 * np.abs(error).max())


def pair_headroom(time, start, stop, first, second):
    """Least vds - vdsat from start to stop of whichever pair device carries more drain current.

    first and second are each (vds, vdsat, ids) of one device.
    """
    time, *columns = checked_record(time, *first, *second)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    vds_first, vdsat_first, ids_first, vds_second, vdsat_second, ids_second = (column[keep] for column in columns)
    headroom = np.where(ids_first >= ids_second, vds_first - vdsat_first, vds_second - vdsat_second)
    return float(headroom.min())


def unsigned_lines(time, value, period, start, stop, step=RESAMPLE_STEP, load=LOAD_OHM):
    """Lines of u(t) = (v(t) + v(t + period)) / 2 into the load: (hertz, watts) at multiples of 1/period.

    u is taken from start to stop and held at its value at each end outside that
    span, the later end's value for the first half of the rest of the period and
    the earlier end's for the second, and the period is taken as one period of
    a periodic signal. The power is that of the real voltage in each line.
    """
    time, value = checked_record(time, value)
    if not period > 0 or not time[0] <= start < stop <= start + period or stop + period > time[-1]:
        raise MeasureError(f"record from {time[0]:.3g} to {time[-1]:.3g} s does not hold the span "
                           f"{start:.3g} to {stop:.3g} s and a {period:.3g} s period after it")
    count = int(round(period / step))
    grid = start + np.arange(count) * (period / count)
    middle = 0.5 * (stop + start + period)
    at = np.where(grid <= stop, grid, np.where(grid < middle, stop, start))
    unsigned = 0.5 * (np.interp(at, time, value) + np.interp(at + period, time, value))
    coefficients = np.fft.rfft(unsigned) / count
    frequency = np.arange(len(coefficients)) / period
    return frequency[1:], 2.0 * np.abs(coefficients[1:]) ** 2 / load
