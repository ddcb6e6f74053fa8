import math

import numpy as np
import pytest

from quietpulse import corebench
from quietpulse.measure import MeasureError
from quietpulse.trim import TrimError
from quietpulse.waveform import WaveformError

from signals import STEP, growing_tank

INDUCTANCE = 1e-9
FIXED = 1.34e-12
UNIT = 32e-15


def carrier(code):
    return 1.0 / (2 * math.pi * math.sqrt(INDUCTANCE * (FIXED + UNIT * code)))


def test_tank_figures_of_a_settled_tank():
    time, tank = growing_tank(final=0.9, tau=0.5e-9, delay=2e-9, frequency=4.05e9, stop=25e-9)
    frequency, amplitude = corebench.tank_figures({"time": time, "tank": tank})
    assert frequency == pytest.approx(4.05e9, rel=1e-4)
    assert amplitude == pytest.approx(0.9, rel=0.01)


def test_record_shorter_than_settling_fails():
    time, tank = growing_tank(stop=8e-9)
    with pytest.raises(MeasureError):
        corebench.tank_figures({"time": time, "tank": tank})


def test_silent_tank_fails():
    time = np.arange(0.0, 25e-9, STEP)
    with pytest.raises(MeasureError):
        corebench.tank_figures({"time": time, "tank": np.full_like(time, 1e-3)})


def test_table_without_tank_fails():
    time = np.arange(0.0, 25e-9, STEP)
    with pytest.raises(WaveformError):
        corebench.tank_figures({"time": time, "out": np.sin(2 * np.pi * 4e9 * time)})


@pytest.mark.parametrize("code", [1, 5, 8, 14])
def test_trim_picks_the_code_nearest_the_target(code):
    fixed = 1.0 / (INDUCTANCE * (2 * math.pi * 4.0e9) ** 2) - UNIT * code
    frequencies = [(ft, 1.0 / (2 * math.pi * math.sqrt(INDUCTANCE * (fixed + UNIT * ft)))) for ft in (2, 13)]
    assert corebench.trimmed_code(frequencies) == code


def test_trim_outside_the_bank_fails():
    with pytest.raises(TrimError):
        corebench.trimmed_code([(2, carrier(2) * 1.3), (13, carrier(13) * 1.3)])


def test_deck_sets_the_code_by_parameter_only():
    first = corebench.deck("* header", "/run/core.spice", "/project", 2, 25e-9, "reading")
    second = corebench.deck("* header", "/run/core.spice", "/project", 13, 25e-9, "reading")
    changed = [pair for pair in zip(first.splitlines(), second.splitlines()) if pair[0] != pair[1]]
    assert changed == [(".param ft=2", ".param ft=13")]


def test_bench_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert corebench.main() == 1
    assert "=" not in capsys.readouterr().out
