import numpy as np
import pytest

from quietpulse import measure
from quietpulse.measure import MeasureError

from signals import STEP, burst_train, divided, growing_tank, trapezoid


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


def test_divide_ratio_between_falling_edges():
    time = np.arange(0, 56e-9, STEP)
    tank = np.sin(2 * np.pi * 4.0e9 * time)
    square = divided(time, 4.0e9, 128)
    assert measure.divide_ratio(time, tank, square, 0.6, "fall") == pytest.approx(128, abs=0.1)
    with pytest.raises(MeasureError):
        measure.divide_ratio(time, tank, square, 0.6, "rise")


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
    assert measure.average_power(time, voltage, current, 5.1e-9, 9.9e-9) == pytest.approx(0.012)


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


def test_first_pulse_is_the_earlier_one():
    time, first = burst_train(width=0.8e-9, amplitude=0.1, starts=(10e-9,))
    _, second = burst_train(width=1.2e-9, amplitude=0.2, starts=(42e-9,))
    pulse = measure.first_pulse(time, first + second, 4e9)
    assert pulse["start"] == pytest.approx(10e-9, abs=0.1e-9)
    assert pulse["width"] == pytest.approx(0.8e-9, rel=0.03)
    assert pulse["peak_to_peak"] == pytest.approx(0.2, rel=0.03)


def test_first_pulse_needs_a_pulse():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        measure.first_pulse(time, 1e-3 * np.sin(2 * np.pi * 4e9 * time), 4e9)


def test_moving_average_removes_the_ripple():
    time = np.arange(0, 20e-9, STEP)
    current = 0.02 + 0.005 * np.sin(2 * np.pi * 1e9 * time)
    grid, mean = measure.moving_average(time, current, 1e-9)
    assert grid[0] == pytest.approx(1e-9, abs=2e-12)
    assert np.allclose(mean, 0.02, atol=2e-5)


def test_settle_time_of_a_decaying_step():
    time = np.arange(0, 40e-9, STEP)
    value = 1.0 + 0.5 * np.exp(-time / 2e-9)
    # 0.5 exp(-t/2n) = 0.05 at t = 2n ln 10
    assert measure.settle_time(time, value, 1.0, 0.05) == pytest.approx(2e-9 * np.log(10), abs=10e-12)
    # an undershoot settles from below the same way
    assert measure.settle_time(time, 2.0 - value, 1.0, 0.05) == pytest.approx(2e-9 * np.log(10), abs=10e-12)


def test_settle_time_skips_excluded_spans():
    time = np.arange(0, 40e-9, STEP)
    value = np.where((time > 20e-9) & (time < 21e-9), 1.5, 1.0)
    value[time < 3e-9] = 0.5
    assert measure.settle_time(time, value, 1.0, 0.05) == pytest.approx(21e-9, abs=10e-12)
    assert measure.settle_time(time, value, 1.0, 0.05, [(19e-9, 23e-9)]) == pytest.approx(3e-9, abs=10e-12)


def test_settle_time_fails_when_still_moving():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 1.0 + time / 40e-9, 1.0, 0.05)


def test_overshoot():
    assert measure.overshoot(np.array([0.2, 1.3, 1.0, 1.0]), 1.0) == pytest.approx(0.3)
    assert measure.overshoot(np.array([0.2, 0.9, 1.0]), 1.0) == 0.0
    with pytest.raises(MeasureError):
        measure.overshoot(np.array([0.2, 0.9]), 0.0)


def polarity_pair(second_sign=-1.0, second_shift_deg=0.0, amplitudes=(0.2, 0.2), widths=(1.0e-9, 1.0e-9),
                  tank_phase=0.7):
    """Two bursts on a 4 GHz carrier, the second with its own sign, phase, amplitude and width."""
    time = np.arange(0.0, 72e-9, STEP)
    carrier = 2 * np.pi * 4.0e9 * time
    first = amplitudes[0] * trapezoid(time, 33e-9, widths[0], 100e-12) * np.sin(carrier)
    shift = np.radians(second_shift_deg)
    second = second_sign * amplitudes[1] * trapezoid(time, 65e-9, widths[1], 100e-12) * np.sin(carrier + shift)
    tank = 0.9 * np.sin(carrier + tank_phase)
    return time, first + second, tank


def test_polarity_inverted_pulse_reads_180_degrees():
    time, vdiff, tank = polarity_pair()
    figures = measure.polarity_figures(time, vdiff, tank, 4.0e9)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.5)
    assert figures["amplitude_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["width"] == pytest.approx(0.0, abs=5e-12)


def test_polarity_same_sign_reads_zero_degrees():
    time, vdiff, tank = polarity_pair(second_sign=1.0)
    phase = measure.polarity_figures(time, vdiff, tank, 4.0e9)["phase_deg"]
    assert min(phase, 360.0 - phase) < 0.5


@pytest.mark.parametrize("shift, expected", [(30.0, 210.0), (-30.0, 150.0)])
def test_polarity_phase_sign(shift, expected):
    time, vdiff, tank = polarity_pair(second_shift_deg=shift)
    assert measure.polarity_figures(time, vdiff, tank, 4.0e9)["phase_deg"] == pytest.approx(expected, abs=0.5)


def test_polarity_phase_is_against_the_tank():
    time, vdiff, tank = polarity_pair(tank_phase=2.5)
    assert measure.polarity_figures(time, vdiff, tank, 4.0e9)["phase_deg"] == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("amplitudes", [(0.2, 0.18), (0.18, 0.2)])
def test_polarity_amplitude_step_either_order(amplitudes):
    time, vdiff, tank = polarity_pair(amplitudes=amplitudes)
    assert measure.polarity_figures(time, vdiff, tank, 4.0e9)["amplitude_db"] == pytest.approx(0.915, abs=0.03)


@pytest.mark.parametrize("widths", [(1.0e-9, 1.1e-9), (1.1e-9, 1.0e-9)])
def test_polarity_width_step_either_order(widths):
    time, vdiff, tank = polarity_pair(widths=widths)
    assert measure.polarity_figures(time, vdiff, tank, 4.0e9)["width"] == pytest.approx(0.1e-9, abs=5e-12)


def test_polarity_needs_two_pulses():
    time, vdiff, tank = polarity_pair(amplitudes=(0.2, 0.0))
    with pytest.raises(MeasureError):
        measure.polarity_figures(time, vdiff, tank, 4.0e9)


def test_mean_between_interpolates_the_ends():
    # a ramp sampled every 0.5 ns, averaged from 1.3 to 6.2 ns: its mid-value
    time = np.arange(0, 10.01e-9, 0.5e-9)
    ramp = time * 1e9
    assert measure.mean_between(time, ramp, 1.3e-9, 6.2e-9) == pytest.approx(3.75, rel=1e-9)
    assert measure.mean_between(time, ramp, 6.2e-9, 9.9e-9) == pytest.approx(8.05, rel=1e-9)


def test_mean_between_needs_the_record():
    time = np.arange(0, 10.01e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.mean_between(time, time, 2e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.mean_between(time, time, 5e-9, 4e-9)
