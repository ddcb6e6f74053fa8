"""Reading ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, the first column under "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")

    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time runs backwards")

    # ngspice can write a breakpoint twice; keep the later sample
    data = data[np.append(step > 0, True)]

    table = {"time": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        table[name.lower()] = data[:, index]
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name} (have {', '.join(sorted(table))})") from None


def uniform(time, value, step):
    """Resample onto a uniform grid, because the simulator's steps vary."""
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, value)
