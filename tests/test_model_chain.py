"""The model's chain on synthetic bench tables with known answers, and the reading of its benches."""
import math
from pathlib import Path

import numpy as np
import pytest

from measure.waves import WaveError, read_table
from model import decks
from model import equations as eq
from model.bench import model_run, run_benches
from model.chain import Settings, chain_figures

FC = 200e3
T = 1 / FC
VDD = 1.2
S = Settings()
FREQ = np.logspace(1, math.log10(8e6), 800)


def square(time):
    return np.where((time * FC) % 1.0 < 0.5, 1.0, -1.0)


def time_since_edge(time):
    # a sample that falls on an edge belongs to the half period that it starts
    return (time * 2 * FC + 1e-9) % 1.0 / (2 * FC)


def spikes(time, first, second, tau):
    """A spike of first at each rising edge and second at each falling edge, decaying with tau."""
    since = time_since_edge(time)
    size = np.where((time * FC + 1e-9) % 1.0 < 0.5, first, second)
    return size * np.exp(-since / tau)


def load_shape(freq, siemens, open_at_dc):
    """A load of siemens at every frequency, or, open at DC, only from 100 kHz up (none below 60 kHz)."""
    if not open_at_dc:
        return np.full(np.shape(freq), siemens)
    return siemens * np.clip((np.asarray(freq) - 60e3) / 40e3, 0.0, 1.0)


def tables(biquad=(150e3, 0.5, -130.0), mfb=(170e3, 0.6, -14.0), lowpass_gain=0.98, lowpass_hz=4e3,
           modulator=(1e-3, 1e-3, 300e-9), modulator_plateau=0.0, lobe=(0.0, 1e-9), dem=(0.0, 0.0, 10e-9),
           dem_plateau=0.0, held_out=0.0, held_dem=0.0, load_siemens=0.0, open_at_dc=False,
           output_ohm=1.0, biquad_noise=1e-14, stage_noise=1e-14, baseband_noise=1e-14):
    """Tables as the benches write them, for an ideal modulator; mfb is the stage's open-circuit
    response, which its load divides by 1 + Z_o Y in the sweep, and stage_noise its own noise
    density on that load."""
    time = np.linspace(0, S.front_stop_s, int(S.front_stop_s / T) * 8000 + 1)
    step = np.where(time >= S.step_s, S.step_v, 0.0)
    since = time_since_edge(time)
    front_tran = {"time": time, "mod_v": step * square(time), "bq_v": np.zeros_like(time),
                  "chop_v": np.where(square(time) > 0, VDD, 0.0),
                  "input_v": modulator_plateau + spikes(time, *modulator) + lobe[0] * np.exp(-since / lobe[1])}
    front_ac = {"frequency": FREQ, "mod_re": np.ones_like(FREQ), "mod_im": np.zeros_like(FREQ)}
    response = eq.bandpass(FREQ, *biquad)
    front_ac["bq_re"], front_ac["bq_im"] = response.real, response.imag
    above = FREQ >= 1e4
    load = load_shape(FREQ, load_siemens, open_at_dc)
    mfb_response = eq.bandpass(FREQ, *mfb) / (1.0 + output_ohm * load)
    low = lowpass_gain / (1 + 1j * FREQ / lowpass_hz)
    back_ac = {"frequency": FREQ, "mfb_re": mfb_response.real, "mfb_im": mfb_response.imag,
               "load_re": load, "load_im": np.zeros_like(FREQ),
               "dem_re": np.ones_like(FREQ), "dem_im": np.zeros_like(FREQ),
               "out_re": low.real, "out_im": low.imag}
    node = 1.0 / (1.0 / output_ohm + load)
    back_node = {"frequency": FREQ, "node_re": node, "node_im": np.zeros_like(FREQ)}
    back_time = np.linspace(0, S.back_stop_s, int(S.back_stop_s / T) * 8000 + 1)
    back_tran = {"time": back_time, "chop_v": np.where(square(back_time) > 0, VDD, 0.0),
                 "dem_v": dem_plateau + spikes(back_time, *dem)}
    return dict(front_ac=front_ac,
                front_noise={"frequency": FREQ[above], "density": np.full(np.count_nonzero(above), biquad_noise)},
                front_tran=front_tran, back_ac=back_ac, back_node=back_node,
                back_noise={"frequency": FREQ[above], "density": np.full(np.count_nonzero(above), stage_noise)},
                back_baseband={"frequency": np.array([99.0, 100.0, 101.0]), "density": np.full(3, baseband_noise)},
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
    # 10 uV and 5 uV decays of 300 ns each period: (10e-6 + 5e-6) * 300e-9 / 5e-6 = 0.9 uV,
    # from 15 and 7.5 aC on a node of 1.5 pF
    _, figures = chain_figures(**tables(modulator=(10e-6, 5e-6, 300e-9)))
    assert figures["modulator_offset_uv"] == pytest.approx(0.9, rel=0.02)
    assert figures["modulator_spike_uv"] == pytest.approx(0.9, rel=0.02)
    assert figures["modulator_leakage_uv"] == pytest.approx(0.0, abs=0.01)
    assert figures["modulator_tau_ns"] == pytest.approx(300.0, rel=0.01)
    assert figures["modulator_node_pf"] == pytest.approx(1.5, rel=0.01)
    assert figures["modulator_charge_rise_fc"] == pytest.approx(0.015, rel=0.01)
    assert figures["modulator_charge_fall_fc"] == pytest.approx(0.0075, rel=0.01)
    assert figures["modulator_mean_uv"] == pytest.approx(0.9, rel=0.02)
    assert figures["modulator_check_uv"] == pytest.approx(0.0, abs=0.01)

    # the sign follows the charge, and the plateau's leakage adds as its own term
    _, flipped = chain_figures(**tables(modulator=(-10e-6, -5e-6, 300e-9), modulator_plateau=-2e-6))
    assert flipped["modulator_offset_uv"] == pytest.approx(-2.9, rel=0.02)
    assert flipped["modulator_leakage_uv"] == pytest.approx(-2.0, abs=0.01)
    assert flipped["modulator_charge_rise_fc"] == pytest.approx(-0.015, rel=0.01)
    assert flipped["offset_uv"] == pytest.approx(flipped["modulator_offset_uv"] + flipped["baseband_offset_uv"])


def test_modulator_offset_leaves_out_a_fast_lobe_that_the_measured_mean_keeps():
    """A 5 ns lobe of 200 uV at every edge adds 2 * 200 uV * 5 ns / 5 us = 0.4 uV to the node's
    mean, which the charge equation does not see; the check figure prints the difference."""
    _, figures = chain_figures(**tables(modulator=(4e-6, -3e-6, 300e-9), modulator_plateau=-1e-6,
                                        lobe=(200e-6, 5e-9)))
    assert figures["modulator_offset_uv"] == pytest.approx(-1.0 + 1e-6 * 300e-9 / T * 1e6, abs=0.01)
    assert figures["modulator_mean_uv"] - figures["modulator_offset_uv"] == pytest.approx(0.4, rel=0.03)
    assert figures["modulator_check_uv"] == pytest.approx(-0.4, rel=0.03)


def test_modulator_time_constant_off_the_node_fails():
    """A decay of 20 ns is not the detector node's RC (about 300 ns): the model stops."""
    with pytest.raises(WaveError, match="outside"):
        chain_figures(**tables(modulator=(1e-3, 0.5e-3, 20e-9)))


def test_baseband_offset_is_referred_through_the_whole_gain():
    gain = ideal_gain((150e3, 0.5, -130.0), (170e3, 0.6, -14.0), 0.98)
    silent = (1e-3, -1e-3, 300e-9)
    # low-pass offset 1 mV at the output, and a demodulator mean of 2 mV from spikes
    _, figures = chain_figures(**tables(held_out=1e-3, held_dem=0.0, dem=(2e-3 * T / 2 / 10e-9, 2e-3 * T / 2 / 10e-9, 10e-9),
                                     modulator=silent))
    expected = (1e-3 + 0.98 * 2e-3) / gain
    assert figures["baseband_offset_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["offset_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    _, low = chain_figures(**tables(held_out=-1e-3, modulator=silent))
    assert low["baseband_offset_uv"] == pytest.approx(-1e-3 / gain * 1e6, rel=0.02)


def folded_open(mfb, biquad_noise, stage_noise, divider):
    """Noise at the demodulator's output, one-sided, with the MFB stage unloaded: every odd band
    with weight 8/(pi k)^2, the stage's open-circuit noise being divider^2 times its loaded one."""
    k = np.arange(1, 16, 2)
    weight = 8 / (math.pi * k) ** 2
    return float(np.sum(weight * (np.abs(eq.bandpass(k * FC, *mfb)) ** 2 * biquad_noise
                                  + divider ** 2 * stage_noise)))


def test_noise_is_referred_to_the_gain_of_its_own_load():
    """An MFB output impedance of 1 MOhm on 1 uS that draws nothing at DC: held, the load halves
    every harmonic (6.02 dB); chopped, the low-pass draws no current at DC, and the stage is
    about unloaded. Noise and gain share one load, so either way the input noise is the unloaded
    one; the chopped noise over the held gain would read twice that, the held noise over the
    chopped gain half. The chopped solution keeps 15 harmonics, which costs it about 0.2 dB
    against the unloaded stage, so the tolerance is 5 %."""
    biquad, mfb = (200e3, 0.5, -130.0), (200e3, 0.6, -14.0)
    _, figures = chain_figures(**tables(biquad=biquad, mfb=mfb, load_siemens=1e-6, open_at_dc=True,
                                        output_ohm=1e6, biquad_noise=1e-14, stage_noise=4e-12,
                                        baseband_noise=0.0))
    assert figures["held_load_db"] == pytest.approx(-6.02, abs=0.02)
    assert figures["chopped_load_db"] == pytest.approx(0.0, abs=0.3)

    gain = ideal_gain(biquad, mfb, 0.98) / 0.98
    expected = math.sqrt(folded_open(mfb, 1e-14, 4e-12, 2.0)) / gain
    assert figures["noise_nv"] == pytest.approx(expected * 1e9, rel=0.05)
    assert figures["held_noise_nv"] == pytest.approx(expected * 1e9, rel=0.05)


def test_baseband_noise_is_referred_through_the_chopped_gain():
    """The low-pass's own noise at the output does not pass the MFB stage, so the held load does
    not scale it, and referred to the held gain it reads that gain's ratio high."""
    biquad, mfb = (200e3, 0.5, -130.0), (200e3, 0.6, -14.0)
    _, figures = chain_figures(**tables(biquad=biquad, mfb=mfb, load_siemens=1e-6, open_at_dc=True,
                                        output_ohm=1e6, biquad_noise=1e-30, stage_noise=1e-30,
                                        baseband_noise=1e-10))
    chopped_gain = 10 ** ((figures["gain_db"] - 20 * math.log10(0.98)) / 20)
    assert figures["noise_nv"] == pytest.approx(1e-5 / (chopped_gain * 0.98) * 1e9, rel=1e-3)
    assert figures["held_noise_nv"] / figures["noise_nv"] == pytest.approx(
        10 ** ((figures["chopped_load_db"] - figures["held_load_db"]) / 20), rel=1e-3)


def test_noise_on_a_stage_without_output_impedance_is_the_folded_sum():
    biquad, mfb = (200e3, 0.5, -130.0), (180e3, 0.6, -14.0)
    _, figures = chain_figures(**tables(biquad=biquad, mfb=mfb, biquad_noise=2e-14, stage_noise=3e-12,
                                        baseband_noise=0.0))
    gain = ideal_gain(biquad, mfb, 0.98)
    expected = math.sqrt(folded_open(mfb, 2e-14, 3e-12, 1.0)) / (gain / 0.98)
    assert figures["noise_nv"] == pytest.approx(expected * 1e9, rel=0.01)
    # a factor of two in the biquad's noise power shows
    _, doubled = chain_figures(**tables(biquad=biquad, mfb=mfb, biquad_noise=4e-14, stage_noise=3e-12,
                                        baseband_noise=0.0))
    assert doubled["noise_nv"] == pytest.approx(
        math.sqrt(folded_open(mfb, 4e-14, 3e-12, 1.0)) / (gain / 0.98) * 1e9, rel=0.01)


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


def fake_model(tmp_path, monkeypatch):
    """run_deck, the readers and chain_figures stubbed: figures tell which back bench they saw."""
    calls = []

    def run_deck(folder, stem, text, timeout):
        calls.append((Path(folder), stem, ".param gain_pin=1" in text))
        return ""

    def chain(front, back, vdd, settings):
        assert front == tmp_path
        high = back.name == "gain_high"
        return ([1.0], [0.0]), {"gain_db": 40.0 if high else 60.0, "offset_uv": 7.0 if high else 1.0,
                                "baseband_offset_uv": 6.0 if high else 0.5, "noise_nv": 33.0 if high else 30.0,
                                "bandwidth_khz": 8.0}

    monkeypatch.setattr("model.bench.run_deck", run_deck)
    monkeypatch.setattr("model.bench.read_front", lambda folder: {"front": Path(folder)})
    monkeypatch.setattr("model.bench.read_back", lambda folder, log: {"back": Path(folder)})
    monkeypatch.setattr("model.bench.chain_figures", chain)
    return calls


def test_gain_high_figures_come_from_the_back_bench_at_gain_high(tmp_path, monkeypatch):
    calls = fake_model(tmp_path, monkeypatch)
    figures = model_run(tmp_path, "h.spice", "c.spice", 1.2, 0, gain_high_too=True)
    assert calls == [(tmp_path, "front", False), (tmp_path, "back", False),
                     (tmp_path / "gain_high", "back", True)]
    assert (figures["gain_db"], figures["offset_uv"], figures["noise_nv"]) == (60.0, 1.0, 30.0)
    assert figures["gain_high_db"] == 40.0
    assert figures["offset_gain_high_uv"] == 7.0
    assert figures["baseband_offset_gain_high_uv"] == 6.0
    assert figures["noise_gain_high_nv"] == 33.0


def test_a_run_at_gain_high_adds_nothing(tmp_path, monkeypatch):
    calls = fake_model(tmp_path, monkeypatch)
    figures = model_run(tmp_path, "h.spice", "c.spice", 1.2, 1, gain_high_too=True)
    assert [stem for _, stem, _ in calls] == ["front", "back"]
    assert "offset_gain_high_uv" not in figures
