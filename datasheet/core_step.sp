* sicchop channel core: +V then -V from the detector model, pins from kit buffers
.include $ROOT/spice/channel_core.spice

.param input_uv=50 source_ohm=200k input_cm=0.6 gain_pin=0
* the input steps at step_us, and the run ends at stop_us
.param step_us=400 stop_us=760

* The supply ramps from zero, as in the channel bench. With VDD up and EN low at the start, the
* floating power-down nodes left Newton, gmin and source stepping without an operating point.
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0

* detector model
vreference ref_source 0 {input_cm}
rreference ref_source ref 1k
vsignal signal ref pwl(0 {input_uv*1u} {step_us*1u} {input_uv*1u} {step_us*1u+0.2u} {-input_uv*1u})
rdetector signal inp {source_ohm}
cdetector inp ref 1p

* EN at 20 us and RST for 18 cycles after it, as the sequencer gives them
venable en_ideal 0 pwl(0 0 20u 0 20.002u {vdd})
vreset rst_ideal 0 pwl(0 0 10u {vdd} 110u {vdd} 110.002u 0)
vchop chop_ideal 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
vgain gain_ideal 0 {gain_pin*vdd}
xenable en en_ideal vdd vss sg13g2_buf_2
xreset rst rst_ideal vdd vss sg13g2_buf_2
xchop chop chop_ideal vdd vss sg13g2_buf_2
xgain gainq gain_ideal vdd vss sg13g2_buf_2

xcore vdd vss inp ref outp outn en rst chop gainq channel_core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* the stop time must match stop_us
tran 20n 760u 0 50n
wrdata core_step.txt v(outp) v(outn)
.endc
.end
