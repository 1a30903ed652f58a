"""Mean and standard deviation of the channel's offset (and gain) over a mismatch run.

    python3 tools/channel_spread.py build/channel-mismatch

reads every mismatch sample folder of the channel bench, RUN/spec/channel/CORNER_sample_N (each
holds the post script's 'name = number' lines in post.log) and prints, for offset_uv and gain_db, the number of
samples, the mean, the standard deviation and three of them, to set beside the model's spread
at the same corner. A folder without the figure, or a garbled line, fails.
"""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def sample_figures(text, names):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(f"{name} is not finite")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return found


def spread(values):
    n = len(values)
    if n < 2:
        raise ValueError(f"{n} sample(s): no spread")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return n, mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the run folder (signoff sim --out)")
    parser.add_argument("--bench", default="channel")
    parser.add_argument("--figures", default="offset_uv,gain_db")
    args = parser.parse_args(argv)
    names = args.figures.split(",")
    logs = sorted(p for p in args.run.glob(f"spec/{args.bench}/*_sample_*/post.log"))
    if not logs:
        print(f"channel_spread: no {args.bench} sample under {args.run}", file=sys.stderr)
        return 1
    values = {name: [] for name in names}
    try:
        for log in logs:
            for name, value in sample_figures(log.read_text(errors="replace"), names).items():
                values[name].append(value)
        for name in names:
            n, mean, sigma = spread(values[name])
            print(f"{name}: {n} samples, mean {mean:.4g}, sigma {sigma:.4g}, 3 sigma {3 * sigma:.4g}")
    except ValueError as error:
        print(f"channel_spread: {log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
