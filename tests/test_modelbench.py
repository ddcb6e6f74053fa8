import numpy as np
import pytest

from quietpulse import modelbench, montecarlo
from quietpulse.measure import MeasureError
from quietpulse.model import ModelError
from quietpulse.montecarlo import RecordError

from signals import STEP, burst_train, strobed_common_mode, trapezoid


def test_code_sources_set_each_bit():
    text = modelbench.code_sources("ft", [(0.0, 5), (10e-9, 10)], 4, 1.2)
    lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("V"))
    # 5 = 0101 then 10 = 1010, so bit 0 falls and bit 1 rises at 10 ns
    assert lines["VFT0"] == "ft0_source 0 pwl(0 1.2 1e-08 1.2 1.02e-08 0)"
    assert lines["VFT1"] == "ft1_source 0 pwl(0 0 1e-08 0 1.02e-08 1.2)"
    assert lines["VFT2"].startswith("ft2_source 0 pwl(0 1.2 ")
    assert lines["VFT3"].endswith("1.02e-08 1.2)")


def test_fixed_code_is_a_dc_source():
    text = modelbench.code_sources("wt", [(0.0, 6)], 3, 1.08)
    assert "VWT0 wt0_source 0 0" in text
    assert "VWT1 wt1_source 0 1.08" in text
    assert "VWT2 wt2_source 0 1.08" in text


def test_square_source_falls_at_each_edge():
    text = modelbench.square_source([10e-9, 42e-9], 1.2, high=16e-9)
    points = [float(value) for value in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert np.interp(10.3e-9, times, levels) == 0.0
    assert np.interp(30e-9, times, levels) == 1.2
    assert np.interp(50e-9, times, levels) == 0.0


def stepped_tank(frequencies):
    time = np.arange(0.0, modelbench.SWEEP_START + len(frequencies) * modelbench.CODE_STEP, STEP)
    step_index = np.clip(((time - modelbench.SWEEP_START) // modelbench.CODE_STEP).astype(int), 0, None)
    step_index = np.minimum(step_index, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[step_index]) * STEP
    return {"time": time, "tank": np.sin(phase)}


def test_readings_are_the_trim_programs():
    assert modelbench.CARRIER_CODES == (2, 13)
    assert modelbench.WIDTH_CODES == (1, 6)


def test_carrier_schedule_holds_the_first_code_from_the_start():
    schedule = modelbench.carrier_schedule((2, 13))
    assert schedule == [(0.0, 2), (modelbench.SWEEP_START + modelbench.CODE_STEP, 13)]


def test_width_schedule_steps_before_each_edge():
    schedule = modelbench.width_schedule((1, 6))
    assert schedule == [(0.0, 1), (pytest.approx(modelbench.FIRST_EDGE + 0.75 * modelbench.WIDTH_PERIOD), 6)]


@pytest.mark.parametrize("frequencies", [(4.21e9, 3.81e9), (3.81e9, 4.21e9)])
def test_carrier_sweep_reads_each_code(frequencies):
    carriers = modelbench.carrier_sweep(stepped_tank(frequencies), (2, 13))
    assert carriers[2] == pytest.approx(frequencies[0], rel=2e-4)
    assert carriers[13] == pytest.approx(frequencies[1], rel=2e-4)


def test_carrier_sweep_of_a_short_record_fails():
    table = stepped_tank((4.21e9,))
    with pytest.raises(MeasureError):
        modelbench.carrier_sweep(table, (2, 13))


def width_train(widths, carrier=4.0e9):
    time = np.arange(0.0, modelbench.FIRST_EDGE + len(widths) * modelbench.WIDTH_PERIOD, STEP)
    envelope = sum(trapezoid(time, modelbench.FIRST_EDGE + index * modelbench.WIDTH_PERIOD + 0.4e-9, width,
                             100e-12) for index, width in enumerate(widths))
    return {"time": time, "out": 0.2 * envelope * np.sin(2 * np.pi * carrier * time)}


@pytest.mark.parametrize("widths", [(0.83e-9, 1.16e-9), (1.16e-9, 0.83e-9)])
def test_width_sweep_reads_each_code(widths):
    found = modelbench.width_sweep(width_train(widths), 4.0e9, (1, 6))
    # the envelope's half-height points move by up to 15 ps with the carrier phase at the edges
    assert found[1] == pytest.approx(widths[0], abs=20e-12)
    assert found[6] == pytest.approx(widths[1], abs=20e-12)


def test_width_sweep_missing_pulse_fails():
    table = width_train([1.0e-9, 1.0e-9])
    late = table["time"] > modelbench.FIRST_EDGE + modelbench.WIDTH_PERIOD
    table["out"] = np.where(late, 0.0, table["out"])
    with pytest.raises(MeasureError):
        modelbench.width_sweep(table, 4.0e9, (1, 6))


@pytest.mark.parametrize("rise, fall", [(80e-12, 200e-12), (200e-12, 80e-12)])
def test_edges_of_an_unequal_trapezoid(rise, fall):
    # linear edges of length L span 0.8 L from 10 to 90%
    time = np.arange(0.0, 20e-9, 1e-12)
    lead, trail = 8e-9, 9e-9
    envelope = np.clip((time - lead) / (rise / 0.8) + 0.5, 0, 1) - np.clip((time - trail) / (fall / 0.8) + 0.5, 0, 1)
    measured_rise, measured_fall = modelbench.edges(time, envelope, (lead, trail), 1.0)
    assert measured_rise == pytest.approx(rise, abs=2e-12)
    assert measured_fall == pytest.approx(fall, abs=2e-12)


def test_edges_above_a_leakage_base():
    time = np.arange(0.0, 20e-9, 1e-12)
    envelope = 0.2 + 0.8 * (np.clip((time - 8e-9) / 0.125e-9 + 0.5, 0, 1) - np.clip((time - 9e-9) / 0.125e-9 + 0.5, 0, 1))
    rise, fall = modelbench.edges(time, envelope, (8e-9, 9e-9), 1.0, 0.2)
    assert rise == pytest.approx(100e-12, abs=2e-12)
    assert fall == pytest.approx(100e-12, abs=2e-12)


# the driver's windows in the corner deck, ramps starting 3.5 ns before and 4 ns after each SQ edge
CORNER_WINDOWS = tuple((edge - 3.5e-9, edge + 4e-9) for edge in modelbench.CORNER_EDGES)


def corner_train(leakage_db=40.0, on_leakage_db=None, windows=CORNER_WINDOWS):
    """The corner deck's two pulses, with leakage_db of carrier while the driver is off and on_leakage_db while on."""
    time, out = burst_train(width=1.0e-9, starts=modelbench.CORNER_EDGES, stop=modelbench.CORNER_STOP)
    common_mode = strobed_common_mode(time, windows)
    on = (1.2 - common_mode) / 0.4
    on_leakage_db = leakage_db if on_leakage_db is None else on_leakage_db
    leakage = 10 ** (-leakage_db / 20) * (1 - on) + 10 ** (-on_leakage_db / 20) * on
    out = out + 0.2 * leakage * np.sin(2 * np.pi * 4.0e9 * time)
    return {"time": time, "out": out, "cm": common_mode, "tank": np.sin(2 * np.pi * 4.0e9 * time)}


def test_pulse_parameters_of_a_known_train():
    figures = modelbench.pulse_parameters(corner_train(), 1.2)
    assert figures["carrier_hz"] == pytest.approx(4.0e9, rel=1e-4)
    assert figures["width_s"] == pytest.approx(1.0e-9, abs=10e-12)
    assert figures["amplitude_v"] == pytest.approx(0.2, rel=0.02)
    assert figures["leakage_db"] == pytest.approx(40.0, abs=1.0)
    # 15 ns ending 1 ns before the second window starts to open (38.65 ns)
    assert figures["gap"] == pytest.approx((22.65e-9, 37.65e-9), abs=5e-12)


def test_leakage_line_weighs_the_window():
    # 50 dB off and 30 dB on; the window is 7.5 ns of the 32 ns period between its 10% points
    figures = modelbench.pulse_parameters(corner_train(50.0, 30.0), 1.2)
    line = (10 ** (-50 / 20) * 24.5 + 10 ** (-30 / 20) * 7.5) / 32.0
    assert figures["leakage_db"] == pytest.approx(-20 * np.log10(line), abs=0.5)
    assert figures["leakage_off_db"] == pytest.approx(50.0, abs=1.0)
    assert figures["leakage_on_db"] == pytest.approx(30.0, abs=1.0)
    assert figures["window_ns"] == pytest.approx(7.5, abs=0.05)


def test_leakage_line_errs_high_when_the_window_is_quieter():
    # 35 dB off and 55 dB on: the on reading starts on the window's ramp, so it reads louder than 55 dB
    figures = modelbench.pulse_parameters(corner_train(35.0, 55.0), 1.2)
    line = (10 ** (-35 / 20) * 24.5 + 10 ** (-55 / 20) * 7.5) / 32.0
    assert figures["leakage_off_db"] == pytest.approx(35.0, abs=1.0)
    assert 35.0 < figures["leakage_on_db"] < 55.0
    assert figures["leakage_db"] <= -20 * np.log10(line) + 0.1


def test_pulse_parameters_without_a_window_fail():
    table = corner_train()
    table["cm"] = np.where(table["time"] > 0.1e-9, 0.8, 1.2)
    with pytest.raises(MeasureError):
        modelbench.pulse_parameters(table, 1.2)


def test_leakage_gap_must_follow_the_window_before():
    # the first window closes at 24 ns, inside the gap from 22.65 ns
    with pytest.raises(MeasureError):
        modelbench.pulse_parameters(corner_train(windows=((6.5e-9, 22.5e-9), CORNER_WINDOWS[1])), 1.2)


# mask margins of a recorded pulse

# a 0.2 V, 1 ns pulse every 32 ns with random polarity: (A W / 2)^2 2 / (T R) in each MHz at the carrier
RANDOM_PEAK_DBM = 10 * np.log10(2 * (0.2 * 1.0e-9 / 2) ** 2 / (32e-9 * 100) * 1e6 / 1e-3)


def test_recorded_slot_leaves_out_the_leakage():
    table = corner_train()
    pulse = modelbench.pulse_parameters(table, 1.2)
    envelope, step = modelbench.recorded_slot(table, 4.0e9, pulse["gap"])
    assert len(envelope) * step == pytest.approx(32e-9, rel=1e-9)
    # the analytic envelope ripples where the pulse's sidelobes reach 0 Hz, but keeps its
    # energy: A^2 times the integral of the trapezoid squared, W - edge / 3
    assert np.sum(np.abs(envelope) ** 2) * step == pytest.approx(0.2 ** 2 * (1.0e-9 - 100e-12 / 3), rel=0.01)
    # 40 dB down the leakage would be 2 mV
    assert np.median(np.abs(envelope)) < 1e-4


def test_recorded_slot_needs_a_whole_period_and_its_gap():
    table = corner_train()
    pulse = modelbench.pulse_parameters(table, 1.2)
    short = {name: values[table["time"] > 20e-9] for name, values in table.items()}
    with pytest.raises(ModelError):
        modelbench.recorded_slot(short, 4.0e9, pulse["gap"])
    with pytest.raises(MeasureError):
        modelbench.recorded_slot(table, 4.0e9, (pulse["gap"][0] - 25e-9, pulse["gap"][1] - 25e-9))


def test_corner_mask_of_a_known_train():
    table = corner_train(leakage_db=80.0)
    pulse = modelbench.pulse_parameters(table, 1.2)
    figures = modelbench.corner_mask(table, 4.0e9, 0.2 * 10 ** (-80 / 20), pulse["gap"])
    assert figures["psd_prbs_peak_dbm_mhz"] == pytest.approx(RANDOM_PEAK_DBM, abs=0.2)
    assert figures["mask_margin_3100_10600_db"] == pytest.approx(-41.3 - RANDOM_PEAK_DBM, abs=0.2)
    worst = min(value for name, value in figures.items() if name.endswith("_db") and name != "mask_margin_db")
    assert figures["mask_margin_db"] == worst
    assert 0.96 <= figures["mask_margin_ghz"] <= 12.0


def test_leakage_line_sets_the_margin_when_high():
    # 10 dB below the pulse peak the leakage line, 0.02 V peak, is -20 dBm at the carrier
    table = corner_train()
    pulse = modelbench.pulse_parameters(table, 1.2)
    figures = modelbench.corner_mask(table, 4.0e9, 0.02, pulse["gap"])
    assert figures["mask_margin_db"] == pytest.approx(-41.3 - 10 * np.log10(0.02 ** 2 / 200 / 1e-3), abs=0.05)
    assert figures["mask_margin_ghz"] == pytest.approx(4.0, abs=0.001)


def test_transistor_pulse_mask_of_a_known_train():
    time, out = burst_train(width=1.0e-9, starts=(33e-9,), stop=42e-9)
    table = {"time": time, "out": out, "tank": np.sin(2 * np.pi * 4.0e9 * time)}
    found = modelbench.transistor_pulse(table)
    assert found["bandwidth_hz"] == pytest.approx(1.4754e9, rel=0.02)
    assert found["psd_peak_dbm_mhz"] == pytest.approx(RANDOM_PEAK_DBM, abs=0.2)
    assert found["mask"]["mask_margin_transistor_3100_10600_db"] == pytest.approx(-41.3 - RANDOM_PEAK_DBM, abs=0.2)


def test_mask_figures_name_each_segment():
    centres = np.arange(500, 12001) * 1e6
    level = np.where(np.abs(centres - 1.3e9) < 1, -70.0, -90.0)
    figures = modelbench.mask_figures("mask_margin", centres, level)
    assert figures["mask_margin_db"] == pytest.approx(-5.3)
    assert figures["mask_margin_ghz"] == pytest.approx(1.3)
    assert figures["mask_margin_limit_dbm"] == -75.3
    assert figures["mask_margin_960_1610_db"] == pytest.approx(-5.3)
    assert figures["mask_margin_3100_10600_db"] == pytest.approx(48.7)
    assert figures["mask_margin_10600_12000_db"] == pytest.approx(38.7)


def test_switching_point_of_an_inverter_sweep():
    hold = np.linspace(0, 1.2, 601)
    stage = 1.2 / (1 + np.exp((hold - 0.55) / 0.02))
    assert modelbench.ramp_switching_point({"time": hold, "v(xformer.stage1)": stage}, 1.2) == pytest.approx(
        0.55, abs=1e-3)


def test_switching_point_must_be_single():
    hold = np.linspace(0, 1.2, 601)
    stage = 0.6 + 0.5 * np.cos(12 * hold)
    with pytest.raises(MeasureError):
        modelbench.ramp_switching_point({"time": hold, "v(xformer.stage1)": stage}, 1.2)


def test_hold_current_from_log(tmp_path):
    log = tmp_path / "noise_hold.log"
    log.write_text("Circuit: x\nhold_current = -0.000149618\nNo. of Data Rows : 321\n")
    assert modelbench.hold_current(log) == pytest.approx(149.618e-6)
    log.write_text("Circuit: x\nhold_current = \n")
    with pytest.raises((MeasureError, ValueError)):
        modelbench.hold_current(log)
    log.write_text("Circuit: x\n")
    with pytest.raises(MeasureError):
        modelbench.hold_current(log)


# mismatch record

def write_sample(folder, number, figures):
    run = folder / f"tt_sample_{number}"
    run.mkdir()
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_record_statistics(tmp_path):
    for number, width in enumerate([1.0, 1.2, 1.1], start=1):
        write_sample(tmp_path, number, {"width_ns": width, "ft_code": 7, "wt_code": 3 + number % 2})
    (tmp_path / "tt").mkdir()
    samples = montecarlo.read_samples(tmp_path)
    assert sorted(samples) == [1, 2, 3]
    low, mean, spread, high = montecarlo.statistics([samples[n]["width_ns"] for n in samples])
    assert (low, high) == (1.0, 1.2)
    assert mean == pytest.approx(1.1)
    assert spread == pytest.approx(0.1)
    text = montecarlo.report(samples, "signoff sim x")
    assert "code 3 in 1, code 4 in 2 of 3 samples" in text


def test_record_garbled_line_fails(tmp_path):
    write_sample(tmp_path, 1, {"width_ns": "1.0"})
    (tmp_path / "tt_sample_1" / "command.log").write_text("width_ns = 1.0\nwidth_ns is 1.1\n")
    with pytest.raises(RecordError):
        montecarlo.read_samples(tmp_path)


def test_record_unfinished_sample_fails(tmp_path):
    write_sample(tmp_path, 1, {"width_ns": 1.0})
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(RecordError):
        montecarlo.read_samples(tmp_path)


def test_record_needs_samples(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(RecordError):
        montecarlo.read_samples(tmp_path)
