"""Gain, offset and wake-up of the channel transient.

The run applies +input, then -input from the step time to the end. Each plateau is averaged
over whole chop periods, so the chopping ripple drops out. Gain comes from the difference of
the plateaus and offset from their mean, referred to the input. Wake-up is PD release to the
last time that the output, averaged over a sliding chop period, lies outside 1% of the first
plateau.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, db, first_crossing, read_table, window_mean


def sliding_mean(time, value, period):
    """Mean over the chop period that ends at each sample time from time[0] + period on."""
    step = period / 200.0
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    cumulative = np.concatenate(([0.0], np.cumsum(samples) * step))
    width = int(round(period / step))
    means = (cumulative[width:] - cumulative[:-width]) / period
    return grid[width - 1:], means


def channel_figures(table, input_v, step_s, period_s, plateau_periods=30, settle=0.01):
    time = table["time"]
    out = table["v(outp)"] - table["v(outn)"]
    supply = table["v(vdd)"]
    half = 0.5 * float(np.median(supply[time > time[-1] / 2]))

    plateau = plateau_periods * period_s
    high = window_mean(time, out, step_s - plateau, step_s)
    low = window_mean(time, out, time[-1] - plateau, time[-1])
    gain = (high - low) / (2.0 * input_v)
    if gain <= 0:
        raise WaveError(f"output polarity inverted: plateaus {high * 1e3:.3f} mV and {low * 1e3:.3f} mV")
    offset = 0.5 * (high + low) / gain

    release = first_crossing(time, table["v(pd)"], half, rising=False)
    ready = first_crossing(time, table["v(ready)"], half, rising=True, after=release)
    at_ready = window_mean(time, out, ready, ready + period_s)

    grid, means = sliding_mean(time, out, period_s)
    span = (grid > release) & (grid < step_s)
    outside = np.nonzero(np.abs(means[span] - high) > settle * abs(high))[0]
    if len(outside) == 0:
        settled = release
    else:
        settled = float(grid[span][outside[-1]])
        if settled > step_s - plateau:
            raise WaveError(f"output not settled within 1% before {step_s * 1e3:g} ms")

    return {
        "ready_gain_db": db(at_ready / input_v),
        "gain_db": db(gain),
        "offset_uv": offset * 1e6,
        "wake_us": (settled - release) * 1e6,
        "ready_us": (ready - release) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wave", default=None, help="wrdata file (default: $SIGNOFF_DIR/channel.txt)")
    parser.add_argument("--input-uv", type=float, required=True)
    parser.add_argument("--step-ms", type=float, required=True)
    parser.add_argument("--chop-khz", type=float, default=200.0)
    args = parser.parse_args(argv)

    wave = args.wave or Path(os.environ.get("SIGNOFF_DIR", ".")) / "channel.txt"
    try:
        table = read_table(wave, ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)", "v(vdd)"])
        figures = channel_figures(table, args.input_uv * 1e-6, args.step_ms * 1e-3, 1e-3 / args.chop_khz)
    except WaveError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
