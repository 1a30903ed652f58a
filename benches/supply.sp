* sicchop supply current: power-down, then active
.include $ROOT/spice/channel.spice
.include $ROOT/build/rtl/sequencer.spice

* Inside the kit's flip-flops a clocked stack node floats between edges, and with no conductance
* there the transient stops with 'timestep too small'. Every node gets 1 TOhm to ground, which
* adds less than 1 nA to the measured currents at tt.
.option rshunt=1e12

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

* The channel's own sequencer runs in d_cosim and draws nothing, so the routed sequencer of kit
* cells runs beside it on the same pins and its current is added to the channel's.
vsequencer vdd sequencer_vdd 0
xsequencer sequencer_vdd vss clk pd gain sequencer_en sequencer_rst sequencer_chop sequencer_gainq
+ sequencer_ready sequencer

.control
save i(vchannel) i(vsequencer) v(vdd)
tran 20n 250u 0 50n
let i_macro = i(vchannel) + i(vsequencer)
meas tran m_idle avg i_macro from=60u to=100u
meas tran m_active avg i_macro from=200u to=250u
meas tran m_sequencer_idle avg i(vsequencer) from=60u to=100u
meas tran m_vdd avg v(vdd) from=200u to=250u
let pd_ua = m_idle * 1e6
let power_uw = m_active * m_vdd * 1e6
let sequencer_pd_na = m_sequencer_idle * 1e9
print pd_ua power_uw sequencer_pd_na
.endc
.end
