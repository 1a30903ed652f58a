v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad folded output stage shared by gm1, gm2 and gm4} -700 -560 0 0 0.5 0.5 {}
T {fold sources} -680 -470 0 0 0.3 0.3 {}
T {CP1, CP2: fold wiring as drawn (extracted 107 and 112 fF)} -680 -250 0 0 0.2 0.2 {}
T {cascodes} -680 -150 0 0 0.3 0.3 {}
T {sinks} -680 160 0 0 0.3 0.3 {}
P 4 5 -680 -440 680 -440 680 -180 -680 -180 -680 -440 {dash=5}
P 4 5 -680 -160 680 -160 680 130 -680 130 -680 -160 {dash=5}
P 4 5 -680 150 680 150 680 280 -680 280 -680 150 {dash=5}

C {iopin.sym} -740 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -740 300 2 0 {name=p2 lab=VSS}
C {iopin.sym} -740 -230 2 0 {name=p3 lab=FP}
C {iopin.sym} 740 -230 0 0 {name=p4 lab=FN}
C {opin.sym} 780 -60 0 0 {name=p5 lab=OUTP}
C {opin.sym} 780 -20 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -740 -80 0 0 {name=p7 lab=VBP}
C {ipin.sym} -740 -300 0 0 {name=p8 lab=VCMFB}
C {ipin.sym} -740 -40 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -740 200 0 0 {name=p10 lab=VTN}
C {ipin.sym} -740 0 0 0 {name=p11 lab=VBNC}

N -740 -400 500 -400 {lab=VDD}
N -740 300 180 300 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 1 {name=M1 l=4u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -500 -300 -475 -300 {lab=VDD}
N -475 -300 -475 -330 {lab=VDD}
N -475 -330 -500 -330 {lab=VDD}
T {common-mode controlled
part, 0.75 uA} -660 -380 0 0 0.2 0.2 {}
N -500 -400 -500 -330 {lab=VDD}
N -500 -270 -500 -230 {lab=FP}
N -740 -300 -540 -300 {lab=VCMFB}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M2 l=4u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -300 0 0 {name=l1 lab=VBP}
N -300 -300 -275 -300 {lab=VDD}
N -275 -300 -275 -330 {lab=VDD}
N -275 -330 -300 -330 {lab=VDD}
T {third of a unit, trims the
fixed part to 6.15 uA} -440 -380 0 0 0.2 0.2 {}
N -300 -400 -300 -330 {lab=VDD}
N -300 -270 -300 -230 {lab=FP}

C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=M11 l=12u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 -300 -205 -300 {lab=VDD}
N -205 -300 -205 -330 {lab=VDD}
N -205 -330 -180 -330 {lab=VDD}
T {fixed part,
12 units, 6 uA} -150 -380 0 0 0.2 0.2 {}
N -180 -400 -180 -330 {lab=VDD}
N -180 -270 -180 -150 {lab=FP}

N -740 -230 -500 -230 {lab=FP}
N -500 -230 -400 -230 {lab=FP}
N -400 -230 -300 -230 {lab=FP}
N -300 -230 -180 -230 {lab=FP}
C {lab_wire.sym} -620 -230 0 0 {name=l2 lab=FP}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -300 0 0 {name=M3 l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -170 2 0 {name=l3 lab=VSS}
T {fold node, three
transconductors meet here} -660 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 1 {name=M12 l=12u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -300 205 -300 {lab=VDD}
N 205 -300 205 -330 {lab=VDD}
N 205 -330 180 -330 {lab=VDD}
T {fixed part,
12 units, 6 uA} 60 -380 0 0 0.2 0.2 {}
N 180 -400 180 -330 {lab=VDD}
N 180 -270 180 -150 {lab=FN}

N -140 -300 0 -300 {lab=VBP}
N 0 -300 140 -300 {lab=VBP}
N 0 -300 0 -260 {lab=VBP}
C {lab_pin.sym} 0 -260 3 0 {name=l4 lab=VBP}

C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 1 {name=M4 l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -300 2 0 {name=l5 lab=VBP}
N 300 -300 275 -300 {lab=VDD}
N 275 -300 275 -330 {lab=VDD}
N 275 -330 300 -330 {lab=VDD}
T {third of a unit, trims the
fixed part to 6.15 uA} 250 -380 0 0 0.2 0.2 {}
N 300 -400 300 -330 {lab=VDD}
N 300 -270 300 -230 {lab=FN}

C {sg13g2_pr/sg13_lv_pmos.sym} -160 -120 0 1 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 2 0 {name=l6 lab=VCMFB}
N 500 -300 475 -300 {lab=VDD}
N 475 -300 475 -330 {lab=VDD}
N 475 -330 500 -330 {lab=VDD}
T {common-mode controlled
part, 0.75 uA} 520 -380 0 0 0.2 0.2 {}
N 500 -400 500 -330 {lab=VDD}
N 500 -270 500 -230 {lab=FN}

N 180 -230 300 -230 {lab=FN}
N 300 -230 400 -230 {lab=FN}
N 400 -230 500 -230 {lab=FN}
N 500 -230 740 -230 {lab=FN}
C {lab_wire.sym} 620 -230 0 0 {name=l7 lab=FN}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -170 2 0 {name=l8 lab=VSS}
T {fold node, three
transconductors meet here} 500 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -160 50 0 1 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -120 0 0 {name=l9 lab=VDD}
T {fold cascode, 0.5 uA} -400 -140 0 0 0.2 0.2 {}
N -180 -90 -180 20 {lab=OUTP}
N -180 -35 -300 -35 {lab=OUTP}
C {lab_pin.sym} -300 -35 0 0 {name=l10 lab=OUTP}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 50 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -120 2 0 {name=l11 lab=VDD}
T {fold cascode, 0.5 uA} 280 -140 0 0 0.2 0.2 {}
N 180 -90 180 20 {lab=OUTN}
N 180 -35 300 -35 {lab=OUTN}
C {lab_pin.sym} 300 -35 2 0 {name=l12 lab=OUTN}

N -140 -120 0 -120 {lab=VBPC}
N 0 -120 140 -120 {lab=VBPC}
N 0 -120 0 -80 {lab=VBPC}
C {lab_pin.sym} 0 -80 3 0 {name=l13 lab=VBPC}

C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 1 {name=M9 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 50 0 0 {name=l14 lab=VSS}
T {sink cascode} -360 30 0 0 0.2 0.2 {}
N -180 80 -180 170 {lab=K1}
C {lab_wire.sym} -180 140 3 0 {name=l15 lab=K1}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M10 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 2 0 {name=l16 lab=VSS}
T {sink cascode} 280 30 0 0 0.2 0.2 {}
N 180 80 180 170 {lab=K2}
C {lab_wire.sym} 180 140 3 0 {name=l17 lab=K2}

N -140 50 0 50 {lab=VBNC}
N 0 50 140 50 {lab=VBNC}
N 0 50 0 90 {lab=VBNC}
C {lab_pin.sym} 0 90 3 0 {name=l18 lab=VBNC}

C {sg13g2_pr/cap_cpara.sym} -400 -200 0 0 {name=CP1 model=cparasitic C=110f spiceprefix=X}
C {lab_pin.sym} -280 160 2 0 {name=l19 lab=VSS}
T {sink wire} -400 180 0 0 0.2 0.2 {}
N -280 100 -180 100 {lab=K1}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=CP2 model=cparasitic C=110f spiceprefix=X}
C {lab_pin.sym} 280 160 2 0 {name=l20 lab=VSS}
T {sink wire} 320 180 0 0 0.2 0.2 {}
N 280 100 180 100 {lab=K2}

C {sg13g2_pr/cap_cpara.sym} -280 130 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
N -180 200 -205 200 {lab=VSS}
N -205 200 -205 230 {lab=VSS}
N -205 230 -180 230 {lab=VSS}
T {two units, 0.5 uA} -360 240 0 0 0.2 0.2 {}
N -180 230 -180 300 {lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 280 130 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
N 180 200 205 200 {lab=VSS}
N 205 200 205 230 {lab=VSS}
N 205 230 180 230 {lab=VSS}
T {two units, 0.5 uA} 250 240 0 0 0.2 0.2 {}
N 180 230 180 300 {lab=VSS}

N -140 200 0 200 {lab=VTN}
N 0 200 140 200 {lab=VTN}
N 0 200 0 240 {lab=VTN}
C {lab_pin.sym} 0 240 3 0 {name=l21 lab=VTN}
