* mfb: AC response of the MFB stage loaded by the demodulator and the lowpass

* supplies, and bias and VCM from the bias cell
vsup vdd 0 {vdd}
ven en 0 {vdd}
vgain gain 0 0
vchop chop 0 {vdd}
xbias vdd 0 en ibq_spare imfb ilp vcm bias
xibq_spare ibq_spare ibq_spare 0 0 sg13_lv_nmos w=4u l=2u ng=1

* biquad stand-in, 1 MOhm source per side
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rsp sp inp 1meg
rsn sn inn 1meg

xdut vdd 0 inp inn outp outn imfb vcm gain en mfb
xdem vdd 0 chop outp outn dp dn demodulator

vrst rst 0 0
xlp vdd 0 dp dn lpp lpn ilp vcm en rst lowpass
clpp lpp 0 2p
clpn lpn 0 2p

.control
save outp outn vdd xdut.fp xdut.fn inp inn
op
let m_vdd = v(vdd)
set gain_high = "$&m_vdd"

ac dec 50 10k 10meg
let h = v(outp) - v(outn)
let mag = db(h)
let ph = 180/pi*cph(h)
meas ac m_peak max mag
let m_edge = m_peak - 3
meas ac m_f1 when mag=m_edge rise=1
meas ac m_f2 when mag=m_edge fall=1
meas ac m_phase find ph at=200k
let m_hf = (v(xdut.fp) - v(xdut.fn))/(v(inp) - v(inn))
meas ac m_follower_db find vdb(m_hf) at=200k
let f0_khz = sqrt(m_f1*m_f2)/1e3
let q = sqrt(m_f1*m_f2)/(m_f2 - m_f1)
let gain_db = m_peak
let phase_deg = m_phase
echo "q = $&q"
echo "f0_khz = $&f0_khz"
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "follower_db = $&m_follower_db"
set gain_low = "$&gain_db"

* gain high
alter vgain $gain_high
ac dec 50 10k 10meg
let h_high = v(outp) - v(outn)
let mag_high = db(h_high)
meas ac m_peak_high max mag_high
let m_edge_high = m_peak_high - 3
meas ac m_f1_high when mag_high=m_edge_high rise=1
meas ac m_f2_high when mag_high=m_edge_high fall=1
let gain_high_db = m_peak_high
let gain_step_db = $gain_low - gain_high_db
let f0_high_khz = sqrt(m_f1_high*m_f2_high)/1e3
let q_high = sqrt(m_f1_high*m_f2_high)/(m_f2_high - m_f1_high)

echo "gain_high_db = $&gain_high_db"
echo "gain_step_db = $&gain_step_db"
echo "f0_high_khz = $&f0_high_khz"
echo "q_high = $&q_high"
.endc
.end
