v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {modulator: complementary input chopper with the 4 pF input capacitors} -440 -400 0 0 0.6 0.6 {}
T {typical: INP, INN, XP and XN at the detector reference (0.6 V unless moved), OUTP and OUTN at VCM} -440 -330 0 0 0.3 0.3 {}

C {iopin.sym} -460 -240 0 1 {name=p1 lab=VDD}
N -460 -240 1400 -240 {lab=VDD}
C {iopin.sym} -460 1940 0 1 {name=p2 lab=VSS}
N -460 1940 1400 1940 {lab=VSS}

B 4 -430 -180 740 860 {dash=5 fill=false}
T {chopper and input capacitors} -420 -175 0 0 0.3 0.3 {}
B 4 820 -60 1340 780 {dash=5 fill=false}
T {gate bias and reset} 830 -55 0 0 0.3 0.3 {}
B 4 -430 920 360 1570 {dash=5 fill=false}
T {clock phases} -420 925 0 0 0.3 0.3 {}
B 4 -430 1610 360 1910 {dash=5 fill=false}
T {reset drive} -420 1615 0 0 0.3 0.3 {}
B 4 440 920 1340 1250 {dash=5 fill=false}
T {wire loads} 450 925 0 0 0.3 0.3 {}

C {iopin.sym} -460 0 0 1 {name=p4 lab=INP}
C {iopin.sym} -460 720 0 1 {name=p5 lab=INN}
N -460 0 180 0 {lab=INP}
N 180 0 240 0 {lab=INP}
N 180 0 180 240 {lab=INP}
N 180 240 240 240 {lab=INP}
N -460 720 180 720 {lab=INN}
N 180 720 240 720 {lab=INN}
N 180 720 180 480 {lab=INN}
N 180 480 240 480 {lab=INN}

T {straight, INP to XP while CHOP is high} 250 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 1 0 {name=MSPN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 3 0 {name=MSPP l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 -40 270 -40 {lab=INP}
N 240 40 270 40 {lab=INP}
N 240 -40 240 0 {lab=INP}
N 240 0 240 40 {lab=INP}
N 330 -40 360 -40 {lab=XP}
N 330 40 360 40 {lab=XP}
N 360 -40 360 0 {lab=XP}
N 360 0 360 40 {lab=XP}
N 300 40 300 0 {lab=INP}
N 300 0 240 0 {lab=INP}
C {lab_pin.sym} 300 -80 3 0 {name=l1 lab=phase}
C {lab_pin.sym} 300 80 1 0 {name=l2 lab=chopb}
C {lab_pin.sym} 300 -40 1 0 {name=l3 lab=VSS}

T {crossed, INP to XN while CHOP is low} 250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 1 0 {name=MCPN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 3 0 {name=MCPP l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 200 270 200 {lab=INP}
N 240 280 270 280 {lab=INP}
N 240 200 240 240 {lab=INP}
N 240 240 240 280 {lab=INP}
N 330 200 360 200 {lab=XN}
N 330 280 360 280 {lab=XN}
N 360 200 360 240 {lab=XN}
N 360 240 360 280 {lab=XN}
N 300 280 300 240 {lab=INP}
N 300 240 240 240 {lab=INP}
C {lab_pin.sym} 300 160 3 0 {name=l4 lab=chopb}
C {lab_pin.sym} 300 320 1 0 {name=l5 lab=phase}
C {lab_pin.sym} 300 200 1 0 {name=l6 lab=VSS}

T {crossed, INN to XP while CHOP is low} 250 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 1 0 {name=MCNN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 3 0 {name=MCNP l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 440 270 440 {lab=INN}
N 240 520 270 520 {lab=INN}
N 240 440 240 480 {lab=INN}
N 240 480 240 520 {lab=INN}
N 330 440 360 440 {lab=XP}
N 330 520 360 520 {lab=XP}
N 360 440 360 480 {lab=XP}
N 360 480 360 520 {lab=XP}
N 300 520 300 480 {lab=INN}
N 300 480 240 480 {lab=INN}
C {lab_pin.sym} 300 400 3 0 {name=l7 lab=chopb}
C {lab_pin.sym} 300 560 1 0 {name=l8 lab=phase}
C {lab_pin.sym} 300 440 1 0 {name=l9 lab=VSS}

T {straight, INN to XN while CHOP is high} 250 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 1 0 {name=MSNN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 3 0 {name=MSNP l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 680 270 680 {lab=INN}
N 240 760 270 760 {lab=INN}
N 240 680 240 720 {lab=INN}
N 240 720 240 760 {lab=INN}
N 330 680 360 680 {lab=XN}
N 330 760 360 760 {lab=XN}
N 360 680 360 720 {lab=XN}
N 360 720 360 760 {lab=XN}
N 300 760 300 720 {lab=INN}
N 300 720 240 720 {lab=INN}
C {lab_pin.sym} 300 640 3 0 {name=l10 lab=phase}
C {lab_pin.sym} 300 800 1 0 {name=l11 lab=chopb}
C {lab_pin.sym} 300 680 1 0 {name=l12 lab=VSS}

N 360 0 420 0 {lab=XP}
N 420 0 420 480 {lab=XP}
N 360 480 420 480 {lab=XP}
N 420 0 540 0 {lab=XP}
N 540 0 640 0 {lab=XP}
C {lab_pin.sym} 540 0 1 0 {name=l13 lab=XP}
N 360 240 480 240 {lab=XN}
N 480 240 480 720 {lab=XN}
N 360 720 480 720 {lab=XN}
N 480 720 540 720 {lab=XN}
N 540 720 640 720 {lab=XN}
C {lab_pin.sym} 540 720 3 0 {name=l14 lab=XN}

T {each switch is a transmission gate whose NMOS
and PMOS take opposite phases; at each input one
NMOS closes as its twin opens, and likewise the
PMOS pair, so the charge cancels within each type} -420 -120 0 0 0.2 0.2 {}
T {NMOS 2u/0.2u: carries the switch from 0.3 V
to about 0.55 V. At 0.2 um its threshold is
lower than at 0.13 um. It stays narrow because
its gate current at fast, hundreds of pA at
0.3 V, flows into the detector source} -420 30 0 0 0.2 0.2 {}
T {PMOS 8u/0.2u: carries it from about 0.6 V
to 0.9 V. Its n-well sits on its own input, so
it sees no body effect and its junctions no
bias. The width sets the resistance where both
devices are weak, and the ratio to the NMOS
cancels their gate currents at 0.6 V and fast} -420 270 0 0 0.2 0.2 {}
T {one switch from a DC sweep of 0.3 to 0.9 V:
3.4 kOhm worst at ss, 1.08 V, -20 C (at 0.5 V),
2.1 kOhm at ss, 1.08 V, 85 C, 1.0 kOhm at tt,
0.6 kOhm at fast. The well on INP and the well
on INN each hold two PMOS, so both inputs load
alike} -420 510 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 670 0 3 0 {name=CINP model=cap_cmim w=25.5u l=25.5u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 670 720 3 0 {name=CINN model=cap_cmim w=25.5u l=25.5u m=4 spiceprefix=X}
T {4 pF each, four 25.5 um
units, large against the
0.4 pF biquad gate} 520 40 0 0 0.2 0.2 {}

N 700 0 900 0 {lab=OUTP}
N 900 0 1060 0 {lab=OUTP}
N 1060 0 1240 0 {lab=OUTP}
N 1240 0 1400 0 {lab=OUTP}
C {iopin.sym} 1400 0 0 0 {name=p8 lab=OUTP}
N 700 720 900 720 {lab=OUTN}
N 900 720 1060 720 {lab=OUTN}
N 1060 720 1240 720 {lab=OUTN}
N 1240 720 1400 720 {lab=OUTN}
C {iopin.sym} 1400 720 0 0 {name=p9 lab=OUTN}
N 900 360 1060 360 {lab=VCM}
N 1060 360 1240 360 {lab=VCM}
N 1240 360 1400 360 {lab=VCM}
C {iopin.sym} 1400 360 0 0 {name=p7 lab=VCM}

C {sg13g2_pr/sg13_lv_pmos.sym} 880 60 2 1 {name=MBP1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 0 900 30 {lab=OUTP}
N 860 60 860 30 {lab=OUTP}
N 860 30 900 30 {lab=OUTP}
C {lab_pin.sym} 900 60 2 0 {name=l15 lab=VCM}
N 900 90 900 120 {lab=BP}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 150 0 0 {name=MBP2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 150 860 120 {lab=BP}
N 860 120 900 120 {lab=BP}
C {lab_pin.sym} 860 120 0 0 {name=l16 lab=BP}
C {lab_pin.sym} 900 150 2 0 {name=l17 lab=VCM}
N 900 180 900 360 {lab=VCM}

C {sg13g2_pr/sg13_lv_pmos.sym} 880 570 2 1 {name=MBN2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 540 900 360 {lab=VCM}
N 860 570 860 600 {lab=BN}
N 860 600 900 600 {lab=BN}
C {lab_pin.sym} 860 600 0 0 {name=l18 lab=BN}
C {lab_pin.sym} 900 570 2 0 {name=l19 lab=VCM}
N 900 600 900 630 {lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=MBN1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 660 860 690 {lab=OUTN}
N 860 690 900 690 {lab=OUTN}
N 900 690 900 720 {lab=OUTN}
C {lab_pin.sym} 900 660 2 0 {name=l20 lab=VCM}
T {back-to-back
pseudo-resistors
hold OUTP and
OUTN at VCM. Well
on VCM: junctions
on OUTP unbiased,
no body effect} 840 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 2 1 {name=MRPP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 60 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 1060 60 2 0 {name=l22 lab=VCM}
N 1060 0 1060 30 {lab=OUTP}
N 1060 90 1060 360 {lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 60 0 0 {name=MRPN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 60 0 0 {name=l23 lab=rstd}
C {lab_pin.sym} 1240 60 2 0 {name=l24 lab=VSS}
N 1240 0 1240 30 {lab=OUTP}
N 1240 90 1240 360 {lab=VCM}

C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MRNP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 1060 660 2 0 {name=l26 lab=VCM}
N 1060 690 1060 720 {lab=OUTN}
N 1060 630 1060 360 {lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 660 2 1 {name=MRNN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 660 0 0 {name=l27 lab=rstd}
C {lab_pin.sym} 1240 660 2 0 {name=l28 lab=VSS}
N 1240 690 1240 720 {lab=OUTN}
N 1240 630 1240 360 {lab=VCM}
T {reset switches, small
because their charge
lands on 4 pF; PMOS and
NMOS so that VCM passes
at any corner. PMOS
well on VCM too} 1090 140 0 0 0.2 0.2 {}

C {ipin.sym} -400 1100 0 0 {name=p3 lab=CHOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1050 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1020 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} -180 1050 2 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1150 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1180 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} -180 1150 2 0 {name=l32 lab=VSS}
N -400 1100 -220 1100 {lab=CHOP}
N -220 1050 -220 1100 {lab=CHOP}
N -220 1100 -220 1150 {lab=CHOP}
N -180 1080 -180 1100 {lab=ck1}
N -180 1100 -180 1120 {lab=ck1}
N -180 1100 -80 1100 {lab=ck1}
N -80 1100 20 1100 {lab=ck1}
C {lab_pin.sym} -80 1100 3 0 {name=l33 lab=ck1}
T {phase path: two inverters.
The first, 2u/1u, sees only
the phase driver's gate; its
delay matches the pass gate's} -420 1190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 40 1050 0 0 {name=MPHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1020 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 60 1050 2 0 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1150 0 0 {name=MPHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1180 2 0 {name=l36 lab=VSS}
C {lab_pin.sym} 60 1150 2 0 {name=l37 lab=VSS}
N 20 1050 20 1100 {lab=ck1}
N 20 1100 20 1150 {lab=ck1}
N 60 1080 60 1100 {lab=phase}
N 60 1100 60 1120 {lab=phase}
N 60 1100 180 1100 {lab=phase}
C {lab_pin.sym} 180 1100 2 0 {name=l38 lab=phase}
T {drivers 4u/2u alike on
equal loads: each takes
four switch gates, one
of each type per input} 100 1150 0 0 0.2 0.2 {}

N -260 1100 -260 1360 {lab=CHOP}
N -260 1360 -180 1360 {lab=CHOP}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1310 1 0 {name=MTGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1410 3 0 {name=MTGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1290 3 0 {name=l65 lab=VDD}
C {lab_pin.sym} -120 1330 1 0 {name=l66 lab=VSS}
C {lab_pin.sym} -120 1430 1 0 {name=l67 lab=VSS}
C {lab_pin.sym} -120 1390 3 0 {name=l68 lab=VDD}
N -180 1330 -150 1330 {lab=CHOP}
N -180 1390 -150 1390 {lab=CHOP}
N -180 1330 -180 1360 {lab=CHOP}
N -180 1360 -180 1390 {lab=CHOP}
N -90 1330 -60 1330 {lab=ck2}
N -90 1390 -60 1390 {lab=ck2}
N -60 1330 -60 1360 {lab=ck2}
N -60 1360 -60 1390 {lab=ck2}
N -60 1360 20 1360 {lab=ck2}
C {lab_pin.sym} -20 1360 3 0 {name=l69 lab=ck2}
T {chopb path: a pass gate,
always on, in place of the
first inverter, so that chopb
falls as phase rises} -420 1440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 40 1310 0 0 {name=MCHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1280 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} 60 1310 2 0 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1410 0 0 {name=MCHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1440 2 0 {name=l72 lab=VSS}
C {lab_pin.sym} 60 1410 2 0 {name=l73 lab=VSS}
N 20 1310 20 1360 {lab=ck2}
N 20 1360 20 1410 {lab=ck2}
N 60 1340 60 1360 {lab=chopb}
N 60 1360 60 1380 {lab=chopb}
N 60 1360 180 1360 {lab=chopb}
C {lab_pin.sym} 180 1360 2 0 {name=l74 lab=chopb}

C {ipin.sym} -400 1770 0 0 {name=p6 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1720 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1690 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} -180 1720 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1820 0 0 {name=MRIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1850 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} -180 1820 2 0 {name=l42 lab=VSS}
N -400 1770 -220 1770 {lab=RST}
N -220 1720 -220 1770 {lab=RST}
N -220 1770 -220 1820 {lab=RST}
N -180 1750 -180 1770 {lab=rstb}
N -180 1770 -180 1790 {lab=rstb}
N -180 1770 -80 1770 {lab=rstb}
N -80 1770 20 1770 {lab=rstb}
C {lab_pin.sym} -80 1770 3 0 {name=l43 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1720 0 0 {name=MRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1690 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 60 1720 2 0 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1820 0 0 {name=MRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1850 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 60 1820 2 0 {name=l47 lab=VSS}
N 20 1720 20 1770 {lab=rstb}
N 20 1770 20 1820 {lab=rstb}
N 60 1750 60 1770 {lab=rstd}
N 60 1770 60 1790 {lab=rstd}
N 60 1770 180 1770 {lab=rstd}
C {lab_pin.sym} 180 1770 2 0 {name=l48 lab=rstd}
T {small inverters: the reset is slow and
loads four gates. NMOS 1 um wide, as the
kit's 0.5 um device with gate contacts at
both ends breaks M2.b} 100 1330 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 500 1060 0 0 {name=CWXP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 500 1090 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1060 0 0 {name=CWXN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 1030 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 600 1090 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1060 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1030 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 700 1090 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1060 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 800 1090 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1060 0 0 {name=CWCK model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l57 lab=phase}
C {lab_pin.sym} 900 1090 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1060 0 0 {name=CWCB model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l59 lab=chopb}
C {lab_pin.sym} 1000 1090 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1060 0 0 {name=CWIP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 0 {name=l61 lab=INP}
C {lab_pin.sym} 1100 1090 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1060 0 0 {name=CWIN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 1030 0 0 {name=l63 lab=INN}
C {lab_pin.sym} 1200 1090 0 0 {name=l64 lab=VSS}
T {X routes 8 fF, gate routes 5 fF, phase lines 4 fF,
each input's n-well and route 6 fF} 460 1150 0 0 0.2 0.2 {}
