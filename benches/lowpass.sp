* lowpass: Sallen-Key low-pass behind a demodulator stand-in, 2 pF per side

* supply, enable at 50 us, reset for the first 80 us after it
vsup vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 50u 0 50.002u {vdd})
vrst rst 0 dc 0 pwl(0 {vdd} 130u {vdd} 130.002u 0)

* bias cell for ILP and VCM
xbias vdd 0 en ibq imfb ilp vcm bias
xmbq ibq ibq 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmmfb imfb imfb 0 0 sg13_lv_nmos w=4u l=2u ng=1

* demodulator stand-in, 20 mV differential at VCM behind 3 kOhm
ecm cm 0 vcm 0 1
vdp sp cm dc 10m ac 0.5
vdn sn cm dc -10m ac -0.5
rsp sp inp 3k
rsn sn inn 3k

vlow vdd vddlp 0
xdut vddlp 0 inp inn outp outn ilp vcm en rst lowpass
clp outp 0 2p
cln outn 0 2p

.control
save v(outp) v(outn) i(vlow)

* small-signal response
ac dec 40 10 1meg
let m_diff = db(v(outp) - v(outn))
meas ac m_dc find m_diff at=10
let m_corner = m_diff - m_dc + 3
meas ac m_f3db when m_corner=0 cross=1
let f3db_khz = m_f3db / 1000
let m_peaking_db = vecmax(m_diff) - m_dc
echo "f3db_khz = $&f3db_khz"
echo "gain_db = $&m_dc"
echo "m_peaking_db = $&m_peaking_db"

* power-down, enable and reset release
tran 0.5u 1.2m 0 1u
let m_out = v(outp) - v(outn)
meas tran m_final avg m_out from=1.15m to=1.2m
meas tran m_outp avg v(outp) from=1.15m to=1.2m
meas tran m_outn avg v(outn) from=1.15m to=1.2m
meas tran m_on avg i(vlow) from=1.15m to=1.2m
meas tran m_pd avg i(vlow) from=20u to=50u
meas tran m_pd_out max v(outp) from=20u to=50u
let m_error = abs(m_out / m_final - 1)
meas tran m_settle when m_error=0.01 cross=last
let out_cm_v = (m_outp + m_outn) / 2
let m_settle_us = (m_settle - 50u) * 1e6
let m_tran_gain = m_final / 20m
let m_supply_ua = m_on * 1e6
let m_pd_na = m_pd * 1e9
echo "out_cm_v = $&out_cm_v"
echo "m_settle_us = $&m_settle_us"
echo "m_tran_gain = $&m_tran_gain"
echo "m_supply_ua = $&m_supply_ua"
echo "m_pd_na = $&m_pd_na"
echo "m_pd_out_v = $&m_pd_out"
.endc

.end
