v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad common-mode feedback amplifier} -600 -560 0 0 0.5 0.5 {}
T {OUT settles where the mean of INP and INN equals VCM} -600 -500 0 0 0.25 0.25 {}
T {loads and power-down} -580 -470 0 0 0.3 0.3 {}
T {sense pairs} -570 200 0 0 0.3 0.3 {}
P 4 5 -580 -440 580 -440 580 -50 -580 -50 -580 -440 {dash=5}
P 4 5 -580 -10 580 -10 580 240 -580 240 -580 -10 {dash=5}

C {iopin.sym} -640 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} -640 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} -640 20 0 0 {name=p3 lab=INP}
C {ipin.sym} -640 60 0 0 {name=p4 lab=INN}
C {ipin.sym} -640 100 0 0 {name=p5 lab=VCM}
C {ipin.sym} -640 150 0 0 {name=p6 lab=VTN}
C {ipin.sym} -640 -200 0 0 {name=p7 lab=ENB}
C {ipin.sym} -640 -160 0 0 {name=p8 lab=ENI}
C {opin.sym} 640 -250 0 0 {name=p9 lab=OUT}

N -640 -420 120 -420 {lab=VDD}
N -640 260 300 260 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 20 0 0 {name=M1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 2 0 {name=l1 lab=VSS}
T {senses the
positive side} -520 -40 0 0 0.2 0.2 {}
N -640 20 -420 20 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 20 0 1 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 20 0 0 {name=l2 lab=VSS}
T {reference side} -170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 1 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 2 0 {name=l3 lab=VSS}
T {reference side} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 420 20 2 0 {name=l5 lab=INN}
T {senses the
negative side} 440 -40 0 0 0.2 0.2 {}

N -180 20 0 20 {lab=VCM}
N 0 20 180 20 {lab=VCM}
N 0 20 0 60 {lab=VCM}
C {lab_pin.sym} 0 60 3 0 {name=l6 lab=VCM}

N -380 50 -380 100 {lab=T1}
N -220 50 -220 100 {lab=T1}
N -380 100 -300 100 {lab=T1}
N -300 100 -220 100 {lab=T1}
C {lab_wire.sym} -340 100 0 0 {name=l7 lab=T1}
N 380 50 380 100 {lab=T2}
N 220 50 220 100 {lab=T2}
N 220 100 300 100 {lab=T2}
N 300 100 380 100 {lab=T2}
C {lab_wire.sym} 340 100 0 0 {name=l8 lab=T2}

C {sg13g2_pr/sg13_lv_nmos.sym} -320 170 0 0 {name=M5 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 170 -275 170 {lab=VSS}
N -275 170 -275 200 {lab=VSS}
N -275 200 -300 200 {lab=VSS}
T {one unit, 0.25 uA} -250 180 0 0 0.2 0.2 {}
N -300 100 -300 140 {lab=T1}
N -300 200 -300 260 {lab=VSS}
N -640 150 -360 150 {lab=VTN}
N -360 150 -360 170 {lab=VTN}
N -360 170 -340 170 {lab=VTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 170 0 1 {name=M6 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 170 325 170 {lab=VSS}
N 325 170 325 200 {lab=VSS}
N 325 200 300 200 {lab=VSS}
C {lab_pin.sym} 340 170 2 0 {name=l9 lab=VTN}
T {one unit, 0.25 uA} 360 180 0 0 0.2 0.2 {}
N 300 100 300 140 {lab=T2}
N 300 200 300 260 {lab=VSS}

N -220 -10 -220 -60 {lab=REF}
N 220 -10 220 -60 {lab=REF}
N -220 -60 0 -60 {lab=REF}
N 0 -60 120 -60 {lab=REF}
N 120 -60 220 -60 {lab=REF}
C {lab_wire.sym} -110 -60 0 0 {name=l10 lab=REF}
N 0 -60 0 -170 {lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 0 2 0 {name=l11 lab=VSS}
T {drain wire} 60 -40 0 1 0.2 0.2 {}

N -380 -10 -380 -170 {lab=SENSE}
N 380 -10 380 -100 {lab=SENSE}
N 380 -100 -380 -100 {lab=SENSE}
C {lab_wire.sym} -200 -100 0 0 {name=l12 lab=SENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -320 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -80 2 0 {name=l13 lab=VSS}
T {drain wire} -560 -130 0 0 0.2 0.2 {}
N -460 -140 -380 -140 {lab=SENSE}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=l14 lab=ENB}
N -380 -200 -355 -200 {lab=SX}
N -355 -200 -355 -230 {lab=SX}
N -355 -230 -380 -230 {lab=SX}
T {series switch, body on its source
because that sits a Vsg below VDD} -560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 -320 -355 -320 {lab=VDD}
N -355 -320 -355 -350 {lab=VDD}
N -355 -350 -380 -350 {lab=VDD}
T {dummy diode, gives the sense
side the drain voltage of the
reference side} -330 -410 0 0 0.2 0.2 {}
N -380 -420 -380 -350 {lab=VDD}
N -380 -290 -380 -230 {lab=SX}
N -420 -320 -440 -320 {lab=SX}
N -440 -320 -440 -270 {lab=SX}
N -440 -270 -380 -270 {lab=SX}
C {lab_wire.sym} -380 -245 3 0 {name=l15 lab=SX}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -200 2 0 {name=l16 lab=VSS}
T {drain wire} -240 -180 0 0 0.2 0.2 {}
N -260 -260 -380 -260 {lab=SX}

C {sg13g2_pr/cap_cpara.sym} 300 -220 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 -200 0 0 {name=l17 lab=ENB}
N 0 -200 25 -200 {lab=OUT}
N 25 -200 25 -230 {lab=OUT}
N 25 -230 0 -230 {lab=OUT}
T {series switch, body on its source
because that sits a Vsg below VDD} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 -30 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
N 0 -320 25 -320 {lab=VDD}
N 25 -320 25 -350 {lab=VDD}
N 25 -350 0 -350 {lab=VDD}
T {diode, short to keep
the control-line pole high} -230 -320 0 0 0.2 0.2 {}
N 0 -420 0 -350 {lab=VDD}
N 0 -290 0 -230 {lab=OUT}
N -40 -320 -60 -320 {lab=OUT}
N -60 -320 -60 -270 {lab=OUT}
N -60 -270 0 -270 {lab=OUT}

C {sg13g2_pr/cap_cpara.sym} -460 -110 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 -320 0 0 {name=l18 lab=ENI}
N 120 -320 145 -320 {lab=VDD}
N 145 -320 145 -350 {lab=VDD}
N 145 -350 120 -350 {lab=VDD}
T {pulls the control line
to VDD with EN low} 180 -330 0 0 0.2 0.2 {}
N 120 -420 120 -350 {lab=VDD}
N 120 -290 120 -250 {lab=OUT}
N 120 -250 0 -250 {lab=OUT}
N 120 -250 300 -250 {lab=OUT}
N 300 -250 640 -250 {lab=OUT}
C {sg13g2_pr/cap_cpara.sym} -260 -230 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -190 2 0 {name=l19 lab=VSS}
T {control line} 320 -170 0 0 0.2 0.2 {}
