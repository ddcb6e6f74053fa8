"""Synthetic waveforms with known answers for the measurement tests."""

import numpy as np

STEP = 4e-12


def trapezoid(time, start, width, edge):
    """Envelope rising from start, 50% points exactly width apart."""
    rise = np.clip((time - (start - edge / 2)) / edge, 0.0, 1.0)
    fall = np.clip(((start + width + edge / 2) - time) / edge, 0.0, 1.0)
    return np.minimum(rise, fall)


def burst_train(width=1.0e-9, carrier=4.0e9, amplitude=0.2, starts=(10e-9, 42e-9),
                leakage=0.0, stop=60e-9, edge=100e-12):
    time = np.arange(0.0, stop, STEP)
    env = sum(trapezoid(time, start, width, edge) for start in starts)
    carrier_wave = np.sin(2 * np.pi * carrier * time)
    return time, amplitude * env * carrier_wave + leakage * amplitude * carrier_wave


def growing_tank(final=0.9, tau=0.5e-9, delay=2e-9, frequency=4e9, stop=50e-9):
    time = np.arange(0.0, stop, STEP)
    amplitude = final / (1.0 + np.exp(-(time - delay) / tau))
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def divided(time, carrier, ratio, vdd=1.2, phase=0.3):
    cycles = carrier * time + phase
    return np.where((cycles / ratio) % 1.0 < 0.5, vdd, 0.0)


def strobed_common_mode(time, windows, vdd=1.2, step=0.4, ramp=1.5e-9):
    """Outputs' common mode with linear ramps: down from each (fall, rise) pair's fall, back up from its rise."""
    on = np.zeros_like(time)
    for fall, rise in windows:
        on += np.clip((time - fall) / ramp, 0.0, 1.0) - np.clip((time - rise) / ramp, 0.0, 1.0)
    return vdd - step * on
