from pathlib import Path

import numpy as np
import pytest

from quietpulse import post, trimbench
from quietpulse.measure import MeasureError
from quietpulse.waveform import WaveformError
from quietpulse.trimbench import BenchError

from signals import STEP, divided, growing_tank, trapezoid

CASES = Path(__file__).parent / "cases"


def test_trim_header_sets_trim_conditions():
    text = trimbench.trim_header((CASES / "header_ss_cold.spice").read_text())
    assert ".temp 27\n" in text
    assert ".param vdd=1.2\n" in text
    assert "-40" not in text and "1.08" not in text
    assert "mos_ss" in text and "cap_wcs" in text


def test_trim_header_without_temperature_fails():
    with pytest.raises(BenchError):
        trimbench.trim_header((CASES / "header_no_temp.spice").read_text())


def test_deck_sets_codes_by_parameter_only():
    first = trimbench.deck("* header", "/run/cells.spice", "/project", 2, 1, 64e-9, "reading")
    second = trimbench.deck("* header", "/run/cells.spice", "/project", 13, 6, 64e-9, "reading")
    changed = [pair for pair in zip(first.splitlines(), second.splitlines()) if pair[0] != pair[1]]
    assert changed == [(".param ft=2 wt=1 polarity=0", ".param ft=13 wt=6 polarity=0")]


def test_final_deck_adds_only_its_own_vectors():
    reading = trimbench.deck("* header", "/run/cells.spice", "/project", 7, 4, 75e-9, "final")
    final = trimbench.deck("* header", "/run/cells.spice", "/project", 7, 4, 75e-9, "final",
                           vectors=trimbench.FINAL_VECTORS)
    netlist = [line for line in reading.splitlines() if not line.startswith(("save", "let", "wrdata"))]
    assert netlist == [line for line in final.splitlines() if not line.startswith(("save", "let", "wrdata"))]
    assert "@n.xdut.xdriver.xpp.nsg13_lv_nmos[vdss]" in final
    assert "let cm = (v(outp) + v(outn)) / 2" in final
    written = next(line for line in final.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written[:3] == ["tank", "out", "divout"]
    assert written[3:] == [name for name, _, _ in trimbench.FINAL_VECTORS]
    assert "tran 1p 7.5e-08 " in final


def test_final_deck_changes_polarity_by_parameter_only():
    reading = trimbench.deck("* header", "/run/cells.spice", "/project", 7, 4, 72e-9, "final")
    final = trimbench.deck("* header", "/run/cells.spice", "/project", 7, 4, 72e-9, "final", polarity=1)
    changed = [pair for pair in zip(reading.splitlines(), final.splitlines()) if pair[0] != pair[1]]
    assert changed == [(".param ft=7 wt=4 polarity=0", ".param ft=7 wt=4 polarity=1")]


def test_chain_figures():
    # 56 ns from a DIVOUT that starts high: two falling edges and one rising
    time = np.arange(0, 56e-9, STEP)
    table = {
        "time": time,
        "tank": np.sin(2 * np.pi * 4.0e9 * time),
        "divout": divided(time, 4.0e9, 128),
        "supply": np.full_like(time, 1.2),
        "isupply": np.full_like(time, 0.025),
    }
    figures = post.chain_figures(table, 1.2)
    assert figures["divide_ratio"] == pytest.approx(128, abs=0.1)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-3)
    assert figures["divout_mhz"] == pytest.approx(31.25, rel=1e-3)


def test_chain_figures_need_two_falling_edges():
    time = np.arange(0, 40e-9, STEP)
    table = {"time": time, "tank": np.sin(2 * np.pi * 4.0e9 * time), "divout": divided(time, 4.0e9, 128),
             "supply": np.full_like(time, 1.2), "isupply": np.full_like(time, 0.025)}
    with pytest.raises(MeasureError):
        post.chain_figures(table, 1.2)


def test_vco_figures():
    time, tank = growing_tank(tau=0.5e-9, delay=2e-9)
    itail = 0.010 * np.clip(time / 0.4e-9, 0, 1)
    isupply = 0.02 * (1 + 0.5 * np.exp(-time / 2e-9))
    table = {"time": time, "tank": tank, "itail": itail, "isupply": isupply,
             "out": np.zeros_like(time), "cm": np.full_like(time, 1.2), "nbias": np.full_like(time, 0.472),
             "reference": np.full_like(time, 0.470)}
    figures = post.vco_figures(table)
    assert figures["startup_ns"] == pytest.approx(2 + 0.5 * np.log(9), abs=0.03)
    assert figures["itail_ma"] == pytest.approx(10.0, rel=1e-3)
    # one-cycle average of a 0.4 ns ramp: 1 - (0.525 ns - t)^2 / (2 * 0.4 ns * 0.25 ns) = 0.9
    assert figures["tail90_ns"] == pytest.approx(0.525 - 0.02 ** 0.5, abs=0.01)
    assert figures["freq_ghz"] == pytest.approx(4.0, rel=1e-4)
    # 1 ns mean of 10 mA exp(-t/2 ns) is 10 mA (e^0.5 - 1) exp(-t/2 ns), 5% of 20 mA at 2 ns ln(0.6487/0.05)
    assert figures["settle_ns"] == pytest.approx(2 * np.log(2 * (np.exp(0.5) - 1) / 0.1), abs=0.01)
    assert figures["supply_ma"] == pytest.approx(20.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["nbias_offset_mv"] == pytest.approx(2.0, abs=1e-6)


def test_vco_figures_overshoot():
    time, tank = growing_tank(tau=0.5e-9, delay=2e-9)
    tank = tank * (1 + 0.25 * np.exp(-((time - 6e-9) / 2e-9) ** 2))
    table = {"time": time, "tank": tank, "itail": np.full_like(time, 0.01),
             "isupply": np.full_like(time, 0.02), "out": np.zeros_like(time), "cm": np.full_like(time, 1.2),
             "nbias": np.full_like(time, 0.47), "reference": np.full_like(time, 0.47)}
    assert post.vco_figures(table)["overshoot_pct"] == pytest.approx(25.0, abs=1.0)


def settling_table(common_mode):
    time, tank = growing_tank(tau=0.5e-9, delay=2e-9, stop=28e-9)
    return {"time": time, "tank": tank, "itail": np.full_like(time, 0.01), "isupply": np.full_like(time, 0.02),
            "out": np.zeros_like(time), "cm": common_mode(time), "nbias": np.full_like(time, 0.47),
            "reference": np.full_like(time, 0.47)}


def test_vco_figures_allow_a_common_mode_that_moves_before_5_ns():
    # EN's own step, and 8 mV of ripple after it
    table = settling_table(lambda time: np.where(time < 4e-9, 1.1, 1.2) + 0.004 * np.sin(2 * np.pi * 8e9 * time))
    assert post.common_mode_moves(table["time"], table["cm"]) == pytest.approx(0.008, abs=1e-4)
    assert post.vco_figures(table)["startup_ns"] == pytest.approx(2 + 0.5 * np.log(9), abs=0.03)


@pytest.mark.parametrize("common_mode", [
    lambda time: np.where(time > 25e-9, 0.8, 1.2),
    lambda time: np.where(time > 6e-9, 1.2, 1.188),
    lambda time: 1.2 - 0.006 * np.sign(np.sin(2 * np.pi * 0.2e9 * time)),
], ids=["window opens", "small step up", "wander"])
def test_vco_figures_refuse_a_window_in_the_record(common_mode):
    with pytest.raises(MeasureError):
        post.vco_figures(settling_table(common_mode))


def test_vco_figures_need_the_common_mode():
    table = settling_table(lambda time: np.full_like(time, 1.2))
    garbled = table["cm"].copy()
    garbled[-3] = np.nan
    with pytest.raises(MeasureError):
        post.vco_figures({**table, "cm": garbled})
    del table["cm"]
    with pytest.raises(WaveformError):
        post.vco_figures(table)


def test_post_without_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["chain"]) == 1
    assert "=" not in capsys.readouterr().out


def mode_table(after_amplitude=0.2, after_width=1.0e-9, pd_fall=80e-9, pd_current=12e-6, en_high=False,
               release=90e-9, run_spans=None):
    """EN at 0, a pulse at 33 ns, PD from 54 ns to pd_fall and run again release after it, a pulse 33 ns after run.

    EN falls at 64 ns and rises 10 ns after PD falls, or stays high throughout
    (en_high). run_spans replaces run's high spans after PD.
    """
    time = np.arange(0, 240e-9, STEP)
    powerdown = np.where((time > 54e-9) & (time < pd_fall), 1.2, 0.0)
    if en_high:
        enable = np.where(time > 0.1e-9, 1.2, 0.0)
    else:
        enable = np.where((time > 0.1e-9) & (time < 64e-9) | (time > pd_fall + 10e-9), 1.2, 0.0)
    restart = pd_fall + release
    spans = [(restart, time[-1] + 1e-9)] if run_spans is None else run_spans
    run = np.where((time > 0.2e-9) & (time < 54.2e-9), 1.2, 0.0)
    for start, stop in spans:
        run[(time > start) & (time < stop)] = 1.2
    carrier = np.sin(2 * np.pi * 4.0e9 * time)
    out = (0.2 * trapezoid(time, 33e-9, 1.0e-9, 100e-12)
           + after_amplitude * trapezoid(time, restart + 33e-9, after_width, 100e-12)) * carrier
    isupply = np.where(powerdown > 0, pd_current, 0.025)
    return {"time": time, "tank": carrier, "out": out, "divout": np.zeros_like(time),
            "isupply": isupply, "enable": enable, "powerdown": powerdown, "run": run}


@pytest.mark.parametrize("en_high, release, en_after_pd", [(False, 90e-9, 10.0), (True, 75e-9, -79.9)])
def test_mode_figures(en_high, release, en_after_pd):
    figures = post.mode_figures(mode_table(en_high=en_high, release=release), 1.2)
    assert figures["pd_current_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["pd_high_ns"] == pytest.approx(26.0, abs=0.01)
    assert figures["en_after_pd_ns"] == pytest.approx(en_after_pd, abs=0.01)
    assert figures["wake_release_ns"] == pytest.approx(release * 1e9, abs=0.01)
    assert figures["pd_output_mvpp"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mode_first_pulse_ns"] == pytest.approx(33.0, abs=0.05)
    assert figures["mode_width_step_ns"] == pytest.approx(0.0, abs=0.005)
    assert figures["mode_amplitude_step_db"] == pytest.approx(0.0, abs=0.02)


def test_mode_figures_first_pulse_counts_from_run():
    # a pulse 33 ns after run, run 40 ns after PD: 33 ns, not 63 ns from EN
    figures = post.mode_figures(mode_table(release=40e-9), 1.2)
    assert figures["wake_release_ns"] == pytest.approx(40.0, abs=0.01)
    assert figures["mode_first_pulse_ns"] == pytest.approx(33.0, abs=0.05)


@pytest.mark.parametrize("amplitude, width", [(0.18, 1.1e-9), (0.22, 0.9e-9)])
def test_mode_figures_steps_either_way(amplitude, width):
    figures = post.mode_figures(mode_table(after_amplitude=amplitude, after_width=width), 1.2)
    # the envelope's band edge rounds a 0.9 ns burst to 0.877 ns, against 0.990 for 1.0 ns
    assert figures["mode_width_step_ns"] == pytest.approx(0.1, abs=0.015)
    assert figures["mode_amplitude_step_db"] == pytest.approx(abs(20 * np.log10(amplitude / 0.2)), abs=0.03)


def test_mode_figures_need_20_ns_of_powerdown():
    with pytest.raises(MeasureError):
        post.mode_figures(mode_table(pd_fall=70e-9), 1.2)


def test_mode_figures_need_the_pulse_after_the_wake():
    with pytest.raises(MeasureError):
        post.mode_figures(mode_table(after_amplitude=0.0), 1.2)


@pytest.mark.parametrize("spans", [[], [(80.3e-9, 80.4e-9), (170e-9, 250e-9)]], ids=["never", "glitch at PD fall"])
def test_mode_figures_need_one_run_rise_after_pd(spans):
    with pytest.raises(MeasureError):
        post.mode_figures(mode_table(en_high=True, run_spans=spans), 1.2)


def test_mode_figures_refuse_run_before_en():
    # EN rises 10 ns after PD falls, run 5 ns after
    with pytest.raises(MeasureError):
        post.mode_figures(mode_table(release=5e-9), 1.2)


def test_mode_figures_need_en_and_run():
    table = mode_table()
    table["enable"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        post.mode_figures(table, 1.2)
    table = mode_table()
    del table["run"]
    with pytest.raises(WaveformError):
        post.mode_figures(table, 1.2)
