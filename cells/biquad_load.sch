v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad gyrator inner-node loads} -360 -220 0 0 0.5 0.5 {}

C {iopin.sym} -360 -100 2 0 {name=p1 lab=VDD}
C {iopin.sym} -360 100 2 0 {name=p2 lab=INNP}
C {iopin.sym} 360 100 0 0 {name=p3 lab=INNN}
C {ipin.sym} -360 160 0 0 {name=p4 lab=VCMFB}
C {ipin.sym} -360 0 0 0 {name=p5 lab=VBP}

N -360 -100 360 -100 {lab=VDD}

T {fixed part, long for matching} -340 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 0 0 0 {name=M3 l=16u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 0 -280 0 {lab=VBP}
N -240 0 -215 0 {lab=VDD}
N -215 0 -215 -30 {lab=VDD}
N -215 -30 -240 -30 {lab=VDD}
N -240 -100 -240 -30 {lab=VDD}
N -240 30 -240 100 {lab=INNP}
T {three sixteenths of a PMOS unit,
94 nA; its mismatch sets the tank's
DC offset through gm3} -350 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 1 {name=M4 l=16u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 0 300 0 {lab=VBP}
C {lab_pin.sym} 300 0 2 0 {name=l1 lab=VBP}
N 240 0 215 0 {lab=VDD}
N 215 0 215 -30 {lab=VDD}
N 215 -30 240 -30 {lab=VDD}
N 240 -100 240 -30 {lab=VDD}
N 240 30 240 100 {lab=INNN}
T {matches M3} 270 30 0 0 0.2 0.2 {}

T {common-mode controlled part} 40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 1 {name=M1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 0 -145 0 {lab=VDD}
N -145 0 -145 -30 {lab=VDD}
N -145 -30 -120 -30 {lab=VDD}
N -120 -100 -120 -30 {lab=VDD}
N -120 30 -120 100 {lab=INNP}
T {an eighth of the CMFB diode,
31 nA, small so that its
mismatch stays small} -110 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 0 145 0 {lab=VDD}
N 145 0 145 -30 {lab=VDD}
N 145 -30 120 -30 {lab=VDD}
N 120 -100 120 -30 {lab=VDD}
N 120 30 120 100 {lab=INNN}
T {matches M1} 130 -60 0 0 0.2 0.2 {}

N -360 100 -240 100 {lab=INNP}
N -240 100 -120 100 {lab=INNP}
N 120 100 240 100 {lab=INNN}
N 240 100 360 100 {lab=INNN}

N -80 0 0 0 {lab=VCMFB}
N 0 0 80 0 {lab=VCMFB}
N 0 0 0 160 {lab=VCMFB}
N 0 160 -360 160 {lab=VCMFB}
