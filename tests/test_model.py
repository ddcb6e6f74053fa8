import math

import numpy as np
import pytest

from quietpulse import model
from quietpulse.model import ModelError, Parameters

CARRIER = 4.0e9
PERIOD = model.DIVIDE_RATIO / CARRIER


def rectangle(width, leakage_db=200.0, jitter=0.0, carrier=CARRIER):
    return Parameters(carrier_hz=carrier, amplitude_v=0.2, width_s=width, rise_s=0.0, fall_s=0.0,
                      leakage_db=leakage_db, lead_jitter_s=jitter, trail_jitter_s=jitter)


def line_db(spectrum):
    frequency, power = spectrum.lines()
    return frequency - spectrum.carrier_hz, model.watts_to_dbm(power)


# rectangular envelope: -10 dB at 0.7377/T either side, first sidelobe 13.26 dB down

@pytest.mark.parametrize("width", [1.0e-9, 0.6e-9])
def test_rectangle_bandwidth(width):
    result = model.figures(model.output_spectrum(rectangle(width)))
    assert result.bandwidth_hz == pytest.approx(1.4754 / width, rel=0.005)
    assert result.centre_hz == pytest.approx(CARRIER, abs=2e6)


def test_rectangle_sidelobe():
    result = model.figures(model.output_spectrum(rectangle(1.0e-9)))
    assert result.sidelobe_db == pytest.approx(13.26, abs=0.1)


def test_edges_lower_the_sidelobe():
    shaped = Parameters(CARRIER, 0.2, 1.0e-9, 0.2e-9, 0.2e-9, 200.0, 0.0, 0.0)
    assert model.figures(model.output_spectrum(shaped)).sidelobe_db > 14.5


def test_gaussian_bandwidth():
    # exp(-t^2 / 2 sigma^2) has power exp(-(2 pi f sigma)^2), 10 dB down at f = sqrt(ln 10) / (2 pi sigma)
    sigma = 0.3e-9
    time, step = model.slot_times(PERIOD)
    envelopes = np.tile(model.gaussian(time, 0.25 * PERIOD, sigma), (64, 1))
    spectrum = model.train_spectrum(CARRIER, 0.2, envelopes, step)
    frequency, level = line_db(spectrum)
    low, high = model.band_edges(frequency, level)
    assert high - low == pytest.approx(math.sqrt(math.log(10)) / (math.pi * sigma), rel=0.005)
    assert low == pytest.approx(-high, rel=0.01)


def test_jitter_lowers_lines():
    # Gaussian jitter of both edges multiplies the mean spectrum by exp(-(2 pi f sigma)^2 / 2),
    # so the lines fall by exp(-(2 pi f sigma)^2), f counted from the carrier
    sigma = 150e-12
    clean_frequency, clean = line_db(model.output_spectrum(rectangle(1.0e-9), pulses=4096))
    _, jittered = line_db(model.output_spectrum(rectangle(1.0e-9, jitter=sigma), pulses=4096))
    band = (np.abs(clean_frequency) > 0.35e9) & (np.abs(clean_frequency) < 0.65e9)
    expected = 10 * np.log10(np.exp(-(2 * math.pi * clean_frequency[band] * sigma) ** 2))
    assert np.mean(jittered[band] - clean[band]) == pytest.approx(np.mean(expected), abs=0.1)
    assert np.mean(expected) < -0.8


def test_leakage_line_at_carrier():
    # the carrier line is (A W / T + a) / 2 in amplitude, a = A 10^(-L/20)
    width = 1.0e-9
    frequency, clean = line_db(model.output_spectrum(rectangle(width)))
    _, leaky = line_db(model.output_spectrum(rectangle(width, leakage_db=30.0)))
    at_carrier = np.argmin(np.abs(frequency))
    rise = 20 * math.log10(1 + 10 ** (-30 / 20) * PERIOD / width)
    assert leaky[at_carrier] - clean[at_carrier] == pytest.approx(rise, abs=0.01)
    assert np.max(np.abs(np.delete(leaky - clean, at_carrier))) < 1e-6


def test_line_power_into_load():
    # a continuous carrier of peak A into 100 ohm gives A^2 / 200 W in its line
    time, step = model.slot_times(PERIOD)
    spectrum = model.train_spectrum(CARRIER, 0.2, np.ones((8, len(time))), step)
    frequency, power = spectrum.lines()
    assert power.max() == pytest.approx(0.2 ** 2 / 200, rel=1e-9)
    assert frequency[np.argmax(power)] == pytest.approx(CARRIER)


def test_comb_peak_above_noise_like():
    result = model.figures(model.output_spectrum(rectangle(1.0e-9)))
    assert result.peak_dbm_per_mhz - result.noise_like_dbm_per_mhz == pytest.approx(
        10 * math.log10(CARRIER / model.DIVIDE_RATIO / 1e6), abs=0.01)


def test_fewer_pulses_same_bandwidth():
    few = model.figures(model.output_spectrum(rectangle(1.0e-9), pulses=1000))
    many = model.figures(model.output_spectrum(rectangle(1.0e-9), pulses=2000))
    assert few.bandwidth_hz == pytest.approx(many.bandwidth_hz, rel=1e-3)


# one recorded pulse, as the transistor run gives it

def test_recorded_pulse_bandwidth():
    sigma = 0.3e-9
    time = np.arange(0, 20e-9, 1e-12)
    value = 0.2 * np.exp(-0.5 * ((time - 8e-9) / sigma) ** 2) * np.cos(2 * math.pi * CARRIER * time)
    bandwidth, low, high = model.pulse_bandwidth(time, value)
    assert bandwidth == pytest.approx(math.sqrt(math.log(10)) / (math.pi * sigma), rel=0.005)
    assert 0.5 * (low + high) == pytest.approx(CARRIER, rel=0.002)


def test_recorded_pulse_needs_uniform_grid():
    time = np.sort(np.random.default_rng(1).uniform(0, 10e-9, 5000))
    with pytest.raises(ModelError):
        model.pulse_bandwidth(time, np.cos(2 * math.pi * CARRIER * time))


# sidelobe search picks the higher side, whichever it is

def lobes(upper_boost_db):
    frequency = np.linspace(-3e9, 3e9, 601)
    level = 10 * np.log10(np.maximum(np.sinc(frequency * 1e-9) ** 2, 1e-12))
    level = np.where(frequency > 0, level + upper_boost_db * (np.abs(frequency) > 1e9), level)
    return frequency, level


def test_sidelobe_higher_side_upper():
    frequency, level = lobes(3.0)
    assert model.first_sidelobe_db(frequency, level) == pytest.approx(13.26 - 3.0, abs=0.05)


def test_sidelobe_higher_side_lower():
    frequency, level = lobes(3.0)
    assert model.first_sidelobe_db(-frequency[::-1], level[::-1]) == pytest.approx(13.26 - 3.0, abs=0.05)


def test_band_needs_both_edges():
    frequency = np.linspace(0, 1e9, 101)
    with pytest.raises(ModelError):
        model.band_edges(frequency, -frequency / 1e8)


# ramp jitter from a current noise density

def test_white_ramp_jitter():
    frequency = np.geomspace(1e3, 1e11, 300)
    density, current, window = 4e-24, 150e-6, 1.0e-9
    assert model.ramp_jitter(frequency, np.full_like(frequency, density), current, window) == pytest.approx(
        math.sqrt(density * window / 2) / current, rel=0.01)


def test_slow_ramp_noise_counts_whole_window():
    # noise far below 1/window shifts the whole ramp: sigma = sqrt(S df) window / I
    frequency = np.geomspace(1e3, 1e11, 300)
    density = np.where(frequency < 1e6, 1e-20, 1e-40)
    jitter = model.ramp_jitter(frequency, density, 100e-6, 1e-9)
    assert jitter == pytest.approx(math.sqrt(1e-20 * 1e6) * 1e-9 / 100e-6, rel=0.05)


@pytest.mark.parametrize("frequency, density, current", [
    ([1e3, 1e3, 1e4], [1e-24] * 3, 1e-4),
    ([1e3, 1e4, 1e5], [1e-24, -1e-24, 1e-24], 1e-4),
    ([1e3, 1e4, 1e5], [1e-24, float("nan"), 1e-24], 1e-4),
    ([1e3, 1e4, 1e5], [1e-24] * 3, 0.0),
])
def test_garbled_noise_fails(frequency, density, current):
    with pytest.raises(ModelError):
        model.ramp_jitter(frequency, density, current, 1e-9)


# parameters

GOOD = {"carrier_hz": 4.0e9, "amplitude_v": 0.19, "width_s": 1.0e-9, "rise_s": 90e-12, "fall_s": 110e-12,
        "leakage_db": 77.0, "lead_jitter_s": 0.0, "trail_jitter_s": 300e-15}


def test_parameters_from_figures():
    parameters = Parameters.from_figures(GOOD)
    assert parameters.period_s == pytest.approx(32e-9)
    assert parameters.leakage_v == pytest.approx(0.19 * 10 ** (-77 / 20))


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_parameter_fails(name):
    figures = dict(GOOD)
    del figures[name]
    with pytest.raises(ModelError, match=name):
        Parameters.from_figures(figures)


@pytest.mark.parametrize("name, value", [
    ("width_s", "1n"), ("carrier_hz", float("nan")), ("leakage_db", None), ("amplitude_v", True),
    ("width_s", -1e-9), ("rise_s", -1e-12), ("trail_jitter_s", float("inf")),
    ("rise_s", 2.0e-9), ("width_s", 20e-9),
])
def test_garbled_parameter_fails(name, value):
    figures = dict(GOOD)
    figures[name] = value
    with pytest.raises(ModelError):
        Parameters.from_figures(figures)


def test_record_must_hold_whole_periods():
    time, step = model.slot_times(PERIOD)
    spectrum = model.train_spectrum(CARRIER, 0.2, np.ones((4, len(time))), step)
    spectrum.line_spacing_hz *= 1.01
    with pytest.raises(ModelError):
        spectrum.lines()
