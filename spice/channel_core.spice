* sicchop analog core: the six cells and the wire loads between them

.subckt channel_core VDD VSS INP INN OUTP OUTN EN RST CHOP GAINQ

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

.ends channel_core
