import math

import numpy as np
import pytest

from quietpulse import trim
from quietpulse.trim import TrimError

INDUCTANCE = 1e-9
FIXED = 1.34e-12
STEP = 32e-15


def carrier(code):
    return 1.0 / (2 * math.pi * math.sqrt(INDUCTANCE * (FIXED + STEP * code)))


def divout(code):
    return carrier(code) / 128


def nearest_code(target):
    return min(range(16), key=lambda code: abs(carrier(code) - target))


@pytest.mark.parametrize("code", range(16))
def test_each_carrier_maps_to_its_code(code):
    readings = {2: divout(2), 13: divout(13)}
    assert trim.frequency_code(readings, target_hz=carrier(code)) == code


def test_target_picks_nearest_code():
    target = 4.0e9
    readings = [(2, divout(2)), (13, divout(13))]
    assert trim.frequency_code(readings, target) == nearest_code(target)


def test_readings_in_either_order():
    forward = trim.frequency_code([(2, divout(2)), (13, divout(13))])
    backward = trim.frequency_code([(13, divout(13)), (2, divout(2))])
    assert forward == backward == nearest_code(4.0e9)


@pytest.mark.parametrize("readings", [
    [(2, divout(2))],
    [(2, divout(2)), (13, divout(13)), (8, divout(8))],
    [(2, divout(2)), (2, divout(13))],
    [(2, divout(2)), (13, None)],
    [(2, divout(2)), (13, "30e6")],
    [(2, divout(2)), (13, float("nan"))],
    [(2, divout(2)), (13, 0.0)],
    [(2, divout(2)), (16, divout(13))],
    [(2, divout(13)), (13, divout(2))],
])
def test_bad_frequency_readings_fail(readings):
    with pytest.raises(TrimError):
        trim.frequency_code(readings)


@pytest.mark.parametrize("integer", [np.int8, np.int16, np.int32, np.int64, np.uint8, np.uint64])
def test_numpy_integer_codes(integer):
    readings = [(integer(2), np.float64(divout(2))), (integer(13), np.float32(divout(13)))]
    assert trim.frequency_code(readings) == nearest_code(4.0e9)
    assert trim.width_code([(integer(6), np.float64(width(6))), (integer(1), width(1))]) == 4


@pytest.mark.parametrize("code", [True, np.bool_(True), 2.0, np.float64(2.0), "2", None])
def test_codes_that_are_not_integers_fail(code):
    with pytest.raises(TrimError):
        trim.frequency_code([(code, divout(2)), (13, divout(13))])


@pytest.mark.parametrize("value", [True, np.bool_(True), "30e6", b"30e6"])
def test_readings_that_are_not_numbers_fail(value):
    with pytest.raises(TrimError):
        trim.frequency_code([(2, divout(2)), (13, value)])


def test_target_outside_bank_fails():
    with pytest.raises(TrimError):
        trim.frequency_code([(2, divout(2)), (13, divout(13))], target_hz=carrier(0) * 1.05)


def width(code):
    return 0.82e-9 + 0.05e-9 * code


@pytest.mark.parametrize("code", range(8))
def test_each_width_maps_to_its_code(code):
    assert trim.width_code({1: width(1), 6: width(6)}, target_s=width(code)) == code


def test_width_readings_in_either_order():
    assert trim.width_code([(1, width(1)), (6, width(6))]) == trim.width_code([(6, width(6)), (1, width(1))]) == 4


@pytest.mark.parametrize("readings", [
    [(1, width(1))],
    [(1, width(6)), (6, width(1))],
    [(1, width(1)), (6, None)],
    [(1, width(1)), (8, width(6))],
    [(1, width(1)), (6, 1.0)],
])
def test_bad_width_readings_fail(readings):
    with pytest.raises(TrimError):
        trim.width_code(readings)


def test_command_line(capsys):
    status = trim.main(["--divout", f"2:{divout(2)}", f"13:{divout(13)}", "--width", "1:0.87e-9", "6:1.12e-9"])
    assert status == 0
    out = capsys.readouterr().out
    assert f"ft_code = {nearest_code(4.0e9)}" in out
    assert "wt_code = 4" in out


def test_command_line_garbled_reading():
    with pytest.raises(SystemExit):
        trim.main(["--divout", "2:abc", "13:30e6", "--width", "1:0.87e-9", "6:1.12e-9"])
