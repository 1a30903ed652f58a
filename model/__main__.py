"""The model bench: the channel's offset, gain, noise and bandwidth from short block benches.

Runs the front and back benches of model.decks at the corner, sample and gain of
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_GAIN_PIN in $SIGNOFF_DIR, and prints the figures
of model.chain as 'name = number', and its CPU time on stderr. At GAIN low the back bench runs
again at GAIN high, and the gain, offset and noise at GAIN high are printed too (model.bench).
Exits non-zero when a simulation or a reading fails.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from measure.waves import WaveError
from model.bench import gain_pin_from_env, model_run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timeout", type=float, default=600.0)
    args = parser.parse_args(argv)
    began = os.times()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = model_run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]), gain_pin_from_env(), timeout=args.timeout,
                            gain_high_too=True)
    except (WaveError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ended = os.times()
    cpu = (ended.children_user + ended.children_system + ended.user + ended.system
           - began.children_user - began.children_system - began.user - began.system)
    print(f"model: {cpu:.1f} CPU seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
