* sicchop channel: detector model, wake-up from power-down, +50 uV then -50 uV
.include $ROOT/spice/channel.spice

* supply ramp with PD high
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0

* detector model, its reference at 0.6 V unless a row moves it
.param input_cm=0.6
vreference ref_source 0 {input_cm}
rreference ref_source ref 1k
vsignal signal ref pwl(0 50u 1.1m 50u 1.1002m -50u)
rdetector signal inp 200k
cdetector inp ref 1p

* digital pins through kit buffers, 2 ns edges
vclock clock_ideal 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
vpowerdown pd_ideal 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
* GAIN low unless a row sets gain_pin
.param gain_pin=0
vgain gain_ideal 0 {gain_pin*vdd}
xclock clk clock_ideal vdd vss sg13g2_buf_2
xpowerdown pd pd_ideal vdd vss sg13g2_buf_2
xgain gain gain_ideal vdd vss sg13g2_buf_2

xchannel vdd vss inp ref outp outn clk pd gain ready channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(pd) v(vdd)
tran 20n 1.8m 0 50n
wrdata channel.txt v(outp) v(outn) v(ready) v(pd) v(vdd)
.endc
.end
