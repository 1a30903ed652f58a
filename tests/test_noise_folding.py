import math

import numpy as np
import pytest

from measure import noise
from measure.waves import WaveError

FC = 200e3
FREQ = np.logspace(3, math.log10(4e6), 2000)


def narrowband(gain, phase_deg, width=0.02):
    """A response that passes only a narrow band around the chop frequency."""
    band = np.abs(FREQ / FC - 1) < width
    return np.where(band, gain * np.exp(1j * math.radians(phase_deg)), 1e-9)


def test_flat_response_demodulates_to_its_own_gain():
    response = np.full(FREQ.shape, 100.0 + 0j)
    gain = noise.demodulated_gain(FREQ, response, FC, harmonics=9)
    weights = sum(8 / (math.pi * k) ** 2 for k in (1, 3, 5, 7, 9))
    assert gain == pytest.approx(100.0 * weights, rel=1e-6)


def test_fundamental_alone_gives_eight_over_pi_squared():
    assert noise.demodulated_gain(FREQ, narrowband(1.0, 0.0), FC) == pytest.approx(8 / math.pi**2, rel=1e-6)


def test_quarter_period_delay_gives_zero_and_swapped_phase_flips_sign():
    assert noise.demodulated_gain(FREQ, narrowband(1.0, 90.0), FC) == pytest.approx(0.0, abs=1e-9)
    assert noise.demodulated_gain(FREQ, narrowband(1.0, 180.0), FC) == pytest.approx(-8 / math.pi**2, rel=1e-6)


def test_white_noise_folds_to_itself():
    density = np.full(FREQ.shape, 4e-16)
    folded = noise.folded_density(FREQ, density, FC, 100.0, harmonics=15)
    weights = sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2))
    assert folded == pytest.approx(4e-16 * weights, rel=1e-6)


def test_sixty_degree_phase_doubles_the_referred_noise():
    density = np.full(FREQ.shape, 1e-14)
    straight = noise.input_density(FREQ, (narrowband(100.0, 0.0), density),
                                   (narrowband(-100.0, 0.0), density), FC, 100.0, 0.0)[0]
    shifted = noise.input_density(FREQ, (narrowband(100.0, 60.0), density),
                                  (narrowband(-100.0, 60.0), density), FC, 100.0, 0.0)[0]
    assert shifted / straight == pytest.approx(2.0, rel=1e-6)


def test_baseband_noise_adds_in_power():
    density = np.full(FREQ.shape, 1e-14)
    phase_a = (narrowband(100.0, 0.0), density)
    phase_b = (narrowband(-100.0, 0.0), density)
    alone = noise.input_density(FREQ, phase_a, phase_b, FC, 100.0, 0.0)
    more = noise.input_density(FREQ, phase_a, phase_b, FC, 100.0, 3e-14)
    gain = alone[1]
    assert more[0] == pytest.approx(math.sqrt((alone[0] * gain) ** 2 + 3e-14) / gain, rel=1e-9)


def test_inverted_path_fails():
    density = np.full(FREQ.shape, 1e-14)
    with pytest.raises(WaveError, match="not positive"):
        noise.input_density(FREQ, (narrowband(-100.0, 0.0), density),
                            (narrowband(100.0, 0.0), density), FC, 100.0, 0.0)


def test_sweep_too_short_fails():
    short = FREQ[FREQ < 1e6]
    with pytest.raises(WaveError, match="sweep ends"):
        noise.folded_density(short, np.full(short.shape, 1e-16), FC, 100.0, harmonics=15)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such waveform"):
        noise.read_table(tmp_path / "phase_a_noise.txt", ["frequency", "density"])


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "phase_a_noise.txt"
    path.write_text("frequency density\n1000 1e-15\n2000 oops\n")
    with pytest.raises(WaveError, match="not a number"):
        noise.read_table(path, ["frequency", "density"])


def test_command_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_prints_the_held_chains_demodulated_gain(monkeypatch, capsys, tmp_path):
    """Each held phase passes 100 at fc alone (phase B crossed), so the held chain demodulates to
    800/pi^2, 38.17 dB, whatever the chopped path would give."""
    def held_phase(folder, phase, chop, input_cm, baseband_hz, timeout, settled):
        sign = 1.0 if phase == "a" else -1.0
        return FREQ, narrowband(sign * 100.0, 0.0), np.full(FREQ.shape, 1e-14), 1e-14, (0.5, 0.01)

    monkeypatch.setattr(noise, "run_phase", held_phase)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["held_gain_db"]) == pytest.approx(20 * math.log10(800 / math.pi ** 2), abs=1e-3)
    assert "chopped_gain_db" not in printed


def test_detector_level_defaults_to_the_nominal_reference():
    assert noise.detector_level({}) == 0.6


def test_detector_level_follows_the_row():
    assert noise.detector_level({"SIGNOFF_INPUT_CM": "0.3"}) == 0.3
    assert noise.detector_level({"SIGNOFF_INPUT_CM": "0.9"}) == 0.9


def test_garbled_detector_level_fails():
    with pytest.raises(WaveError):
        noise.detector_level({"SIGNOFF_INPUT_CM": "0.3V"})
    with pytest.raises(WaveError):
        noise.detector_level({"SIGNOFF_INPUT_CM": "6"})


def test_deck_carries_the_detector_level():
    deck = noise.DECK.format(phase="a", chop=1.2, stem="phase_a", input_cm=0.3, header="h",
                             netlist="n", core="c", baseband_low=99, baseband_high=101,
                             hold=noise.HOLD)
    assert "vreference ref_source 0 0.3\n" in deck


def test_deck_holds_the_gates_unless_settled():
    common = dict(phase="a", chop=1.2, stem="phase_a", input_cm=0.6, header="h", netlist="n",
                  core="c", baseband_low=99, baseband_high=101)
    held = noise.DECK.format(hold=noise.HOLD, **common)
    settled = noise.DECK.format(hold=noise.SETTLED, **common)
    assert held.count("rhold_") == 4
    assert "rhold_" not in settled
    assert "vcontrol_rst rst 0 0\n" in settled


def test_gate_levels_read_from_the_log():
    log = "Circuit: x\ngate_cm_mv = 3.390000e+02\ngate_dm_mv = -1.250000e-01\nNo. of Data Rows : 1\n"
    assert noise.gate_levels(log) == (339.0, -0.125)


def test_missing_or_repeated_gate_levels_fail():
    with pytest.raises(WaveError, match="found 0"):
        noise.gate_levels("Circuit: x\ngate_dm_mv = 2\n")
    with pytest.raises(WaveError, match="found 2"):
        noise.gate_levels("gate_cm_mv = 1\ngate_dm_mv = 2\ngate_cm_mv = 1\n")


def test_garbled_gate_levels_fail():
    with pytest.raises(WaveError, match="not a number"):
        noise.gate_levels("gate_cm_mv = 3.39e+02\ngate_dm_mv = oops\n")
    with pytest.raises(WaveError, match="not finite"):
        noise.gate_levels("gate_cm_mv = nan\ngate_dm_mv = 0\n")


def test_farther_level_in_both_orders():
    assert noise.farther(12.0, -48.0) == -48.0
    assert noise.farther(-48.0, 12.0) == -48.0
    assert noise.farther(339.0, 17.0) == 339.0
    assert noise.farther(17.0, 339.0) == 339.0


def test_command_prints_the_farther_gate_level_of_the_two_phases(monkeypatch, capsys, tmp_path):
    levels = {"a": (17.0, 0.02), "b": (-339.0, -0.5)}
    seen = []

    def settled_phase(folder, phase, chop, input_cm, baseband_hz, timeout, settled):
        seen.append(settled)
        sign = 1.0 if phase == "a" else -1.0
        return (FREQ, narrowband(sign * 100.0, 0.0), np.full(FREQ.shape, 1e-14), 1e-14,
                levels[phase])

    monkeypatch.setattr(noise, "run_phase", settled_phase)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert noise.main(["--settled"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert seen == [True, True]
    assert float(printed["gate_cm_mv"]) == -339.0
    assert float(printed["gate_dm_mv"]) == -0.5
