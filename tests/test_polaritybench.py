import numpy as np
import pytest

from quietpulse import polaritybench
from quietpulse.measure import MeasureError

STEP = 10e-12
VDD = 1.2


def test_schedule_alternates_and_tries_each_offset_both_ways():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    edges = polaritybench.polarity_schedule(offsets, first_fall=10e-9, period=32e-9)
    assert [level for _, level in edges] == [1, 0, 1, 0, 1, 0]
    assert edges[0][0] == pytest.approx(10e-9 + 32e-9 - 100e-12)
    assert edges[4][0] == pytest.approx(10e-9 + 5 * 32e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_from_a_sweep(order):
    offsets = np.arange(-300e-12, 301e-12, 50e-12)
    # taken up to 100 ps before the edge, no longer from 50 ps after it
    results = [(offset, offset <= -100e-12) for offset in offsets][::order]
    setup, hold = polaritybench.setup_hold(results)
    assert setup == pytest.approx(100e-12)
    assert hold == pytest.approx(-50e-12)


def test_setup_hold_needs_a_sweep_that_spans_the_edge():
    offsets = np.arange(-300e-12, 301e-12, 50e-12)
    with pytest.raises(MeasureError):
        polaritybench.setup_hold([(offset, True) for offset in offsets])


def synthetic(sample_delay):
    """DIVOUT falling every 32 ns from 18 ns, a flip-flop that samples POL sample_delay after each fall."""
    time = np.arange(0, 200e-9, STEP)
    phase = (time - 2e-9) % 32e-9
    divout = np.where(phase < 16e-9, VDD, 0.0)
    pol_edges = [18e-9 + 32e-9 * k + offset for k, offset in ((1, -200e-12), (2, 300e-12), (3, -50e-12), (4, 0.0))]
    levels = [1, 0, 1, 0]
    pol = np.zeros_like(time)
    for edge, level in zip(pol_edges, levels):
        pol[time >= edge] = level * VDD
    bbp, bbn = np.zeros_like(time), np.zeros_like(time)
    for k in range(1, 6):
        fall = 18e-9 + 32e-9 * (k - 1)
        held = np.interp(fall + sample_delay, time, pol) > VDD / 2
        pulse = (time > fall + 16e-9) & (time < fall + 17e-9)
        (bbn if held else bbp)[pulse] = 0.3
    return time, divout, pol, bbp, bbn


def test_taken_values_follow_the_sampling_point():
    results = polaritybench.taken_values(*synthetic(100e-12), VDD)
    # the edges fall between samples of the 10 ps grid
    assert [offset for offset, _ in results] == pytest.approx([-200e-12, 300e-12, -50e-12, 0.0], abs=12e-12)
    assert [taken for _, taken in results] == [True, False, True, True]


def test_taken_values_refuse_a_missing_pulse():
    time, divout, pol, bbp, bbn = synthetic(100e-12)
    with pytest.raises(MeasureError):
        polaritybench.taken_values(time, divout, pol, np.zeros_like(bbp), np.zeros_like(bbn), VDD)
