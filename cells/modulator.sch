v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {modulator: PMOS input chopper with the 4 pF input capacitors} -160 -460 0 0 0.6 0.6 {}
T {inputs sit at the detector reference (0.6 V); OUTP and OUTN are held at VCM} -160 -400 0 0 0.3 0.3 {}

B 4 -140 -280 460 100 {dash=5 fill=false}
T {clock phases} -130 -275 0 0 0.3 0.3 {}
B 4 480 140 1210 520 {dash=5 fill=false}
T {chopper} 490 145 0 0 0.3 0.3 {}
B 4 1390 180 1840 720 {dash=5 fill=false}
T {gate bias and reset} 1400 185 0 0 0.3 0.3 {}
B 4 -140 580 460 860 {dash=5 fill=false}
T {reset drive} -130 585 0 0 0.3 0.3 {}
B 4 580 580 1200 860 {dash=5 fill=false}
T {wire loads} 590 585 0 0 0.3 0.3 {}

C {iopin.sym} -200 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 -50 0 0 {name=p3 lab=CHOP}
C {iopin.sym} -200 240 0 1 {name=p4 lab=INP}
C {iopin.sym} -200 200 0 1 {name=p5 lab=INN}
C {ipin.sym} -160 700 0 0 {name=p6 lab=RST}
C {iopin.sym} 1960 220 0 0 {name=p7 lab=VCM}
C {iopin.sym} 1960 420 0 0 {name=p8 lab=OUTP}
C {iopin.sym} 1960 480 0 0 {name=p9 lab=OUTN}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MCHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 2 0 {name=l2 lab=VDD}
T {input inverter, CHOP sees only it} -120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {drives two switch gates
and the next inverter} -120 40 0 0 0.2 0.2 {}
N -160 -50 -20 -50 {lab=CHOP}
N -20 -100 -20 -50 {lab=CHOP}
N -20 -50 -20 0 {lab=CHOP}
N 20 -70 20 -50 {lab=chopb}
N 20 -50 20 -30 {lab=chopb}
N 20 -50 120 -50 {lab=chopb}
N 120 -50 220 -50 {lab=chopb}
C {lab_pin.sym} 120 -50 3 0 {name=l5 lab=chopb}

C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MPHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 260 -100 2 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MPHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=l9 lab=VSS}
T {twice the first inverter,
drives the crossed phase} 300 -200 0 0 0.2 0.2 {}
N 220 -100 220 -50 {lab=chopb}
N 220 -50 220 0 {lab=chopb}
N 260 -70 260 -50 {lab=phase}
N 260 -50 260 -30 {lab=phase}
N 260 -50 380 -50 {lab=phase}
C {lab_pin.sym} 380 -50 2 0 {name=l10 lab=phase}

N -200 240 560 240 {lab=INP}
N 560 240 740 240 {lab=INP}
N 560 240 560 290 {lab=INP}
N 740 240 740 290 {lab=INP}
N -200 200 920 200 {lab=INN}
N 920 200 1100 200 {lab=INN}
N 920 200 920 290 {lab=INN}
N 1100 200 1100 290 {lab=INN}

C {sg13g2_pr/sg13_lv_pmos.sym} 540 320 0 0 {name=MSP l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=l11 lab=chopb}
C {lab_pin.sym} 560 320 2 0 {name=l12 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MCP l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l13 lab=phase}
C {lab_pin.sym} 740 320 2 0 {name=l14 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MCN l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 320 0 0 {name=l15 lab=phase}
C {lab_pin.sym} 920 320 2 0 {name=l16 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=MSN l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 320 0 0 {name=l17 lab=chopb}
C {lab_pin.sym} 1100 320 2 0 {name=l18 lab=INN}
T {four equal PMOS, 4u/0.15u: 4.7 kOhm at slow for the
noise, 2.6 kOhm at tt, 1.7 kOhm at fast; 0.15 um gives the
lowest resistance at slow for its gate area, and 4 um
keeps the charge mismatch at fast within the budget} 500 -20 0 0 0.2 0.2 {}
T {n-well on INN, so the source and drain junctions
sit at zero bias and leak nothing into INP;
no NMOS, whose gate leakage at fast and
mismatch charge land in the 200 kOhm source} 500 80 0 0 0.2 0.2 {}
T {straight (CHOP high): MSP, MSN
crossed (CHOP low): MCP, MCN
INP, INN, XP and XN all sit at 0.6 V} 500 530 0 0 0.2 0.2 {}

N 560 350 560 420 {lab=XP}
N 560 420 920 420 {lab=XP}
N 920 350 920 420 {lab=XP}
N 920 420 1160 420 {lab=XP}
N 1160 420 1200 420 {lab=XP}
C {lab_pin.sym} 920 420 1 0 {name=l19 lab=XP}
N 740 350 740 480 {lab=XN}
N 740 480 1100 480 {lab=XN}
N 1100 350 1100 480 {lab=XN}
N 1100 480 1160 480 {lab=XN}
N 1160 480 1200 480 {lab=XN}
C {lab_pin.sym} 1100 480 1 0 {name=l20 lab=XN}

C {sg13g2_pr/cap_cmim.sym} 1230 420 3 0 {name=CINP model=cap_cmim w=25.5u l=25.5u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1230 480 3 0 {name=CINN model=cap_cmim w=25.5u l=25.5u m=4 spiceprefix=X}
T {4 pF each, four 25.5 um units, large against
the 0.4 pF biquad gate} 1220 520 0 0 0.2 0.2 {}
N 1260 420 1460 420 {lab=OUTP}
N 1460 420 1640 420 {lab=OUTP}
N 1640 420 1740 420 {lab=OUTP}
N 1740 420 1960 420 {lab=OUTP}
N 1260 480 1460 480 {lab=OUTN}
N 1460 480 1640 480 {lab=OUTN}
N 1640 480 1740 480 {lab=OUTN}
N 1740 480 1960 480 {lab=OUTN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 370 0 0 {name=MBP1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 2 0 {name=l21 lab=VDD}
N 1460 400 1460 420 {lab=OUTP}
N 1420 370 1420 400 {lab=OUTP}
N 1420 400 1460 400 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 280 2 1 {name=MBP2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 280 2 0 {name=l22 lab=VDD}
N 1460 340 1460 325 {lab=BP}
N 1460 325 1460 310 {lab=BP}
N 1420 280 1420 325 {lab=BP}
N 1420 325 1460 325 {lab=BP}
C {lab_pin.sym} 1420 325 0 0 {name=l23 lab=BP}
N 1460 250 1460 220 {lab=VCM}
T {back-to-back
pseudo-resistors,
GOhm at zero bias;
OUTP, OUTN at VCM} 1290 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 530 2 1 {name=MBN1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 530 2 0 {name=l24 lab=VDD}
N 1460 500 1460 480 {lab=OUTN}
N 1420 530 1420 500 {lab=OUTN}
N 1420 500 1460 500 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 620 0 0 {name=MBN2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 620 2 0 {name=l25 lab=VDD}
N 1460 560 1460 575 {lab=BN}
N 1460 575 1460 590 {lab=BN}
N 1420 620 1420 575 {lab=BN}
N 1420 575 1460 575 {lab=BN}
C {lab_pin.sym} 1420 575 0 0 {name=l26 lab=BN}
N 1460 650 1460 680 {lab=VCM}

C {sg13g2_pr/sg13_lv_pmos.sym} 1620 370 0 0 {name=MRPP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l27 lab=rstb}
C {lab_pin.sym} 1640 370 2 0 {name=l28 lab=VDD}
N 1640 400 1640 420 {lab=OUTP}
N 1640 340 1640 220 {lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 370 2 1 {name=MRPN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l29 lab=rstd}
C {lab_pin.sym} 1740 370 2 0 {name=l30 lab=VSS}
N 1740 400 1740 420 {lab=OUTP}
N 1740 340 1740 220 {lab=VCM}
N 1460 220 1640 220 {lab=VCM}
N 1640 220 1740 220 {lab=VCM}
N 1740 220 1960 220 {lab=VCM}
T {reset switches, small
because their charge
lands on 4 pF} 1780 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1620 530 2 1 {name=MRNP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 530 0 0 {name=l31 lab=rstb}
C {lab_pin.sym} 1640 530 2 0 {name=l32 lab=VDD}
N 1640 500 1640 480 {lab=OUTN}
N 1640 560 1640 680 {lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 530 0 0 {name=MRNN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l33 lab=rstd}
C {lab_pin.sym} 1740 530 2 0 {name=l34 lab=VSS}
N 1740 500 1740 480 {lab=OUTN}
N 1740 560 1740 680 {lab=VCM}
N 1460 680 1640 680 {lab=VCM}
N 1640 680 1740 680 {lab=VCM}
N 1740 680 1820 680 {lab=VCM}
C {lab_pin.sym} 1820 680 2 0 {name=l35 lab=VCM}
T {PMOS and NMOS so that
VCM passes at any corner} 1780 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 20 650 2 0 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MRIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 780 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 750 2 0 {name=l39 lab=VSS}
N -160 700 -20 700 {lab=RST}
N -20 650 -20 700 {lab=RST}
N -20 700 -20 750 {lab=RST}
N 20 680 20 700 {lab=rstb}
N 20 700 20 720 {lab=rstb}
N 20 700 120 700 {lab=rstb}
N 120 700 220 700 {lab=rstb}
C {lab_pin.sym} 120 700 3 0 {name=l40 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 650 0 0 {name=MRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 620 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 260 650 2 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 750 0 0 {name=MRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 780 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 260 750 2 0 {name=l44 lab=VSS}
N 220 650 220 700 {lab=rstb}
N 220 700 220 750 {lab=rstb}
N 260 680 260 700 {lab=rstd}
N 260 700 260 720 {lab=rstd}
N 260 700 380 700 {lab=rstd}
C {lab_pin.sym} 380 700 2 0 {name=l45 lab=rstd}
T {small inverters, the reset is slow
and loads only four gates; NMOS 1 um wide,
as the kit's 0.5 um device with gate
contacts at both ends breaks M2.b} -120 800 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 640 700 0 0 {name=CWXP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 640 730 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 700 0 0 {name=CWXN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l48 lab=XN}
C {lab_pin.sym} 740 730 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 700 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 840 730 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 700 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l52 lab=OUTN}
C {lab_pin.sym} 940 730 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 700 0 0 {name=CWCK model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1040 670 0 0 {name=l54 lab=phase}
C {lab_pin.sym} 1040 730 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 700 0 0 {name=CWCB model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1140 670 0 0 {name=l56 lab=chopb}
C {lab_pin.sym} 1140 730 0 0 {name=l57 lab=VSS}
T {X routes 8 fF, gate routes 5 fF,
phase lines 4 fF} 600 780 0 0 0.2 0.2 {}
