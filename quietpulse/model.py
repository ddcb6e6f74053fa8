"""Model of the quietpulse output: a train of pulses on the carrier, and its long spectrum.

The output is v(t) = Re{z(t) exp(j 2 pi fc t)} into 100 ohm differential, with the
complex envelope

    z(t) = A sum_k e(t - k T) + a,        T = 128 / fc,

where e is one pulse's envelope (a trapezoid with the measured half-envelope width
and 10 to 90% edges, each edge with its own Gaussian jitter) and a = A 10^(-L/20)
is the carrier that leaks through between pulses. Every pulse starts at the same
carrier phase, because the pulse rate is the carrier divided by 128, so the
spectrum is a comb of lines fc + n/T under the spectrum of one pulse.

The spectrum is that of z on its own, so the mirror half of v around -fc, 8 GHz
away, is left out.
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


# spectra

@dataclass
class Spectrum:
    """One-sided power of v(t) into the load, per FFT bin, at fc + offset."""

    carrier_hz: float
    offset_hz: np.ndarray
    power_w: np.ndarray
    line_spacing_hz: float

    @property
    def frequency_hz(self):
        return self.carrier_hz + self.offset_hz

    def bands(self, resolution=RESOLUTION_HZ):
        """Power in bands of the resolution bandwidth, centred on its multiples: (centres, dBm per band)."""
        index = np.round(self.frequency_hz / resolution).astype(np.int64)
        first = index.min()
        totals = np.bincount(index - first, weights=self.power_w)
        centres = (np.arange(len(totals)) + first) * resolution
        return centres, watts_to_dbm(totals)

    def lines(self):
        """Frequency and power of each comb line fc + n/T."""
        bin_width = self.offset_hz[1] - self.offset_hz[0]
        stride = int(round(self.line_spacing_hz / bin_width))
        if stride < 1 or abs(stride * bin_width - self.line_spacing_hz) > 1e-6 * self.line_spacing_hz:
            raise ModelError("record is not a whole number of pulse periods")
        centre = int(np.argmin(np.abs(self.offset_hz)))
        index = np.arange(centre % stride, len(self.offset_hz), stride)
        return self.frequency_hz[index], self.power_w[index]


def watts_to_dbm(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def train_spectrum(carrier_hz, amplitude_v, envelopes, step, leakage_v=0.0, load=LOAD_OHM):
    """Spectrum of z(t) = A * (the slots' envelopes laid end to end) + a, as v(t) into the load.

    Power of v at fc + f is |Z(f)|^2 / (2 N^2 R) per bin, with N the record's samples.
    """
    envelopes = np.asarray(envelopes, dtype=float)
    if envelopes.ndim != 2 or envelopes.shape[0] < 2:
        raise ModelError("need an envelope for each of at least two pulses")
    envelope = amplitude_v * envelopes.reshape(-1) + leakage_v
    count = len(envelope)
    transform = np.fft.fftshift(np.fft.fft(envelope))
    offset = np.fft.fftshift(np.fft.fftfreq(count, step))
    power = np.abs(transform) ** 2 / (2 * count ** 2 * load)
    period = envelopes.shape[1] * step
    return Spectrum(carrier_hz, offset, power, 1.0 / period)


def output_spectrum(parameters, pulses=PULSES, seed=SEED):
    envelopes, step = pulse_envelopes(parameters, pulses, seed)
    return train_spectrum(parameters.carrier_hz, parameters.amplitude_v, envelopes, step,
                          parameters.leakage_v)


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
