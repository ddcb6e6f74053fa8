"""Production trim: carrier code from two DIVOUT readings, width code from two width readings.

The tank is 1/f^2 = 4 pi^2 L (C0 + code dC), so 1/f^2 is linear in the frequency
code and two readings fix the line. The pulse width is linear in its code.
"""

import argparse
import math
import numbers
import sys

DIVIDE_RATIO = 128
CARRIER_TARGET_HZ = 4.0e9
WIDTH_TARGET_S = 1.0e-9
FREQUENCY_CODES = 16
WIDTH_CODES = 8

# A DIVOUT reading outside this band is not a working part
DIVOUT_RANGE_HZ = (20e6, 45e6)
WIDTH_RANGE_S = (0.2e-9, 3.0e-9)


class TrimError(ValueError):
    pass


def _is_integer(value):
    """Any integral type (a tester hands codes over as NumPy integers), but not a bool."""
    return isinstance(value, numbers.Integral) and not _is_bool(value)


def _is_number(value):
    return isinstance(value, numbers.Real) and not _is_bool(value)


def _is_bool(value):
    return isinstance(value, bool) or type(value).__name__ == "bool_"


def _two_readings(readings, codes, valid, what):
    pairs = list(readings.items()) if isinstance(readings, dict) else list(readings)
    if len(pairs) != 2:
        raise TrimError(f"{what}: need exactly two readings, got {len(pairs)}")
    checked = []
    for code, value in pairs:
        if not _is_integer(code) or not 0 <= code < codes:
            raise TrimError(f"{what}: code {code!r} is not one of 0..{codes - 1}")
        if not _is_number(value):
            raise TrimError(f"{what}: reading {value!r} at code {code} is not a number")
        if not math.isfinite(value) or not valid[0] <= value <= valid[1]:
            raise TrimError(f"{what}: reading {value!r} at code {code} is outside {valid}")
        checked.append((int(code), float(value)))
    checked.sort()
    if checked[0][0] == checked[1][0]:
        raise TrimError(f"{what}: both readings are at code {checked[0][0]}")
    return checked


def frequency_fit(divout_readings):
    """Line 1/f^2 = a + b code through two (code, DIVOUT hertz) readings."""
    (code0, divout0), (code1, divout1) = _two_readings(
        divout_readings, FREQUENCY_CODES, DIVOUT_RANGE_HZ, "frequency trim")
    inverse0 = (DIVIDE_RATIO * divout0) ** -2
    inverse1 = (DIVIDE_RATIO * divout1) ** -2
    slope = (inverse1 - inverse0) / (code1 - code0)
    if slope <= 0:
        raise TrimError("frequency trim: carrier does not fall as the code rises")
    return inverse0 - slope * code0, slope


def carrier_at(fit, code):
    intercept, slope = fit
    return (intercept + slope * code) ** -0.5


def frequency_code(divout_readings, target_hz=CARRIER_TARGET_HZ):
    """Code whose fitted carrier lies nearest the target."""
    fit = frequency_fit(divout_readings)
    intercept, slope = fit
    ideal = (target_hz ** -2 - intercept) / slope
    if not -0.5 <= ideal <= FREQUENCY_CODES - 0.5:
        raise TrimError(f"frequency trim: target needs code {ideal:.2f}, outside the bank")
    return min(range(FREQUENCY_CODES), key=lambda code: abs(carrier_at(fit, code) - target_hz))


def width_fit(width_readings):
    """Line width = w0 + s code through two (code, seconds) readings."""
    (code0, width0), (code1, width1) = _two_readings(
        width_readings, WIDTH_CODES, WIDTH_RANGE_S, "width trim")
    slope = (width1 - width0) / (code1 - code0)
    if slope <= 0:
        raise TrimError("width trim: width does not grow with the code")
    return width0 - slope * code0, slope


def width_code(width_readings, target_s=WIDTH_TARGET_S):
    offset, slope = width_fit(width_readings)
    ideal = (target_s - offset) / slope
    if not -0.5 <= ideal <= WIDTH_CODES - 0.5:
        raise TrimError(f"width trim: target needs code {ideal:.2f}, outside the range")
    return min(range(WIDTH_CODES), key=lambda code: abs(offset + slope * code - target_s))


def _reading(text):
    try:
        code, value = text.split(":")
        return int(code), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CODE:VALUE") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m quietpulse.trim",
        description="Pick the carrier and width codes from two readings of each.")
    parser.add_argument("--divout", type=_reading, nargs="+", required=True,
                        metavar="CODE:HZ", help="DIVOUT frequency at two carrier codes")
    parser.add_argument("--width", type=_reading, nargs="+", required=True,
                        metavar="CODE:S", help="pulse width at two width codes")
    args = parser.parse_args(argv)
    try:
        frequency = frequency_code(args.divout)
        width = width_code(args.width)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    fit = frequency_fit(args.divout)
    print(f"ft_code = {frequency}")
    print(f"wt_code = {width}")
    print(f"carrier_fit_ghz = {carrier_at(fit, frequency) / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
