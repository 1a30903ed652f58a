* sicchop channel: detector model, wake-up from power-down, +50 uV then -50 uV
.include $ROOT/spice/channel.spice

* supply ramp with PD high
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0

* detector model, its reference at 0.6 V unless a row moves it
.param input_cm=0.6
vreference ref_source 0 {input_cm}
rreference ref_source ref 1k
vsignal signal ref pwl(0 50u {step_time} 50u {step_time + 0.2u} -50u)
rdetector signal inp 200k
cdetector inp ref 1p

* digital pins through kit buffers, 2 ns edges
vclock clock_ideal 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
vpowerdown pd_ideal 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
* GAIN low unless a row sets gain_pin
.param gain_pin=0

* With GAIN low the input steps after READY (about 825 us), so the gain at READY is read on the
* first plateau. With GAIN high no READY reading is taken, and the step comes once the chain has
* settled (about 330 us at slow). The second plateau's last 150 us are read 0.5 ms after the step,
* where the slow corner's tail has settled to 0.002 dB and 0.01 uV (CI channel runs of c0bd1f4).
.param step_time={gain_pin > 0.5 ? 0.55m : 0.9m}
.param stop_time={step_time + 0.5m}
.csparam stop_time={stop_time}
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
save v(outp) v(outn) v(ready) v(pd) v(vdd) v(signal) v(ref)
tran 20n $&stop_time 0 50n
let stimulus = v(signal) - v(ref)
wrdata channel.txt v(outp) v(outn) v(ready) v(pd) v(vdd) stimulus
.endc
.end
