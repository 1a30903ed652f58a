"""The model's equations, each a function named after the effect it computes.

Notation: fc is the chop frequency and T = 1/fc its period; m(t) is the chop clock, +1 while
CHOP is high (both the modulator and the demodulator pass straight then) and -1 while it is
low, with Fourier coefficients M_k at k fc (M_k = 2/(j pi k) for odd k when it rises at t = 0).
"""
import math

import numpy as np
from scipy.optimize import least_squares

from measure.waves import WaveError

# points a chop period when a waveform is resampled for its Fourier coefficients
RESAMPLE = 4000


def square_wave_coefficients(harmonics):
    """Odd k up to harmonics and M_k = 2/(j pi k), the clock's coefficients at k fc."""
    k = np.arange(1, harmonics + 1, 2)
    return k, 2.0 / (1j * math.pi * k)


def clock_wave(chop_v, vdd):
    """m(t): +1 where the CHOP line is above half the supply, -1 below."""
    return np.where(np.asarray(chop_v) > 0.5 * vdd, 1.0, -1.0)


def whole_periods(time, chop_hz, start, periods):
    period = 1.0 / chop_hz
    stop = start + periods * period
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run "
                        f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + np.arange(periods * RESAMPLE) * (period / RESAMPLE)
    return grid, stop


def fourier_coefficients(time, wave, chop_hz, start, periods, harmonics):
    """Complex coefficients c_k = <w(t) exp(-j 2 pi k fc t)> over whole periods from start, for
    odd k up to harmonics; time counts from the clock's first rising edge at t = 0."""
    grid, _ = whole_periods(time, chop_hz, start, periods)
    samples = np.interp(grid, time, wave)
    k = np.arange(1, harmonics + 1, 2)
    phase = np.exp(-2j * math.pi * np.outer(k, grid) * chop_hz)
    return k, phase @ samples / len(grid)


def demodulate(time, wave, clock, chop_hz, start, periods):
    """The demodulator's DC output: the mean of w(t) m(t) over whole chop periods."""
    grid, _ = whole_periods(time, chop_hz, start, periods)
    samples = np.interp(grid, time, wave)
    # the clock is a square wave: take the sample before each grid point, not an interpolation
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 1)
    return float(np.mean(samples * np.asarray(clock)[index]))


def phase_error_loss(phase_rad):
    """Share of the in-phase gain kept when the path shifts the fundamental by phase_rad."""
    return math.cos(phase_rad)


def demodulated_dc(chopped, response, clock):
    """DC out of the demodulator per unit DC in, from odd harmonics k:

        G = sum over k of 2 Re[ A_k H(k fc) conj(M_k) ]

    chopped[k] = A_k, the coefficient of the chopped input per volt of DC input; response[k] =
    H(k fc), the linear path between modulator and demodulator; clock[k] = M_k. With an ideal
    modulator A_k = M_k, and G = sum 8/(pi k)^2 Re H(k fc): 8/pi^2 cos(phi) from the fundamental
    alone, with phi the path's phase error there.
    """
    chopped, response, clock = (np.asarray(v, dtype=complex) for v in (chopped, response, clock))
    return float(np.sum(2.0 * (chopped * response * np.conj(clock)).real))


def clock_coefficient(n):
    """M_n of the square-wave clock for any integer n: 2/(j pi n) for odd n, zero for even n."""
    n = np.asarray(n)
    out = np.zeros(n.shape, dtype=complex)
    odd = n % 2 != 0
    out[odd] = 2.0 / (1j * math.pi * n[odd])
    return out


def two_sided(freq, values, at):
    """A measured response at any real frequency: interpolated at |f|, conjugated where f < 0."""
    at = np.asarray(at, dtype=float)
    inside = np.clip(np.abs(at), freq[0], freq[-1])
    value = np.interp(inside, freq, values.real) + 1j * np.interp(inside, freq, values.imag)
    return np.where(at < 0, np.conj(value), value)


def chopped_load(orders, load, chop_hz, offset_hz=0.0, reach=60):
    """How the demodulator hands the low-pass's admittance back to the stage that drives it.

    A voltage V_j at j fc + f on the stage's output is chopped to sum M_n V_j at (j + n) fc + f,
    where the load draws Y((j + n) fc + f); chopped back, the current at q fc + f is

        I_q = sum over j of T_qj V_j,   T_qj = sum over even p of M_(q-p) Y(p fc + f) M_(p-j)

    with p up to reach. Held in one phase the stage would see Y(q fc + f) alone; chopped, the
    fundamental meets the low-pass at DC, where it draws no current.
    """
    orders = np.asarray(orders)
    p = np.arange(-reach, reach + 1, 2)
    admittance = load(p * chop_hz + offset_hz)
    left = clock_coefficient(orders[:, None] - p[None, :])
    right = clock_coefficient(p[:, None] - orders[None, :])
    return left @ (admittance[:, None] * right)


def loaded_output(drive, open_gain, output_impedance, coupling):
    """The stage's output harmonics V = (1 + Z_o T)^-1 H_oc B on a load that couples them."""
    drive, open_gain, output_impedance = (np.asarray(v, dtype=complex)
                                          for v in (drive, open_gain, output_impedance))
    system = np.eye(len(drive)) + output_impedance[:, None] * coupling
    return np.linalg.solve(system, open_gain * drive)


def demodulated_mean(harmonics, clock):
    """Mean of m(t) v(t) from two-sided harmonics V_q of v and M_q of m: sum of conj(M_q) V_q."""
    return complex(np.sum(np.conj(np.asarray(clock)) * np.asarray(harmonics)))


def demodulation_weights(output_impedance, coupling, clock):
    """Demodulated output per volt of open-circuit voltage at each harmonic q of the stage:

        w = conj(M)^T (1 + Z_o T)^-1

    so that the demodulated mean of loaded_output is w . (H_oc B).
    """
    output_impedance = np.asarray(output_impedance, dtype=complex)
    system = np.eye(len(output_impedance)) + output_impedance[:, None] * np.asarray(coupling)
    return np.linalg.solve(system.T, np.conj(np.asarray(clock, dtype=complex)))


def demodulated_noise(weights, density):
    """One-sided noise density at the demodulator's output at f from independent sources, one at
    each q fc + f with one-sided density S_q at |q fc + f| (both signs of q, each its own band):

        S_out(f) = sum over q of |w_q|^2 S_q
    """
    weights, density = np.asarray(weights), np.asarray(density, dtype=float)
    if weights.shape != density.shape:
        raise WaveError("one noise density is needed for each harmonic")
    if np.any(density < 0):
        raise WaveError("a noise density is negative")
    return float(np.sum(np.abs(weights) ** 2 * density))


def bandpass(freq, f0, q, gain):
    """Second-order band-pass: gain at f0, centre f0, quality factor q."""
    x = np.asarray(freq, dtype=float) / f0
    return gain * (1j * x / q) / (1.0 - x * x + 1j * x / q)


def fit_bandpass(freq, response, low, high):
    """Centre, Q and (signed) gain of the band-pass closest to the measured response between
    low and high, fitted on the complex ratio so that phase counts as much as magnitude."""
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 5:
        raise WaveError(f"fewer than five points between {low:g} and {high:g} Hz")
    f, h = freq[band], response[band]
    peak = int(np.argmax(np.abs(h)))
    gain0 = float(np.real(h[peak])) if abs(np.real(h[peak])) > 0 else float(np.abs(h[peak]))

    def residual(p):
        ratio = bandpass(f, math.exp(p[0]), math.exp(p[1]), p[2]) / h - 1.0
        return np.concatenate([ratio.real, ratio.imag])

    start = [math.log(f[peak]), math.log(0.7), gain0 if gain0 else 1.0]
    result = least_squares(residual, start, x_scale=[0.1, 0.1, abs(start[2])])
    if not result.success:
        raise WaveError(f"band-pass fit failed: {result.message}")
    f0, q, gain = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])
    error = float(np.max(np.abs(bandpass(f, f0, q, gain) / h - 1.0)))
    return f0, q, gain, error


def bandwidth(freq, response):
    """First frequency where |H| falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise WaveError(f"the response stays within 3 dB up to {freq[-1]:g} Hz")
    i = below[0]
    if i == 0:
        raise WaveError("the response starts 3 dB down")
    # interpolate on a log frequency scale between the two points around the crossing
    level = 1 / math.sqrt(2)
    m0, m1 = magnitude[i - 1], magnitude[i]
    share = (m0 - level) / (m0 - m1)
    return float(math.exp(math.log(freq[i - 1]) + share * (math.log(freq[i]) - math.log(freq[i - 1]))))


def edge_spikes(time, wave, chop_hz, start, periods, settled=0.2):
    """The plateau and the spike of each half period in whole periods from start.

    Each half period i starts at an edge; its plateau p_i is the mean of its last share settled,
    and its spike is the wave less that plateau, with peak V_i (the largest deviation in the first
    half of the half period, with its sign) and area A_i (the deviation's integral over the half
    period). The simulator's own time points are kept, so a spike of a few nanoseconds keeps its
    area. Returns arrays plateau, peak and area.
    """
    half = 0.5 / chop_hz
    whole_periods(time, chop_hz, start, periods)
    plateau, peak, area = [], [], []
    for edge in start + half * np.arange(2 * periods):
        # stop just short of the next edge, whose own spike must not leak into this half period
        end = edge + half * (1 - 1e-6)
        inside = (time > edge) & (time < end)
        if np.count_nonzero(inside) < 5:
            raise WaveError(f"too few samples in the half period from {edge:g} s")
        grid = np.concatenate([[edge], time[inside], [end]])
        values = np.interp(grid, time, wave)
        # the wave just before the next edge is its last sample there, not a slope into that edge
        values[-1] = values[-2]
        cut = end - settled * half
        late = grid >= cut
        late_grid = np.concatenate([[cut], grid[late]])
        late_values = np.concatenate([[np.interp(cut, time, wave)], values[late]])
        level = float(np.trapezoid(late_values, late_grid) / (late_grid[-1] - late_grid[0]))
        deviation = values - level
        early = grid < edge + 0.5 * half
        top = int(np.argmax(np.abs(np.where(early, deviation, 0.0))))
        plateau.append(level)
        peak.append(float(deviation[top]))
        area.append(float(np.trapezoid(deviation, grid)))
    return np.array(plateau), np.array(peak), np.array(area)


def spike_decay(time, wave, chop_hz, start, plateau, skip, shortest, longest):
    """One time constant tau for every edge and each edge's amplitude V_i, fitted to

        v(t) - p_i = V_i exp(-(t - t_i) / tau)    for t_i + skip <= t < t_i + T/2

    with t_i the edge and p_i its plateau (one a half period from start, as edge_spikes gives
    them). skip leaves out the clock feedthrough and the fast charge sharing after the edge,
    and V_i is the slow decay's value extrapolated back to t_i. A tau outside shortest to
    longest is not the node's own, and fails.
    """
    half = 0.5 / chop_hz
    plateau = np.asarray(plateau, dtype=float)
    if len(plateau) == 0 or len(plateau) % 2:
        raise WaveError("plateaus must come two a period")
    whole_periods(time, chop_hz, start, len(plateau) // 2)
    pieces = []
    for edge, level in zip(start + half * np.arange(len(plateau)), plateau):
        inside = (time >= edge + skip) & (time < edge + half * (1 - 1e-6))
        if np.count_nonzero(inside) < 5:
            raise WaveError(f"too few samples to fit the decay after the edge at {edge:g} s")
        pieces.append((time[inside] - edge, wave[inside] - level))
    scale = max(float(np.max(np.abs(deviation))) for _, deviation in pieces)
    if not scale > 0:
        raise WaveError("the node does not move after any edge, so no decay can be fitted")

    def amplitudes(tau):
        # for a given tau each V_i is a linear least-squares fit
        out = []
        for since, deviation in pieces:
            shape = np.exp(-since / tau)
            out.append(shape @ deviation / (shape @ shape))
        return np.array(out)

    def residual(p):
        tau = math.exp(p[0])
        return np.concatenate([(v * np.exp(-since / tau) - deviation) / scale
                               for v, (since, deviation) in zip(amplitudes(tau), pieces)])

    guess = math.sqrt(shortest * longest)
    result = least_squares(residual, [math.log(guess)], x_scale=[0.1], diff_step=[1e-4])
    tau = math.exp(result.x[0])
    if not result.success or not math.isfinite(tau):
        raise WaveError(f"spike decay fit failed: {result.message}")
    if not shortest <= tau <= longest:
        raise WaveError(f"spike time constant {tau * 1e9:.3g} ns lies outside "
                        f"{shortest * 1e9:.3g} to {longest * 1e9:.3g} ns, the node's own range")
    return tau, amplitudes(tau)


def spike_offset(peak, tau, chop_hz):
    """Mean that spikes add to a waveform: one exponential spike of peak V_i and time constant
    tau at each of the two edges a period, cut by the next edge at T/2:

        V_spike = (1/T) sum over edges of V_i tau (1 - exp(-T / (2 tau)))

    averaged over the periods given.
    """
    period = 1.0 / chop_hz
    peak = np.asarray(peak, dtype=float)
    tau = np.broadcast_to(np.asarray(tau, dtype=float), peak.shape)
    if len(peak) == 0 or len(peak) % 2:
        raise WaveError("spikes must come two a period")
    if np.any(tau <= 0):
        raise WaveError("a spike time constant is not positive")
    periods = len(peak) // 2
    return float(np.sum(peak * tau * (1.0 - np.exp(-period / (2.0 * tau)))) / (periods * period))


def charge_offset(charge, resistance, tau, chop_hz):
    """Mean that the charge q_i put on a node at each edge adds there, when the node drains
    through a resistance R with time constant tau:

        V_charge = (R / T) sum over edges of q_i (1 - exp(-T / (2 tau)))

    averaged over the periods given: the mean current q/T through R, less the share that the next
    edge cuts off. The same as spike_offset for V_i = q_i R / tau.
    """
    charge = np.asarray(charge, dtype=float)
    if len(charge) == 0 or len(charge) % 2:
        raise WaveError("spike charges must come two a period")
    if not tau > 0 or not resistance > 0:
        raise WaveError(f"time constant {tau:g} s or resistance {resistance:g} Ohm is not positive")
    period = 1.0 / chop_hz
    periods = len(charge) // 2
    return float(resistance * np.sum(charge) * (1.0 - math.exp(-period / (2.0 * tau))) / (periods * period))


def chopped_mean(plateau, area, chop_hz):
    """Mean of a chopped node over whole periods from its plateaus p_i and spike areas A_i:

        V_mean = mean(p_i) + (1/T) sum over edges of A_i

    averaged over the periods given.
    """
    plateau, area = np.asarray(plateau, dtype=float), np.asarray(area, dtype=float)
    if len(area) == 0 or len(area) % 2 or len(area) != len(plateau):
        raise WaveError("plateaus and spikes must come two a period")
    periods = len(area) // 2
    return float(np.mean(plateau) + np.sum(area) * chop_hz / periods)


def input_referred(output_v, gain):
    """An output voltage referred to the input through the gain, with its sign."""
    if not gain > 0:
        raise WaveError(f"gain {gain:g} is not positive")
    return output_v / gain
