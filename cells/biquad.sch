v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm-C bandpass biquad at the chopping frequency, gyrator-C inductor} -400 -320 0 0 0.5 0.5 {}
T {both common-mode loops closed} -150 230 0 0 0.2 0.2 {}

C {iopin.sym} -400 -200 2 0 {name=p1 lab=VDD}
C {iopin.sym} -400 280 2 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=INN}
C {opin.sym} 400 -100 0 0 {name=p5 lab=OUTP}
C {opin.sym} 400 -80 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -20 2 0 {name=p7 lab=IBQ}
C {ipin.sym} -400 0 0 0 {name=p8 lab=VCM}
C {ipin.sym} -400 20 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p10 lab=RST}

C {biquad_core.sym} 0 0 0 0 {name=XC}
N -400 -200 0 -200 {lab=VDD}
N 0 -200 0 -160 {lab=VDD}
C {lab_pin.sym} 0 160 2 0 {name=l1 lab=VSS}
N -400 -100 -120 -100 {lab=INP}
N -400 -80 -120 -80 {lab=INN}
N -400 -20 -120 -20 {lab=IBQ}
N -400 0 -120 0 {lab=VCM}
N -400 20 -120 20 {lab=EN}
N -400 40 -120 40 {lab=RST}
N 120 -100 400 -100 {lab=OUTP}
N 120 -80 400 -80 {lab=OUTN}

N 120 80 160 80 {lab=CMO}
N 160 80 160 200 {lab=CMO}
N 160 200 -160 200 {lab=CMO}
N -160 200 -160 80 {lab=CMO}
N -160 80 -120 80 {lab=CMO}
C {lab_wire.sym} 60 200 0 0 {name=l2 lab=CMO}
N 120 100 140 100 {lab=CMI}
N 140 100 140 180 {lab=CMI}
N 140 180 -140 180 {lab=CMI}
N -140 180 -140 100 {lab=CMI}
N -140 100 -120 100 {lab=CMI}
C {lab_wire.sym} -60 180 0 0 {name=l3 lab=CMI}
