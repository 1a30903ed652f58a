import math

import numpy as np
import pytest

from datasheet import noise_density, transfer
from datasheet.figures import corner_frequency
from measure import noise
from measure.waves import WaveError

CHOP = 200e3
LOWPASS_FREQ = np.logspace(0, 6, 241)
BASEBAND = np.logspace(1, math.log10(50e3), 161)


def lowpass(corner, dc=1.0):
    return dc / (1 + 1j * LOWPASS_FREQ / corner)


def model_table(corner, dc_db=60.0):
    freq = np.logspace(1, math.log10(50e3), 300)
    return {"frequency": freq, "gain_db": dc_db + 20 * np.log10(np.abs(1 / (1 + 1j * freq / corner)))}


def test_curve_keeps_the_model_response_and_its_corner():
    freq, curve = transfer.baseband_curve(model_table(5.84e3), 10.0, 50e3)
    assert curve[0] == pytest.approx(60.0, abs=0.01)
    assert corner_frequency(freq, curve) == pytest.approx(5.84e3, rel=0.01)
    _, half = transfer.baseband_curve(model_table(2.92e3), 10.0, 50e3)
    assert corner_frequency(freq, half) == pytest.approx(2.92e3, rel=0.01)


def test_curve_outside_the_model_sweep_fails():
    with pytest.raises(WaveError, match="cover"):
        transfer.baseband_curve(model_table(5e3), 1.0, 50e3)


def test_curve_with_a_value_that_is_not_finite_fails():
    table = model_table(5e3)
    table["gain_db"][10] = np.nan
    with pytest.raises(WaveError, match="finite"):
        transfer.baseband_curve(table, 10.0, 50e3)


def test_wide_deck_sweeps_baseband_by_decades():
    deck = noise_density.wide_deck(10)
    assert "noise v(outp, outn) vinput dec 10 {baseband_low} {baseband_high}" in deck
    assert noise_density.NARROW not in deck


def test_wide_deck_needs_the_narrow_sweep(monkeypatch):
    monkeypatch.setattr(noise, "DECK", noise.DECK.replace(noise_density.NARROW, "lin 5 1 2"))
    with pytest.raises(WaveError, match="baseband sweep"):
        noise_density.wide_deck(10)


FREQ = np.logspace(3, math.log10(4e6), 400)
# sum over odd k up to 15 of 8/(pi k)^2
FLAT = sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2))


def phases(gain=1000.0, density=1e-12):
    flat = np.full_like(FREQ, density)
    return (np.full(FREQ.shape, gain, complex), flat), (np.full(FREQ.shape, -gain, complex), flat)


def test_flat_noise_is_referred_at_every_baseband_frequency():
    # flat output density D folds to D times the weight sum, and refers to sqrt(D/FLAT)/gain
    phase_a, phase_b = phases()
    at = np.array([1.0, 100.0, 3e3])
    density, gain = noise_density.referred_curve(FREQ, phase_a, phase_b, CHOP, at, np.zeros(3), np.ones(3))
    assert gain == pytest.approx(1000 * FLAT)
    assert density == pytest.approx(np.full(3, math.sqrt(1e-12 * FLAT) / (1000 * FLAT)), rel=1e-6)


def test_baseband_noise_is_divided_by_the_rolloff():
    phase_a, phase_b = phases(density=1e-30)
    gain = 1000 * FLAT
    baseband = np.array([1e-12, 1e-12])
    density, _ = noise_density.referred_curve(FREQ, phase_a, phase_b, CHOP, np.array([100.0, 3e3]), baseband,
                                              np.array([1.0, 0.5]))
    assert density[0] == pytest.approx(1e-6 / gain, rel=1e-6)
    assert density[1] == pytest.approx(2e-6 / gain, rel=1e-6)


def test_noise_with_swapped_phases_fails():
    phase_a, phase_b = phases()
    with pytest.raises(WaveError, match="not positive"):
        noise_density.referred_curve(FREQ, phase_b, phase_a, CHOP, np.array([100.0]), np.zeros(1), np.ones(1))


def test_noise_with_no_rolloff_fails():
    phase_a, phase_b = phases()
    with pytest.raises(WaveError, match="magnitude"):
        noise_density.referred_curve(FREQ, phase_a, phase_b, CHOP, np.array([100.0]), np.zeros(1), np.zeros(1))
