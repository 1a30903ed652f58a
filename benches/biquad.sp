* biquad: bandpass response between the modulator and the mfb followers

* supplies, and every bias from the bias cell as in the channel
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vbq vdd vddbq 0
ven en 0 {vdd}
vrst rst 0 0
vchop chop 0 {vdd}
vgain gain 0 0
xbias vdd 0 en ibq imfb ilp vcm bias
xilp ilp ilp 0 0 sg13_lv_nmos w=2.2u l=2u ng=1

* differential source at the detector common mode
vsig sig 0 dc 0 ac 1
vdc dc 0 0.6
esp inpx dc sig 0 0.5
esn innx dc sig 0 -0.5
rsp inpx inp 1k
rsn innx inn 1k

* modulator held in its straight phase, biquad, and the mfb as its load
xmod vdd 0 chop inp inn rst vcm bp bn modulator
xdut vddbq 0 bp bn outp outn ibq vcm en rst biquad
xmfb vdd 0 outp outn mp mn imfb vcm gain en mfb

* DC hold on the biquad gates and the pseudo-resistor midpoints
* At slow the pseudo-resistors conduct less than gmin, so these nodes have no DC level and the
* operating point fails. 10 GOhm to VCM, noiseless, puts them where reset leaves them in the chip
* (100 GOhm failed in two of thirty mismatch samples at slow). At the chop frequency it is 1e4
* times the impedance of Cin.
rhold_p bp vcm 10g noisy=0
rhold_n bn vcm 10g noisy=0
rhold_bp xmod.bp vcm 10g noisy=0
rhold_bn xmod.bn vcm 10g noisy=0
btemperature temperature 0 v=temper

* starting guesses for the tank, inner and fold nodes
* With mismatch at slow, Newton and the stepping methods failed in some samples from the
* default start at zero; these only guide the first iterations.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xc.innp)={vdd/2} v(xdut.xc.innn)={vdd/2}
.nodeset v(xdut.xc.fp)={vdd-0.2} v(xdut.xc.fn)={vdd-0.2}

.control
save vdd bp bn outp outn vcm xdut.xc.innp xdut.xc.innn vbq#branch temperature
op
let m_vdd = v(vdd)
set supply = "$&m_vdd"
let m_outp = v(outp)
let m_outn = v(outn)
let out_cm_v = (m_outp + m_outn)/2
let inner_dc_mv = (v(xdut.xc.innp) - v(xdut.xc.innn))*1000
let m_idd_ua = i(vbq)*1e6
let m_vcm_v = v(vcm)
echo "out_cm_v = $&out_cm_v"
echo "m_vcm_v = $&m_vcm_v"
echo "inner_dc_mv = $&inner_dc_mv"
echo "m_idd_ua = $&m_idd_ua"
let gate_mv = ((v(bp) + v(bn))/2 - v(vcm))*1000
echo "gate_mv = $&gate_mv"

* hot: where the gates settle with the pseudo-resistors and leakage alone
let hot = v(temperature) gt 50
if hot
  alter rhold_p = 1e18
  alter rhold_n = 1e18
  alter rhold_bp = 1e18
  alter rhold_bn = 1e18
  op
  let free_gate_mv = ((v(bp) + v(bn))/2 - v(vcm))*1000
  echo "free_gate_mv = $&free_gate_mv"
  ac dec 200 10k 3meg
  let m_free_mag = abs((v(outp) - v(outn))/(v(bp) - v(bn)))
  meas ac m_free_peak max m_free_mag
  let free_gain_db = 20*log10(m_free_peak)
  echo "free_gain_db = $&free_gain_db"
  alter rhold_p = 10g
  alter rhold_n = 10g
  alter rhold_bp = 10g
  alter rhold_bn = 10g
end

ac dec 200 10k 3meg
let m_vin = v(bp) - v(bn)
let m_vout = v(outp) - v(outn)
let m_mag = abs(m_vout/m_vin)
meas ac m_peak max m_mag
let m_slope = deriv(m_mag)
meas ac m_f0 when m_slope=0 fall=1
let m_corner = m_peak/sqrt(2)
meas ac m_low when m_mag=m_corner rise=1
meas ac m_high when m_mag=m_corner fall=1
let q = m_f0/(m_high - m_low)
let f0_khz = m_f0/1000
let gain_db = 20*log10(m_peak)
echo "q = $&q"
echo "f0_khz = $&f0_khz"
echo "gain_db = $&gain_db"

* power-down current from a transient, EN low through a supply ramp, since with EN low
* nothing defines the DC level of most nodes and the operating point would fail
alter ven dc = 0
alter @vsup[pwl] = [ 0 0 10u $supply 1 $supply ]
tran 100n 30u
meas tran m_pd avg vbq#branch from=25u to=30u
let m_pd_na = m_pd*1e9
echo "m_pd_na = $&m_pd_na"
.endc
