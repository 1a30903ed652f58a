"""Reading ngspice wrdata tables."""
import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_table(path, columns):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    time = table[columns[0]]
    step = np.diff(time)
    if np.any(step < 0):
        raise WaveError(f"{path}: time runs backwards")
    # wrdata prints about ten digits, so time points closer than that repeat; the last one stands
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in table.items()}


def window_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1] + 1e-15):
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def first_crossing(time, value, level, rising, after=0.0):
    """Time of the first crossing of level after a given time, linearly interpolated."""
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (time[1:] > after))[0]
    for index in edges:
        if above[index + 1] == rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = value[index], value[index + 1]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def db(ratio):
    if not ratio > 0 or math.isinf(ratio):
        raise WaveError(f"gain {ratio:g} has no value in dB")
    return 20.0 * math.log10(ratio)
