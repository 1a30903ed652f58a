"""The model's chain on synthetic bench tables with known answers, and the reading of its benches."""
import math

import numpy as np
import pytest

from measure.waves import WaveError, read_table
from model import decks
from model import equations as eq
from model.bench import run_benches
from model.chain import Settings, chain_figures

FC = 200e3
T = 1 / FC
VDD = 1.2
S = Settings()
FREQ = np.logspace(1, math.log10(8e6), 800)


def square(time):
    return np.where((time * FC) % 1.0 < 0.5, 1.0, -1.0)


def spikes(time, first, second, tau):
    """A spike of first at each rising edge and second at each falling edge, decaying with tau."""
    since = (time * 2 * FC) % 1.0 / (2 * FC)
    size = np.where((time * FC) % 1.0 < 0.5, first, second)
    return size * np.exp(-since / tau)


def tables(biquad=(150e3, 0.5, -130.0), mfb=(170e3, 0.6, -14.0), lowpass_gain=0.98, lowpass_hz=4e3,
           modulator=(1e-3, 1e-3, 100e-9), modulator_plateau=0.0, dem=(0.0, 0.0, 10e-9),
           dem_plateau=0.0, held_out=0.0, held_dem=0.0, load_siemens=0.0):
    """Tables as the benches write them, for an ideal modulator and an ideal MFB output."""
    time = np.linspace(0, S.front_stop_s, int(S.front_stop_s / T) * 8000 + 1)
    step = np.where(time >= S.step_s, S.step_v, 0.0)
    front_tran = {"time": time, "mod_v": step * square(time), "bq_v": np.zeros_like(time),
                  "chop_v": np.where(square(time) > 0, VDD, 0.0),
                  "input_v": modulator_plateau + spikes(time, *modulator)}
    front_ac = {"frequency": FREQ, "mod_re": np.ones_like(FREQ), "mod_im": np.zeros_like(FREQ)}
    response = eq.bandpass(FREQ, *biquad)
    front_ac["bq_re"], front_ac["bq_im"] = response.real, response.imag
    noise = {"frequency": FREQ[FREQ >= 1e4], "density": np.full(np.count_nonzero(FREQ >= 1e4), 1e-14)}
    mfb_response = eq.bandpass(FREQ, *mfb)
    low = lowpass_gain / (1 + 1j * FREQ / lowpass_hz)
    back_ac = {"frequency": FREQ, "mfb_re": mfb_response.real, "mfb_im": mfb_response.imag,
               "load_re": np.full_like(FREQ, load_siemens), "load_im": np.zeros_like(FREQ),
               "dem_re": np.ones_like(FREQ), "dem_im": np.zeros_like(FREQ),
               "out_re": low.real, "out_im": low.imag}
    # an output impedance of 1 ohm: the MFB stage drives its load as an ideal source
    node = 1.0 / (1.0 + load_siemens)
    back_node = {"frequency": FREQ, "node_re": np.full_like(FREQ, node), "node_im": np.zeros_like(FREQ)}
    back_time = np.linspace(0, S.back_stop_s, int(S.back_stop_s / T) * 8000 + 1)
    back_tran = {"time": back_time, "chop_v": np.where(square(back_time) > 0, VDD, 0.0),
                 "dem_v": dem_plateau + spikes(back_time, *dem)}
    return dict(front_ac=front_ac, front_noise=noise, front_tran=front_tran, back_ac=back_ac,
                back_node=back_node, back_noise=noise,
                back_baseband={"frequency": np.array([99.0, 100.0, 101.0]), "density": np.full(3, 1e-14)},
                back_tran=back_tran, held={"held_out_v": held_out, "held_dem_v": held_dem}, vdd=VDD)


def ideal_gain(biquad, mfb, lowpass_gain):
    k = np.arange(1, 16, 2)
    path = eq.bandpass(k * FC, *biquad) * eq.bandpass(k * FC, *mfb)
    return lowpass_gain * float(np.sum(8 / (math.pi * k) ** 2 * path.real))


def test_gain_of_an_ideal_chain_is_the_harmonic_sum():
    _, figures = chain_figures(**tables())
    expected = ideal_gain((150e3, 0.5, -130.0), (170e3, 0.6, -14.0), 0.98)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)
    assert figures["input_factor_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["biquad_f0_khz"] == pytest.approx(150.0, rel=1e-3)
    assert figures["mfb_q"] == pytest.approx(0.6, rel=1e-3)
    assert figures["chopped_load_db"] == pytest.approx(0.0, abs=1e-6)


def test_phase_error_costs_its_cosine():
    """Centres away from the chop frequency shift the fundamental: 8/pi^2 |H| cos(phi)."""
    _, figures = chain_figures(**tables(biquad=(120e3, 1.5, -130.0)))
    h = eq.bandpass(FC, 120e3, 1.5, -130.0) * eq.bandpass(FC, 170e3, 0.6, -14.0)
    assert figures["phase_error_deg"] == pytest.approx(math.degrees(np.angle(h)), abs=0.1)
    assert 10 ** (figures["fundamental_db"] / 20) == pytest.approx(
        8 / math.pi ** 2 * abs(h) * math.cos(np.angle(h)), rel=5e-3)


def test_bandwidth_follows_the_lowpass():
    _, figures = chain_figures(**tables(lowpass_hz=4e3))
    assert figures["bandwidth_khz"] == pytest.approx(4.0, rel=0.05)
    assert chain_figures(**tables(lowpass_hz=2e3))[1]["bandwidth_khz"] == pytest.approx(2.0, rel=0.05)


def test_modulator_offset_from_spike_charge_time_constant_and_period():
    # 1 mV and 0.5 mV spikes of 100 ns each period: (1e-3 + 0.5e-3) * 100e-9 / 5e-6 = 30 uV
    _, figures = chain_figures(**tables(modulator=(1e-3, 0.5e-3, 100e-9)))
    assert figures["modulator_offset_uv"] == pytest.approx(30.0, rel=0.02)
    assert figures["modulator_tau_ns"] == pytest.approx(100.0, rel=0.02)
    _, flipped = chain_figures(**tables(modulator=(-1e-3, -0.5e-3, 100e-9), modulator_plateau=-2e-6))
    assert flipped["modulator_offset_uv"] == pytest.approx(-32.0, rel=0.02)
    assert flipped["offset_uv"] == pytest.approx(flipped["modulator_offset_uv"] + flipped["baseband_offset_uv"])


def test_baseband_offset_is_referred_through_the_whole_gain():
    gain = ideal_gain((150e3, 0.5, -130.0), (170e3, 0.6, -14.0), 0.98)
    # low-pass offset 1 mV at the output, and a demodulator mean of 2 mV from spikes
    _, figures = chain_figures(**tables(held_out=1e-3, held_dem=0.0, dem=(2e-3 * T / 2 / 10e-9, 2e-3 * T / 2 / 10e-9, 10e-9),
                                     modulator=(0.0, 0.0, 100e-9)))
    expected = (1e-3 + 0.98 * 2e-3) / gain
    assert figures["baseband_offset_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["offset_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    _, low = chain_figures(**tables(held_out=-1e-3, modulator=(0.0, 0.0, 100e-9)))
    assert low["baseband_offset_uv"] == pytest.approx(-1e-3 / gain * 1e6, rel=0.02)


def test_a_load_on_the_mfb_stage_that_draws_nothing_at_dc_changes_nothing_for_an_ideal_source():
    _, figures = chain_figures(**tables(load_siemens=1e-6))
    assert figures["chopped_load_db"] == pytest.approx(0.0, abs=1e-3)


def test_chopped_load_of_a_flat_admittance_is_that_admittance():
    """A load that draws Y at every frequency draws Y through the two choppers too (m^2 = 1)."""
    orders = np.array([-3, -1, 1, 3])
    coupling = eq.chopped_load(orders, lambda f: np.full(np.shape(f), 2e-6 + 0j), FC, reach=400)
    assert np.allclose(coupling, 2e-6 * np.eye(4), atol=2e-6 * 2e-3)


def test_chopped_load_open_at_dc_lightens_the_fundamental():
    """A load open at DC and Y elsewhere hands the fundamental Y less |M_1|^2 Y."""
    orders = np.array([-1, 1])
    coupling = eq.chopped_load(orders, lambda f: np.where(np.abs(f) < 1.0, 0.0, 1.0) + 0j, FC, reach=400)
    assert coupling[1, 1].real == pytest.approx(1 - 4 / math.pi ** 2, rel=1e-2)


def test_two_sided_conjugates_negative_frequencies():
    values = np.array([1 + 1j, 2 + 2j])
    got = eq.two_sided(np.array([1.0, 2.0]), values, [-1.5, 1.5])
    assert got[0] == pytest.approx(1.5 - 1.5j)
    assert got[1] == pytest.approx(1.5 + 1.5j)


def test_echoed_figures_are_read_once_each():
    text = "Circuit: x\nheld_dem_v = -8.07E-13\nheld_out_v = 1.5e-3\n"
    assert decks.echoed(text, ["held_dem_v", "held_out_v"]) == {"held_dem_v": -8.07e-13, "held_out_v": 1.5e-3}


@pytest.mark.parametrize("text", [
    "held_dem_v = 1e-3\n",
    "held_dem_v = 1e-3\nheld_out_v = 2e-3\nheld_out_v = 2e-3\n",
    "held_dem_v = 1e-3\nheld_out_v = x2\n",
    "held_dem_v = 1e-3\nheld_out_v = inf\n",
])
def test_garbled_or_missing_echo_fails(text):
    with pytest.raises(WaveError):
        decks.echoed(text, ["held_dem_v", "held_out_v"])


def test_garbled_bench_table_fails(tmp_path):
    path = tmp_path / "back_ac.txt"
    path.write_text(" frequency mfb_re\n 1.0 2.0\n 2.0 abc\n")
    with pytest.raises(WaveError, match="not a number"):
        read_table(path, ["frequency", "mfb_re"])
    path.write_text(" frequency mfb_re\n 1.0 2.0 3.0\n 2.0 1.0\n")
    with pytest.raises(WaveError, match="fields"):
        read_table(path, ["frequency", "mfb_re"])


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    """The benches ran (here: did nothing) but wrote no table: the model fails, not a figure."""
    monkeypatch.setattr("model.bench.run_deck", lambda folder, stem, text, timeout: "")
    with pytest.raises(WaveError, match="no such waveform file"):
        run_benches(tmp_path, "header.spice", "cells.spice", "/opt/pdk", 0, S, 10)


def test_deck_text_holds_the_corner_values():
    text = decks.deck_text(decks.FRONT, "h.spice", "c.spice", "/pdk", 1, FC, step_s="15u",
                           step_end="15.002u", step_v="0.0002", stop="30u",
                           release_s="1u", release_end="1.002u")
    assert ".param gain_pin=1" in text
    assert "pulse(0 {vdd} 0 2n 2n 2.498e-06 5e-06)" in text
    assert "pwl(0 0 15u 0 15.002u 0.0002)" in text
