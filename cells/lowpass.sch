v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sallen-Key low-pass filter, one unity-gain section per side} -820 -400 0 0 0.5 0.5 {}
T {sections and power-down} -780 -330 0 0 0.3 0.3 {}
T {enable and reset logic} -780 420 0 0 0.3 0.3 {}
T {bias} 40 420 0 0 0.3 0.3 {}
P 4 5 -790 -300 780 -300 780 380 -790 380 -790 -300 {dash=5}
P 4 5 -790 450 0 450 0 800 -790 800 -790 450 {dash=5}
P 4 5 20 450 300 450 300 800 20 800 20 450 {dash=5}

C {iopin.sym} -820 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -820 850 0 0 {name=p2 lab=VSS}
C {ipin.sym} -820 20 0 0 {name=p3 lab=INP}
C {ipin.sym} -820 240 0 0 {name=p4 lab=INN}
C {opin.sym} 820 20 0 0 {name=p5 lab=OUTP}
C {opin.sym} 820 240 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -820 560 0 0 {name=p7 lab=ILP}
C {ipin.sym} -820 -150 0 0 {name=p8 lab=VCM}
C {ipin.sym} -820 620 0 0 {name=p9 lab=EN}
C {ipin.sym} -820 760 0 0 {name=p10 lab=RST}

N -820 -250 140 -250 {lab=VDD}
N -820 850 820 850 {lab=VSS}
N -820 -150 -760 -150 {lab=VCM}
T {VCM is not used inside: each
section follows its input's
common mode} -740 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MH1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -180 120 -250 {lab=VDD}
N 120 -150 145 -150 {lab=VDD}
N 145 -150 145 -180 {lab=VDD}
N 145 -180 120 -180 {lab=VDD}
C {lab_pin.sym} 80 -150 0 0 {name=l1 lab=ENB}
N 120 -120 120 0 {lab=VDDA}
N 120 0 200 0 {lab=VDDA}
N 200 0 300 0 {lab=VDDA}
C {lab_wire.sym} 250 0 0 0 {name=l2 lab=VDDA}
T {header, cuts both buffers
in power-down} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -60 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
N 200 -30 200 0 {lab=VDDA}
C {lab_pin.sym} 200 -90 2 0 {name=l3 lab=VSS}
T {buffer supply 10 fF} 220 -110 0 0 0.2 0.2 {}

C {lowpass_section.sym} 400 0 0 0 {name=XP}
N -820 20 300 20 {lab=INP}
N 300 40 270 40 {lab=OUTP}
N 270 40 270 130 {lab=OUTP}
N 270 130 560 130 {lab=OUTP}
N 560 130 560 20 {lab=OUTP}
N 500 20 560 20 {lab=OUTP}
N 560 20 700 20 {lab=OUTP}
N 700 20 820 20 {lab=OUTP}
C {lab_pin.sym} 300 60 0 0 {name=l4 lab=RSTQ}
C {lab_pin.sym} 500 0 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 500 40 2 0 {name=l6 lab=ILP}
T {positive side} 340 -40 0 0 0.2 0.2 {}

C {lowpass_section.sym} 400 220 0 0 {name=XN}
N -820 240 300 240 {lab=INN}
N 300 260 270 260 {lab=OUTN}
N 270 260 270 340 {lab=OUTN}
N 270 340 560 340 {lab=OUTN}
N 560 340 560 240 {lab=OUTN}
N 500 240 560 240 {lab=OUTN}
N 560 240 700 240 {lab=OUTN}
N 700 240 820 240 {lab=OUTN}
C {lab_pin.sym} 300 220 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 300 280 0 0 {name=l8 lab=RSTQ}
C {lab_pin.sym} 500 220 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 500 260 2 0 {name=l10 lab=ILP}
T {negative side} 340 180 0 0 0.2 0.2 {}
T {DRIVE is tied to OUT here, and the stability
bench breaks the loop between them} -200 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 680 80 0 0 {name=MO1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 50 700 20 {lab=OUTP}
C {lab_pin.sym} 660 80 0 0 {name=l11 lab=ENB}
N 700 80 725 80 {lab=VSS}
N 725 80 725 110 {lab=VSS}
N 725 110 700 110 {lab=VSS}
C {lab_pin.sym} 700 110 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MO2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 270 700 240 {lab=OUTN}
C {lab_pin.sym} 660 300 0 0 {name=l13 lab=ENB}
N 700 300 725 300 {lab=VSS}
N 725 300 725 330 {lab=VSS}
N 725 330 700 330 {lab=VSS}
C {lab_pin.sym} 700 330 2 0 {name=l14 lab=VSS}
T {pull the outputs to VSS
in power-down} 600 130 0 0 0.2 0.2 {}

N -700 480 -160 480 {lab=VDD}
C {lab_pin.sym} -700 480 0 0 {name=l15 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 560 0 0 {name=MI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 680 0 0 {name=MI2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 620 -620 620 {lab=EN}
N -620 560 -620 620 {lab=EN}
N -620 620 -620 680 {lab=EN}
N -580 590 -580 620 {lab=ENB}
N -580 620 -580 650 {lab=ENB}
N -580 620 -540 620 {lab=ENB}
C {lab_pin.sym} -540 620 2 0 {name=l16 lab=ENB}
N -580 530 -580 480 {lab=VDD}
N -580 560 -555 560 {lab=VDD}
N -555 560 -555 530 {lab=VDD}
N -555 530 -580 530 {lab=VDD}
N -580 710 -580 850 {lab=VSS}
N -580 680 -555 680 {lab=VSS}
N -555 680 -555 710 {lab=VSS}
N -555 710 -580 710 {lab=VSS}
T {enable inverter, long
NMOS for low leakage} -700 730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 560 0 0 {name=MI3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 680 0 0 {name=MI4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 620 0 0 {name=l17 lab=RST}
N -820 760 -760 760 {lab=RST}
C {lab_pin.sym} -760 760 2 0 {name=l18 lab=RST}
N -420 560 -420 620 {lab=RST}
N -420 620 -420 680 {lab=RST}
N -380 590 -380 620 {lab=RSTB}
N -380 620 -380 650 {lab=RSTB}
N -380 620 -220 620 {lab=RSTB}
C {lab_wire.sym} -300 620 0 0 {name=l22 lab=RSTB}
N -380 530 -380 480 {lab=VDD}
N -380 560 -355 560 {lab=VDD}
N -355 560 -355 530 {lab=VDD}
N -355 530 -380 530 {lab=VDD}
N -380 710 -380 850 {lab=VSS}
N -380 680 -355 680 {lab=VSS}
N -355 680 -355 710 {lab=VSS}
N -355 710 -380 710 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 560 0 0 {name=MI5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 680 0 0 {name=MI6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 560 -220 620 {lab=RSTB}
N -220 620 -220 680 {lab=RSTB}
N -180 590 -180 620 {lab=RSTQ}
N -180 620 -180 650 {lab=RSTQ}
N -180 620 -140 620 {lab=RSTQ}
C {lab_pin.sym} -140 620 2 0 {name=l19 lab=RSTQ}
N -180 530 -180 480 {lab=VDD}
N -180 560 -155 560 {lab=VDD}
N -155 560 -155 530 {lab=VDD}
N -155 530 -180 530 {lab=VDD}
N -180 710 -180 850 {lab=VSS}
N -180 680 -155 680 {lab=VSS}
N -155 680 -155 710 {lab=VSS}
N -155 710 -180 710 {lab=VSS}
T {reset, buffered to drive
the six bypass gates} -440 730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MB1 l=2u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 560 -760 560 {lab=ILP}
C {lab_pin.sym} -760 560 2 0 {name=l20 lab=ILP}
N 80 680 80 620 {lab=ILP}
N 80 620 120 620 {lab=ILP}
N 120 620 120 650 {lab=ILP}
N 120 620 200 620 {lab=ILP}
N 200 620 240 620 {lab=ILP}
C {lab_pin.sym} 240 620 2 0 {name=l21 lab=ILP}
N 120 710 120 850 {lab=VSS}
N 120 680 145 680 {lab=VSS}
N 145 680 145 710 {lab=VSS}
N 145 710 120 710 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 680 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
N 200 620 200 650 {lab=ILP}
N 200 710 200 850 {lab=VSS}
T {ILP diode, a little wide so
the two tails draw 3 uA at tt} 40 730 0 0 0.2 0.2 {}
