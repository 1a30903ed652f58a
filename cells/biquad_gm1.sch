v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad input transconductor gm1, lightly degenerated} -520 -220 0 0 0.5 0.5 {}
T {5.5 uA per side, the input pair in weak inversion} -520 -160 0 0 0.25 0.25 {}

C {ipin.sym} -520 120 0 0 {name=p1 lab=EN}
C {iopin.sym} -520 360 2 0 {name=p2 lab=VSS}
C {ipin.sym} -520 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -520 40 0 0 {name=p4 lab=INN}
C {opin.sym} 520 -40 0 0 {name=p5 lab=OUTP}
C {opin.sym} 520 0 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -520 250 0 0 {name=p7 lab=VTN}

N -520 360 0 360 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=1u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 0 2 0 {name=l1 lab=VSS}
T {large pair for flicker noise
and matching, weak inversion} -500 -100 0 0 0.2 0.2 {}
N -520 0 -320 0 {lab=INP}
N -280 -30 -280 -60 {lab=OUTP}
N -280 -60 -220 -60 {lab=OUTP}
C {lab_pin.sym} -220 -60 2 0 {name=l2 lab=OUTP}
N -280 30 -280 90 {lab=S1}
C {lab_wire.sym} -280 85 3 0 {name=l3 lab=S1}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 1 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l5 lab=INN}
T {large pair for flicker noise
and matching, weak inversion} 330 -100 0 0 0.2 0.2 {}
N 280 -30 280 -60 {lab=OUTN}
N 280 -60 220 -60 {lab=OUTN}
C {lab_pin.sym} 220 -60 0 0 {name=l6 lab=OUTN}
N 280 30 280 90 {lab=S2}
C {lab_wire.sym} 280 85 3 0 {name=l7 lab=S2}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 2 0 {name=l8 lab=VSS}
T {triode, about 0.8 kOhm,
gm Rs near 0.15, gate on
the enable line to stop its
gate leakage in power-down} -500 140 0 0 0.2 0.2 {}
N -520 120 -320 120 {lab=EN}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 1 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 120 2 0 {name=l10 lab=EN}
T {triode, about 0.8 kOhm,
gm Rs near 0.15} 340 140 0 0 0.2 0.2 {}

N -280 150 -280 180 {lab=TAIL}
N 280 150 280 180 {lab=TAIL}
N -280 180 0 180 {lab=TAIL}
N 0 180 120 180 {lab=TAIL}
N 120 180 280 180 {lab=TAIL}
C {lab_wire.sym} -140 180 0 0 {name=l11 lab=TAIL}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 250 0 0 {name=M5 l=16u w=22u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 250 25 250 {lab=VSS}
N 25 250 25 280 {lab=VSS}
N 25 280 0 280 {lab=VSS}
T {44 units, 5.5 uA per side} 40 300 0 0 0.2 0.2 {}
N 0 180 0 220 {lab=TAIL}
N 0 280 0 360 {lab=VSS}
N -520 250 -40 250 {lab=VTN}

C {sg13g2_pr/cap_cpara.sym} -180 90 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -180 120 2 0 {name=l12 lab=VSS}
T {source wire} -160 130 0 0 0.2 0.2 {}
N -180 60 -280 60 {lab=S1}
C {sg13g2_pr/cap_cpara.sym} 180 90 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 120 2 0 {name=l13 lab=VSS}
T {source wire} 110 130 0 0 0.2 0.2 {}
N 180 60 280 60 {lab=S2}
C {sg13g2_pr/cap_cpara.sym} 120 240 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 270 2 0 {name=l14 lab=VSS}
T {tail wire} 180 270 0 0 0.2 0.2 {}
N 120 180 120 210 {lab=TAIL}
T {layout dummies, every terminal on VSS} 140 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MD1 l=1u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=ld1 lab=VSS}
C {lab_pin.sym} 180 480 2 0 {name=ld2 lab=VSS}
C {lab_pin.sym} 220 510 0 0 {name=ld3 lab=VSS}
C {lab_pin.sym} 220 480 0 0 {name=ld4 lab=VSS}
T {MD1: ends of the input pair row} 160 530 0 0 0.2 0.2 {}
