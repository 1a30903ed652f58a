* stability_lowpass: Sallen-Key buffer loop gain by Tian's method

.param vinj=1 iinj=0

* supply, bias and VCM
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0
xbias vdd 0 en ibq imfb ilp vcm bias
xmbq ibq ibq 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmmfb imfb imfb 0 0 sg13_lv_nmos w=4u l=2u ng=1

* whole cell, which also holds the ILP diode
xlp vdd 0 inp inn outp outn ilp vcm en rst lowpass
rsp vcm inp 3k
rsn vcm inn 3k
clp outp 0 2p
cln outn 0 2p

* one section with its loop broken between buffer output and network
vrstq rstq 0 0
rsx vcm inx 3k
xsec vdd 0 inx outx drive ilp rstq lowpass_section
vprobe drive outx dc 0 ac {vinj}
iprobe 0 drive dc 0 ac {iinj}
clx outx 0 2p

.control
save v(drive) i(vprobe)
ac dec 40 10 100meg
let m_vd = v(drive)
let m_id = i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 100meg
let m_vi = v(drive)
let m_ii = i(vprobe)
let m_vd = ac1.m_vd
let m_id = ac1.m_id
let m_loop = -1/(1 - 1/(2*(m_id*m_vi - m_vd*m_ii) + m_vd + m_ii))
let m_mag = db(m_loop)
let m_phase = 180/pi*cph(m_loop)
meas ac m_unity when m_mag=0 cross=last
meas ac m_phase_unity find m_phase at=m_unity
meas ac m_dc find m_mag at=10
let buffer_pm_deg = 180 + m_phase_unity
let m_unity_khz = m_unity / 1000
echo "buffer_pm_deg = $&buffer_pm_deg"
echo "m_unity_khz = $&m_unity_khz"
echo "m_loop_dc_db = $&m_dc"
.endc

.end
