"""Square-wave chopping in the frequency domain: demodulated gain and folded noise.

A chop clock m(t) that is +1 for the first half of its period T and -1 for the second has only
odd harmonics k, with complex Fourier coefficients m_k = 2 / (j pi k). A signal x at DC is
chopped to x m(t), passes a linear path H, and is multiplied by m(t) again; the mean of the
product is

    G = sum over k = +-1, +-3, ... of |m_k|^2 H(k fc) = sum over odd k > 0 of 8 / (pi k)^2 Re H(k fc)

which is 8/pi^2 for a path that passes the fundamental alone with unit gain and no phase shift,
and 8/pi^2 cos(phi) with a phase error phi there. Noise folds from k fc +- f onto f with the
same weights, in power and at any phase.
"""
import math

import numpy as np

from measure.waves import WaveError


def harmonic_weights(harmonics):
    """Odd harmonic numbers k and the demodulator's power weight 8/(pi k)^2 at each."""
    k = np.arange(1, harmonics + 1, 2)
    return k, 8.0 / (math.pi * k) ** 2


def interpolate_complex(freq, response, at):
    if np.any(at < freq[0]) or np.any(at > freq[-1]):
        raise WaveError(f"harmonics reach {np.max(at):g} Hz, the sweep ends at {freq[-1]:g} Hz")
    return np.interp(at, freq, response.real) + 1j * np.interp(at, freq, response.imag)


def interpolate_density(freq, density, at):
    if np.any(at < freq[0]) or np.any(at > freq[-1]):
        raise WaveError(f"harmonics reach {np.max(at):g} Hz, the sweep ends at {freq[-1]:g} Hz")
    if np.any(density <= 0):
        raise WaveError("a noise density is not positive")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))


def demodulated_gain(freq, response, chop_hz, harmonics=15):
    """DC gain of modulator, linear path and demodulator: sum over odd k of 8/(pi k)^2 Re H(k fc)."""
    k, weight = harmonic_weights(harmonics)
    return float(np.sum(weight * interpolate_complex(freq, response, k * chop_hz).real))


def folded_density(freq, density, chop_hz, baseband_hz, harmonics=15):
    """Output noise power density at baseband after the square-wave demodulator (V^2/Hz)."""
    k, weight = harmonic_weights(harmonics)
    below = interpolate_density(freq, density, k * chop_hz - baseband_hz)
    above = interpolate_density(freq, density, k * chop_hz + baseband_hz)
    return float(np.sum(0.5 * weight * (below + above)))
