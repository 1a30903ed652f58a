"""DC offset of the baseband path under mismatch, referred to the channel input.

The MFB stage, with its inputs at VCM, feeds the demodulator (CHOP running from a kit buffer)
and the low-pass, loaded by 2 pF per side, all biased from the bias cell. The MFB stage's own
offset is chopped and filtered, so the DC left at the output is the low-pass buffers' offset plus
the demodulator's charge injection. We divide it by the demodulated gain of the chopped path ahead
of it, taken by AC from the whole chain held in each chop phase, as the noise bench does.

The held chain runs on nominal devices at the same corner and gain. Its operating point under
mismatch is not always found at slow, and mismatch moves the demodulated gain by only about
0.3 dB (3% of the referred offset), against a limit that the offset misses by a factor of five.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.noise import demodulated_gain
from measure.operating_point import run_deck
from measure.waves import WaveError, read_table

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TRANSIENT = """* sicchop baseband offset
.include {header}
.include {netlist}
.include {stdcells}
.param gain_pin={gain_pin}

vsupply vdd 0 {{vdd}}
venable en 0 {{vdd}}
vreset rst 0 0

* CHOP and GAIN through kit buffers
vclock clock_ideal 0 pulse(0 {{vdd}} 0 2n 2n 2.498u {period})
vgain gain_ideal 0 {{gain_pin*vdd}}
xclock chop clock_ideal vdd 0 sg13g2_buf_2
xgain gain gain_ideal vdd 0 sg13g2_buf_2

* bias cell, IBQ into a unit diode
xbias vdd 0 en ibq imfb ilp vcm bias
xbiquad_diode ibq ibq 0 0 sg13_lv_nmos w=4u l=2u ng=1

* MFB stage at rest, demodulator and low-pass
xmfb vdd 0 vcm vcm mfbp mfbn imfb vcm gain en mfb
xdemodulator vdd 0 chop mfbp mfbn demp demn demodulator
xlowpass vdd 0 demp demn outp outn ilp vcm en rst lowpass

* wire loads as in the channel, output load
xwire_mfbp mfbp 0 cparasitic C=20f
xwire_mfbn mfbn 0 cparasitic C=20f
xwire_demp demp 0 cparasitic C=15f
xwire_demn demn 0 cparasitic C=15f
xwire_chop chop 0 cparasitic C=30f
xwire_gain gain 0 cparasitic C=10f
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
* Keep the step at 200 ns or less: with 1 us some samples stopped at a clock edge with a
* time step too small inside the kit buffers.
tran 20n {stop} 0 200n
let difference = v(outp) - v(outn)
meas tran output_offset avg difference from={start} to={stop}
echo "baseband_output_v = $&output_offset"
.endc
.end
"""

HELD = """* sicchop chopped gain, chop phase {phase}
.include {header}
.include {netlist}
.include {core}

* the whole chain needs more Newton iterations than the default to find its operating point
.option itl1=1000 itl6=1000
.param gain_pin={gain_pin}

vsupply vdd 0 {{vdd}}
vground vss 0 0
vcontrol_en en 0 {{vdd}}
vcontrol_rst rst 0 0
vcontrol_chop chop 0 {chop}
vcontrol_gain gainq 0 {{gain_pin*vdd}}

* detector model
vreference ref_source 0 0.6
rreference ref_source ref 1k
vinput source ref dc 0 ac 1
rdetector source inp 200k
cdetector inp ref 1p

* The biquad gates and the pseudo-resistor midpoints have no DC path stronger than gmin at slow,
* so they are held at VCM through 10 GOhm, as in the noise bench. With the extracted core
* 100 GOhm left the chain with no operating point at slow.
rhold_modp xcore.modp xcore.vcm 10g
rhold_modn xcore.modn xcore.vcm 10g
rhold_bp xcore.xmodulator.bp xcore.vcm 10g
rhold_bn xcore.xmodulator.bn xcore.vcm 10g

xcore vdd vss inp ref outp outn en rst chop gainq channel_core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 4meg
let response_re = real(v(xcore.mfbp) - v(xcore.mfbn))
let response_im = imag(v(xcore.mfbp) - v(xcore.mfbn))
wrdata {stem}.txt response_re response_im
.endc
.end
"""

VALUE = re.compile(r"^baseband_output_v = (\S+)\s*$", re.M)


def output_offset(text):
    """The averaged differential output in volts, printed once by the transient deck."""
    found = VALUE.findall(text)
    if len(found) != 1:
        raise WaveError(f"expected one baseband_output_v line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveError(f"baseband_output_v is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise WaveError("baseband_output_v is not finite")
    return value


def chopped_gain(phase_a, phase_b, chop_hz):
    """Demodulated DC gain from the two held phases, each a wrdata table of the MFB output."""
    freq = phase_a["frequency"]
    if len(freq) != len(phase_b["frequency"]) or not np.allclose(freq, phase_b["frequency"]):
        raise WaveError("the two phases were swept at different frequencies")
    response = 0.5 * ((phase_a["response_re"] + 1j * phase_a["response_im"])
                      - (phase_b["response_re"] + 1j * phase_b["response_im"]))
    gain = demodulated_gain(freq, response, chop_hz)
    if gain <= 0:
        raise WaveError(f"demodulated gain {gain:g} is not positive")
    return gain


def input_offset_uv(output_v, gain):
    return output_v / gain * 1e6


def nominal(header):
    """The corner's model header with every mismatch section swapped for its nominal one."""
    lines = header.splitlines()
    if not any(line.startswith(".lib ") for line in lines):
        raise WaveError("the model header loads no library")
    return "\n".join(re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line) for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chop-khz", type=float, default=200.0)
    parser.add_argument("--settle-us", type=float, default=250.0)
    parser.add_argument("--average-us", type=float, default=50.0)
    parser.add_argument("--timeout", type=float, default=600.0)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        gain_pin = int(float(os.environ.get("SIGNOFF_GAIN_PIN", "0")))
        if gain_pin not in (0, 1):
            raise WaveError(f"gain_pin is {gain_pin}, not 0 or 1")
        period = 1e-3 / args.chop_khz
        start = args.settle_us * 1e-6
        stop = start + args.average_us * 1e-6
        if abs(args.average_us * 1e-6 / period - round(args.average_us * 1e-6 / period)) > 1e-6:
            raise WaveError("the averaging window must hold whole chop periods")

        text = run_deck(folder, "transient", TRANSIENT.format(
            header=header, netlist=netlist, gain_pin=gain_pin, period=f"{period:g}",
            start=f"{start:g}", stop=f"{stop:g}",
            stdcells=STDCELLS.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))), args.timeout)
        output_v = output_offset(text)

        held_header = folder / "nominal_header.spice"
        held_header.write_text(nominal(Path(header).read_text()))
        phases = {}
        for phase, chop in (("a", "{vdd}"), ("b", "0")):
            stem = f"held_{phase}"
            run_deck(folder, stem, HELD.format(
                phase=phase, chop=chop, stem=stem, header=held_header, netlist=netlist, gain_pin=gain_pin,
                core=ROOT / "spice" / "channel_core.spice"), args.timeout)
            phases[phase] = read_table(folder / f"{stem}.txt", ["frequency", "response_re", "response_im"])
        gain = chopped_gain(phases["a"], phases["b"], args.chop_khz * 1e3)
    except (WaveError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"baseband: {error}", file=sys.stderr)
        return 1

    print(f"chopped_gain_db = {20 * math.log10(gain):.6g}")
    print(f"output_offset_uv = {output_v * 1e6:.6g}")
    print(f"offset_uv = {input_offset_uv(output_v, gain):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
