"""Known answers for the model's equations: each tight enough to catch a factor of two."""
import math

import numpy as np
import pytest

from measure.waves import WaveError
from model import equations as eq

FC = 200e3
T = 1 / FC


def square(time, delay=0.0):
    """+1 for the first half of each period from delay, -1 for the second."""
    return np.where(((time - delay) * FC) % 1.0 < 0.5, 1.0, -1.0)


def fundamental_of(time, wave):
    """The wave reduced to its fundamental: the k = 1 coefficient and its conjugate."""
    _, c = eq.fourier_coefficients(time, wave, FC, 0.0, 4, 1)
    return 2 * (c[0] * np.exp(2j * math.pi * FC * time)).real


TIME = np.linspace(0, 6 * T, 6 * 4000 + 1)


def test_square_wave_reduced_to_its_fundamental_demodulates_to_eight_over_pi_squared():
    amplitude = 3e-3
    wave = fundamental_of(TIME, amplitude * square(TIME))
    assert np.max(wave) == pytest.approx(4 / math.pi * amplitude, rel=1e-3)
    got = eq.demodulate(TIME, wave, square(TIME), FC, T, 4)
    assert got == pytest.approx(8 / math.pi ** 2 * amplitude, rel=1e-3)


def test_quarter_period_delay_demodulates_to_zero():
    wave = fundamental_of(TIME, square(TIME, delay=T / 4))
    assert abs(eq.demodulate(TIME, wave, square(TIME), FC, T, 4)) < 1e-3 * 8 / math.pi ** 2


def test_swapped_clock_phase_flips_the_sign():
    wave = fundamental_of(TIME, square(TIME))
    straight = eq.demodulate(TIME, wave, square(TIME), FC, T, 4)
    swapped = eq.demodulate(TIME, wave, -square(TIME), FC, T, 4)
    assert swapped == pytest.approx(-straight, rel=1e-9)
    assert straight > 0


def test_clock_coefficients_are_those_of_a_square_wave():
    k, m = eq.fourier_coefficients(TIME, square(TIME), FC, T, 4, 5)
    _, ideal = eq.square_wave_coefficients(5)
    assert list(k) == [1, 3, 5]
    assert np.allclose(m, ideal, atol=2e-3)
    assert abs(m[0]) == pytest.approx(2 / math.pi, rel=1e-3)


def test_demodulated_dc_of_an_ideal_chopper_is_eight_over_pi_squared_cos_phi():
    _, m = eq.square_wave_coefficients(1)
    for degrees in (0, 30, 90, 180):
        phi = math.radians(degrees)
        got = eq.demodulated_dc(m, [np.exp(1j * phi)], m)
        assert got == pytest.approx(8 / math.pi ** 2 * eq.phase_error_loss(phi), abs=1e-12)


def test_demodulated_dc_of_a_flat_path_sums_the_odd_harmonics():
    _, m = eq.square_wave_coefficients(15)
    got = eq.demodulated_dc(m, np.full(len(m), 10.0), m)
    assert got == pytest.approx(10 * sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2)), rel=1e-12)


def test_time_and_harmonic_demodulation_agree():
    """A waveform's demodulated mean equals the harmonic sum with a unit path."""
    wave = 0.3 * square(TIME, delay=T / 10) + 0.1 * np.sin(2 * math.pi * 3 * FC * TIME)
    _, c = eq.fourier_coefficients(TIME, wave, FC, T, 4, 401)
    _, m = eq.fourier_coefficients(TIME, square(TIME), FC, T, 4, 401)
    harmonic = eq.demodulated_dc(c, np.ones(len(c)), m)
    assert harmonic == pytest.approx(eq.demodulate(TIME, wave, square(TIME), FC, T, 4), rel=2e-2)


def test_bandpass_and_its_fit():
    freq = np.logspace(4, 6.5, 300)
    assert abs(eq.bandpass(150e3, 150e3, 0.5, -130.0)) == pytest.approx(130.0)
    f0, q, gain, error = eq.fit_bandpass(freq, eq.bandpass(freq, 150e3, 0.5, -130.0), 100e3, 400e3)
    assert (f0, q, gain) == pytest.approx((150e3, 0.5, -130.0), rel=1e-6)
    assert error < 1e-6


def test_bandwidth_of_a_first_order_pole():
    freq = np.logspace(1, 5, 400)
    assert eq.bandwidth(freq, 1 / (1 + 1j * freq / 4e3)) == pytest.approx(4e3, rel=1e-3)


def test_a_response_that_never_falls_fails():
    with pytest.raises(WaveError):
        eq.bandwidth(np.logspace(1, 5, 40), np.ones(40))


def test_spike_offset_by_hand():
    # 1 mV spikes of 200 ns at both edges of a 5 us period: 2 * 1e-3 * 200e-9 / 5e-6 = 80 uV
    got = eq.spike_offset([1e-3, 1e-3], [200e-9, 200e-9], FC)
    assert got == pytest.approx(80e-6 * (1 - math.exp(-12.5)), rel=1e-9)
    assert eq.spike_offset([1e-3, 1e-3], 200e-9, FC) == pytest.approx(got, rel=1e-12)
    # the sign goes with the charge, and opposite spikes cancel
    assert eq.spike_offset([-1e-3, -1e-3], [200e-9, 200e-9], FC) == pytest.approx(-got)
    assert eq.spike_offset([1e-3, -1e-3], [200e-9, 200e-9], FC) == pytest.approx(0.0, abs=1e-15)
    # a time constant near the half period: the next edge cuts off exp(-1) of the charge
    assert eq.spike_offset([1e-3, 0.0], [T / 2, T / 2], FC) == pytest.approx(
        1e-3 * (T / 2) * (1 - math.exp(-1)) / T, rel=1e-12)


def test_spike_offset_needs_two_spikes_a_period():
    with pytest.raises(WaveError):
        eq.spike_offset([1e-3], [1e-7], FC)
    with pytest.raises(WaveError):
        eq.spike_offset([1e-3, 1e-3], [1e-7, 0.0], FC)


def test_charge_offset_is_the_mean_current_through_the_source():
    # 10 fC an edge into 200 kOhm every 2.5 us: 2 * 10e-15 * 200e3 / 5e-6 = 0.8 mV
    q, r, c = 10e-15, 200e3, 1e-12
    got = eq.charge_offset([q, q], r, r * c, FC)
    assert got == pytest.approx(0.8e-3 * (1 - math.exp(-12.5)), rel=1e-9)
    assert eq.charge_offset([q, -q], r, r * c, FC) == pytest.approx(0.0, abs=1e-15)
    assert eq.charge_offset([-q, -3 * q], r, r * c, FC) == pytest.approx(-2 * got, rel=1e-9)
    # three periods average to one period's figure
    assert eq.charge_offset([q, q] * 3, r, r * c, FC) == pytest.approx(got, rel=1e-12)
    # the same as an exponential spike of q/C with tau = RC
    assert eq.spike_offset([q / c] * 2, r * c, FC) == pytest.approx(got, rel=1e-12)


@pytest.mark.parametrize("charge, tau", [([1e-15], 2e-7), ([], 2e-7), ([1e-15, 1e-15], 0.0),
                                         ([1e-15, 1e-15], -2e-7)])
def test_charge_offset_without_whole_periods_or_a_time_constant_fails(charge, tau):
    with pytest.raises(WaveError):
        eq.charge_offset(charge, 200e3, tau, FC)


def test_chopped_mean_from_plateaus_and_areas():
    # plateaus 1 and 3 uV, spike areas 2e-12 and -1e-12 V s each period: 2 uV + 0.2 uV
    got = eq.chopped_mean([1e-6, 3e-6] * 2, [2e-12, -1e-12] * 2, FC)
    assert got == pytest.approx(2.2e-6, rel=1e-12)
    with pytest.raises(WaveError):
        eq.chopped_mean([1e-6, 3e-6], [2e-12], FC)


EDGE_TIME = np.linspace(0, 4 * T, 4 * 20000 + 1)


def node_wave(first, second, tau, plateau=(0.0, 0.0), lobe=0.0):
    """The detector node after each edge: its plateau, a decay of first (rising edge) or second
    (falling edge) with tau, and a 1 ns lobe of lobe V at the edge itself."""
    # a sample that falls on an edge belongs to the half period that it starts
    since = (EDGE_TIME * 2 * FC + 1e-9) % 1.0 / (2 * FC)
    rising = (EDGE_TIME * FC + 1e-9) % 1.0 < 0.5
    wave = np.where(rising, plateau[0], plateau[1]) + np.where(rising, first, second) * np.exp(-since / tau)
    return wave + lobe * np.exp(-since / 1e-9)


def test_edge_spikes_find_an_exponential():
    wave = node_wave(1e-3, -0.5e-3, 150e-9, plateau=(2e-6, 2e-6))
    plateau, peak, area = eq.edge_spikes(EDGE_TIME, wave, FC, T, 2)
    assert np.allclose(plateau, 2e-6, atol=1e-8)
    assert np.allclose(peak, [1e-3, -0.5e-3] * 2, rtol=1e-2)
    assert np.allclose(area, peak * 150e-9, rtol=2e-2)


def test_spike_decay_finds_the_time_constant_past_a_fast_lobe():
    wave = node_wave(-4e-6, 6e-6, 300e-9, plateau=(-1e-6, -0.5e-6), lobe=400e-6)
    plateau, _, area = eq.edge_spikes(EDGE_TIME, wave, FC, T, 2)
    tau, amplitude = eq.spike_decay(EDGE_TIME, wave, FC, T, plateau, 50e-9, 100e-9, 1e-6)
    # the late plateau still holds exp(-2 us / 300 ns) of each decay, which costs a few per mille
    assert tau == pytest.approx(300e-9, rel=1e-2)
    assert np.allclose(amplitude, [-4e-6, 6e-6] * 2, rtol=1e-2)
    assert np.allclose(plateau, [-1e-6, -0.5e-6] * 2, atol=1e-8)

    # the equation leaves out the lobe, whose area is 400 uV * 1 ns an edge: 0.16 uV a period
    equation = np.mean(plateau) + eq.spike_offset(amplitude, tau, FC)
    measured = eq.chopped_mean(plateau, area, FC)
    assert measured - equation == pytest.approx(2 * 400e-6 * 1e-9 / T, rel=2e-2)


def test_spike_decay_follows_the_sign():
    wave = node_wave(5e-6, -2e-6, 300e-9)
    plateau, _, _ = eq.edge_spikes(EDGE_TIME, wave, FC, T, 2)
    _, straight = eq.spike_decay(EDGE_TIME, wave, FC, T, plateau, 50e-9, 100e-9, 1e-6)
    _, flipped = eq.spike_decay(EDGE_TIME, -wave, FC, T, -plateau, 50e-9, 100e-9, 1e-6)
    assert np.allclose(flipped, -straight, rtol=1e-6)
    assert straight[0] == pytest.approx(5e-6, rel=1e-2)


def test_spike_decay_off_the_nodes_range_fails():
    # 20 ns is the switch's own time constant, not the node's RC
    wave = node_wave(5e-6, -2e-6, 20e-9)
    plateau, _, _ = eq.edge_spikes(EDGE_TIME, wave, FC, T, 2)
    with pytest.raises(WaveError, match="outside"):
        eq.spike_decay(EDGE_TIME, wave, FC, T, plateau, 5e-9, 100e-9, 1e-6)


def test_spike_decay_of_a_still_node_fails():
    wave = np.full(EDGE_TIME.shape, 1e-6)
    with pytest.raises(WaveError, match="does not move"):
        eq.spike_decay(EDGE_TIME, wave, FC, T, [1e-6] * 4, 50e-9, 100e-9, 1e-6)
    with pytest.raises(WaveError, match="two a period"):
        eq.spike_decay(EDGE_TIME, wave, FC, T, [1e-6] * 3, 50e-9, 100e-9, 1e-6)


def test_demodulation_weights_of_a_held_load_divide_by_its_own_divider():
    """With a load Y held at each harmonic and output impedance Z_o, each harmonic is divided by
    1 + Z_o Y; with none, the weights are the clock's own coefficients."""
    orders = np.array([-3, -1, 1, 3])
    clock = eq.clock_coefficient(orders)
    assert np.allclose(eq.demodulation_weights(np.full(4, 1e6), np.zeros((4, 4)), clock), np.conj(clock))
    held = eq.demodulation_weights(np.full(4, 1e6), np.diag(np.full(4, 1e-6)), clock)
    assert np.allclose(held, np.conj(clock) / 2)


def test_demodulated_noise_adds_the_bands_in_power():
    weights = np.array([0.5, 2.0 + 0j, 1j])
    assert eq.demodulated_noise(weights, [4.0, 1.0, 3.0]) == pytest.approx(0.25 * 4 + 4 + 3)
    with pytest.raises(WaveError):
        eq.demodulated_noise(weights, [1.0, 1.0])
    with pytest.raises(WaveError):
        eq.demodulated_noise(weights, [1.0, -1.0, 1.0])


def test_input_referred_keeps_the_sign():
    assert eq.input_referred(-2e-3, 1000.0) == pytest.approx(-2e-6)
    with pytest.raises(WaveError):
        eq.input_referred(1e-3, -1000.0)


def test_window_outside_the_run_fails():
    with pytest.raises(WaveError):
        eq.fourier_coefficients(TIME, square(TIME), FC, 4 * T, 4, 1)
