v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One side of the MFB feedback network with the gain switch} -500 -760 0 0 0.5 0.5 {}
T {SUM goes to the op-amp input, OUT comes from its output} -500 -700 0 0 0.25 0.25 {}

C {iopin.sym} -500 260 2 0 {name=p1 lab=VSS}
C {ipin.sym} -500 0 0 0 {name=p2 lab=IN}
C {iopin.sym} 500 -200 0 0 {name=p3 lab=OUT}
C {iopin.sym} 500 0 0 0 {name=p4 lab=SUM}
C {iopin.sym} 500 200 0 0 {name=p5 lab=MID}
C {ipin.sym} -500 140 0 0 {name=p6 lab=GAINB}

N -500 0 -330 0 {lab=IN}
C {sg13g2_pr/rppd.sym} -300 0 3 0 {name=R1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=1 m=1}
T {R1 less the follower output
resistance, 82 kOhm} -400 -120 0 0 0.2 0.2 {}
N -270 0 -200 0 {lab=B}
N -200 0 -130 0 {lab=B}
C {lab_wire.sym} -240 0 0 0 {name=l1 lab=B}
C {sg13g2_pr/rppd.sym} -100 0 3 0 {name=R4 w=0.5u l=166u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -200 60 2 0 {name=l2 lab=VSS}
T {resistor joint} -300 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 3 0 {name=MW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nine R1 (0.85 MOhm),
in series at gain high} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R3 w=0.5u l=102u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} -100 80 1 0 {name=l3 lab=VSS}
T {shorts R4 at gain low} -160 170 0 0 0.2 0.2 {}
N -130 80 -130 0 {lab=B}
N -70 80 -70 0 {lab=A}
N -500 140 -100 140 {lab=GAINB}
N -100 140 -100 120 {lab=GAINB}

N -70 0 0 0 {lab=A}
N 0 0 50 0 {lab=A}
N 50 0 100 0 {lab=A}
N 100 0 170 0 {lab=A}
C {lab_wire.sym} 140 0 0 0 {name=l4 lab=A}
C {sg13g2_pr/cap_cmim.sym} 50 -100 2 0 {name=CA model=cap_cmim w=11.45u l=11.45u m=1 spiceprefix=X}
C {lab_pin.sym} 100 60 2 0 {name=l5 lab=VSS}
T {Cb bottom plate
and wire} 120 80 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 0 1 0 {name=CB model=cap_cmim w=82.5u l=82.5u m=1 spiceprefix=X}
T {Ca, 0.2 pF} -60 -180 0 0 0.2 0.2 {}
N 50 -70 50 0 {lab=A}
N 50 -130 50 -200 {lab=OUT}
N 50 -200 320 -200 {lab=OUT}
N 320 -200 500 -200 {lab=OUT}

C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=R2 w=0.5u l=393u model=rppd body=VSS spiceprefix=X b=9 m=1}
T {Cb, 10.2 pF,
bottom plate on A} 160 -80 0 0 0.2 0.2 {}
N 230 0 280 0 {lab=SUM}
N 280 0 320 0 {lab=SUM}
N 320 0 500 0 {lab=SUM}
C {sg13g2_pr/cap_cpara.sym} -200 30 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 280 60 2 0 {name=l6 lab=VSS}
T {summing node} 300 80 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 100 30 0 0 {name=CW2 model=cparasitic C=40f spiceprefix=X}
T {R2, 2 MOhm} 340 -180 0 0 0.2 0.2 {}
N 320 -130 320 -200 {lab=OUT}
N 320 -70 320 0 {lab=SUM}

C {sg13g2_pr/cap_cpara.sym} 280 30 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {half of the floating
2.22 R1 (104 kOhm)} 30 150 0 0 0.2 0.2 {}
N 0 70 0 0 {lab=A}
N 0 130 0 200 {lab=MID}
N 0 200 200 200 {lab=MID}
N 200 200 500 200 {lab=MID}
C {sg13g2_pr/cap_cpara.sym} 200 230 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 260 2 0 {name=l7 lab=VSS}
T {switch node} 220 270 0 0 0.2 0.2 {}
