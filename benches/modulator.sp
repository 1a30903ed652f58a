* sicchop modulator: input-referred offset from switch charge and leakage into the detector source

vsupply vdd 0 {vdd}
vground vss 0 0

* detector model at zero signal, with an ammeter in series with its resistance
.param input_cm=0.6 source_ohm=200k
.csparam source_value={source_ohm}
vreference ref_source 0 {input_cm}
rreference ref_source ref 1k
vsense ref sense 0
rdetector sense inp {source_ohm}
cdetector inp ref 1p

* digital pins through kit buffers, 2 ns edges
* EN is high from the operating point, so VCM has settled (by about 50 us at slow) when RST falls at 60 us
venable enable_ideal 0 {vdd}
vreset reset_ideal 0 pwl(0 {vdd} 60u {vdd} 60.002u 0)
vclock clock_ideal 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
xenable en enable_ideal vdd vss sg13g2_buf_2
xreset rst reset_ideal vdd vss sg13g2_buf_2
xclock chop clock_ideal vdd vss sg13g2_buf_2

* modulator on its real load, the biquad, biased as in the channel core
xbias vdd vss en ibq imfb ilp vcm bias
xmodulator vdd vss chop inp ref rst vcm modp modn modulator
xbiquad vdd vss modn modp bqp bqn ibq vcm en rst biquad

* wire loads as in the channel core
xwire_modp modp vss cparasitic C=10f
xwire_modn modn vss cparasitic C=10f
xwire_bqp bqp vss cparasitic C=15f
xwire_bqn bqn vss cparasitic C=15f
xwire_vcm vcm vss cparasitic C=40f
xwire_ibq ibq vss cparasitic C=15f
xwire_chop chop vss cparasitic C=30f
xwire_rst rst vss cparasitic C=25f

* mfb and low-pass bias outputs, each into a diode as its stage would take it
xsink_mfb imfb imfb vss vss sg13_lv_nmos w=2u l=2u
xsink_lp ilp ilp vss vss sg13_lv_nmos w=2u l=2u

* DC hold on the pseudo-resistor midpoints and the biquad gates
* At slow the pseudo-resistors conduct less than gmin, so these nodes have no DC level and the
* operating point falls back to a transient one. 10 GOhm to VCM, noiseless, as in the biquad
* bench; its time constant on the gates, 44 ms, is far beyond this run.
rhold_p modp vcm 10g noisy=0
rhold_n modn vcm 10g noisy=0
rhold_bp xmodulator.bp vcm 10g noisy=0
rhold_bn xmodulator.bn vcm 10g noisy=0

* 12 whole chop periods from two periods after RST falls
.control
save i(vsense) v(inp) v(ref) v(modp) v(modn)
tran 10n 130u 0 20n
* meas clips its window to the run silently, so a short run divides by zero here
let window_held = time[length(time) - 1] ge 129.999u
meas tran source_charge integ i(vsense) from=70u to=130u
let input_difference = v(inp) - v(ref)
meas tran input_mean avg input_difference from=70u to=130u
let offset_uv = -source_value * source_charge / 60u * 1e6 / window_held
let mean_uv = input_mean * 1e6

* 400 kHz line at the biquad input, from charge left on the detector node at each edge
let line_wave = v(modp) - v(modn)
let line_cosine = line_wave * cos(2 * pi * 400k * time)
let line_sine = line_wave * sin(2 * pi * 400k * time)
meas tran line_in_phase integ line_cosine from=70u to=130u
meas tran line_quadrature integ line_sine from=70u to=130u
let line_uv = 2 / 60u * sqrt(line_in_phase^2 + line_quadrature^2) * 1e6 / window_held
print offset_uv mean_uv line_uv
.endc
.end
