import math

import numpy as np
import pytest

from measure import channel
from measure.waves import WaveError

PERIOD = 5e-6
STEP = 0.9e-3
END = 1.6e-3
RELEASE = 20e-6
READY = 830e-6


def synthetic(gain=1000.0, offset=5e-6, start=100e-6, tau=50e-6, ripple=0.0, signal=50e-6, polarity=1,
              from_above=False, step=STEP, end=END):
    """Output settling exponentially to +gain*(signal+offset), then to the negative plateau.

    ripple is the amplitude of a square wave at the chop frequency, as a share of the first
    plateau; its sign sets its phase. from_above settles from twice the plateau instead of zero.
    """
    time = np.arange(0.0, end + 1e-12, 10e-9)
    target_high = polarity * gain * (signal + offset)
    target_low = polarity * gain * (-signal + offset)
    decay = np.exp(-(time - start) / tau)
    approach = 1 + decay if from_above else 1 - decay
    out = np.where(time < start, 0.0, target_high * approach)
    late = time >= step
    out[late] = target_low + (target_high - target_low) * np.exp(-(time[late] - step) / tau)
    out = out + ripple * abs(target_high) * np.sign(np.sin(2 * math.pi * time / PERIOD + 0.3))
    supply = np.full_like(time, 1.2)
    pd = np.where(time < RELEASE, 1.2, 0.0)
    ready = np.where(time < READY, 0.0, 1.2)
    stimulus = np.interp(time, [0.0, step, step + 0.2e-6, end], [signal, signal, -signal, -signal])
    return {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2,
            "v(ready)": ready, "v(pd)": pd, "v(vdd)": supply, "stimulus": stimulus}


def figures(**kwargs):
    return channel.channel_figures(synthetic(**kwargs), 50e-6, PERIOD)


def test_known_gain_offset_and_wake():
    result = figures()
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["offset_uv"] == pytest.approx(5.0, abs=0.05)
    assert result["ready_gain_db"] == pytest.approx(20 * math.log10(1000 * 55 / 50), abs=0.02)
    # 1% of the plateau is reached tau * ln(100) after the output starts, 80 us after release
    assert result["wake_us"] == pytest.approx(80 + 50 * math.log(100), abs=0.2)
    assert result["ready_us"] == pytest.approx(810.0, abs=0.1)
    assert result["residue_pct"] == pytest.approx(0.0, abs=1e-3)


# GAIN high: the step comes at 0.55 ms, before READY, so no gain at READY is read
def test_early_step_is_found_and_leaves_out_the_ready_gain():
    result = figures(step=0.55e-3, end=1.25e-3, offset=-3e-6, tau=30e-6)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["offset_uv"] == pytest.approx(-3.0, abs=0.05)
    assert "ready_gain_db" not in result
    assert result["wake_us"] == pytest.approx(80 + 30 * math.log(100), abs=0.2)


# the stimulus steps 50 us after the output: the plateau before it holds the output's step
def test_step_time_comes_from_the_stimulus():
    table = synthetic()
    table["stimulus"] = np.interp(table["time"], [0.0, STEP + 50e-6, STEP + 50.2e-6, END], [50e-6, 50e-6, -50e-6, -50e-6])
    assert channel.step_time(table) == pytest.approx(STEP + 50e-6, abs=2e-9)
    with pytest.raises(WaveError, match="not settled"):
        channel.channel_figures(table, 50e-6, PERIOD)


def test_stimulus_that_never_reaches_minus_input_fails():
    table = synthetic()
    table["stimulus"] = np.where(table["time"] < STEP, 50e-6, 0.0)
    with pytest.raises(WaveError, match="falling crossing"):
        channel.channel_figures(table, 50e-6, PERIOD)


def test_stimulus_starting_negative_fails():
    table = synthetic()
    table["stimulus"] = -table["stimulus"]
    with pytest.raises(WaveError, match="not positive"):
        channel.channel_figures(table, 50e-6, PERIOD)


def test_settling_from_above_reads_the_same_time():
    assert figures(from_above=True)["wake_us"] == pytest.approx(80 + 50 * math.log(100), abs=0.2)


# A square residue of amplitude a leaves the 1% band only where the settling error exceeds
# 1% - a, which it last does tau * ln(1 / (0.01 - a)) after the start, or up to half a chop
# period earlier when that moment falls in a half period that pushes the other way.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("from_above", [False, True])
def test_residue_delays_the_wake_up(sign, from_above):
    result = figures(ripple=sign * 0.003, from_above=from_above)
    later = 80 + 50 * math.log(1 / 0.007)
    assert later - PERIOD / 2 * 1e6 - 0.2 <= result["wake_us"] <= later + 0.2
    assert result["residue_pct"] == pytest.approx(0.6, abs=0.01)


def test_twice_the_residue_reads_twice_and_later():
    small = figures(ripple=0.002)
    large = figures(ripple=0.004)
    assert large["residue_pct"] == pytest.approx(2 * small["residue_pct"], rel=0.01)
    assert large["wake_us"] - small["wake_us"] == pytest.approx(50 * math.log(0.008 / 0.006), abs=2.6)


def test_residue_beyond_the_band_never_settles():
    with pytest.raises(WaveError, match="not settled"):
        figures(ripple=0.011)


def test_twice_the_gain_reads_6_db_more():
    assert figures(gain=2000.0)["gain_db"] == pytest.approx(66.02, abs=0.01)


def test_offset_sign_follows_the_input():
    assert figures(offset=-5e-6)["offset_uv"] == pytest.approx(-5.0, abs=0.05)
    assert figures(offset=8e-6)["offset_uv"] == pytest.approx(8.0, abs=0.05)


def test_slower_settling_reads_later():
    fast = figures(tau=30e-6)["wake_us"]
    slow = figures(tau=60e-6)["wake_us"]
    assert slow - fast == pytest.approx(30 * math.log(100), abs=0.3)


def test_inverted_output_fails():
    with pytest.raises(WaveError, match="polarity"):
        figures(polarity=-1)


def test_unsettled_output_fails():
    with pytest.raises(WaveError, match="not settled"):
        figures(tau=400e-6)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_command_prints_figures(tmp_path, capsys):
    wave = tmp_path / "channel.txt"
    table = synthetic(ripple=0.002)
    step = 5
    write(wave, {name: values[::step] for name, values in table.items()})
    assert channel.main(["--wave", str(wave), "--input-uv", "50"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(60.0, abs=0.02)
    assert float(printed["residue_pct"]) == pytest.approx(0.4, abs=0.01)


def test_missing_file_fails(tmp_path, capsys):
    assert channel.main(["--wave", str(tmp_path / "none.txt"), "--input-uv", "50"]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    wave = tmp_path / "channel.txt"
    wave.write_text("time v(outp) v(outn) v(ready) v(pd) v(vdd) stimulus\n0 0.6 0.6 0 1.2 1.2 5e-5\n1e-9 0.6 nanx 0 1.2 5e-5\n")
    assert channel.main(["--wave", str(wave), "--input-uv", "50"]) == 1
    assert capsys.readouterr().err


def test_missing_stimulus_fails(tmp_path, capsys):
    wave = tmp_path / "channel.txt"
    table = synthetic()
    del table["stimulus"]
    write(wave, {name: values[::5] for name, values in table.items()})
    assert channel.main(["--wave", str(wave), "--input-uv", "50"]) == 1
    assert "stimulus" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    wave = tmp_path / "channel.txt"
    wave.write_text("time v(outp)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(WaveError, match="no column"):
        channel.read_table(wave, ["time", "v(outp)", "v(outn)"])
