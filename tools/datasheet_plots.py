"""Draw the datasheet's curves from the runs of make datasheet-runs, and print their figures."""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from datasheet.core_step import folder_figures  # noqa: E402
from datasheet.figures import InvertedOutput, corner_frequency, deck_params, linear_range  # noqa: E402
from measure.waves import WaveError, read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SIZE = (5.6, 3.2)
DPI = 90


def run_folder(out, bench, run):
    folder = Path(out) / "spec" / bench / run
    if not folder.is_dir():
        raise WaveError(f"{folder}: no run folder")
    return folder


def run_corner(deck):
    """The corner named on the first line of a run's deck (* run at tt, 1.2 V, 27 C)."""
    if not Path(deck).is_file():
        raise WaveError(f"{deck}: no deck")
    match = re.match(r"\* run at ([^,\s]+),", Path(deck).read_text().split("\n", 1)[0])
    if not match:
        raise WaveError(f"{deck}: no corner on its first line")
    return match.group(1)


def step_runs(outs, parameter, corner="tt", allow_inverted=False):
    """(value of parameter, params, figures, run) for each core_step run at corner, by rising value.

    With allow_inverted, a run whose output moved against its input gives its error in place of
    its figures.
    """
    if isinstance(outs, (str, Path)):
        outs = [outs]
    missing = [str(out) for out in outs if not (Path(out) / "spec" / "core_step").is_dir()]
    if missing:
        raise WaveError(f"no core_step runs in {', '.join(missing)}")
    folders = sorted(folder for out in outs for folder in (Path(out) / "spec" / "core_step").glob("*"))
    runs = []
    for folder in folders:
        if not folder.is_dir() or run_corner(folder / "run.sp") != corner:
            continue
        params = deck_params(folder / "run.sp")
        try:
            figures = folder_figures(folder)
        except InvertedOutput as error:
            if not allow_inverted:
                raise
            figures = error
        runs.append((params[parameter], params, figures, folder.name))
    if not runs:
        raise WaveError(f"{', '.join(str(out) for out in outs)}: no core_step runs at {corner}")
    return sorted(runs, key=lambda run: run[0])


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_transfer(out, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_folder(out, "transfer", corner) / "transfer.txt", ["frequency", "gain_db"])
        corner_hz = corner_frequency(table["frequency"], table["gain_db"])
        line, = axes.semilogx(table["frequency"], table["gain_db"], label=f"{corner}, -3 dB at {corner_hz / 1e3:.2f} kHz")
        level = table["gain_db"][0] - 3
        axes.plot([corner_hz], [level], "o", color=line.get_color())
        print(f"transfer {corner}: gain at {table['frequency'][0]:g} Hz {table['gain_db'][0]:.2f} dB, "
              f"-3 dB at {corner_hz / 1e3:.3f} kHz")
    axes.set_xlabel("baseband frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_xlim(10, 50e3)
    axes.set_ylim(-10, 70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, path)


def plot_wakeup(out, path):
    table = read_table(run_folder(out, "channel", "tt") / "channel.txt",
                       ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)"])
    time = table["time"] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 3.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, (table["v(outp)"] - table["v(outn)"]) * 1e3, linewidth=0.7)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, table["v(pd)"], label="PD")
    bottom.plot(time, table["v(ready)"], label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=8, loc="center right")
    bottom.grid(True, alpha=0.3)
    finish(figure, path)


def plot_noise(out, path):
    table = read_table(run_folder(out, "noise_density", "tt") / "noise_density.txt", ["frequency", "density_nv"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(table["frequency"], table["density_nv"], label="tt, .noise estimate")
    axes.axhline(40, linestyle="--", color="gray", label="limit, 100 Hz")
    axes.set_ylim(0, 50)
    axes.set_xlabel("baseband frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, path)
    for at in (1.0, 10.0, 100.0, 1e3, table["frequency"][-1]):
        value = math.exp(np.interp(math.log(at), np.log(table["frequency"]), np.log(table["density_nv"])))
        print(f"noise tt at {at:g} Hz: {value:.1f} nV/rtHz")


def plot_range(outs, path):
    runs = step_runs(outs, "input_uv")
    levels = [run[0] for run in runs]
    gains = [run[2]["gain_db"] for run in runs]
    held, broken = linear_range([level * 1e-6 for level in levels], gains)
    for level, params, figures, name in runs:
        print(f"range {name}: {level:g} uV in, gain {figures['gain_db']:.3f} dB, offset {figures['offset_uv']:.2f} uV")
    print(f"range: gain within 0.5 dB up to {held * 1e6:g} uV"
          + (f", not at {broken * 1e6:g} uV" if broken else ", at every level run"))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, gains, "o-", label="tt")
    axes.axhspan(gains[0] - 0.5, gains[0] + 0.5, alpha=0.15, label="within 0.5 dB")
    axes.set_xlim(0, None)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_xlabel("input, each polarity (uV)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, path)


def print_steps(outs, parameter, unit, scale=1.0):
    decks = [folder / "run.sp" for out in outs for folder in (Path(out) / "spec" / "core_step").glob("*")
             if folder.is_dir()]
    corners = sorted({run_corner(deck) for deck in decks})
    if not corners:
        raise WaveError(f"{', '.join(str(out) for out in outs)}: no core_step runs")
    for corner in corners:
        for value, params, figures, name in step_runs(outs, parameter, corner, allow_inverted=True):
            if isinstance(figures, InvertedOutput):
                print(f"{parameter} {name}: {value * scale:g} {unit}, {figures}")
                continue
            print(f"{parameter} {name}: {value * scale:g} {unit}, gain {figures['gain_db']:.3f} dB, "
                  f"offset {figures['offset_uv']:.2f} uV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    build, doc = Path(args.build), Path(args.doc)

    try:
        plot_transfer(build / "sheet-transfer", doc / "curve_gain.png")
        plot_wakeup(build / "channel-mismatch", doc / "curve_wakeup.png")
        plot_noise(build / "sheet-noise", doc / "curve_noise.png")
        plot_range([build / "sheet-range"], doc / "curve_range.png")
        print_steps([build / "sheet-source", build / "sheet-source-corners"], "source_ohm", "kOhm", 1e-3)
        print_steps([build / "sheet-common-mode"], "input_cm", "V")
    except (WaveError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
