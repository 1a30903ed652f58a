"""The channel's figures from its blocks' measured responses, spikes and offsets.

gain: the modulator's output for a DC input, resolved into odd harmonics A_k of the chop
  frequency, passes the biquad and the MFB stage, each a band-pass fitted to its AC response
  (centre, Q, gain), and is demodulated by the square wave:
      G_chop = sum over odd k of 2 Re[A_k H_bq(k fc) H_mfb(k fc) conj(M_k)]
  which is 8/pi^2 |H| cos(phi) from the fundamental of an ideal modulator (A_k = M_k); the
  low-pass passes the demodulated DC with its gain G_lp, so G = G_chop G_lp.
offset: the modulator's leakage sets the detector node's plateau, and the charge q_i that it
  puts on the node at each edge drains through the 200 kOhm source with the node's time
  constant tau, which adds R sum q_i (1 - exp(-T/2tau)) / T; the demodulator's output, with its
  spikes, has a mean that the low-pass passes with G_lp, plus the low-pass's own offset; that
  baseband output is referred to the input through G. The offset is their sum, with its sign.
noise: the biquad's output noise and the MFB stage's own, each band around an odd harmonic
  carried through the MFB stage on its chopped load as the signal is, demodulated and summed
  in power at 100 Hz, plus the baseband noise at the output, referred to the input through G.
bandwidth: the baseband response of the chopped path times the low-pass response, -3 dB.
"""
import math
from dataclasses import dataclass

import numpy as np

from measure.waves import WaveError, window_mean
from model import equations as eq
from model.folding import interpolate_complex, interpolate_density


DETECTOR_OHM = 200e3
DETECTOR_FARAD = 1e-12

# The detector node holds its own 1 pF and, through the switch that is on, the input capacitor in
# series with the biquad's gates, so its time constant lies between these multiples of R C.
NODE_TAU_RANGE = (0.5, 5.0)


@dataclass
class Settings:
    chop_hz: float = 200e3
    harmonics: int = 15
    release_s: float = 1e-6         # RST falls in the front transient
    step_v: float = 200e-6          # DC step at the detector in the front transient
    step_s: float = 20e-6           # its time
    front_stop_s: float = 35e-6
    back_stop_s: float = 15e-6
    periods: int = 2                # whole chop periods averaged in each window
    fit_low: float = 0.5            # band of the band-pass fits, in units of fc
    fit_high: float = 2.0
    baseband_hz: float = 100.0
    spike_skip_s: float = 50e-9     # clock feedthrough and fast charge sharing, left out of the decay fit


def complex_column(table, stem):
    return table[f"{stem}_re"] + 1j * table[f"{stem}_im"]


def stage_fit(freq, response, settings):
    f0, q, gain, error = eq.fit_bandpass(freq, response, settings.fit_low * settings.chop_hz,
                                         settings.fit_high * settings.chop_hz)
    return {"f0": f0, "q": q, "gain": gain, "fit_error": error}


def chopped_input(front_tran, vdd, settings):
    """A_k per volt of DC input and the clock's M_k: the modulator's output coefficients with the
    step less those before it (which hold the spikes alone), and the CHOP line's."""
    time = front_tran["time"]
    period = 1.0 / settings.chop_hz
    before = settings.step_s - settings.periods * period
    after = settings.front_stop_s - settings.periods * period
    if after < settings.step_s + period * (1 - 1e-6):
        raise WaveError("the front transient leaves less than a period to settle after the step")
    _, zero = eq.fourier_coefficients(time, front_tran["mod_v"], settings.chop_hz, before,
                                      settings.periods, settings.harmonics)
    _, step = eq.fourier_coefficients(time, front_tran["mod_v"], settings.chop_hz, after,
                                      settings.periods, settings.harmonics)
    clock = eq.clock_wave(front_tran["chop_v"], vdd)
    _, coefficients = eq.fourier_coefficients(time, clock, settings.chop_hz, after,
                                              settings.periods, settings.harmonics)
    return (step - zero) / settings.step_v, coefficients


def modulator_offset(time, wave, start, settings):
    """The detector node's offset from the modulator: the plateaus' leakage term and the spike
    term from each edge's charge, the node's time constant and the chop period, with the node's
    measured mean beside them as a check."""
    fc, periods = settings.chop_hz, settings.periods
    plateau, peak, area = eq.edge_spikes(time, wave, fc, start, periods)
    rc = DETECTOR_OHM * DETECTOR_FARAD
    tau, amplitude = eq.spike_decay(time, wave, fc, start, plateau, settings.spike_skip_s,
                                    NODE_TAU_RANGE[0] * rc, NODE_TAU_RANGE[1] * rc)

    # the node's capacitance is tau / R, so the charge that sets V_i on it is V_i tau / R
    charge = amplitude * tau / DETECTOR_OHM
    leakage = float(np.mean(plateau))
    spikes = eq.charge_offset(charge, DETECTOR_OHM, tau, fc)
    measured = window_mean(time, wave, start, start + periods / fc)
    return {"offset": leakage + spikes, "leakage": leakage, "spikes": spikes, "measured": measured,
            "tau": tau, "charge": charge, "peak": peak}


def mfb_stage(back_ac, back_node):
    """Open-circuit response H_oc and output impedance Z_o of the MFB stage, and its load's
    admittance Y (demodulator and low-pass, held), from the held-phase sweeps:
        Z_o = 1 / (1/Z_node - Y),   H_oc = H_loaded (1 + Z_o Y)
    where Z_node is the impedance at the outputs with the load in place."""
    freq = back_ac["frequency"]
    if len(freq) != len(back_node["frequency"]) or not np.allclose(freq, back_node["frequency"]):
        raise WaveError("the MFB sweeps ran at different frequencies")
    loaded = complex_column(back_ac, "mfb")
    load = complex_column(back_ac, "load")
    node = complex_column(back_node, "node")
    output_impedance = 1.0 / (1.0 / node - load)
    return freq, loaded * (1.0 + output_impedance * load), output_impedance, load, loaded


def chain_figures(front_ac, front_noise, front_tran, back_ac, back_node, back_noise, back_baseband,
                  back_tran, held, vdd, settings=None):
    """Every figure of the model from the two benches' tables (see model.decks)."""
    s = settings or Settings()
    fc = s.chop_hz
    k = np.arange(1, s.harmonics + 1, 2)
    orders = np.concatenate([-k[::-1], k])
    clock = eq.clock_coefficient(orders)

    # stage responses: biquad and MFB stage fitted, the MFB stage's output impedance and load as
    # swept, the low-pass as swept
    freq_a = front_ac["frequency"]
    biquad = complex_column(front_ac, "bq") / complex_column(front_ac, "mod")
    freq_b, mfb_open, output_impedance, load, _ = mfb_stage(back_ac, back_node)
    lowpass = complex_column(back_ac, "out") / complex_column(back_ac, "dem")
    fit_bq, fit_mfb = stage_fit(freq_a, biquad, s), stage_fit(freq_b, mfb_open, s)

    def biquad_at(f):
        return eq.bandpass(f, fit_bq["f0"], fit_bq["q"], fit_bq["gain"])

    def mfb_at(f):
        return eq.bandpass(f, fit_mfb["f0"], fit_mfb["q"], fit_mfb["gain"])

    def load_at(f):
        return eq.two_sided(freq_b, load, f)

    lowpass_dc = lowpass[0]
    if freq_b[0] > 20.0 or abs(lowpass_dc.imag) > 0.01 * abs(lowpass_dc):
        raise WaveError("the low-pass sweep does not start at DC")
    lowpass_gain = float(lowpass_dc.real)

    # the modulator's output per volt of input, two-sided
    chopped, _ = chopped_input(front_tran, vdd, s)
    chopped = np.concatenate([np.conj(chopped[::-1]), chopped])

    def coupling_at(f, load_kind):
        """The MFB stage's load at the harmonics q fc + f: chopped (the low-pass handed back
        through the demodulator), held in one phase (Y at each harmonic alone), or none."""
        size = len(orders)
        if load_kind == "chopped":
            return eq.chopped_load(orders, load_at, fc, f)
        if load_kind == "held":
            return np.diag(load_at(orders * fc + f))
        return np.zeros((size, size), dtype=complex)

    def demodulated(f, load_kind="chopped"):
        """Demodulator output at f per volt of input at f: the biquad's output harmonics drive
        the MFB stage on its load, and the square wave demodulates."""
        at = orders * fc + f
        drive = chopped * biquad_at(at)
        out = eq.loaded_output(drive, mfb_at(at), eq.two_sided(freq_b, output_impedance, at),
                               coupling_at(f, load_kind))
        return eq.demodulated_mean(out, clock), out

    # gain
    chop_complex, harmonics_out = demodulated(0.0)
    chop_gain = chop_complex.real
    if chop_gain <= 0 or abs(chop_complex.imag) > 1e-2 * abs(chop_complex):
        raise WaveError(f"demodulated gain {chop_complex:g} is not positive and real")
    open_gain = demodulated(0.0, "none")[0].real
    held_gain = demodulated(0.0, "held")[0].real
    if held_gain <= 0:
        raise WaveError(f"demodulated gain on the held load {held_gain:g} is not positive")
    gain = chop_gain * lowpass_gain
    first = int(np.nonzero(orders == 1)[0][0])
    ratio = harmonics_out[first] / clock[first]
    phase_error = float(np.angle(ratio))
    fundamental = 2.0 * abs(clock[first]) ** 2 * abs(ratio) * eq.phase_error_loss(phase_error)
    factor = chopped[first] / clock[first]

    # offset: modulator at the detector, baseband at the output
    period = 1.0 / fc
    modulator = modulator_offset(front_tran["time"], front_tran["input_v"],
                                 s.step_s - s.periods * period, s)
    dem_start = s.back_stop_s - s.periods * period
    dem_plateau, _, dem_area = eq.edge_spikes(back_tran["time"], back_tran["dem_v"], fc, dem_start, s.periods)
    demodulator_v = eq.chopped_mean(dem_plateau, dem_area, fc)
    demodulator_spikes = demodulator_v - float(np.mean(dem_plateau))
    lowpass_offset = held["held_out_v"] - lowpass_gain * held["held_dem_v"]
    baseband_v = lowpass_gain * demodulator_v + lowpass_offset
    baseband_offset = eq.input_referred(baseband_v, gain)

    # noise at 100 Hz: each band q fc + f of the biquad's output noise and of the MFB stage's own
    # (its held-load density turned into an open-circuit one) through the load that the signal
    # sees, so that the noise and the gain it is referred to share one load
    at = orders * fc + s.baseband_hz
    output_at = eq.two_sided(freq_b, output_impedance, at)
    biquad_density = interpolate_density(front_noise["frequency"], front_noise["density"], np.abs(at))
    stage_density = (interpolate_density(back_noise["frequency"], back_noise["density"], np.abs(at))
                     * np.abs(1.0 + output_at * load_at(at)) ** 2)
    baseband_density = float(np.median(back_baseband["density"]))

    def referred_noise(load_kind, demodulated_gain):
        weights = eq.demodulation_weights(output_at, coupling_at(s.baseband_hz, load_kind), clock)
        folded = (eq.demodulated_noise(weights * mfb_at(at), biquad_density)
                  + eq.demodulated_noise(weights, stage_density))
        return math.sqrt(folded * lowpass_gain ** 2 + baseband_density) / (demodulated_gain * lowpass_gain)

    noise = referred_noise("chopped", chop_gain)
    held_noise = referred_noise("held", held_gain)

    # bandwidth: the whole chain's response at baseband, the low-pass included
    grid = np.logspace(math.log10(max(freq_b[0], 10.0)), math.log10(0.25 * fc), 300)
    whole = np.array([demodulated(f)[0] for f in grid]) * interpolate_complex(freq_b, lowpass, grid)
    band = eq.bandwidth(grid, whole)

    # the swept response stays out of the figures; model.bench writes it beside them
    response = (grid, 20 * np.log10(np.abs(whole)))

    return response, {
        "gain_db": 20 * math.log10(gain),
        "offset_uv": (modulator["offset"] + baseband_offset) * 1e6,
        "bandwidth_khz": band / 1e3,
        "noise_nv": noise * 1e9,
        "held_noise_nv": held_noise * 1e9,
        "modulator_offset_uv": modulator["offset"] * 1e6,
        "baseband_offset_uv": baseband_offset * 1e6,
        "chopped_gain_db": 20 * math.log10(chop_gain),
        "chopped_load_db": 20 * math.log10(chop_gain / open_gain),
        "held_load_db": 20 * math.log10(held_gain / open_gain),
        "fundamental_db": 20 * math.log10(fundamental),
        "phase_error_deg": math.degrees(phase_error),
        "input_factor_db": 20 * math.log10(abs(factor)),
        "input_phase_deg": math.degrees(float(np.angle(factor))),
        "biquad_f0_khz": fit_bq["f0"] / 1e3,
        "biquad_q": fit_bq["q"],
        "biquad_gain_db": 20 * math.log10(abs(fit_bq["gain"])),
        "biquad_fit_pct": fit_bq["fit_error"] * 100,
        "mfb_f0_khz": fit_mfb["f0"] / 1e3,
        "mfb_q": fit_mfb["q"],
        "mfb_gain_db": 20 * math.log10(abs(fit_mfb["gain"])),
        "mfb_fit_pct": fit_mfb["fit_error"] * 100,
        "mfb_output_kohm": float(abs(eq.two_sided(freq_b, output_impedance, [fc])[0])) / 1e3,
        "lowpass_gain_db": 20 * math.log10(lowpass_gain),
        "modulator_leakage_uv": modulator["leakage"] * 1e6,
        "modulator_spike_uv": modulator["spikes"] * 1e6,
        "modulator_mean_uv": modulator["measured"] * 1e6,
        "modulator_check_uv": (modulator["offset"] - modulator["measured"]) * 1e6,
        "modulator_tau_ns": modulator["tau"] * 1e9,
        "modulator_node_pf": modulator["tau"] / DETECTOR_OHM * 1e12,
        "modulator_charge_rise_fc": float(np.mean(modulator["charge"][0::2])) * 1e15,
        "modulator_charge_fall_fc": float(np.mean(modulator["charge"][1::2])) * 1e15,
        "modulator_peak_uv": float(np.max(np.abs(modulator["peak"]))) * 1e6,
        "demodulator_spike_uv": eq.input_referred(lowpass_gain * demodulator_spikes, gain) * 1e6,
        "lowpass_offset_uv": eq.input_referred(lowpass_offset, gain) * 1e6,
    }
