import math

import numpy as np
import pytest

from datasheet import figures
from measure.waves import WaveError

PERIOD = 5e-6
STEP = 380e-6
STOP = 740e-6


@pytest.mark.parametrize("text, value", [
    ("200k", 200e3), ("1meg", 1e6), ("1MEG", 1e6), ("50u", 50e-6), ("0.6", 0.6), ("2p", 2e-12),
    ("1e3", 1e3), ("-3m", -3e-3), ("10g", 10e9), ("4.7kOhm", 4.7e3),
])
def test_spice_numbers(text, value):
    assert figures.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k200", "{input_uv*1u}", "1..2"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(WaveError):
        figures.spice_number(text)


def test_later_params_replace_earlier(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.param input_uv=50 source_ohm=200k\n.param step_us=380 stop_us=740\n"
                    "rdetector a b {source_ohm}\n.param input_uv=500.0\n.PARAM source_ohm=1meg\n")
    params = figures.deck_params(deck)
    assert params == {"input_uv": 500.0, "source_ohm": 1e6, "step_us": 380.0, "stop_us": 740.0}


def test_missing_deck_fails(tmp_path):
    with pytest.raises(WaveError, match="no deck"):
        figures.deck_params(tmp_path / "run.sp")


def step_wave(gain=1000.0, offset=3e-6, signal=50e-6, tau=20e-6, ripple=0.01, stop=STOP):
    """Output settled on +gain*(signal+offset), then on -gain*(signal-offset), with chop ripple."""
    time = np.arange(0.0, stop + 1e-12, 10e-9)
    high = gain * (signal + offset)
    low = gain * (-signal + offset)
    out = np.where(time < 100e-6, 0.0, high * (1 - np.exp(-(time - 100e-6) / tau)))
    late = time >= STEP
    out[late] = low + (high - low) * np.exp(-(time[late] - STEP) / tau)
    out = out + ripple * high * np.sign(np.sin(2 * math.pi * time / PERIOD + 0.4))
    return time, out


def test_step_gives_known_gain_and_offset():
    time, out = step_wave()
    result = figures.step_figures(time, out, 50e-6, STEP, STOP, PERIOD)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["offset_uv"] == pytest.approx(3.0, abs=0.05)


def test_step_reads_the_input_level():
    # the same wave read as a 100 uV input has half the gain
    time, out = step_wave()
    result = figures.step_figures(time, out, 100e-6, STEP, STOP, PERIOD)
    assert result["gain_db"] == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)


def test_negative_offset_keeps_its_sign():
    time, out = step_wave(offset=-7e-6)
    assert figures.step_figures(time, out, 50e-6, STEP, STOP, PERIOD)["offset_uv"] == pytest.approx(-7.0, abs=0.05)


def test_inverted_output_fails():
    time, out = step_wave()
    with pytest.raises(WaveError, match="polarity"):
        figures.step_figures(time, -out, 50e-6, STEP, STOP, PERIOD)


def test_short_run_fails():
    time, out = step_wave(stop=600e-6)
    with pytest.raises(WaveError, match="ends"):
        figures.step_figures(time, out, 50e-6, STEP, STOP, PERIOD)


FREQ = np.logspace(1, math.log10(50e3), 161)


def first_order(corner, gain_db=60.0):
    return gain_db - 10 * np.log10(1 + (FREQ / corner) ** 2)


def test_corner_of_a_first_order_response():
    assert figures.corner_frequency(FREQ, first_order(5.84e3)) == pytest.approx(5.84e3, rel=0.01)


def test_corner_of_a_second_order_butterworth():
    response = 55.0 - 10 * np.log10(1 + (FREQ / 4.15e3) ** 4)
    assert figures.corner_frequency(FREQ, response) == pytest.approx(4.15e3, rel=0.01)


def test_corner_is_taken_from_the_first_point():
    # a lower corner must not be confused with twice or half of it
    assert figures.corner_frequency(FREQ, first_order(2e3, gain_db=40)) == pytest.approx(2e3, rel=0.01)


def test_flat_response_has_no_corner():
    with pytest.raises(WaveError, match="within"):
        figures.corner_frequency(FREQ, np.full_like(FREQ, 60.0))


def test_falling_frequencies_fail():
    with pytest.raises(WaveError, match="rise"):
        figures.corner_frequency(FREQ[::-1], first_order(5e3)[::-1])


def compressed(levels, small_db=61.7, knee=4e-3):
    """Gain of a tanh limiter, 0.5 dB down near 0.43 times the knee level."""
    levels = np.asarray(levels, dtype=float)
    return small_db + 20 * np.log10(np.tanh(levels / knee) / (levels / knee))


LEVELS = [50e-6, 200e-6, 500e-6, 1e-3, 2e-3, 5e-3]


def test_linear_range_of_a_known_curve():
    # tanh(x)/x is 0.18 dB down at x = 0.25 and 0.68 dB down at x = 0.5
    assert figures.linear_range(LEVELS, compressed(LEVELS)) == (1e-3, 2e-3)


def test_linear_range_in_either_order():
    levels = LEVELS[::-1]
    assert figures.linear_range(levels, compressed(levels)) == (1e-3, 2e-3)


def test_linear_range_with_gain_rising_out_of_band():
    gains = [61.7, 61.7, 61.8, 62.3, 61.7, 61.7]
    assert figures.linear_range(LEVELS, gains) == (500e-6, 1e-3)


def test_linear_range_that_holds_everywhere():
    assert figures.linear_range(LEVELS, [61.7] * 6) == (5e-3, None)


@pytest.mark.parametrize("levels, gains", [([50e-6], [61.7]), ([50e-6, 50e-6], [61.7, 61.6]),
                                           ([50e-6, 1e-3], [61.7]), ([0, 1e-3], [61.7, 61.6])])
def test_bad_levels_fail(levels, gains):
    with pytest.raises(WaveError):
        figures.linear_range(levels, gains)


def test_core_step_folder_needs_its_step_times(tmp_path):
    from datasheet import core_step
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param input_uv=50 source_ohm=200k\n")
    time, out = step_wave()
    (tmp_path / "core_step.txt").write_text(
        "time v(outp) v(outn)\n" + "".join(f"{t:.9e} {0.6 + v / 2:.9e} {0.6 - v / 2:.9e}\n" for t, v in zip(time[::10], out[::10])))
    with pytest.raises(WaveError, match="step_us, stop_us"):
        core_step.folder_figures(tmp_path)
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param input_uv=50\n.param step_us=380 stop_us=740\n")
    assert core_step.folder_figures(tmp_path)["gain_db"] == pytest.approx(60.0, abs=0.02)
