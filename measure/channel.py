"""Gain, offset, residue and wake-up of the channel transient.

The run applies +input, then -input from the step to the end, and records its stimulus, which
sets the step time. Each plateau is averaged over whole chop periods, so the chopping residue
drops out of gain and offset. Gain comes from the difference of the plateaus and offset from
their mean, referred to the input. The residue is the peak-to-peak output over the first
plateau's window, as a share of that plateau. Wake-up is PD release to the last time that the
output itself, residue included, lies outside 1% of the first plateau. The gain at READY is read
when READY rises a period or more before the step, and left out otherwise.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, db, first_crossing, read_table, window_mean


def last_outside(time, value, target, band, start, stop):
    """Last time in (start, stop) at which value lies outside target +- band, or start if never.

    The time is interpolated to where the wave re-enters the band after its last sample outside.
    """
    span = np.nonzero((time > start) & (time < stop))[0]
    if len(span) == 0:
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    error = np.abs(value[span] - target) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return start
    last = span[outside[-1]]
    if last + 1 >= len(time):
        return float(time[last])
    e0 = abs(value[last] - target) - band
    e1 = abs(value[last + 1] - target) - band
    if e1 >= 0:
        return float(time[last + 1])
    return float(time[last] + e0 / (e0 - e1) * (time[last + 1] - time[last]))


def step_time(table):
    """Time at which the recorded stimulus leaves +input on its way to -input (1% down)."""
    stimulus = table["stimulus"]
    if not stimulus[0] > 0:
        raise WaveError(f"the stimulus starts at {stimulus[0]:g} V, not positive")
    step = first_crossing(table["time"], stimulus, 0.99 * stimulus[0], rising=False)
    first_crossing(table["time"], stimulus, -0.99 * stimulus[0], rising=False, after=step)
    return step


def channel_figures(table, input_v, period_s, plateau_periods=30, settle=0.01):
    time = table["time"]
    step_s = step_time(table)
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

    window = (time >= step_s - plateau) & (time <= step_s)
    residue = float(np.ptp(out[window])) / abs(high)

    settled = last_outside(time, out, high, settle * abs(high), release, step_s)
    if settled > step_s - plateau:
        raise WaveError(f"output not settled within {settle * 100:g}% before {step_s * 1e3:g} ms "
                        f"(residue {residue * 100:.2f}% peak-to-peak)")

    figures = {}
    if ready <= step_s - period_s:
        figures["ready_gain_db"] = db(window_mean(time, out, ready, ready + period_s) / input_v)
    return figures | {
        "gain_db": db(gain),
        "offset_uv": offset * 1e6,
        "residue_pct": residue * 100,
        "wake_us": (settled - release) * 1e6,
        "ready_us": (ready - release) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wave", default=None, help="wrdata file (default: $SIGNOFF_DIR/channel.txt)")
    parser.add_argument("--input-uv", type=float, required=True)
    parser.add_argument("--chop-khz", type=float, default=200.0)
    args = parser.parse_args(argv)

    wave = args.wave or Path(os.environ.get("SIGNOFF_DIR", ".")) / "channel.txt"
    try:
        table = read_table(wave, ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)", "v(vdd)", "stimulus"])
        figures = channel_figures(table, args.input_uv * 1e-6, 1e-3 / args.chop_khz)
    except WaveError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
