import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = {"tt": 5.84e3, "slow": 4.15e3, "fast": 8.88e3}
LEVELS = {50: 61.70, 200: 61.69, 500: 61.60, 1000: 61.35, 2000: 60.9, 5000: 58.0}


def write_table(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(columns) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def step_run(out, name, corner, params, gain_db, offset_uv, polarity=1):
    """A core_step run folder: its deck's parameters and a settled +input, -input waveform."""
    folder = out / "spec" / "core_step" / name
    folder.mkdir(parents=True)
    lines = [f"* run at {corner}, 1.2 V, 27 C", ".param input_uv=50 source_ohm=200k input_cm=0.6",
             ".param step_us=380 stop_us=740"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    signal = float(params.get("input_uv", 50)) * 1e-6
    gain = polarity * 10 ** (gain_db / 20)
    time = np.linspace(0, 740e-6, 1481)
    out = np.where(time < 380e-6, gain * (signal + offset_uv * 1e-6), gain * (-signal + offset_uv * 1e-6))
    write_table(folder / "core_step.txt", ["time", "v(outp)", "v(outn)"], zip(time, 0.6 + out / 2, 0.6 - out / 2))


@pytest.fixture
def build(tmp_path):
    build = tmp_path / "build"
    freq = np.logspace(1, math.log10(50e3), 161)
    for corner, corner_hz in CORNERS.items():
        gain = 61.7 - 10 * np.log10(1 + (freq / corner_hz) ** 2)
        write_table(build / "sheet-transfer/spec/transfer" / corner / "transfer.txt", ["frequency", "gain_db"],
                    zip(freq, gain))
    time = np.linspace(0, 1.8e-3, 2000)
    pd = np.where(time < 20e-6, 1.2, 0.0)
    ready = np.where(time > 830e-6, 1.2, 0.0)
    out = np.where(time < 100e-6, 0.0, 0.06 * (1 - np.exp(-(time - 100e-6) / 40e-6)))
    write_table(build / "channel-mismatch/spec/channel/tt/channel.txt",
                ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)", "v(vdd)"],
                zip(time, 0.6 + out / 2, 0.6 - out / 2, ready, pd, np.full_like(time, 1.2)))
    baseband = np.logspace(0, math.log10(3e3), 36)
    write_table(build / "sheet-noise/spec/noise_density/tt/noise_density.txt", ["frequency", "density_nv"],
                zip(baseband, 29.3 * (1 + 10 / baseband)))
    # the levels go in shuffled, and a slow run must not enter the tt range
    for level in (1000, 50, 5000, 200, 2000, 500):
        step_run(build / "sheet-range", f"tt_input_uv_{level}.0", "tt", {"input_uv": f"{level}.0"}, LEVELS[level], 0.3)
    step_run(build / "sheet-range", "slow_input_uv_1000.0", "slow", {"input_uv": "1000.0"}, 50.0, 0.3)
    for ohm in (50000, 200000, 1000000):
        step_run(build / "sheet-source", f"tt_source_ohm_{ohm}.0", "tt", {"source_ohm": f"{ohm}.0"}, 61.7, -0.4)
    for ohm in (200000, 1000000):
        step_run(build / "sheet-source-corners", f"fast_source_ohm_{ohm}.0", "fast", {"source_ohm": f"{ohm}.0"},
                 59.7, -8.5)
    for volts in (0.3, 0.6, 0.9):
        step_run(build / "sheet-common-mode", f"tt_input_cm_{volts}", "tt", {"input_cm": volts}, 61.7, -0.4)
    # an output that moves against the input is a result and is printed as one
    step_run(build / "sheet-common-mode", "slow_input_cm_0.3", "slow", {"input_cm": 0.3}, 44.0, 0.0, polarity=-1)
    step_run(build / "sheet-common-mode", "slow_input_cm_0.9", "slow", {"input_cm": 0.9}, 59.9, 1.0)
    return build


def test_plots_and_figures_from_known_runs(build, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["--build", str(build), "--doc", str(doc)]) == 0
    printed = capsys.readouterr().out
    for name in ("curve_gain", "curve_wakeup", "curve_noise", "curve_range"):
        assert (doc / f"{name}.png").stat().st_size > 1000
    for corner, corner_hz in CORNERS.items():
        found = re.search(rf"^transfer {corner}: gain at 10 Hz 61.70 dB, -3 dB at (\S+) kHz$", printed, re.M)
        assert float(found.group(1)) == pytest.approx(corner_hz / 1e3, rel=0.01)
    assert "range: gain within 0.5 dB up to 1000 uV, not at 2000 uV" in printed
    assert "range tt_input_uv_50.0: 50 uV in, gain 61.700 dB, offset 0.30 uV" in printed
    assert "noise tt at 100 Hz: 32.2 nV/rtHz" in printed
    assert "source_ohm tt_source_ohm_1000000.0: 1000 kOhm" in printed
    assert "input_cm tt_input_cm_0.9: 0.9 V" in printed
    assert "input_cm slow_input_cm_0.3: 0.3 V, output polarity inverted" in printed
    assert "input_cm slow_input_cm_0.9: 0.9 V, gain 59.900 dB, offset 1.00 uV" in printed
    assert "source_ohm fast_source_ohm_1000000.0: 1000 kOhm, gain 59.700 dB, offset -8.50 uV" in printed


def test_an_inverted_run_in_the_range_fails(build, tmp_path, capsys):
    step_run(build / "sheet-range", "tt_input_uv_300.0", "tt", {"input_uv": "300.0"}, 61.6, 0.0, polarity=-1)
    assert plots.main(["--build", str(build), "--doc", str(tmp_path)]) == 1
    assert "polarity inverted" in capsys.readouterr().err


@pytest.mark.parametrize("missing", [
    "sheet-transfer/spec/transfer/slow/transfer.txt",
    "channel-mismatch/spec/channel/tt/channel.txt",
    "sheet-noise/spec/noise_density/tt/noise_density.txt",
    "sheet-range/spec/core_step/tt_input_uv_500.0/core_step.txt",
    "sheet-range/spec/core_step/tt_input_uv_2000.0/run.sp",
    "sheet-source-corners/spec/core_step/fast_source_ohm_200000.0/core_step.txt",
])
def test_a_missing_table_fails(build, tmp_path, capsys, missing):
    (build / missing).unlink()
    assert plots.main(["--build", str(build), "--doc", str(tmp_path)]) == 1
    assert "datasheet plots:" in capsys.readouterr().err


def test_a_run_without_its_corner_fails(build, tmp_path, capsys):
    deck = build / "sheet-source/spec/core_step/tt_source_ohm_50000.0/run.sp"
    deck.write_text(deck.read_text().replace("* run at tt, 1.2 V, 27 C", "* sicchop"))
    assert plots.main(["--build", str(build), "--doc", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err
