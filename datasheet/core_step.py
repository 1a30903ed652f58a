"""Gain and input offset of the channel core from its +input, -input step run."""
import argparse
import os
import sys
from pathlib import Path

from datasheet.figures import deck_params, step_figures
from measure.waves import WaveError, read_table

def folder_figures(folder, chop_hz=200e3):
    """Figures of one run folder, from the deck as simulated and its waveform."""
    folder = Path(folder)
    params = deck_params(folder / "run.sp")
    missing = [name for name in ("input_uv", "step_us", "stop_us") if name not in params]
    if missing:
        raise WaveError(f"{folder / 'run.sp'}: no parameter {', '.join(missing)}")
    table = read_table(folder / "core_step.txt", ["time", "v(outp)", "v(outn)"])
    out = table["v(outp)"] - table["v(outn)"]
    return step_figures(table["time"], out, params["input_uv"] * 1e-6,
                        params["step_us"] * 1e-6, params["stop_us"] * 1e-6, 1 / chop_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--chop-khz", type=float, default=200.0)
    args = parser.parse_args(argv)

    try:
        figures = folder_figures(args.folder or os.environ.get("SIGNOFF_DIR", "."), args.chop_khz * 1e3)
    except WaveError as error:
        print(f"core_step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
