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


# polarity

def test_prbs9_period_and_balance():
    signs = model.prbs9(2 * model.PRBS_PULSES)
    period = signs[:model.PRBS_PULSES]
    assert np.array_equal(period, signs[model.PRBS_PULSES:])
    assert np.count_nonzero(period == -1) == 256 and np.count_nonzero(period == 1) == 255
    # a maximal sequence repeats only after its whole period
    assert not any(np.array_equal(period, np.roll(period, shift)) for shift in range(1, model.PRBS_PULSES))


@pytest.mark.parametrize("seed", [0, 512, -1, True, 1.5])
def test_prbs9_garbled_seed_fails(seed):
    with pytest.raises(ModelError):
        model.prbs9(seed=seed)


@pytest.mark.parametrize("polarity", [
    [1, -1, 0, 1], [1, -1, 0.5, 1], [1, -1, 2, 1], [1, -1, float("nan"), 1], [1, True, -1, 1],
    [1, "1", -1, 1], [1, -1, 1], [1, -1, 1, 1, -1], [1, -1, None, 1],
])
def test_garbled_polarity_fails(polarity):
    with pytest.raises(ModelError):
        model.polarity_signs(polarity, 4)


def test_all_positive_polarity_is_the_comb():
    parameters = rectangle(1.0e-9, leakage_db=30.0)
    plain = model.output_spectrum(parameters)
    positive = model.output_spectrum(parameters, polarity=np.ones(model.PULSES))
    assert np.allclose(positive.power_w, plain.power_w, rtol=1e-12, atol=0)
    assert np.allclose(positive.amplitude, plain.amplitude, rtol=1e-12, atol=0)


def test_alternating_polarity_moves_lines_by_half_the_rate():
    parameters = rectangle(1.0e-9)
    comb = model.output_spectrum(parameters, pulses=64)
    alternate = model.output_spectrum(parameters, pulses=64, polarity=np.tile([1, -1], 32))
    rate = CARRIER / model.DIVIDE_RATIO
    bin_width = comb.offset_hz[1] - comb.offset_hz[0]
    carrier = int(np.argmin(np.abs(comb.offset_hz)))
    half = int(round(0.5 * rate / bin_width))
    # nothing left on the comb, the carrier included
    assert alternate.power_w[carrier] < 1e-15 * comb.power_w[carrier]
    assert alternate.power_w[carrier + 2 * half] < 1e-15 * comb.power_w[carrier + 2 * half]
    # a line halfway between the comb's, at the level of the pulse's spectrum there
    frequency = np.abs(comb.offset_hz[carrier + half])
    expected = comb.power_w[carrier] * np.sinc(frequency * 1.0e-9) ** 2
    assert alternate.power_w[carrier + half] == pytest.approx(expected, rel=0.01)
    assert alternate.power_w[carrier - half] == pytest.approx(expected, rel=0.01)
    assert alternate.power_w.sum() == pytest.approx(comb.power_w.sum(), rel=1e-9)


def test_random_polarity_lowers_peak_density():
    # a line's power spreads evenly over the 31.25 MHz between lines
    parameters = rectangle(1.0e-9)
    comb = model.output_spectrum(parameters)
    spread = model.output_spectrum(parameters, pulses=model.PRBS_PULSES, polarity=model.prbs9())
    _, comb_level = model.bands(*model.real_output(comb))
    _, spread_level = model.bands(*model.real_output(spread))
    assert comb_level.max() - spread_level.max() == pytest.approx(
        10 * math.log10(CARRIER / model.DIVIDE_RATIO / 1e6), abs=0.5)


def test_polarity_leaves_the_leakage_line():
    # a = A 10^(-L/20) stays one line at the carrier, a^2 / 2R
    parameters = rectangle(1.0e-9, leakage_db=30.0)
    spread = model.output_spectrum(parameters, pulses=model.PRBS_PULSES, polarity=model.prbs9())
    carrier = int(np.argmin(np.abs(spread.offset_hz)))
    assert spread.power_w[carrier] == pytest.approx(parameters.leakage_v ** 2 / 200, rel=0.01)
    assert spread.power_w[carrier] > 100 * spread.power_w[carrier + 1]


# real output, both halves

def direct_lines(width, edge, frequencies, amplitude=0.2):
    """Lines of v(t) = A e(t) cos(2 pi fc t) over one period, from a dense record of the real signal."""
    count = 2 ** 17
    time = (np.arange(count) + 0.5) * PERIOD / count
    envelope = model.trapezoid(time, PERIOD / count, 0.25 * PERIOD, 0.25 * PERIOD + width, edge, edge)
    value = amplitude * envelope * np.cos(2 * math.pi * CARRIER * time)
    coefficient = np.fft.rfft(value) / count
    index = np.round(np.asarray(frequencies) * PERIOD).astype(int)
    return 2 * np.abs(coefficient[index]) ** 2 / 100


def test_real_output_adds_the_mirror_half():
    # half-integer gigahertz from the carrier, clear of the 1 ns pulse's nulls
    frequencies = np.array([1.125e9, 1.375e9, 1.5e9, 2.5e9, 5.5e9, 6.5e9, 10.5e9, 11.5e9])
    parameters = Parameters(CARRIER, 0.2, 1.0e-9, 0.2e-9, 0.2e-9, 200.0, 0.0, 0.0)
    frequency, power = model.real_output(model.output_spectrum(parameters, pulses=8))
    index = [int(np.argmin(np.abs(frequency - f))) for f in frequencies]
    expected = direct_lines(1.0e-9, 0.2e-9, frequencies)
    # the 40 GS/s grid aliases a little far from the carrier, 60 dB below the peak
    tolerance = np.where(frequencies < 10e9, 0.05, 0.6)
    assert np.all(np.abs(10 * np.log10(power[index] / expected)) < tolerance)
    # without the mirror, 1.375 GHz would be off by more than a decibel
    main_only = model.output_spectrum(parameters, pulses=8)
    alone = main_only.power_w[np.argmin(np.abs(main_only.frequency_hz - 1.375e9))]
    assert abs(10 * math.log10(alone / expected[1])) > 1.0


def test_real_output_needs_the_mirror_in_the_record():
    parameters = rectangle(1.0e-9)
    envelopes, step = model.pulse_envelopes(parameters, pulses=4, sample_rate=20e9)
    spectrum = model.train_spectrum(CARRIER, 0.2, envelopes, step)
    with pytest.raises(ModelError):
        model.real_output(spectrum)


# a recorded pulse

def recorded_record(width=1.0e-9, edge=0.2e-9, phase=0.7, periods=2):
    time = np.arange(0.0, periods * PERIOD, 1e-12)
    envelope = sum(model.trapezoid(time, 1e-12, (k + 0.25) * PERIOD, (k + 0.25) * PERIOD + width, edge, edge)
                   for k in range(periods))
    return time, 0.2 * envelope * np.cos(2 * math.pi * CARRIER * time + phase)


def test_recorded_envelope_of_a_known_pulse():
    time, value = recorded_record()
    slot, envelope, step = model.recorded_envelope(time, value, CARRIER, PERIOD)
    expected = 0.2 * model.trapezoid(slot, step, 0.25 * PERIOD, 0.25 * PERIOD + 1.0e-9, 0.2e-9, 0.2e-9)
    # the band limit rings a little at the trapezoid's corners
    assert np.max(np.abs(np.abs(envelope) - expected)) < 0.03 * 0.2
    top = np.abs(slot - (0.25 * PERIOD + 0.5e-9)) < 0.3e-9
    assert np.allclose(np.abs(envelope[top]), 0.2, rtol=0.015)
    assert np.allclose(np.angle(envelope[top]), 0.7, atol=0.01)


def test_recorded_train_matches_the_trapezoid_model():
    # the model's carrier starts each slot at zero phase, and the mirror's sum depends on it
    time, value = recorded_record(phase=0.0)
    _, envelope, step = model.recorded_envelope(time, value, CARRIER, PERIOD)
    recorded = model.recorded_train(CARRIER, envelope, step, 0.0, model.prbs9())
    parameters = Parameters(CARRIER, 0.2, 1.0e-9, 0.2e-9, 0.2e-9, 200.0, 0.0, 0.0)
    modelled = model.output_spectrum(parameters, pulses=model.PRBS_PULSES, polarity=model.prbs9())
    centres, recorded_level = model.bands(*model.real_output(recorded))
    _, modelled_level = model.bands(*model.real_output(modelled))
    # the band limit of the recorded envelope shows only far out, near the nulls
    compared = (centres < 7e9) & (modelled_level > modelled_level.max() - 40)
    assert np.max(np.abs(recorded_level - modelled_level)[compared]) < 0.05
    assert recorded_level.max() == pytest.approx(modelled_level.max(), abs=0.05)


def test_recorded_envelope_needs_a_whole_period():
    time, value = recorded_record(periods=1)
    with pytest.raises(ModelError):
        model.recorded_envelope(time, value, CARRIER, 1e-9)
    with pytest.raises(ModelError):
        model.recorded_envelope(time[:-1], value, CARRIER, 0.0)
    with pytest.raises(ModelError):
        model.recorded_envelope(time, np.where(time > 5e-9, np.nan, value), CARRIER, 0.0)


def test_random_polarity_density_of_a_rectangle():
    # P(f) near fc is (A W / 2) sinc((f - fc) W), so 2 |P|^2 / (T R) per hertz at fc
    width = 1.0e-9
    time = np.arange(0.0, 10e-9, 1e-12)
    value = 0.2 * ((time >= 4e-9) & (time < 4e-9 + width)) * np.cos(2 * math.pi * CARRIER * time)
    centres, level = model.random_polarity_density(time, value, PERIOD)
    expected = model.watts_to_dbm(2 * (0.2 * width / 2) ** 2 / (PERIOD * 100) * 1e6)
    assert level[np.argmin(np.abs(centres - CARRIER))] == pytest.approx(expected, abs=0.05)
    assert centres[0] == pytest.approx(0.5e9) and centres[-1] == pytest.approx(12e9)


def test_random_polarity_density_needs_a_period():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(ModelError):
        model.random_polarity_density(time, np.cos(2 * math.pi * CARRIER * time), 0.0)


# emission mask

MASK_CENTRES = np.arange(500, 12001) * 1e6


def flat(level=-90.0, bumps=()):
    spectrum = np.full(len(MASK_CENTRES), level)
    for frequency, value in bumps:
        spectrum[np.argmin(np.abs(MASK_CENTRES - frequency))] = value
    return MASK_CENTRES, spectrum


def test_mask_margin_found_where_it_falls():
    worst = model.worst_margin(model.mask_margins(*flat(bumps=[(1.3e9, -70.0)])))
    assert worst.margin_db == pytest.approx(-5.3, abs=1e-9)
    assert worst.frequency_hz == pytest.approx(1.3e9)
    assert worst.limit_dbm == -75.3


def test_mask_margin_positive_when_under():
    worst = model.worst_margin(model.mask_margins(*flat(bumps=[(5e9, -45.0)])))
    assert worst.margin_db == pytest.approx(3.7, abs=1e-9)
    assert worst.frequency_hz == pytest.approx(5e9)


@pytest.mark.parametrize("low_band, high_band, expected", [
    (-78.0, -39.0, (-2.3, 6e9)),
    (-72.0, -40.0, (-3.3, 1.2e9)),
])
def test_mask_worst_band_in_either_order(low_band, high_band, expected):
    margins = model.mask_margins(*flat(bumps=[(1.2e9, low_band), (6e9, high_band)]))
    worst = model.worst_margin(margins)
    assert (worst.margin_db, worst.frequency_hz) == pytest.approx(expected)
    assert margins[0].margin_db == pytest.approx(-75.3 - low_band)
    assert margins[3].margin_db == pytest.approx(-41.3 - high_band)


def test_mask_band_on_a_step_takes_the_lower_limit():
    # the band centred on 1.61 GHz reaches into 0.96 to 1.61 GHz
    margins = model.mask_margins(*flat(bumps=[(1.61e9, -60.0)]))
    assert margins[0].margin_db == pytest.approx(-15.3)
    assert margins[0].frequency_hz == pytest.approx(1.61e9)


@pytest.mark.parametrize("centres, level", [
    (MASK_CENTRES[:5000], np.full(5000, -90.0)),
    (MASK_CENTRES[1000:], np.full(len(MASK_CENTRES) - 1000, -90.0)),
    (MASK_CENTRES, np.full(len(MASK_CENTRES) - 1, -90.0)),
    (MASK_CENTRES, np.where(MASK_CENTRES == 2e9, np.nan, -90.0)),
    (MASK_CENTRES[::-1], np.full(len(MASK_CENTRES), -90.0)),
    (MASK_CENTRES[::2], np.full(len(MASK_CENTRES[::2]), -90.0)),
    ([], []),
])
def test_garbled_mask_input_fails(centres, level):
    with pytest.raises(ModelError):
        model.mask_margins(centres, level)
