* biquad: bandpass response between the modulator and the mfb followers

* supplies and bias
vsup vdd 0 {vdd}
vbq vdd vddbq 0
vcmref vcmr 0 {vdd/2}
rcm vcmr vcm 1meg
iibq vdd ibq 0.5u
iimfb vdd imfb 0.5u
ven en 0 {vdd}
vrst rst 0 0
vchop chop 0 {vdd}
vgain gain 0 0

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

.control
save bp bn outp outn vcm xdut.xc.innp xdut.xc.innn vbq#branch
op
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

* power-down current from a transient, EN low from the start
alter ven dc = 0
alter iibq dc = 0
tran 100n 20u
meas tran m_pd avg vbq#branch from=15u to=20u
let m_pd_na = m_pd*1e9
echo "m_pd_na = $&m_pd_na"
.endc
