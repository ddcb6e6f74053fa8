import numpy as np
import pytest

from quietpulse import polaritybench
from quietpulse.measure import MeasureError
from quietpulse.waveform import WaveformError, read_table

STEP = 10e-12
VDD = 1.2


def test_schedule_is_centred_on_the_given_edge():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    edges = polaritybench.polarity_schedule(50.3e-9, offsets, period=32e-9)
    assert [level for _, level in edges] == [1, 0, 1, 0, 1, 0]
    assert edges[0][0] == pytest.approx(50.3e-9 - 100e-12)
    assert edges[1][0] == pytest.approx(50.3e-9 + 32e-9)
    assert edges[2][0] == pytest.approx(50.3e-9 + 2 * 32e-9 + 100e-12)
    assert edges[5][0] == pytest.approx(50.3e-9 + 5 * 32e-9 - 100e-12)


@pytest.mark.parametrize("count", [2, 3])
def test_schedule_tries_every_offset_both_ways(count):
    offsets = np.arange(count) * 50e-12
    edges = polaritybench.polarity_schedule(0.0, offsets, period=32e-9)
    tried = sorted((round((time - index * 32e-9) * 1e12), level) for index, (time, level) in enumerate(edges))
    assert tried == sorted((round(offset * 1e12), level) for offset in offsets for level in (0, 1))


def test_default_sweep_is_symmetric_and_fine_near_the_edge():
    edges = polaritybench.polarity_schedule(50.3e-9)
    offsets = np.array([time - 50.3e-9 - index * polaritybench.SQUARE_PERIOD for index, (time, _) in enumerate(edges)])
    assert len(edges) == 58
    assert offsets.min() == pytest.approx(-300e-12)
    assert offsets.max() == pytest.approx(300e-12)
    assert offsets.mean() == pytest.approx(0.0, abs=1e-15)
    near = np.sort(offsets[:29][np.abs(offsets[:29]) < 105e-12])
    assert np.diff(near) == pytest.approx(np.full(20, 10e-12))


def sweep(rise_point, fall_point, centre=-400e-12):
    """Rising and falling POL edges about centre, each taken when it comes before its own sampling point."""
    offsets = centre + polaritybench.OFFSETS
    return ([(offset, True, offset < rise_point) for offset in offsets]
            + [(offset, False, offset < fall_point) for offset in offsets])


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_from_a_sweep(order):
    # the rising POL needs 433 ps before DIVOUT falls, the falling one 377 ps
    (setup, hold), rise, fall = polaritybench.setup_hold(sweep(-433e-12, -377e-12)[::order], -400e-12)
    assert setup == pytest.approx(440e-12)
    assert hold == pytest.approx(-370e-12)
    assert rise == pytest.approx((440e-12, -430e-12))
    assert fall == pytest.approx((380e-12, -370e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_with_the_directions_swapped(order):
    (setup, hold), rise, fall = polaritybench.setup_hold(sweep(-377e-12, -433e-12)[::order], -400e-12)
    assert setup == pytest.approx(440e-12)
    assert hold == pytest.approx(-370e-12)
    assert rise == pytest.approx((380e-12, -370e-12))
    assert fall == pytest.approx((440e-12, -430e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_after_the_edge(order):
    (setup, hold), _, _ = polaritybench.setup_hold(sweep(123e-12, 157e-12, centre=100e-12)[::order], 100e-12)
    assert setup == pytest.approx(-120e-12)
    assert hold == pytest.approx(160e-12)


def flipped(results, offset, rising):
    """The results with the edge at offset in one direction given the other answer."""
    return [(value, direction, taken != (abs(value - offset) < 1e-15 and direction == rising))
            for value, direction, taken in results]


def test_unsteady_window_comes_out_wider():
    # a rising edge after its point taken, one before it refused
    results = flipped(flipped(sweep(-433e-12, -377e-12), -420e-12, True), -450e-12, True)
    (setup, hold), rise, _ = polaritybench.setup_hold(results, -400e-12)
    assert rise == pytest.approx((460e-12, -410e-12))
    assert (setup, hold) == pytest.approx((460e-12, -370e-12))


def test_offset_with_both_answers_counts_on_neither_side():
    offsets = np.array([-20e-12, -10e-12, -10e-12, 0.0])
    for taken in ([True, True, False, False], [True, False, True, False]):
        setup, hold = polaritybench.direction_bounds(offsets, np.array(taken))
        assert (setup, hold) == pytest.approx((20e-12, 0.0))


@pytest.mark.parametrize("rise_point, fall_point, message", [
    (-2e-9, -377e-12, "no rising POL edge of the sweep was taken"),
    (-433e-12, 2e-9, "every falling POL edge"),
])
def test_empty_side_fails(rise_point, fall_point, message):
    with pytest.raises(MeasureError, match=message):
        polaritybench.setup_hold(sweep(rise_point, fall_point), -400e-12)


def test_missing_direction_fails():
    results = [result for result in sweep(-433e-12, -377e-12) if result[1]]
    with pytest.raises(MeasureError, match="no falling POL edge in the sweep"):
        polaritybench.setup_hold(results, -400e-12)


@pytest.mark.parametrize("offset, rising, message", [
    (-700e-12, False, "before the sampling estimate were not taken"),
    (-100e-12, True, "after the sampling estimate were taken"),
])
def test_far_edges_that_disagree_fail(offset, rising, message):
    results = flipped(sweep(-433e-12, -377e-12), offset, rising)
    with pytest.raises(MeasureError, match=message):
        polaritybench.setup_hold(results, -400e-12)


def test_sweep_that_falls_short_fails():
    results = [result for result in sweep(-433e-12, -377e-12) if result[0] < -160e-12]
    with pytest.raises(MeasureError, match="does not reach"):
        polaritybench.setup_hold(results, -400e-12)


def test_no_results_fail():
    with pytest.raises(MeasureError):
        polaritybench.setup_hold([], -400e-12)


def probe_table(lead=300e-12, stop=60e-9):
    """SQ falling lead before DIVOUT, DIVOUT falling at 18.9 and 50.9 ns."""
    time = np.arange(0, stop, STEP)
    divout = np.where(((time - 2.9e-9) % 32e-9) < 16e-9, VDD, 0.0)
    square = np.where(((time - 2.9e-9 + lead) % 32e-9) < 16e-9, VDD, 0.0)
    return {"time": time, "v(divout)": divout, "v(sq)": square}


def test_probe_finds_the_second_fall_and_the_lead_of_sq():
    divout_fall, square_fall = polaritybench.probe_edges(probe_table(), VDD)
    assert divout_fall == pytest.approx(50.9e-9, abs=STEP)
    assert divout_fall - square_fall == pytest.approx(300e-12, abs=STEP)


def test_probe_needs_two_falls():
    with pytest.raises(MeasureError, match="need two"):
        polaritybench.probe_edges(probe_table(stop=40e-9), VDD)


def test_probe_refuses_an_sq_far_from_divout():
    with pytest.raises(MeasureError, match="SQ falls"):
        polaritybench.probe_edges(probe_table(lead=5e-9), VDD)


def test_probe_refuses_a_missing_column():
    table = probe_table()
    del table["v(sq)"]
    with pytest.raises(WaveformError):
        polaritybench.probe_edges(table, VDD)


def test_probe_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(WaveformError):
        polaritybench.probe_edges(read_table(tmp_path / "probe.txt"), VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(divout) v(sq)\n0 1.2 1.2\n1e-12 1.2\n2e-12 1.2 x\n")
    with pytest.raises(WaveformError):
        polaritybench.probe_edges(read_table(garbled), VDD)


def test_probe_deck_holds_pol_and_saves_sq():
    probe = polaritybench.deck("* header", "/run/cells.spice", "/project", 1.2, [], 54e-9, "probe",
                               signals=("divout", "sq"))
    sweep_deck = polaritybench.deck("* header", "/run/cells.spice", "/project", 1.2,
                                    [(50e-9, 1), (82e-9, 0)], 120e-9, "polarity")
    assert "Vpol pol_source 0 0\n" in probe
    assert "wrdata probe.txt v(divout) v(sq)" in probe
    assert "Vpol pol_source 0 pwl(0 0 5e-08 0 5.005e-08 1.2 8.2e-08 1.2 8.205e-08 0)" in sweep_deck
    assert "wrdata polarity.txt v(divout) v(pol) v(bbp) v(bbn)" in sweep_deck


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
    assert [offset for offset, _, _ in results] == pytest.approx([-200e-12, 300e-12, -50e-12, 0.0], abs=12e-12)
    assert [rising for _, rising, _ in results] == [True, False, True, False]
    assert [taken for _, _, taken in results] == [True, False, True, True]


def test_taken_values_refuse_a_missing_pulse():
    time, divout, pol, bbp, bbn = synthetic(100e-12)
    with pytest.raises(MeasureError):
        polaritybench.taken_values(time, divout, pol, np.zeros_like(bbp), np.zeros_like(bbn), VDD)
