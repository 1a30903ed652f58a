v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain Sallen-Key low-pass section} -820 -440 0 0 0.5 0.5 {}
T {input pole and filter network} -780 -370 0 0 0.3 0.3 {}
T {buffer} 500 -370 0 0 0.3 0.3 {}
T {wire loads} -780 470 0 0 0.3 0.3 {}
P 4 5 -790 -330 -20 -330 -20 360 -790 360 -790 -330 {dash=5}
P 4 5 480 -330 980 -330 980 360 480 360 480 -330 {dash=5}
P 4 5 -790 500 380 500 380 680 -790 680 -790 500 {dash=5}

C {iopin.sym} 1000 -140 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -820 400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -820 100 0 0 {name=p3 lab=IN}
C {iopin.sym} 1000 100 0 0 {name=p4 lab=OUT}
C {iopin.sym} 1000 20 0 0 {name=p5 lab=DRIVE}
C {iopin.sym} -820 300 0 0 {name=p6 lab=NB}
C {iopin.sym} -820 -80 0 0 {name=p7 lab=RSTQ}

N -820 400 1000 400 {lab=VSS}

C {sg13g2_pr/rhigh.sym} -640 100 1 0 {name=R0 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=9 m=1}
N -820 100 -670 100 {lab=IN}
N -610 100 -560 100 {lab=N}
N -560 100 -430 100 {lab=N}
C {lab_wire.sym} -500 100 0 0 {name=l1 lab=N}
T {2.4 MOhm, the load the MFB
stage is tuned for at 200 kHz} -720 130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -560 190 0 0 {name=C0 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
N -560 100 -560 160 {lab=N}
N -560 220 -560 400 {lab=VSS}
T {4 pF, shunts the 400 kHz
residue before it reaches C1} -540 240 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} -400 100 1 0 {name=R1 w=0.5u l=46u model=rhigh body=VSS spiceprefix=X b=9 m=1}
N -370 100 -300 100 {lab=A}
N -300 100 -190 100 {lab=A}
C {lab_wire.sym} -240 100 0 0 {name=l2 lab=A}
T {1.5 MOhm} -430 130 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} -160 100 1 0 {name=R2 w=0.5u l=46u model=rhigh body=VSS spiceprefix=X b=9 m=1}
N -130 100 540 100 {lab=B}
C {lab_wire.sym} 0 100 0 0 {name=l3 lab=B}
T {1.5 MOhm, equal to R1} -190 130 0 0 0.2 0.2 {}
T {C2 is the gate of M1 (5.5 pF
in weak inversion, within 3%
over the corners)} 40 130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -300 -170 2 0 {name=C1 model=cap_cmim w=97u l=97u m=1 spiceprefix=X}
N -300 -140 -300 100 {lab=A}
N -300 -200 -300 -250 {lab=OUT}
N -300 -250 940 -250 {lab=OUT}
N 940 -250 940 100 {lab=OUT}
N 860 100 940 100 {lab=OUT}
N 940 100 1000 100 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=C3 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
N 960 100 960 130 {lab=OUT}
N 960 190 960 400 {lab=VSS}
T {10 pF, holds the output against the
residue that C1 passes above the
buffer's loop bandwidth} 980 200 0 0 0.2 0.2 {}
T {14 pF feedback, sets Q
against the gate load on B} -280 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -640 -60 1 0 {name=MR0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -670 -40 -670 100 {lab=IN}
N -610 -40 -610 100 {lab=N}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -60 1 0 {name=MR1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 -40 -430 100 {lab=N}
N -370 -40 -370 100 {lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 1 0 {name=MR2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -190 -40 -190 100 {lab=A}
N -130 -40 -130 100 {lab=B}
N -820 -80 -640 -80 {lab=RSTQ}
N -640 -80 -400 -80 {lab=RSTQ}
N -400 -80 -160 -80 {lab=RSTQ}
C {lab_pin.sym} -640 -40 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -400 -40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -160 -40 0 0 {name=l6 lab=VSS}
T {reset bypass, narrow and long
for low leakage when off} -700 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 1 {name=M3 l=32u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -60 555 -60 {lab=VDDA}
N 555 -60 555 -90 {lab=VDDA}
N 555 -90 580 -90 {lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M4 l=32u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -60 845 -60 {lab=VDDA}
N 845 -60 845 -90 {lab=VDDA}
N 845 -90 820 -90 {lab=VDDA}
N 580 -90 580 -140 {lab=VDDA}
N 820 -90 820 -140 {lab=VDDA}
N 540 -140 1000 -140 {lab=VDDA}
N 620 -60 640 -60 {lab=X}
N 640 -60 780 -60 {lab=X}
N 580 -30 580 -10 {lab=X}
N 580 -10 640 -10 {lab=X}
N 640 -10 640 -60 {lab=X}
N 580 -10 580 70 {lab=X}
C {lab_wire.sym} 580 30 3 0 {name=l7 lab=X}
T {mirror, 32u/32u: Vsg 0.51 V at
ss, 1.08 V, 85 C leaves the pair
0.14 V of drain (12u/48u had 0.66 V
and left it 23 mV); mismatch adds
about 0.05 mV sigma to the offset} 650 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M1 l=30u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 100 605 100 {lab=VSS}
C {lab_pin.sym} 605 100 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 1 {name=M2 l=30u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 100 795 100 {lab=VSS}
C {lab_pin.sym} 795 100 0 0 {name=l9 lab=VSS}
N 820 -30 820 20 {lab=DRIVE}
N 820 20 820 70 {lab=DRIVE}
N 820 20 1000 20 {lab=DRIVE}
T {pair, 4800 um2 each for
0.08 mV sigma per side} 620 40 0 0 0.2 0.2 {}

N 580 130 580 160 {lab=T}
N 580 160 700 160 {lab=T}
N 700 160 820 160 {lab=T}
N 820 160 820 130 {lab=T}
C {lab_wire.sym} 760 160 0 0 {name=l10 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 250 0 0 {name=M5 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 160 700 220 {lab=T}
N 700 280 700 400 {lab=VSS}
N 700 250 725 250 {lab=VSS}
N 725 250 725 280 {lab=VSS}
N 725 280 700 280 {lab=VSS}
C {lab_pin.sym} 660 250 0 0 {name=l11 lab=NB}
N -820 300 -760 300 {lab=NB}
C {lab_pin.sym} -760 300 2 0 {name=l12 lab=NB}
T {tail, three units of
the ILP diode} 740 290 0 0 0.2 0.2 {}
T {typical: 0.75 uA a side,
B and OUT at VCM, T 0.43 V,
X 0.58 V} 740 180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -740 590 0 0 {name=CP0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -740 560 0 0 {name=l13 lab=N}
C {lab_pin.sym} -740 620 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -560 590 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -560 560 0 0 {name=l15 lab=A}
C {lab_pin.sym} -560 620 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -380 590 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -380 560 0 0 {name=l17 lab=B}
C {lab_pin.sym} -380 620 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 590 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 560 0 0 {name=l19 lab=X}
C {lab_pin.sym} -200 620 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -20 590 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l21 lab=T}
C {lab_pin.sym} -20 620 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 590 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 560 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 160 620 0 0 {name=l24 lab=VSS}
T {resistor lines 10 fF, mirror and tail 3 fF, output 10 fF} -760 640 0 0 0.2 0.2 {}
