"""Channel gain against baseband frequency, from the model at the corner.

The model (model/) forms the whole chain's baseband response from its short block benches on the
extracted core: the chopped path at the odd harmonics moved by the baseband frequency,
demodulated, times the low-pass. Its DC gain agrees with the transistors' transient within
0.1 dB at tt, slow and fast (the agreement bench), where the chain held in one chop phase reads
up to 3.5 dB low, so the curve is taken from the model.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from datasheet.figures import corner_frequency
from measure.waves import WaveError, read_table
from model.bench import gain_pin_from_env, model_run


def baseband_curve(table, low_hz, high_hz):
    """Frequency and gain in dB of the model's response between low_hz and high_hz."""
    freq, gain_db = table["frequency"], table["gain_db"]
    if freq[0] > low_hz * 1.001 or freq[-1] < high_hz * 0.999:
        raise WaveError(f"the model's response does not cover {low_hz:g} to {high_hz:g} Hz")
    if not np.all(np.isfinite(gain_db)):
        raise WaveError("the model's response holds a value that is not finite")
    inside = (freq >= low_hz * 0.999) & (freq <= high_hz * 1.001)
    return freq[inside], gain_db[inside]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--low-hz", type=float, default=10.0)
    parser.add_argument("--high-hz", type=float, default=50e3)
    parser.add_argument("--timeout", type=float, default=900.0)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = model_run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]), gain_pin_from_env(), timeout=args.timeout)
        table = read_table(folder / "response.txt", ["frequency", "gain_db"])
        freq, curve = baseband_curve(table, args.low_hz, args.high_hz)
        corner = corner_frequency(freq, curve)
    except (WaveError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    with (folder / "transfer.txt").open("w") as out:
        out.write("frequency gain_db\n")
        for f, g in zip(freq, curve):
            out.write(f"{f:.6e} {g:.6f}\n")
    print(f"model_gain_db = {figures['gain_db']:.6g}")
    print(f"gain_db = {curve[0]:.6g}")
    print(f"f3db_khz = {corner / 1e3:.6g}")
    print(f"bandwidth_khz = {figures['bandwidth_khz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
