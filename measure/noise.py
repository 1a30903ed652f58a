"""Input-referred noise of the chopped channel, estimated from .noise in each held chop phase.

ngspice has no periodic noise analysis, so we hold CHOP in each phase, take the output noise
of the chopped path and its transfer from the input, and fold the noise onto baseband through
the odd harmonics of the square-wave demodulator. Folded noise adds in power at any phase,
while the signal demodulates as the real part of the response, so the noise is referred to
the demodulated DC gain. The baseband path (demodulator and low-pass) adds its own 100 Hz
noise at the output.
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.operating_point import run_deck
from measure.waves import WaveError, read_table
from model.decks import echoed
# the folding code lives with the model, which uses it too
from model.folding import (demodulated_gain, folded_density, harmonic_weights,  # noqa: F401
                           interpolate_complex, interpolate_density)

ROOT = Path(__file__).resolve().parents[1]


def input_density(freq, phase_a, phase_b, chop_hz, baseband_hz, baseband_density, harmonics=15):
    """Input-referred density (V/rtHz) from both held phases and the baseband output noise.

    Each phase is (response, density) at freq. Phase B sees the input crossed, so the
    chopped path's own response is the half difference of the two.
    """
    response = 0.5 * (phase_a[0] - phase_b[0])
    density = 0.5 * (phase_a[1] + phase_b[1])
    gain = demodulated_gain(freq, response, chop_hz, harmonics)
    if gain <= 0:
        raise WaveError(f"demodulated gain {gain:g} is not positive")
    folded = folded_density(freq, density, chop_hz, baseband_hz, harmonics)
    return math.sqrt(folded + baseband_density) / gain, gain


DECK = """* sicchop noise, chop phase {phase}
.include {header}
.include {netlist}
.include {core}

* the whole chain at once needs more Newton iterations than the default to find its
* operating point, and without one ngspice falls back to a transient point that is wrong
.option itl1=1000 itl6=1000

vsupply vdd 0 {{vdd}}
vground vss 0 0
vcontrol_en en 0 {{vdd}}
vcontrol_rst rst 0 0
vcontrol_chop chop 0 {chop}
vcontrol_gain gainq 0 0

* detector model, its resistance noiseless
vreference ref_source 0 {input_cm}
rreference ref_source ref 1k noisy=0
vinput source ref dc 0 ac 1
rdetector source inp 200k noisy=0
cdetector inp ref 1p

{hold}
xcore vdd vss inp ref outp outn en rst chop gainq channel_core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let gate_cm_mv = ((v(xcore.modp) + v(xcore.modn)) / 2 - v(xcore.vcm)) * 1000
let gate_dm_mv = (v(xcore.modp) - v(xcore.modn)) * 1000
echo "gate_cm_mv = $&gate_cm_mv"
echo "gate_dm_mv = $&gate_dm_mv"
alter rdetector 1
ac dec 100 1k 4meg
let response_re = real(v(xcore.mfbp) - v(xcore.mfbn))
let response_im = imag(v(xcore.mfbp) - v(xcore.mfbn))
wrdata {stem}_ac.txt response_re response_im
alter rdetector 200k
noise v(xcore.mfbp, xcore.mfbn) vinput dec 100 1k 4meg
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata {stem}_noise.txt density
noise v(outp, outn) vinput lin 3 {baseband_low} {baseband_high}
setplot noise3
let density = onoise_spectrum * onoise_spectrum
wrdata {stem}_baseband.txt density
.endc
.end
"""

# At slow the pseudo-resistors conduct less than gmin, so these nodes have no defined DC level and
# Newton fails. 10 GOhm to VCM, noiseless, fixes them where reset leaves them. At the chop
# frequency it is 1e4 times the impedance of Cin. 1 TOhm is not enough, and 100 GOhm failed in
# some mismatch samples of the biquad bench, which holds the same nodes.
HOLD = """* DC hold on the biquad gates and the pseudo-resistor midpoints, as reset leaves them
rhold_modp xcore.modp xcore.vcm 10g noisy=0
rhold_modn xcore.modn xcore.vcm 10g noisy=0
rhold_bp xcore.xmodulator.bp xcore.vcm 10g noisy=0
rhold_bn xcore.xmodulator.bn xcore.vcm 10g noisy=0
"""

# Settled: nothing holds those nodes, so the operating point with RST low is where junction
# leakage and gm1's gate current balance the pseudo-resistors, which the chip reaches seconds
# after every wake-up. At -20 C the pseudo-resistors conduct less than gmin and there is none.
SETTLED = """* biquad gates and pseudo-resistor midpoints free, settled on leakage
"""

def gate_levels(log):
    """Common-mode and differential DC of the biquad gates (mV) echoed by one phase's deck."""
    found = echoed(log, ["gate_cm_mv", "gate_dm_mv"])
    return found["gate_cm_mv"], found["gate_dm_mv"]


def farther(first, second):
    """Of two levels, the one farther from zero."""
    return first if abs(first) >= abs(second) else second


SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
"""


def detector_level(environ):
    """The detector's reference level in volts: SIGNOFF_INPUT_CM when a row sets it, else 0.6."""
    text = environ.get("SIGNOFF_INPUT_CM", "0.6")
    try:
        level = float(text)
    except ValueError:
        raise WaveError(f"input common mode {text!r} is not a number") from None
    if not 0.0 <= level <= 1.5:
        raise WaveError(f"input common mode {level:g} V is outside the supply")
    return level


def run_phase(folder, phase, chop, input_cm, baseband_hz, timeout, settled=False):
    stem = f"phase_{phase}"
    log = run_deck(folder, stem, DECK.format(
        phase=phase, chop=chop, stem=stem, input_cm=input_cm, hold=SETTLED if settled else HOLD,
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        core=ROOT / "spice" / "channel_core.spice",
        baseband_low=baseband_hz * 0.99, baseband_high=baseband_hz * 1.01), timeout)
    ac = read_table(folder / f"{stem}_ac.txt", ["frequency", "response_re", "response_im"])
    noise = read_table(folder / f"{stem}_noise.txt", ["frequency", "density"])
    baseband = read_table(folder / f"{stem}_baseband.txt", ["frequency", "density"])
    # the noise sweep places its points slightly apart from the ac sweep's
    freq = noise["frequency"]
    response = interpolate_complex(ac["frequency"], ac["response_re"] + 1j * ac["response_im"],
                                   np.clip(freq, ac["frequency"][0], ac["frequency"][-1]))
    return (freq, response, noise["density"], float(np.median(baseband["density"])),
            gate_levels(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chop-khz", type=float, default=200.0)
    parser.add_argument("--at-hz", type=float, default=100.0)
    parser.add_argument("--harmonics", type=int, default=15)
    parser.add_argument("--timeout", type=float, default=900.0)
    parser.add_argument("--settled", action="store_true",
                        help="no hold on the biquad gates: a true operating point with RST low")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        vdd = os.environ["SIGNOFF_VDD"]
        input_cm = detector_level(os.environ)
        freq, response_a, density_a, baseband_a, gates_a = run_phase(
            folder, "a", vdd, input_cm, args.at_hz, args.timeout, args.settled)
        freq_b, response_b, density_b, baseband_b, gates_b = run_phase(
            folder, "b", 0, input_cm, args.at_hz, args.timeout, args.settled)
        if not np.allclose(freq, freq_b):
            raise WaveError("the two phases were swept at different frequencies")
        baseband = 0.5 * (baseband_a + baseband_b)
        density, gain = input_density(freq, (response_a, density_a), (response_b, density_b),
                                      args.chop_khz * 1e3, args.at_hz, baseband, args.harmonics)
    except (WaveError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"held_gain_db = {20 * math.log10(gain):.6g}")
    print(f"baseband_nv = {math.sqrt(baseband) / gain * 1e9:.6g}")
    print(f"density_nv = {density * 1e9:.6g}")
    print(f"gate_cm_mv = {farther(gates_a[0], gates_b[0]):.6g}")
    print(f"gate_dm_mv = {farther(gates_a[1], gates_b[1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
