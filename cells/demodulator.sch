v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demodulator: complementary output chopper in front of the low-pass} -400 -300 0 0 0.5 0.5 {}
T {switches} -370 -220 0 0 0.3 0.3 {}
T {clock phases} -370 740 0 0 0.3 0.3 {}
P 4 5 -380 -180 380 -180 380 720 -380 720 -380 -180 {dash=5}
P 4 5 -380 770 380 770 380 1080 -380 1080 -380 770 {dash=5}

C {iopin.sym} -400 800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 1100 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 940 0 0 {name=p3 lab=CHOP}
C {iopin.sym} -400 0 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 600 0 0 {name=p5 lab=INN}
C {opin.sym} 400 0 0 0 {name=p6 lab=OUTP}
C {opin.sym} 400 600 0 0 {name=p7 lab=OUTN}

N -400 0 -150 0 {lab=INP}
N -150 0 -60 0 {lab=INP}
N -150 0 -150 200 {lab=INP}
N -150 200 -60 200 {lab=INP}
N -400 600 -150 600 {lab=INN}
N -150 600 -60 600 {lab=INN}
N -150 600 -150 400 {lab=INN}
N -150 400 -60 400 {lab=INN}
N 60 0 180 0 {lab=OUTP}
N 180 0 330 0 {lab=OUTP}
N 330 0 400 0 {lab=OUTP}
N 180 0 180 400 {lab=OUTP}
N 180 400 60 400 {lab=OUTP}
N 60 600 260 600 {lab=OUTN}
N 260 600 330 600 {lab=OUTN}
N 330 600 400 600 {lab=OUTN}
N 260 600 260 200 {lab=OUTN}
N 260 200 60 200 {lab=OUTN}

T {straight, INP to OUTP while CHOP is high} -360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 1 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 3 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -60 -40 -30 -40 {lab=INP}
N -60 40 -30 40 {lab=INP}
N -60 -40 -60 0 {lab=INP}
N -60 0 -60 40 {lab=INP}
N 30 -40 60 -40 {lab=OUTP}
N 30 40 60 40 {lab=OUTP}
N 60 -40 60 0 {lab=OUTP}
N 60 0 60 40 {lab=OUTP}
C {lab_pin.sym} 0 -80 3 0 {name=l1 lab=phase}
C {lab_pin.sym} 0 80 1 0 {name=l2 lab=chopb}
C {lab_pin.sym} 0 -40 1 0 {name=l3 lab=VSS}
C {lab_pin.sym} 0 40 3 0 {name=l4 lab=VDD}
T {1u/0.13u each: the low-pass
input is MOhms, so small switches
do, and the PMOS has the NMOS's
gate area for charge balance} 80 -150 0 0 0.2 0.2 {}

T {crossed, INP to OUTN while CHOP is low} -360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 1 0 {name=MCPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 3 0 {name=MCPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -60 160 -30 160 {lab=INP}
N -60 240 -30 240 {lab=INP}
N -60 160 -60 200 {lab=INP}
N -60 200 -60 240 {lab=INP}
N 30 160 60 160 {lab=OUTN}
N 30 240 60 240 {lab=OUTN}
N 60 160 60 200 {lab=OUTN}
N 60 200 60 240 {lab=OUTN}
C {lab_pin.sym} 0 120 3 0 {name=l5 lab=chopb}
C {lab_pin.sym} 0 280 1 0 {name=l6 lab=phase}
C {lab_pin.sym} 0 160 1 0 {name=l7 lab=VSS}
C {lab_pin.sym} 0 240 3 0 {name=l8 lab=VDD}

T {crossed, INN to OUTP while CHOP is low} -360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 1 0 {name=MCNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 3 0 {name=MCNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -60 360 -30 360 {lab=INN}
N -60 440 -30 440 {lab=INN}
N -60 360 -60 400 {lab=INN}
N -60 400 -60 440 {lab=INN}
N 30 360 60 360 {lab=OUTP}
N 30 440 60 440 {lab=OUTP}
N 60 360 60 400 {lab=OUTP}
N 60 400 60 440 {lab=OUTP}
C {lab_pin.sym} 0 320 3 0 {name=l9 lab=chopb}
C {lab_pin.sym} 0 480 1 0 {name=l10 lab=phase}
C {lab_pin.sym} 0 360 1 0 {name=l11 lab=VSS}
C {lab_pin.sym} 0 440 3 0 {name=l12 lab=VDD}

T {straight, INN to OUTN while CHOP is high} -360 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 1 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 3 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -60 560 -30 560 {lab=INN}
N -60 640 -30 640 {lab=INN}
N -60 560 -60 600 {lab=INN}
N -60 600 -60 640 {lab=INN}
N 30 560 60 560 {lab=OUTN}
N 30 640 60 640 {lab=OUTN}
N 60 560 60 600 {lab=OUTN}
N 60 600 60 640 {lab=OUTN}
C {lab_pin.sym} 0 520 3 0 {name=l13 lab=phase}
C {lab_pin.sym} 0 680 1 0 {name=l14 lab=chopb}
C {lab_pin.sym} 0 560 1 0 {name=l15 lab=VSS}
C {lab_pin.sym} 0 640 3 0 {name=l16 lab=VDD}

C {sg13g2_pr/cap_cpara.sym} 330 60 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
N 330 0 330 30 {lab=OUTP}
C {lab_pin.sym} 330 90 2 0 {name=l17 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 330 660 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
N 330 600 330 630 {lab=OUTN}
C {lab_pin.sym} 330 690 2 0 {name=l18 lab=VSS}
T {routes to the
low-pass, 5 fF} 290 100 0 0 0.2 0.2 {}

N -400 800 60 800 {lab=VDD}
N -400 1100 60 1100 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -250 880 0 0 {name=MCHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1000 0 0 {name=MCHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 940 -270 940 {lab=CHOP}
N -270 880 -270 940 {lab=CHOP}
N -270 940 -270 1000 {lab=CHOP}
N -230 910 -230 940 {lab=chopb}
N -230 940 -230 970 {lab=chopb}
N -230 940 -150 940 {lab=chopb}
N -150 940 -70 940 {lab=chopb}
C {lab_wire.sym} -190 940 0 0 {name=l19 lab=chopb}
N -230 850 -230 800 {lab=VDD}
N -230 880 -205 880 {lab=VDD}
N -205 880 -205 850 {lab=VDD}
N -205 850 -230 850 {lab=VDD}
N -230 1030 -230 1100 {lab=VSS}
N -230 1000 -205 1000 {lab=VSS}
N -205 1000 -205 1030 {lab=VSS}
N -205 1030 -230 1030 {lab=VSS}
T {input inverter,
the only load on CHOP} -360 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -50 880 0 0 {name=MPHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 1000 0 0 {name=MPHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -70 880 -70 940 {lab=chopb}
N -70 940 -70 1000 {lab=chopb}
N -30 910 -30 940 {lab=phase}
N -30 940 -30 970 {lab=phase}
N -30 940 40 940 {lab=phase}
C {lab_wire.sym} 20 940 0 0 {name=l20 lab=phase}
N -30 850 -30 800 {lab=VDD}
N -30 880 -5 880 {lab=VDD}
N -5 880 -5 850 {lab=VDD}
N -5 850 -30 850 {lab=VDD}
N -30 1030 -30 1100 {lab=VSS}
N -30 1000 -5 1000 {lab=VSS}
N -5 1000 -5 1030 {lab=VSS}
N -5 1030 -30 1030 {lab=VSS}
T {drives the gates
of one phase} 60 860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -150 1000 0 0 {name=CWCB model=cparasitic C=3f spiceprefix=X}
N -150 940 -150 970 {lab=chopb}
N -150 1030 -150 1100 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 1000 0 0 {name=CWCK model=cparasitic C=3f spiceprefix=X}
N 40 940 40 970 {lab=phase}
N 40 1030 40 1100 {lab=VSS}
T {phase lines to
four gates, 3 fF} 100 1000 0 0 0.2 0.2 {}
