"""Figures for the datasheet: plateaus of the core step, corners and ranges of the curves."""
import math
import re
from pathlib import Path

import numpy as np

from measure.waves import WaveError, db, window_mean

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class InvertedOutput(WaveError):
    """The output moved against the input: a result of the run, not a broken input."""


def spice_number(text):
    """A SPICE number with its scale suffix (200k, 1meg, 50u); units after the suffix are ignored."""
    match = NUMBER.match(text.strip())
    if not match:
        raise WaveError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def deck_params(path):
    """Every .param of a deck as simulated; a later assignment replaces an earlier one."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no deck")
    params = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            try:
                params[name.lower()] = spice_number(value)
            except WaveError:
                continue
    return params


def step_figures(time, out, input_v, step_s, stop_s, period_s, plateau_periods=10):
    """Gain and input offset from the +input plateau before the step and the -input one at the end.

    Each plateau is the mean over whole chop periods, so the chop residue drops out.
    """
    plateau = plateau_periods * period_s
    if stop_s > time[-1] + 1e-12:
        raise WaveError(f"the run ends at {time[-1]:g} s, before {stop_s:g} s")
    high = window_mean(time, out, step_s - plateau, step_s)
    low = window_mean(time, out, stop_s - plateau, stop_s)
    gain = (high - low) / (2.0 * input_v)
    if gain <= 0:
        raise InvertedOutput(f"output polarity inverted: plateaus {high * 1e3:.4g} mV and {low * 1e3:.4g} mV")
    return {"gain_db": db(gain), "offset_uv": 0.5 * (high + low) / gain * 1e6,
            "high_mv": high * 1e3, "low_mv": low * 1e3}


def corner_frequency(freq, gain_db, drop_db=3.0):
    """First frequency where the gain falls drop_db below its value at the lowest frequency.

    The crossing is interpolated linearly in dB against log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(freq) < 2 or len(freq) != len(gain_db):
        raise WaveError("a response needs at least two points of frequency and gain")
    if np.any(np.diff(freq) <= 0):
        raise WaveError("the frequencies do not rise")
    level = gain_db[0] - drop_db
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0:
        raise WaveError(f"the gain stays within {drop_db:g} dB up to {freq[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise WaveError("the response starts below its own reference")
    f0, f1 = math.log(freq[index - 1]), math.log(freq[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return math.exp(f0 + (level - g0) / (g1 - g0) * (f1 - f0))


def linear_range(levels, gains_db, tolerance_db=0.5):
    """Input range over which the gain stays within tolerance_db of its small-signal value.

    The small-signal gain is the one at the smallest level. Returns the largest level up to
    which every level holds, and the first level that does not (None when all hold).
    """
    if len(levels) != len(gains_db) or len(levels) < 2:
        raise WaveError("a range needs at least two levels, each with a gain")
    order = sorted(zip(levels, gains_db))
    if any(a[0] == b[0] for a, b in zip(order, order[1:])):
        raise WaveError("a level appears twice")
    if order[0][0] <= 0:
        raise WaveError("levels must be positive")
    reference = order[0][1]
    held = order[0][0]
    for level, gain in order[1:]:
        if abs(gain - reference) > tolerance_db:
            return held, level
        held = level
    return held, None
