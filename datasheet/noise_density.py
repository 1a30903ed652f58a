"""Input-referred noise density against baseband frequency, folded as the noise bench folds it.

We run the noise bench's own deck in both held chop phases, with its baseband sweep widened
from three points around one frequency to a decade sweep, and refer the noise at each baseband
frequency with the noise bench's functions. The baseband output noise of the low-pass is
divided by the low-pass roll-off, relative to its value at the lowest frequency, so that near the
low-pass corner it is referred to the signal gain there.
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import noise
from measure.operating_point import run_deck
from measure.waves import WaveError, read_table

LOWPASS = """* sicchop low-pass response for the datasheet
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
venable en 0 {{vdd}}
vreset rst 0 0

* bias cell for ILP and VCM, the other outputs into unit diodes
xbias vdd 0 en ibq imfb ilp vcm bias
xbiquad_diode ibq ibq 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmfb_diode imfb imfb 0 0 sg13_lv_nmos w=4u l=2u ng=1

* demodulator stand-in, 20 mV differential at VCM behind 3 kOhm
ecommon common 0 vcm 0 1
vdrivep drivep common dc 10m ac 0.5
vdriven driven common dc -10m ac -0.5
rdrivep drivep inp 3k
rdriven driven inn 3k

xlowpass vdd 0 inp inn outp outn ilp vcm en rst lowpass
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1meg
let response_re = real(v(outp) - v(outn))
let response_im = imag(v(outp) - v(outn))
wrdata lowpass_ac.txt response_re response_im
.endc
.end
"""


def lowpass_response(folder, header, netlist, timeout):
    """Frequency and complex differential response of the low-pass, from its own AC run."""
    run_deck(folder, "lowpass_ac", LOWPASS.format(header=header, netlist=netlist), timeout)
    table = read_table(Path(folder) / "lowpass_ac.txt", ["frequency", "response_re", "response_im"])
    return table["frequency"], table["response_re"] + 1j * table["response_im"]


ROOT = Path(__file__).resolve().parents[1]
NARROW = "lin 3 {baseband_low} {baseband_high}"
WIDE = "dec {points} {baseband_low} {baseband_high}"


def wide_deck(points):
    """The noise bench's deck with its baseband sweep made a decade sweep."""
    if noise.DECK.count(NARROW) != 1:
        raise WaveError("the noise bench's deck no longer holds exactly one baseband sweep")
    return noise.DECK.replace(NARROW, WIDE.replace("{points}", str(int(points))))


def run_phase(folder, phase, chop, low_hz, high_hz, points, timeout):
    stem = f"phase_{phase}"
    run_deck(folder, stem, wide_deck(points).format(
        phase=phase, chop=chop, stem=stem,
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        core=ROOT / "spice" / "channel_core.spice", baseband_low=low_hz, baseband_high=high_hz), timeout)
    ac = read_table(folder / f"{stem}_ac.txt", ["frequency", "response_re", "response_im"])
    chopped = read_table(folder / f"{stem}_noise.txt", ["frequency", "density"])
    baseband = read_table(folder / f"{stem}_baseband.txt", ["frequency", "density"])
    freq = chopped["frequency"]
    response = noise.interpolate_complex(ac["frequency"], ac["response_re"] + 1j * ac["response_im"],
                                         np.clip(freq, ac["frequency"][0], ac["frequency"][-1]))
    return freq, response, chopped["density"], baseband["frequency"], baseband["density"]


def referred_curve(freq, phase_a, phase_b, chop_hz, baseband_freq, baseband, rolloff, harmonics=15):
    """Input density (V/rtHz) at each baseband frequency, and the demodulated gain.

    rolloff is the low-pass magnitude at each baseband frequency relative to its DC value.
    """
    if np.any(np.asarray(rolloff) <= 0):
        raise WaveError("a low-pass magnitude is not positive")
    densities = []
    gain = None
    for at, density, scale in zip(baseband_freq, baseband, rolloff):
        value, gain = noise.input_density(freq, phase_a, phase_b, chop_hz, at, density / scale ** 2, harmonics)
        densities.append(value)
    return np.array(densities), gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chop-khz", type=float, default=200.0)
    parser.add_argument("--low-hz", type=float, default=1.0)
    parser.add_argument("--high-hz", type=float, default=3.2e3)
    parser.add_argument("--points", type=int, default=10, help="points a decade")
    parser.add_argument("--harmonics", type=int, default=15)
    parser.add_argument("--timeout", type=float, default=1800.0)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        (folder / ".spiceinit").write_text(noise.SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
        vdd = os.environ["SIGNOFF_VDD"]
        runs = {}
        for phase, chop in (("a", vdd), ("b", 0)):
            runs[phase] = run_phase(folder, phase, chop, args.low_hz, args.high_hz, args.points, args.timeout)
        freq, response_a, density_a, baseband_freq, baseband_a = runs["a"]
        freq_b, response_b, density_b, baseband_freq_b, baseband_b = runs["b"]
        if not (np.allclose(freq, freq_b) and np.allclose(baseband_freq, baseband_freq_b)):
            raise WaveError("the two phases were swept at different frequencies")
        lowpass_freq, lowpass = lowpass_response(folder, os.environ["SIGNOFF_HEADER"],
                                                 os.environ["SIGNOFF_NETLIST"], args.timeout)
        magnitude = np.interp(np.log(baseband_freq), np.log(lowpass_freq), np.abs(lowpass))
        rolloff = magnitude / np.abs(lowpass[0])
        density, gain = referred_curve(freq, (response_a, density_a), (response_b, density_b),
                                       args.chop_khz * 1e3, baseband_freq, 0.5 * (baseband_a + baseband_b),
                                       rolloff, args.harmonics)
    except (WaveError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"noise_density: {error}", file=sys.stderr)
        return 1

    with (folder / "noise_density.txt").open("w") as out:
        out.write("frequency density_nv\n")
        for f, value in zip(baseband_freq, density):
            out.write(f"{f:.6e} {value * 1e9:.6f}\n")
    print(f"held_gain_db = {20 * math.log10(gain):.6g}")
    print(f"density_100hz_nv = {np.exp(np.interp(math.log(100), np.log(baseband_freq), np.log(density))) * 1e9:.6g}")
    print(f"density_low_nv = {density[0] * 1e9:.6g}")
    print(f"density_high_nv = {density[-1] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
