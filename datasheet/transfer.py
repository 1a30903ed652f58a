"""Channel gain against baseband frequency: demodulated gain of the chopped path times the low-pass.

The chopped path is taken from the held chain of the baseband bench, in both chop phases, and
its demodulated DC gain is read as the noise bench reads it. The held chain runs a second time
with a 1 Ohm detector, as the noise bench takes its response, and that gain is printed beside
it. The low-pass response is an AC run of the Sallen-Key stage behind the same stand-in for the
demodulator as its own bench uses. The chopped path is treated as flat over baseband, because
the biquad's band (Q about 0.5 at 200 kHz) is far wider than the low-pass.
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from datasheet.figures import corner_frequency
from measure.baseband import HELD, chopped_gain, nominal
from measure.noise import SPICEINIT
from measure.operating_point import run_deck
from measure.waves import WaveError, read_table

ROOT = Path(__file__).resolve().parents[1]
SOURCE = "rdetector source inp 200k"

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


def held_deck(source):
    """The baseband bench's held deck, with the detector resistance replaced where source is given."""
    if source is None:
        return HELD
    if HELD.count(SOURCE) != 1:
        raise WaveError("the held deck no longer holds exactly one 200 kOhm detector resistance")
    return HELD.replace(SOURCE, f"rdetector source inp {source}")


def held_gain(folder, header, netlist, gain_pin, chop_hz, timeout, source=None):
    """Demodulated DC gain of the chopped path from the held chain in both chop phases."""
    held_header = Path(folder) / "nominal_header.spice"
    held_header.write_text(nominal(Path(header).read_text()))
    prefix = "held" if source is None else f"held_{source}"
    phases = {}
    for phase, chop in (("a", "{vdd}"), ("b", "0")):
        stem = f"{prefix}_{phase}"
        run_deck(folder, stem, held_deck(source).format(
            phase=phase, chop=chop, stem=stem, header=held_header, netlist=netlist, gain_pin=gain_pin,
            core=ROOT / "spice" / "channel_core.spice"), timeout)
        phases[phase] = read_table(Path(folder) / f"{stem}.txt", ["frequency", "response_re", "response_im"])
    return chopped_gain(phases["a"], phases["b"], chop_hz)


def channel_curve(gain, lowpass_freq, lowpass, freq):
    """Channel gain in dB at freq: the chopped gain times the low-pass magnitude."""
    if freq[0] < lowpass_freq[0] or freq[-1] > lowpass_freq[-1]:
        raise WaveError(f"the low-pass sweep does not cover {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.interp(np.log(freq), np.log(lowpass_freq), np.abs(lowpass))
    if np.any(magnitude <= 0) or gain <= 0:
        raise WaveError("a gain is not positive")
    return 20 * np.log10(gain * magnitude)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chop-khz", type=float, default=200.0)
    parser.add_argument("--low-hz", type=float, default=10.0)
    parser.add_argument("--high-hz", type=float, default=50e3)
    parser.add_argument("--timeout", type=float, default=900.0)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
        gain_pin = int(float(os.environ.get("SIGNOFF_GAIN_PIN", "0")))
        if gain_pin not in (0, 1):
            raise WaveError(f"gain_pin is {gain_pin}, not 0 or 1")
        gain = held_gain(folder, header, netlist, gain_pin, args.chop_khz * 1e3, args.timeout)
        low_source_gain = held_gain(folder, header, netlist, gain_pin, args.chop_khz * 1e3, args.timeout, source="1")
        lowpass_freq, lowpass = lowpass_response(folder, header, netlist, args.timeout)
        freq = np.logspace(math.log10(args.low_hz), math.log10(args.high_hz), 161)
        curve = channel_curve(gain, lowpass_freq, lowpass, freq)
        corner = corner_frequency(freq, curve)
    except (WaveError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    with (folder / "transfer.txt").open("w") as out:
        out.write("frequency gain_db\n")
        for f, g in zip(freq, curve):
            out.write(f"{f:.6e} {g:.6f}\n")
    print(f"chopped_gain_db = {20 * math.log10(gain):.6g}")
    print(f"chopped_gain_1ohm_db = {20 * math.log10(low_source_gain):.6g}")
    print(f"lowpass_gain_db = {20 * math.log10(abs(np.interp(args.low_hz, lowpass_freq, np.abs(lowpass)))):.6g}")
    print(f"gain_db = {curve[0]:.6g}")
    print(f"f3db_khz = {corner / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
