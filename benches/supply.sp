* sicchop supply current: power-down, then active
.include $ROOT/spice/channel.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0

* detector model at rest
vreference ref_source 0 0.6
rreference ref_source ref 1k
rdetector ref inp 200k
cdetector inp ref 1p

vclock clock_ideal 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
vpowerdown pd_ideal 0 pwl(0 0 10u {vdd} 100u {vdd} 100.002u 0)
vgain gain_ideal 0 0
xclock clk clock_ideal vdd vss sg13g2_buf_2
xpowerdown pd pd_ideal vdd vss sg13g2_buf_2
xgain gain gain_ideal vdd vss sg13g2_buf_2

* channel supply apart from the pin buffers
vchannel vdd channel_vdd 0
xchannel channel_vdd vss inp ref outp outn clk pd gain ready channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
save i(vchannel) v(vdd)
tran 20n 250u 0 50n
meas tran m_idle avg i(vchannel) from=60u to=100u
meas tran m_active avg i(vchannel) from=200u to=250u
meas tran m_vdd avg v(vdd) from=200u to=250u
let pd_ua = m_idle * 1e6
let power_uw = m_active * m_vdd * 1e6
print pd_ua power_uw
.endc
.end
