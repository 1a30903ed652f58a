v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower with its current sink} -200 -300 0 0 0.5 0.5 {}

C {iopin.sym} -200 -200 2 0 {name=p1 lab=FD}
C {iopin.sym} -200 160 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=IN}
C {opin.sym} 240 -20 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 60 0 0 {name=p5 lab=NB}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -100 2 0 {name=l1 lab=VSS}
T {weak inversion, output
near 1/(gm+gmb)} 80 -160 0 0 0.2 0.2 {}
N -200 -200 0 -200 {lab=FD}
N 0 -200 0 -130 {lab=FD}
N -200 -100 -40 -100 {lab=IN}
N 0 -70 0 -20 {lab=OUT}
N 0 -20 0 30 {lab=OUT}
N 0 -20 100 -20 {lab=OUT}
N 100 -20 240 -20 {lab=OUT}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M2 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 40 2 0 {name=l2 lab=VSS}
T {output wire} 120 60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 100 10 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 0 60 25 60 {lab=VSS}
N 25 60 25 90 {lab=VSS}
N 25 90 0 90 {lab=VSS}
T {2.5 uA sink} -120 110 0 0 0.2 0.2 {}
N -200 60 -40 60 {lab=NB}
N 0 90 0 160 {lab=VSS}
N -200 160 0 160 {lab=VSS}
