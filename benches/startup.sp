* startup: bias reference after a slow supply ramp with PD high, then PD release

* supply ramp, PD follows it high and falls at 150 us
vsup vdd 0 pwl(0 0 100u {vdd})
vpdin pdin 0 pwl(0 0 100u {vdd} 150u {vdd} 150.002u 0)
xbuf pd pdin vdd 0 sg13g2_buf_2
xinv en pd vdd 0 sg13g2_inv_1

* bias cell on its own supply probe
vbias vdd vddbias 0
xdut vddbias 0 en ibq imfb ilp vcm bias

* consumer diodes behind probe sources
vpbq ibq lbq 0
vpmfb imfb lmfb 0
vplp ilp llp 0
xmbq lbq lbq 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmmfb lmfb lmfb 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmlp llp llp 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
save i(vbias) i(vpbq) i(vpmfb) i(vplp) v(vcm) v(en)
tran 50n 250u 0 200n
meas tran m_final avg i(vpbq) from=240u to=250u
meas tran m_pd avg i(vbias) from=110u to=145u
meas tran m_on avg i(vbias) from=240u to=250u
meas tran m_vcm avg v(vcm) from=240u to=250u
let m_error = abs(i(vpbq) / m_final - 1)
meas tran m_settle when m_error=0.02 cross=last
let start_us = (m_settle - 150u) * 1e6
let iref_ua = m_final * 1e6
let pd_na = m_pd * 1e9
let on_ua = m_on * 1e6
* a reference resting near zero also settles, so it gets no start time
if m_final < 100n
  echo "reference did not start: $&iref_ua uA at the end"
else
  echo "start_us = $&start_us"
end
echo "iref_ua = $&iref_ua"
echo "pd_na = $&pd_na"
echo "m_supply_ua = $&on_ua"
echo "m_vcm_v = $&m_vcm"
.endc

.end
