"""The model's short block benches: ngspice decks and the reading of what they write.

front: the detector model, the modulator, the biquad, and the MFB stage as the biquad's load.
  An AC sweep in the held chop phase gives the biquad's response, .noise its output noise, and
  a transient of a few chop periods, first at zero input and then with a DC step, gives the
  modulator's spike charge at the detector and the chopped waveform at the biquad's input.
back: the MFB stage driven at VCM, the demodulator and the low-pass with its 2 pF loads. An AC
  sweep in the held phase gives the MFB and low-pass responses, .noise the MFB stage's own
  noise and the baseband noise at 100 Hz, the operating point the low-pass offset, and a
  transient of a few chop periods the demodulator's output spikes and their mean.

Both are biased from the bias cell, clocked by a kit buffer with 2 ns edges, and run with the
corner's (and the sample's) models from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST.
"""
import math
import re

from measure.waves import WaveError

STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

COMMON = """.include {header}
.include {netlist}
.include {stdcells}
.param gain_pin={gain_pin}

vsupply vdd 0 {{vdd}}
vground vss 0 0
venable en 0 {{vdd}}

* CHOP and GAIN through kit buffers, 2 ns edges; CHOP starts low, so the held phase is CHOP low
vclock clock_ideal 0 pulse(0 {{vdd}} 0 2n 2n {high} {period})
vgain gain_ideal 0 {{gain_pin*vdd}}
xclock chop clock_ideal vdd vss sg13g2_buf_2
xgain gain gain_ideal vdd vss sg13g2_buf_2
xwire_chop chop vss cparasitic C=30f
xwire_gain gain vss cparasitic C=10f

* bias cell
xbias vdd vss en ibq imfb ilp vcm bias
xwire_vcm vcm vss cparasitic C=40f
"""

FRONT = """* sicchop model: detector model, modulator, biquad, MFB stage as its load
""" + COMMON + """
* RST through a kit buffer: low for the sweeps (its DC value), and in the transient high from the
* operating point until {release_s}, as the sequencer leaves it; its release sets the charge that
* the modulator's and the biquad's reset switches leave behind
vreset reset_ideal 0 dc 0 pwl(0 {{vdd}} {release_s} {{vdd}} {release_end} 0)
xreset rst reset_ideal vdd vss sg13g2_buf_2
xwire_rst rst vss cparasitic C=25f

* detector model: zero, then a DC step of {step_v} V at {step_s}
vreference ref_source 0 0.6
rreference ref_source ref 1k noisy=0
vsignal signal ref dc 0 ac 1 pwl(0 0 {step_s} 0 {step_end} {step_v})
rdetector signal inp 200k noisy=0
cdetector inp ref 1p

* the low-pass bias output into a diode as its stage would take it
xsink_lp ilp ilp vss vss sg13_lv_nmos w=2.2u l=2u

* chopped path as in the channel core: biquad inputs crossed, the MFB stage as the load
xmodulator vdd vss chop inp ref rst vcm modp modn modulator
xbiquad vdd vss modn modp bqp bqn ibq vcm en rst biquad
xmfb vdd vss bqp bqn mfbp mfbn imfb vcm gain en mfb
xwire_modp modp vss cparasitic C=10f
xwire_modn modn vss cparasitic C=10f
xwire_bqp bqp vss cparasitic C=15f
xwire_bqn bqn vss cparasitic C=15f
xwire_mfbp mfbp vss cparasitic C=20f
xwire_mfbn mfbn vss cparasitic C=20f
xwire_ibq ibq vss cparasitic C=15f
xwire_imfb imfb vss cparasitic C=15f

* DC hold on the pseudo-resistor midpoints and the biquad gates, 10 GOhm to VCM as in the
* modulator, biquad and noise benches: at slow they have no DC path stronger than gmin
rhold_p modp vcm 10g noisy=0
rhold_n modn vcm 10g noisy=0
rhold_bp xmodulator.bp vcm 10g noisy=0
rhold_bn xmodulator.bn vcm 10g noisy=0

.control
set wr_singlescale
set wr_vecnames
ac dec {points} {ac_start} {ac_stop}
let mod_re = real(v(modp) - v(modn))
let mod_im = imag(v(modp) - v(modn))
let bq_re = real(v(bqp) - v(bqn))
let bq_im = imag(v(bqp) - v(bqn))
let mfb_re = real(v(mfbp) - v(mfbn))
let mfb_im = imag(v(mfbp) - v(mfbn))
wrdata front_ac.txt mod_re mod_im bq_re bq_im mfb_re mfb_im
noise v(bqp, bqn) vsignal dec {noise_points} {ac_start} {ac_stop}
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata front_noise.txt density
tran {step} {stop} 0 {max_step}
let input_v = v(inp) - v(ref)
let mod_v = v(modp) - v(modn)
let bq_v = v(bqp) - v(bqn)
let chop_v = v(chop)
wrdata front_tran.txt input_v mod_v bq_v chop_v
.endc
.end
"""

BACK = """* sicchop model: MFB stage driven at VCM, demodulator, low-pass and its 2 pF loads
""" + COMMON + """
xsink_bq ibq ibq vss vss sg13_lv_nmos w=4u l=2u ng=1
vreset rst 0 0

* the biquad's outputs as a differential source at VCM
vinput drive 0 dc 0 ac 1
einp bqp vcm drive 0 0.5
einn bqn vcm drive 0 -0.5

* MFB stage; ammeters into its load, and a differential test current into its outputs
xmfb vdd vss bqp bqn mfbp mfbn imfb vcm gain en mfb
vsensep mfbp loadp 0
vsensen mfbn loadn 0
iinjectp 0 mfbp dc 0 ac 0
iinjectn 0 mfbn dc 0 ac 0

xdemodulator vdd vss chop loadp loadn demp demn demodulator
xlowpass vdd vss demp demn outp outn ilp vcm en rst lowpass
xwire_mfbp loadp vss cparasitic C=20f
xwire_mfbn loadn vss cparasitic C=20f
xwire_demp demp vss cparasitic C=15f
xwire_demn demn vss cparasitic C=15f
xwire_imfb imfb vss cparasitic C=15f
xwire_ilp ilp vss cparasitic C=15f
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let held_dem = v(demp) - v(demn)
let held_out = v(outp) - v(outn)
echo "held_dem_v = $&held_dem"
echo "held_out_v = $&held_out"
* responses in the held phase: MFB stage on its load, the load's admittance, the low-pass
ac dec {points} {lp_start} {back_stop}
let mfb_re = real(v(mfbp) - v(mfbn))
let mfb_im = imag(v(mfbp) - v(mfbn))
let load = 0.5 * (i(vsensep) - i(vsensen)) / (v(mfbp) - v(mfbn))
let load_re = real(load)
let load_im = imag(load)
let dem_re = real(v(demp) - v(demn))
let dem_im = imag(v(demp) - v(demn))
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
wrdata back_ac.txt mfb_re mfb_im load_re load_im dem_re dem_im out_re out_im
noise v(mfbp, mfbn) vinput dec {noise_points} {ac_start} {ac_stop}
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata back_noise.txt density
noise v(outp, outn) vinput lin 3 {baseband_low} {baseband_high}
setplot noise3
let density = onoise_spectrum * onoise_spectrum
wrdata back_baseband.txt density
* last, as it leaves the input off: the impedance at the MFB stage's outputs, its load in place, from 1 A differential
alter @vinput[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = -0.5
ac dec {points} {lp_start} {back_stop}
let node_re = real(2 * (v(mfbp) - v(mfbn)))
let node_im = imag(2 * (v(mfbp) - v(mfbn)))
wrdata back_node.txt node_re node_im
tran {step} {stop} 0 {max_step}
let dem_v = v(demp) - v(demn)
let chop_v = v(chop)
wrdata back_tran.txt dem_v chop_v
.endc
.end
"""


def deck_text(template, header, netlist, pdk, gain_pin, chop_hz, **values):
    period = 1.0 / chop_hz
    fields = dict(header=header, netlist=netlist, stdcells=STDCELLS.format(pdk=pdk),
                  gain_pin=gain_pin, period=f"{period:.6g}", high=f"{period / 2 - 2e-9:.6g}",
                  points=40, noise_points=20, ac_start="10k", ac_stop="4meg", lp_start=10, back_stop="8meg",
                  step="10n", max_step="20n")
    fields.update(values)
    return template.format(**fields)


ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def echoed(text, names):
    """Figures that a deck echoed once each as 'name = number'; any missing, repeated or
    garbled one fails."""
    found = {}
    for name, value in ECHO.findall(text):
        found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        seen = found.get(name, [])
        if len(seen) != 1:
            raise WaveError(f"expected one '{name} = ' line, found {len(seen)}")
        try:
            value = float(seen[0])
        except ValueError:
            raise WaveError(f"{name} is not a number: {seen[0]!r}") from None
        if not math.isfinite(value):
            raise WaveError(f"{name} is not finite")
        values[name] = value
    return values
