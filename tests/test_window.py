import numpy as np
import pytest

from quietpulse import measure, trimbench
from quietpulse.measure import MeasureError, Window
from quietpulse.model import ModelError
from quietpulse.trim import TrimError

from signals import STEP, strobed_common_mode, trapezoid

CARRIER = 4.0e9
RAMP = 1.5e-9
# common-mode ramps start at these times; 10 and 90% are 0.15 and 1.35 ns into each
WINDOWS = ((29e-9, 37e-9), (61e-9, 69e-9))


def record(stop=75e-9):
    return np.arange(0.0, stop, STEP)


def test_windows_of_a_known_common_mode():
    time = record()
    common_mode = strobed_common_mode(time, WINDOWS, ramp=RAMP) + 0.01 * np.sin(2 * np.pi * CARRIER * time)
    found = measure.common_mode_windows(time, common_mode, CARRIER)
    assert len(found) == 2
    for window, (fall, rise) in zip(found, WINDOWS):
        assert window.opening == pytest.approx(fall + 0.1 * RAMP, abs=5e-12)
        assert window.open == pytest.approx(fall + 0.9 * RAMP, abs=5e-12)
        assert window.closing == pytest.approx(rise + 0.1 * RAMP, abs=5e-12)
        assert window.closed == pytest.approx(rise + 0.9 * RAMP, abs=5e-12)
        assert window.step == pytest.approx(0.4, abs=1e-4)
        assert window.off_level == pytest.approx(1.2, abs=1e-4)


def test_window_closed_just_before_the_end():
    time = record(stop=71e-9)
    found = measure.common_mode_windows(time, strobed_common_mode(time, WINDOWS), CARRIER)
    assert found[-1].closed == pytest.approx(70.35e-9, abs=5e-12)


def test_window_cut_by_the_record_end_is_left_out():
    time = record(stop=72e-9)
    found = measure.common_mode_windows(time, strobed_common_mode(time, ((29e-9, 37e-9), (61e-9, 71.5e-9))),
                                        CARRIER)
    assert len(found) == 1
    assert found[0].opening == pytest.approx(29.15e-9, abs=5e-12)


def test_window_closing_at_the_end_has_no_closed_time():
    time = record(stop=70.3e-9)
    found = measure.common_mode_windows(time, strobed_common_mode(time, WINDOWS), CARRIER)
    assert found[-1].closed is None
    assert found[-1].closing == pytest.approx(69.15e-9, abs=5e-12)


@pytest.mark.parametrize("common_mode", [
    lambda time: np.where(time > 0.1e-9, 0.9, 1.2),  # tail on from EN to the end
    lambda time: np.full_like(time, 1.2),
    lambda time: 1.2 - 0.04 * np.sin(2 * np.pi * 31.25e6 * time),
], ids=["always on", "flat", "small wander"])
def test_record_without_a_window_fails(common_mode):
    time = record()
    with pytest.raises(MeasureError):
        measure.common_mode_windows(time, common_mode(time), CARRIER)


def test_garbled_common_mode_fails():
    time = record()
    common_mode = strobed_common_mode(time, WINDOWS)
    broken = common_mode.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        measure.common_mode_windows(time, broken, CARRIER)
    with pytest.raises(MeasureError):
        measure.common_mode_windows(time, common_mode[:-5], CARRIER)
    with pytest.raises(MeasureError):
        measure.common_mode_windows(time[::-1], common_mode, CARRIER)


def window(opening, closing, closed=None):
    return Window(opening, opening + 1.2e-9, closing, closing + 1.2e-9 if closed is None else closed, 1.2, 0.8)


def test_window_around_picks_the_pulses_own():
    windows = [window(29e-9, 37e-9), window(61e-9, 69e-9)]
    assert measure.window_around(windows, (66e-9, 67e-9)) is windows[1]
    assert measure.window_around(windows, (34e-9, 35e-9)) is windows[0]
    with pytest.raises(MeasureError):
        measure.window_around(windows, (45e-9, 46e-9))


def test_envelope_edges_at_ten_percent():
    grid = np.arange(0.0, 80e-9, 1e-12)
    # 50% points 66 and 67 ns apart, 300 ps linear edges: 10% 120 ps before and after them
    env = 0.2 * trapezoid(grid, 66e-9, 1.0e-9, 300e-12)
    rise, fall = measure.envelope_edges(grid, env, (66e-9, 67e-9))
    assert rise == pytest.approx(65.88e-9, abs=2e-12)
    assert fall == pytest.approx(67.12e-9, abs=2e-12)


def test_window_clearance_signs():
    lead, lag = measure.window_clearance((62.2e-9, 69e-9), 64e-9, 67e-9, 0.3e-9)
    assert lead == pytest.approx(64e-9 - 62.2e-9)
    assert lag == pytest.approx(69e-9 - 67e-9 - 0.3e-9)
    # a tail that settles after the envelope starts and leaves inside it
    lead, lag = measure.window_clearance((65.2e-9, 66e-9), 64e-9, 67e-9, 0.0)
    assert lead == pytest.approx(-1.2e-9)
    assert lag == pytest.approx(-1e-9)
    # a negative increase counts as none
    assert measure.window_clearance((62.2e-9, 69e-9), 64e-9, 67e-9, -0.3e-9)[1] == pytest.approx(2e-9)


def settled_record(shape=None):
    time = record()
    common_mode = strobed_common_mode(time, WINDOWS, ramp=RAMP)
    if shape is not None:
        common_mode = common_mode + shape(time)
    windows = measure.common_mode_windows(time, common_mode, CARRIER)
    return measure.smoothed(time, common_mode, 1.0 / CARRIER), windows[1]


def test_settled_span_of_linear_ramps():
    # ramps end at 62.5 ns and start at 69 ns, where 2% of the step is 8 mV
    (grid, level), window = settled_record()
    start, stop = measure.settled_span(grid, level, window, 65.88e-9, 67.12e-9)
    assert start == pytest.approx(62.5e-9, abs=0.05e-9)
    assert stop == pytest.approx(69.0e-9, abs=0.05e-9)


def test_settled_span_waits_for_an_overshoot():
    # 40 mV under the on level at the ramp's end, decaying with 1 ns; the band is 8 mV about its
    # 1.4 mV left at the envelope's rise, so the tail settles about 1.45 ns after the ramp
    def overshoot(time):
        return np.where(time > 62.5e-9, -0.04 * np.exp(-(time - 62.5e-9) / 1e-9), 0.0)
    (grid, level), window = settled_record(overshoot)
    start, _ = measure.settled_span(grid, level, window, 65.88e-9, 67.12e-9)
    left = 0.04 * np.exp(-(65.88 - 62.5))
    assert start == pytest.approx(62.5e-9 - 1e-9 * np.log((0.008 + left) / 0.04), abs=0.05e-9)


def test_settled_span_needs_a_step():
    (grid, level), window = settled_record()
    with pytest.raises(MeasureError):
        measure.settled_span(grid, np.full_like(level, 0.8), window, 65.88e-9, 67.12e-9)


def test_leakage_between_takes_the_largest_envelope():
    grid = np.arange(0.0, 10e-9, STEP)
    env = np.where((grid > 3e-9) & (grid < 4e-9), 2e-3, 1e-3)
    assert measure.leakage_between(grid, env, 0.4, 2e-9, 5e-9) == pytest.approx(20 * np.log10(0.2 / 2e-3))
    assert measure.leakage_between(grid, env, 0.4, 5e-9, 7e-9) == pytest.approx(20 * np.log10(0.2 / 1e-3))
    with pytest.raises(MeasureError):
        measure.leakage_between(grid, env, 0.4, 5e-9, 5.5e-9)


def bias_line(bump, dip, dip_at=70.5e-9):
    """0.47 V, 0.5 V 10 ns earlier, a bump inside the window at 64 ns and a dip after it."""
    time = record()
    value = np.where(time < 50e-9, 0.5, 0.47)
    value = value + bump * np.exp(-((time - 64e-9) / 0.3e-9) ** 2) + dip * np.exp(-((time - dip_at) / 0.3e-9) ** 2)
    return time, value


@pytest.mark.parametrize("bump, dip", [(0.03, -0.05), (0.05, -0.03)])
def test_line_deviation_takes_the_larger_either_way(bump, dip):
    time, value = bias_line(bump, dip)
    assert measure.line_deviation(time, value, window(61e-9, 69e-9)) == pytest.approx(0.05, abs=1e-4)


def test_line_deviation_stops_three_ns_after_the_window():
    # closed at 70.2 ns: a dip at 74 ns lies outside
    time, value = bias_line(0.01, -0.05, dip_at=74.5e-9)
    assert measure.line_deviation(time, value, window(61e-9, 69e-9)) == pytest.approx(0.01, abs=1e-4)


def test_line_deviation_needs_the_record_after_the_window():
    time, value = bias_line(0.01, -0.05)
    with pytest.raises(MeasureError):
        measure.line_deviation(time, value, window(61e-9, 69e-9, closed=73e-9))
    with pytest.raises(MeasureError):
        measure.line_deviation(time, value, Window(61e-9, 62e-9, 69e-9, None, 1.2, 0.8))
    with pytest.raises(MeasureError):
        measure.line_deviation(time, value[:-1], window(61e-9, 69e-9))


def stepped_tank(phase_deg=0.0, extra_hz=0.0, at=32e-9, stop=50e-9):
    """4 GHz tank that steps its phase, or runs extra_hz faster, from time at."""
    time = np.arange(0.0, stop, STEP)
    late = np.clip(time - at, 0.0, None)
    phase = 2 * np.pi * CARRIER * time + np.radians(phase_deg) * (time > at) + 2 * np.pi * extra_hz * late
    return time, 0.8 * np.sin(phase + 0.3)


@pytest.mark.parametrize("step", [5.0, -8.0])
def test_phase_step_of_a_tank(step):
    time, tank = stepped_tank(phase_deg=step)
    assert measure.phase_step(time, tank, 30e-9, 35e-9) == pytest.approx(abs(step), abs=0.05)


def test_phase_step_takes_the_largest_error():
    # 2 MHz faster from 32 ns: 360 * 2e6 * (41 - 32) ns = 6.48 degrees at the span's end
    time, tank = stepped_tank(extra_hz=2e6)
    assert measure.phase_step(time, tank, 30e-9, 35e-9) == pytest.approx(6.48, abs=0.05)


def test_phase_step_of_a_steady_tank_is_zero():
    time, tank = stepped_tank()
    assert measure.phase_step(time, tank, 30e-9, 35e-9) == pytest.approx(0.0, abs=0.02)


def test_phase_step_needs_its_spans():
    time, tank = stepped_tank()
    with pytest.raises(MeasureError):
        measure.phase_step(time, tank, 30e-9, 46e-9)
    with pytest.raises(MeasureError):
        measure.phase_step(time, tank, 4e-9, 10e-9)
    quiet = np.where(time > 36e-9, 0.0, tank)
    with pytest.raises(MeasureError):
        measure.phase_step(time, quiet, 30e-9, 35e-9)


def pair_record(first_headroom=0.12, second_headroom=0.08):
    """The first device carries more current before 66.5 ns and the second after it."""
    time = record()
    first_more = time < 66.5e-9
    ids_first = np.where(first_more, 8e-3, 2e-3)
    ids_second = np.where(first_more, 2e-3, 8e-3)
    vdsat = np.full_like(time, 0.25)
    # the quieter device sits at a lower vds, which must not count
    vds_first = np.where(first_more, 0.25 + first_headroom, 0.1)
    vds_second = np.where(first_more, 0.1, 0.25 + second_headroom)
    return time, (vds_first, vdsat, ids_first), (vds_second, vdsat, ids_second)


@pytest.mark.parametrize("headrooms", [(0.12, 0.08), (0.08, 0.12)])
def test_pair_headroom_of_the_conducting_device(headrooms):
    time, first, second = pair_record(*headrooms)
    assert measure.pair_headroom(time, 66e-9, 67e-9, first, second) == pytest.approx(0.08)
    assert measure.pair_headroom(time, 66e-9, 67e-9, second, first) == pytest.approx(0.08)


def test_pair_headroom_below_saturation_is_negative():
    time, first, second = pair_record(-0.05, 0.1)
    assert measure.pair_headroom(time, 66e-9, 67e-9, first, second) == pytest.approx(-0.05)


def test_pair_headroom_needs_its_inputs():
    time, first, second = pair_record()
    with pytest.raises(MeasureError):
        measure.pair_headroom(time, 80e-9, 81e-9, first, second)
    with pytest.raises(MeasureError):
        measure.pair_headroom(time, 66e-9, 67e-9, first, (second[0][:-1], second[1], second[2]))
    garbled = second[2].copy()
    garbled[5] = np.inf
    with pytest.raises(MeasureError):
        measure.pair_headroom(time, 66e-9, 67e-9, first, (second[0], second[1], garbled))


def line_dbm(frequency, power, at):
    return 10 * np.log10(power[np.argmin(np.abs(frequency - at))] / 1e-3)


def test_unsigned_lines_of_a_sine():
    # 0.2 V peak into 100 ohm is 0.2^2 / 200 W, -6.99 dBm
    time = np.arange(0.0, 70e-9, 1e-12)
    frequency, power = measure.unsigned_lines(time, 0.2 * np.sin(2 * np.pi * CARRIER * time), 32e-9, 2e-9, 34e-9)
    assert frequency[0] == pytest.approx(31.25e6)
    assert line_dbm(frequency, power, CARRIER) == pytest.approx(10 * np.log10(0.2 ** 2 / 200 / 1e-3), abs=0.01)
    assert 10 * np.log10(power.sum() / 1e-3) == pytest.approx(-6.99, abs=0.01)


def bursts(second_sign, amplitude=0.2, frequency=1.25e9, length=2.4e-9):
    """A burst at 30 ns and another 32 ns later, each a whole number of cycles."""
    time = np.arange(0.0, 75e-9, 2e-12)
    value = np.zeros_like(time)
    for start, sign in ((30e-9, 1.0), (62e-9, second_sign)):
        inside = (time >= start) & (time < start + length)
        value[inside] = sign * amplitude * np.sin(2 * np.pi * frequency * (time[inside] - start))
    return time, value


def test_unsigned_lines_of_a_repeated_burst():
    # (A L / 2T) in each sign of the line, 2 (A L / 2T)^2 / R in the real line
    time, value = bursts(+1.0)
    frequency, power = measure.unsigned_lines(time, value, 32e-9, 24e-9, 42.9e-9)
    expected = 2 * (0.2 * 2.4e-9 / (2 * 32e-9)) ** 2 / 100
    assert line_dbm(frequency, power, 1.25e9) == pytest.approx(10 * np.log10(expected / 1e-3), abs=0.05)


def test_unsigned_lines_cancel_an_inverted_burst():
    time, value = bursts(-1.0)
    _, power = measure.unsigned_lines(time, value, 32e-9, 24e-9, 42.9e-9)
    assert 10 * np.log10(power.max() / 1e-3) < -150


def test_unsigned_lines_hold_the_ends():
    # a level that does not move inside the span gives no line when held outside it
    time, value = bursts(-1.0)
    _, power = measure.unsigned_lines(time, value + 0.005, 32e-9, 24e-9, 42.9e-9)
    assert 10 * np.log10(power.max() / 1e-3) < -150


def test_unsigned_lines_need_a_period_after_the_span():
    time, value = bursts(+1.0)
    with pytest.raises(MeasureError):
        measure.unsigned_lines(time, value, 32e-9, 24e-9, 43.1e-9)
    with pytest.raises(MeasureError):
        measure.unsigned_lines(time, value, 32e-9, 30e-9, 24e-9)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.unsigned_lines(time, garbled, 32e-9, 24e-9, 42.9e-9)


def lines(levels):
    """Lines 31.25 MHz apart from 31.25 MHz to 13 GHz at -200 dBm, with some set to (hertz, dBm)."""
    frequency = np.arange(1, 417) * 31.25e6
    power = np.full_like(frequency, 1e-23)
    for at, dbm in levels:
        power[np.argmin(np.abs(frequency - at))] = 1e-3 * 10 ** (dbm / 10)
    return frequency, power


@pytest.mark.parametrize("low, high, margin, where", [
    (-80.0, -45.0, 3.7, 4.0e9),
    (-78.0, -40.0, -1.3, 4.0e9),
    (-70.0, -45.0, -5.3, 1.25e9),
])
def test_unsigned_margin_picks_the_worst_line(low, high, margin, where):
    frequency, power = lines([(1.25e9, low), (4.0e9, high)])
    found, at = trimbench.unsigned_margin(frequency, power)
    assert found == pytest.approx(margin, abs=1e-6)
    assert at == pytest.approx(where, abs=1e6)


def test_unsigned_margin_needs_lines_over_the_mask():
    frequency, power = lines([])
    keep = frequency < 10e9
    with pytest.raises(ModelError):
        trimbench.unsigned_margin(frequency[keep], power[keep])


@pytest.mark.parametrize("readings", [[(1, 0.85e-9), (6, 1.15e-9)], [(6, 1.15e-9), (1, 0.85e-9)]])
def test_width_increase_to_the_widest_code(readings):
    # fitted 0.97 ns at code 3: a measured 0.97 ns keeps the fit's step, 1.164 ns scales it by 1.2
    assert trimbench.width_increase(readings, 3, 0.97e-9) == pytest.approx(0.24e-9)
    assert trimbench.width_increase(readings, 3, 1.164e-9) == pytest.approx(0.288e-9)
    assert trimbench.width_increase(readings, 7, 1.2e-9) == 0.0


def test_width_increase_refuses_garbled_readings():
    with pytest.raises(TrimError):
        trimbench.width_increase([(1, 0.85e-9), (6, "1.15e-9")], 3, 1e-9)
    with pytest.raises(TrimError):
        trimbench.width_increase([(1, 0.85e-9)], 3, 1e-9)
    with pytest.raises(MeasureError):
        trimbench.width_increase([(1, 0.85e-9), (6, 1.15e-9)], 3, 0.0)


# the final run, made up

def final_table(windows=WINDOWS, nbias_bump=0.012, vbtail_bump=0.03, mismatch=0.0):
    """Two 1 ns pulses at 34 and 66 ns, the second inverted, in the driver's windows.

    mismatch puts that fraction of the common-mode step into the output.
    """
    time = record()
    carrier = np.sin(2 * np.pi * CARRIER * time)
    envelope = 0.19 * (trapezoid(time, 34e-9, 1.0e-9, 300e-12) - trapezoid(time, 66e-9, 1.0e-9, 300e-12))
    common_mode = strobed_common_mode(time, windows, ramp=RAMP)
    on = 1.2 - common_mode
    table = {
        "time": time, "tank": 0.9 * np.sin(2 * np.pi * CARRIER * time + 0.5),
        "out": envelope * carrier + mismatch * on, "cm": common_mode,
        "nbias": 0.47 + nbias_bump * np.exp(-((time - 30e-9) / 0.5e-9) ** 2),
        "vbtail": 0.5 - vbtail_bump * np.exp(-((time - 37.5e-9) / 0.5e-9) ** 2),
    }
    for device, sign in (("xpp", 1.0), ("xpn", -1.0)):
        swing = sign * envelope * carrier
        table[f"{device}_ids"] = 5e-3 * (1 + swing / 0.19)
        table[f"{device}_vds"] = 0.45 - 0.3 * swing / 0.19
        table[f"{device}_vdss"] = np.full_like(time, 0.1)
    return table


def test_window_figures_of_a_known_run():
    figures = trimbench.window_figures(final_table(), CARRIER, 0.2e-9, 0.38)
    # envelope 10% at 65.88 and 67.12 ns; the common mode is within a tenth of its step from 62.35 ns
    # to 69.15 ns, and within 2% from 62.5 ns
    assert figures["window_open_ns"] == pytest.approx(65.88 - 62.35, abs=0.05)
    assert figures["window_close_ns"] == pytest.approx(69.15 - 67.12 - 0.2, abs=0.05)
    assert figures["window_settle_ns"] == pytest.approx(65.88 - 62.5, abs=0.05)
    # the envelope filter's own tail 1 ns before a clean pulse
    assert figures["leakage_on_db"] > 50
    assert figures["cm_step_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["nbias_window_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["vbtail_window_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["phase_window_deg"] == pytest.approx(0.0, abs=0.05)
    # at the pulse's top the conducting side's vds falls to 0.15 V, 0.05 V over its vdsat
    assert figures["pair_headroom_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["unsigned_margin_db"] > 100


def test_window_figures_count_a_differential_step():
    # 2 mV of the 0.4 V step left differential: lines below 1 GHz, so the margin falls in 0.96 to 1.61 GHz
    clean = trimbench.window_figures(final_table(), CARRIER, 0.0, 0.38)["unsigned_margin_db"]
    figures = trimbench.window_figures(final_table(mismatch=0.005), CARRIER, 0.0, 0.38)
    assert figures["unsigned_margin_db"] < clean - 50
    assert 0.96 <= figures["unsigned_margin_ghz"] <= 1.61


def test_window_figures_without_a_window_fail():
    table = final_table()
    table["cm"] = np.where(table["time"] > 0.1e-9, 0.8, 1.2)
    with pytest.raises(MeasureError):
        trimbench.window_figures(table, CARRIER, 0.0, 0.38)


def test_window_figures_need_every_column():
    table = final_table()
    del table["xpn_vdss"]
    with pytest.raises(MeasureError):
        trimbench.window_figures(table, CARRIER, 0.0, 0.38)


def test_window_figures_refuse_a_first_window_open_at_the_span_end():
    # closed at 43.85 ns, after the record's end less a period (43 ns)
    with pytest.raises(MeasureError):
        trimbench.window_figures(final_table(windows=((29e-9, 42.5e-9), WINDOWS[1])), CARRIER, 0.0, 0.38)


def test_window_figures_take_the_lines_across_the_last_window_with_room():
    # the second window closes at 70.35 ns, 4.65 ns before the record ends, so the lines are read
    # across the first, where the bumps are
    figures = trimbench.window_figures(final_table(), CARRIER, 0.0, 0.38)
    assert figures["phase_window_ns"] == pytest.approx(29.15, abs=0.05)
    quiet = trimbench.window_figures(final_table(nbias_bump=0.0, vbtail_bump=0.0), CARRIER, 0.0, 0.38)
    assert quiet["nbias_window_mv"] < 0.01 and quiet["vbtail_window_mv"] < 0.01


def test_window_figures_need_a_window_with_room_after_it():
    # the first window is held open to 68.35 ns, so no window closes 6 ns before the record ends
    with pytest.raises(MeasureError):
        trimbench.window_figures(final_table(windows=((29e-9, 67e-9),)), CARRIER, 0.0, 0.38)
