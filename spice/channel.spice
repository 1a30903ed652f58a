* sicchop channel top level
.include $ROOT/spice/channel_core.spice

.subckt channel VDD VSS INP INN OUTP OUTN CLK PD GAIN READY

* wake-up sequencer, RTL in Icarus
asequencer_in [CLK PD GAIN] [clk_d pd_d gain_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
asequencer [clk_d pd_d gain_d] [en_d rst_d chop_d gainq_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
asequencer_out [en_d rst_d chop_d gainq_d ready_d] [EN RST CHOP GAINQ ready_a] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
xready READY ready_a VDD VSS sg13g2_buf_2

xcore VDD VSS INP INN OUTP OUTN EN RST CHOP GAINQ channel_core

.ends channel
