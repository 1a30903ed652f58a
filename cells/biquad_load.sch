v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad gyrator inner-node loads} -300 -220 0 0 0.5 0.5 {}

C {iopin.sym} -300 -100 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 100 2 0 {name=p2 lab=INNP}
C {iopin.sym} 300 100 0 0 {name=p3 lab=INNN}
C {ipin.sym} -300 140 0 0 {name=p4 lab=VCMFB}

N -300 -100 120 -100 {lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 1 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 0 -145 0 {lab=VDD}
N -145 0 -145 -30 {lab=VDD}
N -145 -30 -120 -30 {lab=VDD}
T {half a CMFB diode, 0.125 uA,
all of it under common-mode
control} -290 -80 0 0 0.2 0.2 {}
N -120 -100 -120 -30 {lab=VDD}
N -120 30 -120 100 {lab=INNP}
N -120 100 -300 100 {lab=INNP}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 0 145 0 {lab=VDD}
N 145 0 145 -30 {lab=VDD}
N 145 -30 120 -30 {lab=VDD}
T {half a CMFB diode, 0.125 uA,
all of it under common-mode
control} 130 -80 0 0 0.2 0.2 {}
N 120 -100 120 -30 {lab=VDD}
N 120 30 120 100 {lab=INNN}
N 120 100 300 100 {lab=INNN}

N -80 0 0 0 {lab=VCMFB}
N 0 0 80 0 {lab=VCMFB}
N 0 0 0 140 {lab=VCMFB}
N 0 140 -300 140 {lab=VCMFB}
