* sicchop channel top level

.subckt channel VDD VSS INP INN OUTP OUTN CLK PD GAIN READY

* wake-up sequencer, RTL in Icarus
asequencer_in [CLK PD GAIN] [clk_d pd_d gain_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
asequencer [clk_d pd_d gain_d] [en_d rst_d chop_d gainq_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
asequencer_out [en_d rst_d chop_d gainq_d ready_d] [EN RST CHOP GAINQ ready_a] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
xready READY ready_a VDD VSS sg13g2_buf_2

* bias and VCM
xbias VDD VSS EN IBQ IMFB ILP VCM bias

* chopped path; biquad inputs crossed once because the mfb inverts at resonance
xmodulator VDD VSS CHOP INP INN RST VCM MODP MODN modulator
xbiquad VDD VSS MODN MODP BQP BQN IBQ VCM EN RST biquad
xmfb VDD VSS BQP BQN MFBP MFBN IMFB VCM GAINQ EN mfb
xdemodulator VDD VSS CHOP MFBP MFBN DEMP DEMN demodulator
xlowpass VDD VSS DEMP DEMN OUTP OUTN ILP VCM EN RST lowpass

* wire loads between blocks
xwire_modp MODP VSS cparasitic C=10f
xwire_modn MODN VSS cparasitic C=10f
xwire_bqp BQP VSS cparasitic C=15f
xwire_bqn BQN VSS cparasitic C=15f
xwire_mfbp MFBP VSS cparasitic C=20f
xwire_mfbn MFBN VSS cparasitic C=20f
xwire_demp DEMP VSS cparasitic C=15f
xwire_demn DEMN VSS cparasitic C=15f
xwire_vcm VCM VSS cparasitic C=40f
xwire_ibq IBQ VSS cparasitic C=15f
xwire_imfb IMFB VSS cparasitic C=15f
xwire_ilp ILP VSS cparasitic C=15f
xwire_chop CHOP VSS cparasitic C=30f
xwire_en EN VSS cparasitic C=30f
xwire_rst RST VSS cparasitic C=25f
xwire_gainq GAINQ VSS cparasitic C=10f

.ends channel
