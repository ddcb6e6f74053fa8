import numpy as np
import pytest

from quietpulse import measure
from quietpulse.measure import MeasureError

from signals import STEP, burst_train, divided, growing_tank


def test_carrier_frequency():
    time = np.arange(0, 20e-9, STEP)
    tank = np.sin(2 * np.pi * 3.9e9 * time + 0.4)
    assert measure.carrier_frequency(time, tank, 2e-9, 18e-9) == pytest.approx(3.9e9, rel=1e-4)


def test_carrier_frequency_needs_crossings():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasureError):
        measure.carrier_frequency(time, np.zeros_like(time) + 0.1, 0, 20e-9)


@pytest.mark.parametrize("width", [0.8e-9, 1.0e-9, 1.25e-9])
def test_half_envelope_width(width):
    time, vdiff = burst_train(width=width)
    grid, env = measure.envelope(time, vdiff, 4e9)
    region = measure.last_pulse(grid, env, after=0.0)
    assert measure.half_envelope_width(grid, env, region) == pytest.approx(width, rel=0.03)


def test_width_is_of_the_last_pulse():
    time, first = burst_train(width=0.5e-9, starts=(10e-9,))
    _, second = burst_train(width=1.0e-9, starts=(42e-9,))
    grid, env = measure.envelope(time, first + second, 4e9)
    assert measure.half_envelope_width(grid, env, measure.last_pulse(grid, env, 0.0)) == pytest.approx(1.0e-9, rel=0.03)


def test_pulse_cut_by_the_record_end_is_skipped():
    time, vdiff = burst_train(width=1.0e-9, starts=(20e-9, 59.5e-9), stop=60e-9)
    grid, env = measure.envelope(time, vdiff, 4e9)
    start, _ = measure.last_pulse(grid, env, 0.0)
    assert start == pytest.approx(20e-9, abs=0.1e-9)


def test_pulse_figures():
    time, vdiff = burst_train(width=1.0e-9, amplitude=0.2, leakage=10 ** (-35 / 20))
    figures = measure.pulse_figures(time, vdiff, 4e9)
    assert figures["width"] == pytest.approx(1.0e-9, rel=0.03)
    assert figures["peak_to_peak"] == pytest.approx(0.4, rel=0.03)
    assert figures["leakage_db"] == pytest.approx(35.0, abs=1.0)


def test_pulse_figures_needs_a_gap_before_the_pulse():
    time, vdiff = burst_train(starts=(10e-9,), stop=30e-9)
    with pytest.raises(MeasureError):
        measure.pulse_figures(time, vdiff, 4e9)


def test_leakage_grows_as_the_gap_gets_cleaner():
    time, noisy = burst_train(leakage=10 ** (-25 / 20))
    _, clean = burst_train(leakage=10 ** (-45 / 20))
    assert measure.pulse_figures(time, noisy, 4e9)["leakage_db"] == pytest.approx(25.0, abs=1.0)
    assert measure.pulse_figures(time, clean, 4e9)["leakage_db"] == pytest.approx(45.0, abs=1.0)


def test_divide_ratio():
    time = np.arange(0, 100e-9, STEP)
    tank = np.sin(2 * np.pi * 4.0e9 * time)
    assert measure.divide_ratio(time, tank, divided(time, 4.0e9, 128), 0.6) == pytest.approx(128, abs=0.1)
    assert measure.divide_ratio(time, tank, divided(time, 4.0e9, 64), 0.6) == pytest.approx(64, abs=0.1)


def test_divide_ratio_needs_two_edges():
    time = np.arange(0, 20e-9, STEP)
    tank = np.sin(2 * np.pi * 4.0e9 * time)
    with pytest.raises(MeasureError):
        measure.divide_ratio(time, tank, divided(time, 4.0e9, 128), 0.6)


def test_square_frequency():
    time = np.arange(0, 100e-9, STEP)
    square = divided(time, 4.0e9, 128)
    assert measure.square_frequency(time, square, 0.6) == pytest.approx(31.25e6, rel=1e-3)


def test_average_power_sign_and_window():
    time = np.arange(0, 10e-9, STEP)
    voltage = np.full_like(time, 1.2)
    current = np.where(time < 5e-9, 0.02, 0.01)
    assert measure.average_power(time, voltage, current, 0, 4.9e-9) == pytest.approx(0.024)
    assert measure.average_power(time, voltage, current, 5.1e-9, 10e-9) == pytest.approx(0.012)


def test_startup_time():
    time, tank = growing_tank(tau=0.5e-9, delay=2e-9)
    # 0.9 = 1/(1+exp(-(t-2n)/0.5n)) at t = 2n + 0.5n ln 9
    expected = 2e-9 + 0.5e-9 * np.log(9)
    startup, final, _ = measure.startup_time(time, tank, 0.0)
    assert startup == pytest.approx(expected, abs=30e-12)
    assert final == pytest.approx(0.9, rel=1e-3)


def test_startup_time_needs_settled_amplitude():
    time, tank = growing_tank(tau=8e-9, delay=30e-9)
    with pytest.raises(MeasureError):
        measure.startup_time(time, tank, 0.0)
