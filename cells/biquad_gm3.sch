v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad gyrator transconductor gm3, output into the inner node} -640 -300 0 0 0.5 0.5 {}
T {input pair and tails} -620 -240 0 0 0.3 0.3 {}
T {input pair and tails} 300 -240 0 0 0.3 0.3 {}
T {degeneration and its gate bias} -200 -240 0 0 0.3 0.3 {}
P 4 5 -640 -220 -280 -220 -280 380 -640 380 -640 -220 {dash=5}
P 4 5 -260 -220 260 -220 260 380 -260 380 -260 -220 {dash=5}
P 4 5 280 -220 680 -220 680 380 280 380 280 -220 {dash=5}

C {iopin.sym} -700 -200 2 0 {name=p1 lab=VDD}
C {iopin.sym} -700 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -700 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 60 0 0 {name=p4 lab=INN}
C {opin.sym} 740 -40 0 0 {name=p5 lab=OUTP}
C {opin.sym} 740 0 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -700 200 0 0 {name=p7 lab=VTN}
C {ipin.sym} -700 -100 0 0 {name=p8 lab=VBP}

N -700 -200 0 -200 {lab=VDD}
N -700 400 480 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=M1 l=1u w=8.5u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 0 2 0 {name=l1 lab=VSS}
T {0.5 um fingers} -620 -80 0 0 0.2 0.2 {}
N -700 0 -520 0 {lab=INP}
N -480 -30 -480 -60 {lab=OUTP}
N -480 -60 -420 -60 {lab=OUTP}
C {lab_pin.sym} -420 -60 2 0 {name=l2 lab=OUTP}
N -480 30 -480 170 {lab=S1}
C {lab_wire.sym} -480 90 3 0 {name=l3 lab=S1}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=M2 l=1u w=8.5u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l5 lab=INN}
T {0.5 um fingers} 520 -80 0 0 0.2 0.2 {}
N 480 -30 480 -60 {lab=OUTN}
N 480 -60 420 -60 {lab=OUTN}
C {lab_pin.sym} 420 -60 0 0 {name=l6 lab=OUTN}
N 480 30 480 170 {lab=S2}
C {lab_wire.sym} 480 90 3 0 {name=l7 lab=S2}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 1 {name=M3 l=1.2u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two 0.3 um fingers, drawn
interleaved with M4 (0.25 um
fingers at 1 um length break
M1.b in the kit generator)} -225 160 0 0 0.2 0.2 {}
N -480 200 -455 200 {lab=VSS}
N -455 200 -455 230 {lab=VSS}
N -455 230 -480 230 {lab=VSS}
T {half unit, 0.125 uA} -620 250 0 0 0.2 0.2 {}
N -700 200 -520 200 {lab=VTN}
N -480 230 -480 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 2 1 {name=M4 l=1.2u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 200 455 200 {lab=VSS}
N 455 200 455 230 {lab=VSS}
N 455 230 480 230 {lab=VSS}
C {lab_pin.sym} 520 200 2 0 {name=l8 lab=VTN}
T {half unit, 0.125 uA} 520 250 0 0 0.2 0.2 {}
N 480 230 480 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M6 l=1u w=14u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 180 2 0 {name=l9 lab=VSS}
T {source wire} -420 200 0 0 0.2 0.2 {}
N -360 120 -480 120 {lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M7 l=60u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 180 2 0 {name=l10 lab=VSS}
T {source wire} 300 200 0 0 0.2 0.2 {}
N 360 120 480 120 {lab=S2}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=M8 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 100 0 0 {name=l11 lab=VSS}
T {half of the degeneration,
factor near 11} -430 270 0 0 0.2 0.2 {}
N -240 70 -240 50 {lab=S1}
N -240 50 -480 50 {lab=S1}
N -240 130 -240 300 {lab=SM}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 1 {name=M9 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 2 0 {name=l12 lab=VSS}
T {other half} 270 270 0 0 0.2 0.2 {}
N 240 70 240 50 {lab=S2}
N 240 50 480 50 {lab=S2}
N 240 130 240 300 {lab=SM}

N -200 100 0 100 {lab=DG}
N 0 100 200 100 {lab=DG}
N -240 300 0 300 {lab=SM}
N 0 300 240 300 {lab=SM}
C {lab_wire.sym} -120 300 0 0 {name=l13 lab=SM}

C {sg13g2_pr/cap_cpara.sym} -360 150 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
N 0 -100 25 -100 {lab=VDD}
N 25 -100 25 -130 {lab=VDD}
N 25 -130 0 -130 {lab=VDD}
T {degeneration bias, about 19 nA,
trims the centre frequency} 60 -170 0 0 0.2 0.2 {}
N 0 -130 0 -200 {lab=VDD}
N -700 -100 -40 -100 {lab=VBP}
N 0 -70 0 100 {lab=DG}
C {lab_wire.sym} 0 40 3 0 {name=l14 lab=DG}

C {sg13g2_pr/cap_cpara.sym} 360 150 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 0 2 0 {name=l15 lab=VSS}
T {gate wire} 100 20 0 0 0.2 0.2 {}
N 80 -60 0 -60 {lab=DG}

C {sg13g2_pr/cap_cpara.sym} 80 -30 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 200 2 0 {name=l16 lab=VSS}
T {level shift, its current
runs on through both
halves, so their
conductance follows the
bias current and not
the input common mode} 90 130 0 0 0.2 0.2 {}
N 0 100 0 170 {lab=DG}
N -40 200 -40 150 {lab=DG}
N -40 150 0 150 {lab=DG}
N 0 230 0 300 {lab=SM}
T {layout dummies, every terminal on VSS} 140 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MD1 l=1u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=ld1 lab=VSS}
C {lab_pin.sym} 180 520 2 0 {name=ld2 lab=VSS}
C {lab_pin.sym} 220 550 0 0 {name=ld3 lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=ld4 lab=VSS}
T {MD1: ends and middle of the input pair row} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=MD2 l=1.2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=ld5 lab=VSS}
C {lab_pin.sym} 440 520 2 0 {name=ld6 lab=VSS}
C {lab_pin.sym} 480 550 0 0 {name=ld7 lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=ld8 lab=VSS}
T {MD2: ends of the degeneration row} 420 570 0 0 0.2 0.2 {}
