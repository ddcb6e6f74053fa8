"""Model of the quietpulse output: a train of pulses on the carrier, and its long spectrum.

The output is v(t) = Re{z(t) exp(j 2 pi fc t)} into 100 ohm differential, with the
complex envelope

    z(t) = A sum_k b_k e(t - k T) + a,        T = 128 / fc,

where e is one pulse's envelope, b_k = +-1 the polarity of pulse k and a the carrier
that leaks through between pulses, which the polarity does not touch. e is either a
trapezoid with the measured half-envelope width and 10 to 90% edges, each edge with
its own Gaussian jitter, or the complex envelope of one recorded pulse. Every pulse
starts at the same carrier phase, because the pulse rate is the carrier divided by
128, so with every b_k = +1 the spectrum is a comb of lines fc + n/T under the
spectrum of one pulse.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

DIVIDE_RATIO = 128
LOAD_OHM = 100.0
RESOLUTION_HZ = 1e6
SAMPLE_RATE_HZ = 40e9
PULSES = 1024
SEED = 20261222
# a pulse sits a quarter period into its own slot, clear of both ends
PULSE_OFFSET = 0.25
EDGE_SPAN = 0.8  # a linear edge spends 80% of its length between 10 and 90%

# polarity from PRBS9, x^9 + x^5 + 1, one whole period of it
PRBS_ORDER = 9
PRBS_TAP = 5
PRBS_PULSES = 2 ** PRBS_ORDER - 1

# real output, both halves of z's spectrum
REAL_LOW_HZ = 0.5e9
REAL_HIGH_HZ = 12e9

# 47 CFR 15.517(c), indoor UWB devices, EIRP for a 0 dBi antenna: (from, to, dBm per MHz)
INDOOR_MASK = (
    (0.96e9, 1.61e9, -75.3),
    (1.61e9, 1.99e9, -53.3),
    (1.99e9, 3.1e9, -51.3),
    (3.1e9, 10.6e9, -41.3),
    (10.6e9, 12e9, -51.3),
)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """What the block simulations give the model, in SI units."""

    carrier_hz: float
    amplitude_v: float  # peak of the differential carrier inside the pulse
    width_s: float  # at half envelope
    rise_s: float  # 10 to 90% of the envelope
    fall_s: float
    leakage_db: float  # carrier between pulses, below the pulse peak
    lead_jitter_s: float  # rms, leading edge against the carrier
    trail_jitter_s: float  # rms, trailing edge, from the delay chain

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
        for name in ("carrier_hz", "amplitude_v", "width_s"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("rise_s", "fall_s", "lead_jitter_s", "trail_jitter_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        if (self.rise_s + self.fall_s) / (2 * EDGE_SPAN) > self.width_s:
            raise ModelError(f"edges of {self.rise_s:.3g} and {self.fall_s:.3g} s do not fit a "
                             f"{self.width_s:.3g} s pulse")
        if self.width_s > 0.5 * self.period_s:
            raise ModelError(f"a {self.width_s:.3g} s pulse does not fit its {self.period_s:.3g} s slot")

    @property
    def period_s(self):
        return DIVIDE_RATIO / self.carrier_hz

    @property
    def leakage_v(self):
        return self.amplitude_v * 10 ** (-self.leakage_db / 20)

    @classmethod
    def from_figures(cls, figures):
        """Parameters from a mapping of field name to value; every field must be there."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ModelError(f"missing model parameters: {', '.join(missing)}")
        values = {}
        for name in names:
            if isinstance(figures[name], bool):
                raise ModelError(f"{name} is {figures[name]!r}, not a number")
            try:
                values[name] = float(figures[name])
            except (TypeError, ValueError):
                raise ModelError(f"{name} is {figures[name]!r}, not a number") from None
        return cls(**values)


# envelopes, sampled as the mean over each sample interval so that edges between
# samples and small jitter are kept exactly

def ramp_integral(time, centre, length):
    """Integral from -inf to time of a unit step whose edge is a linear ramp."""
    offset = time - centre
    half = 0.5 * length
    if np.all(length == 0):
        return np.maximum(offset, 0.0)
    inside = (offset + half) ** 2 / (2 * np.where(length > 0, length, 1.0))
    return np.where(offset <= -half, 0.0, np.where(offset >= half, offset, inside))


def trapezoid(time, step, lead, trail, rise, fall):
    """Mean of a unit trapezoid over [time - step/2, time + step/2].

    lead and trail are its half-height times, and rise and fall its 10 to 90% edges.
    """
    rise_length, fall_length = rise / EDGE_SPAN, fall / EDGE_SPAN

    def integral(at):
        return ramp_integral(at, lead, rise_length) - ramp_integral(at, trail, fall_length)

    return (integral(time + 0.5 * step) - integral(time - 0.5 * step)) / step


def gaussian(time, centre, sigma):
    return np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def slot_times(period, sample_rate=SAMPLE_RATE_HZ):
    """Sample times inside one pulse slot, a whole number of samples per period."""
    count = int(round(period * sample_rate))
    step = period / count
    return (np.arange(count) + 0.5) * step, step


def pulse_envelopes(parameters, pulses=PULSES, seed=SEED, sample_rate=SAMPLE_RATE_HZ):
    """Envelope of every pulse, one row a slot, with its own draw of edge jitter."""
    period = parameters.period_s
    time, step = slot_times(period, sample_rate)
    generator = np.random.default_rng(seed)
    lead = PULSE_OFFSET * period + parameters.lead_jitter_s * generator.standard_normal((pulses, 1))
    trail = (PULSE_OFFSET * period + parameters.width_s
             + parameters.trail_jitter_s * generator.standard_normal((pulses, 1)))
    return trapezoid(time[None, :], step, lead, trail, parameters.rise_s, parameters.fall_s), step


# polarity

def prbs9(pulses=PRBS_PULSES, seed=2 ** PRBS_ORDER - 1):
    """Polarity b_k of each pulse, +1 for a 0 out of the PRBS9 register and -1 for a 1."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 2 ** PRBS_ORDER:
        raise ModelError(f"PRBS9 seed {seed!r} is not a non-zero {PRBS_ORDER}-bit integer")
    state = int(seed)
    signs = np.empty(pulses)
    for index in range(pulses):
        bit = ((state >> (PRBS_ORDER - 1)) ^ (state >> (PRBS_TAP - 1))) & 1
        state = ((state << 1) | bit) & (2 ** PRBS_ORDER - 1)
        signs[index] = 1.0 - 2.0 * bit
    return signs


def polarity_signs(polarity, pulses):
    """The polarity as floats, after checking that it holds exactly one +1 or -1 a pulse."""
    items = list(np.ravel(np.asarray(polarity, dtype=object)))
    if len(items) != pulses:
        raise ModelError(f"{len(items)} polarity values for {pulses} pulses")
    for index, value in enumerate(items):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"polarity of pulse {index} is {value!r}, not +1 or -1")
        if value not in (1, -1):
            raise ModelError(f"polarity of pulse {index} is {value!r}, not +1 or -1")
    return np.array(items, dtype=float)


# spectra

@dataclass
class Spectrum:
    """One-sided power of v(t) into the load, per FFT bin, at fc + offset.

    amplitude is Z(offset) scaled so that its squared magnitude is that power, with
    the phase of a Fourier transform whose time origin is the start of the record.
    """

    carrier_hz: float
    offset_hz: np.ndarray
    power_w: np.ndarray
    line_spacing_hz: float
    amplitude: np.ndarray = None

    @property
    def frequency_hz(self):
        return self.carrier_hz + self.offset_hz

    def bands(self, resolution=RESOLUTION_HZ):
        """Power in bands of the resolution bandwidth, centred on its multiples: (centres, dBm per band)."""
        return bands(self.frequency_hz, self.power_w, resolution)

    def lines(self):
        """Frequency and power of each comb line fc + n/T."""
        bin_width = self.offset_hz[1] - self.offset_hz[0]
        stride = int(round(self.line_spacing_hz / bin_width))
        if stride < 1 or abs(stride * bin_width - self.line_spacing_hz) > 1e-6 * self.line_spacing_hz:
            raise ModelError("record is not a whole number of pulse periods")
        centre = int(np.argmin(np.abs(self.offset_hz)))
        index = np.arange(centre % stride, len(self.offset_hz), stride)
        return self.frequency_hz[index], self.power_w[index]


def bands(frequency, power, resolution=RESOLUTION_HZ):
    """Power in bands of the resolution bandwidth, centred on its multiples: (centres, dBm per band)."""
    index = np.round(np.asarray(frequency) / resolution).astype(np.int64)
    first = index.min()
    totals = np.bincount(index - first, weights=power)
    centres = (np.arange(len(totals)) + first) * resolution
    return centres, watts_to_dbm(totals)


def watts_to_dbm(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def train_spectrum(carrier_hz, amplitude_v, envelopes, step, leakage_v=0.0, load=LOAD_OHM, polarity=None,
                   interval_means=False):
    """Spectrum of z(t) = A * (the slots' envelopes laid end to end, each times its polarity) + a.

    Power of v at fc + f is |Z(f)|^2 / (2 N^2 R) per bin, with N the record's samples.
    Envelopes may be complex. With interval_means, each sample is the mean of the
    envelope over its interval, and the spectrum is divided by that averaging's
    sinc so that the mirror half, far from the carrier, keeps its level.
    """
    envelopes = np.asarray(envelopes)
    if envelopes.ndim != 2 or envelopes.shape[0] < 2:
        raise ModelError("need an envelope for each of at least two pulses")
    if not np.issubdtype(envelopes.dtype, np.number) or not np.all(np.isfinite(envelopes)):
        raise ModelError("envelopes must be finite numbers")
    if polarity is not None:
        envelopes = envelopes * polarity_signs(polarity, envelopes.shape[0])[:, None]
    envelope = amplitude_v * envelopes.reshape(-1) + leakage_v
    count = len(envelope)
    offset = np.fft.fftshift(np.fft.fftfreq(count, step))
    transform = np.fft.fftshift(np.fft.fft(envelope))
    if interval_means:
        transform = transform / np.sinc(offset * step)
    # sample i stands for time (i + 1/2) step
    amplitude = transform * np.exp(-1j * math.pi * offset * step) / (count * math.sqrt(2 * load))
    period = envelopes.shape[1] * step
    return Spectrum(carrier_hz, offset, np.abs(amplitude) ** 2, 1.0 / period, amplitude)


def output_spectrum(parameters, pulses=PULSES, seed=SEED, polarity=None):
    envelopes, step = pulse_envelopes(parameters, pulses, seed)
    return train_spectrum(parameters.carrier_hz, parameters.amplitude_v, envelopes, step,
                          parameters.leakage_v, polarity=polarity, interval_means=True)


def real_output(spectrum, low=REAL_LOW_HZ, high=REAL_HIGH_HZ):
    """One-sided power of the real output per bin from low to high: (frequency, W).

    v = Re{z exp(j 2 pi fc t)} has Z(f - fc) / 2 at f and the mirror conj(Z(-f - fc)) / 2,
    and the two add as amplitudes wherever both reach.
    """
    if spectrum.amplitude is None:
        raise ModelError("spectrum has no amplitudes, only powers")
    offset = spectrum.offset_hz
    bin_width = offset[1] - offset[0]
    carrier_bins = spectrum.carrier_hz / bin_width
    if abs(carrier_bins - round(carrier_bins)) > 1e-6 * carrier_bins:
        raise ModelError("the carrier is not a whole number of bins, so the mirror half misses them")
    first = int(round(offset[0] / bin_width))
    number = np.round(offset / bin_width).astype(np.int64)
    frequency = spectrum.carrier_hz + offset
    keep = (frequency >= low) & (frequency <= high)
    mirror = -(number[keep] + 2 * int(round(carrier_bins)))
    if mirror.min() < first or mirror.max() >= first + len(offset):
        raise ModelError(f"the record's sample rate does not reach the mirror half of {low:.3g} to {high:.3g} Hz")
    total = spectrum.amplitude[keep] + np.conj(spectrum.amplitude[mirror - first])
    return frequency[keep], np.abs(total) ** 2


# envelope of a recorded pulse

def recorded_envelope(time, value, carrier_hz, start, sample_rate=SAMPLE_RATE_HZ, fine=32):
    """Complex envelope of one period T = 128 / fc of a real record, from start.

    The period is resampled fine times denser than the slot's grid and taken as
    periodic, its analytic signal is brought down by the carrier (time counted
    from start) and every fine-th sample is kept. Returns (slot times, envelope, step).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value) or not np.all(np.isfinite(value)):
        raise ModelError("record is too short, unequal or not finite")
    if not carrier_hz > 0:
        raise ModelError(f"carrier {carrier_hz} must be positive")
    period = DIVIDE_RATIO / carrier_hz
    if start < time[0] or start + period > time[-1] * (1 + 1e-9):
        raise ModelError(f"record from {time[0]:.3g} to {time[-1]:.3g} s does not hold the period "
                         f"from {start:.3g} s")
    slot, step = slot_times(period, sample_rate)
    count = len(slot) * fine
    dense = start + (np.arange(count) + 0.5) * period / count
    samples = np.interp(dense, time, value)
    spectrum = np.fft.fft(samples - samples.mean())
    frequency = np.fft.fftfreq(count, period / count)
    # raised-cosine roll-off above fc + 0.35 fs, so that the cut does not ring through the slot
    roll = np.clip((carrier_hz + 0.45 * sample_rate - frequency) / (0.1 * sample_rate), 0.0, 1.0)
    gain = np.where(frequency > 0, 0.5 - 0.5 * np.cos(math.pi * roll), 0.0)
    analytic = np.fft.ifft(2.0 * spectrum * gain)
    envelope = analytic * np.exp(-2j * math.pi * carrier_hz * (dense - start))
    return slot, envelope[fine // 2::fine], step


# density of a random-polarity train of one recorded pulse

def random_polarity_density(time, value, period, low=REAL_LOW_HZ, high=REAL_HIGH_HZ,
                            resolution=RESOLUTION_HZ, load=LOAD_OHM):
    """|P(f)|^2 / T of one recorded pulse p in each resolution band: (centres, dBm per band).

    A train with independent +-1 polarity every T has that power density and no lines.
    """
    if not period > 0:
        raise ModelError(f"pulse period {period} must be positive")
    frequency, energy = real_spectrum(time, value, load, resolution)
    density = energy / period
    grid = np.arange(math.ceil(low / resolution), math.floor(high / resolution) + 1) * resolution
    if frequency[-1] < grid[-1]:
        raise ModelError(f"record's sample rate does not reach {high:.3g} Hz")
    return grid, watts_to_dbm(np.interp(grid, frequency, density) * resolution)


# polarity train of one recorded pulse

def recorded_train(carrier_hz, envelope, step, leakage_v, polarity):
    """Spectrum of z(t) = sum_k b_k e(t - k T) + a for one recorded slot envelope e.

    The leakage line a is put in phase with the envelope's mean, so that with every
    b_k = +1 it adds to the line at the carrier.
    """
    envelope = np.asarray(envelope)
    signs = polarity_signs(polarity, len(polarity))
    mean = envelope.mean()
    phase = mean / abs(mean) if abs(mean) > 0 else 1.0
    return train_spectrum(carrier_hz, 1.0, np.tile(envelope, (len(signs), 1)), step, leakage_v * phase,
                          polarity=signs)


# emission mask

@dataclass
class MaskMargin:
    low_hz: float
    high_hz: float
    limit_dbm: float
    margin_db: float  # least margin of the segment, negative where the level is over
    frequency_hz: float  # centre of the band where it falls


def mask_margins(centres, level_dbm, mask=INDOOR_MASK, resolution=RESOLUTION_HZ):
    """Least margin in each segment of the mask, from the power in bands of the resolution bandwidth.

    A band counts in every segment it overlaps, so one that straddles a step is held
    to the lower limit too. The bands must cover the whole mask.
    """
    centres = np.asarray(centres, dtype=float)
    level_dbm = np.asarray(level_dbm, dtype=float)
    if centres.ndim != 1 or centres.shape != level_dbm.shape or len(centres) < 2:
        raise ModelError("band centres and levels must be two equal rows")
    if not np.all(np.isfinite(centres)) or not np.all(np.isfinite(level_dbm)):
        raise ModelError("band centres and levels must be finite")
    if np.any(np.diff(centres) <= 0):
        raise ModelError("band centres must rise")
    if np.any(np.diff(centres) > 1.0001 * resolution):
        raise ModelError("bands leave gaps")
    half = 0.5 * resolution
    if centres[0] - half > mask[0][0] or centres[-1] + half < mask[-1][1]:
        raise ModelError(f"bands from {centres[0]:.4g} to {centres[-1]:.4g} Hz do not cover the mask "
                         f"from {mask[0][0]:.4g} to {mask[-1][1]:.4g} Hz")
    margins = []
    for low, high, limit in mask:
        inside = (centres + half > low) & (centres - half < high)
        margin = limit - level_dbm[inside]
        worst = int(np.argmin(margin))
        margins.append(MaskMargin(low, high, limit, float(margin[worst]), float(centres[inside][worst])))
    return margins


def worst_margin(margins):
    return min(margins, key=lambda margin: margin.margin_db)


def real_spectrum(time, value, load=LOAD_OHM, resolution=RESOLUTION_HZ):
    """One-sided energy spectrum of one record of a real differential voltage, per hertz.

    The record is zero-padded to the resolution, so a pulse's spectrum is read
    on a fine grid. Only its shape is used, so the scale is per ohm of load.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("record is not on a uniform grid")
    count = max(len(time), int(math.ceil(1.0 / (resolution * step))))
    transform = np.fft.rfft(np.asarray(value, dtype=float), count) * step
    frequency = np.fft.rfftfreq(count, step)
    return frequency, 2 * np.abs(transform) ** 2 / load


# figures of a spectrum

def band_edges(frequency, level_db, drop_db=10.0):
    """Lowest and highest frequency around the peak where the level is drop_db below it.

    Walks out from the peak until the level first falls below the threshold and
    interpolates in dB between that point and the one inside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if len(frequency) < 3 or not np.all(np.isfinite(level_db)):
        raise ModelError("spectrum is too short or not finite")
    peak = int(np.argmax(level_db))
    threshold = level_db[peak] - drop_db
    below = np.nonzero(level_db < threshold)[0]
    lower = below[below < peak]
    upper = below[below > peak]
    if not len(lower) or not len(upper):
        raise ModelError(f"the spectrum does not fall {drop_db} dB below its peak on both sides")

    def crossing(outside, inside):
        f0, f1 = frequency[outside], frequency[inside]
        l0, l1 = level_db[outside], level_db[inside]
        return f0 + (threshold - l0) * (f1 - f0) / (l1 - l0)

    return crossing(lower[-1], lower[-1] + 1), crossing(upper[0], upper[0] - 1)


def first_sidelobe_db(frequency, level_db, drop_db=10.0):
    """How far the higher of the two first sidelobes lies below the main lobe's peak.

    Each first sidelobe is the highest point between the first minimum outside
    the -drop_db band and the next minimum.
    """
    level_db = np.asarray(level_db, dtype=float)
    low, high = band_edges(frequency, level_db, drop_db)
    peak = level_db.max()
    frequency = np.asarray(frequency, dtype=float)

    def sidelobe(side):
        series = level_db[frequency > high] if side > 0 else level_db[frequency < low][::-1]
        minima = [i for i in range(1, len(series) - 1)
                  if series[i] <= series[i - 1] and series[i] < series[i + 1]]
        if len(minima) < 2:
            raise ModelError("no first sidelobe inside the spectrum")
        return series[minima[0]:minima[1] + 1].max()

    return peak - max(sidelobe(+1), sidelobe(-1))


@dataclass
class Figures:
    bandwidth_hz: float
    low_hz: float
    high_hz: float
    centre_hz: float
    sidelobe_db: float
    peak_dbm_per_mhz: float
    noise_like_dbm_per_mhz: float  # the highest line's power spread over the line spacing
    total_dbm: float


def figures(spectrum):
    """-10 dB band, first sidelobe and power density of the long spectrum at 1 MHz resolution."""
    line_frequency, line_power = spectrum.lines()
    line_db = watts_to_dbm(line_power)
    low, high = band_edges(line_frequency, line_db)
    sidelobe = first_sidelobe_db(line_frequency, line_db)
    _, band_dbm = spectrum.bands()
    noise_like = line_db.max() - 10 * math.log10(spectrum.line_spacing_hz / RESOLUTION_HZ)
    return Figures(high - low, low, high, 0.5 * (low + high), sidelobe, float(band_dbm.max()),
                   float(noise_like), float(watts_to_dbm(spectrum.power_w.sum())))


def pulse_bandwidth(time, value):
    """-10 dB bandwidth of the spectrum of one recorded pulse, with its band edges."""
    frequency, energy = real_spectrum(time, value)
    low, high = band_edges(frequency, 10 * np.log10(np.maximum(energy, 1e-300)))
    return high - low, low, high


def pulse_sidelobe_db(time, value):
    """First sidelobe below the main lobe in the spectrum of one recorded pulse."""
    frequency, energy = real_spectrum(time, value)
    return first_sidelobe_db(frequency, 10 * np.log10(np.maximum(energy, 1e-300)))


# jitter

def ramp_jitter(frequency, current_noise, current, window):
    """Rms time error of a current ramp that integrates its noise over window seconds.

    The ramp crosses its threshold when its charge reaches a fixed value, so the
    error is the noise charge over the current there:
        sigma_t^2 = (1 / I^2) int S_i(f) window^2 sinc^2(pi f window) df,
    with S_i the one-sided current noise in A^2/Hz. White noise gives S_i window / (2 I^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    current_noise = np.asarray(current_noise, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies must rise")
    if np.any(current_noise < 0) or not np.all(np.isfinite(current_noise)):
        raise ModelError("noise density must be finite and not negative")
    if not current > 0 or not window > 0:
        raise ModelError(f"ramp current {current} and window {window} must be positive")
    # The sinc^2 ripples every 1/window, so the density is spread onto a grid that
    # follows them, log-spaced below 1/window and linear above.
    corner = 1.0 / window
    grid = np.geomspace(frequency[0], min(corner, frequency[-1]), 400)
    if frequency[-1] > corner:
        grid = np.concatenate((grid, np.arange(corner, frequency[-1], 0.02 * corner)[1:]))
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(current_noise, 1e-300))))
    weight = window ** 2 * np.sinc(grid * window) ** 2  # numpy's sinc is sin(pi x)/(pi x)
    return math.sqrt(np.trapezoid(density * weight, grid)) / current
