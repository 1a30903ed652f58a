v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm-C biquad core with its common-mode control lines brought out} -1800 -1060 0 0 0.6 0.6 {}
T {The tank (OUTP, OUTN) carries 50 fF of capacitor, 50 fF to the common-mode control line and about 0.12 pF of drawn wiring per side, the inner node (INNP, INNN) 0.15 pF per side and 2.2 pF across.
Every capacitor is an array of one 5.68 um cap_cmim unit, as drawn.
gm3 and gm4 form the gyrator inductor, gm2 damps the tank and gm1 drives it.} -1800 -990 0 0 0.3 0.3 {}
T {bias and enable} -1500 -900 0 0 0.3 0.3 {}
T {reset} -920 -900 0 0 0.3 0.3 {}
T {input, damping and fold} -1180 -200 0 0 0.3 0.3 {}
T {tank} -60 -300 0 0 0.3 0.3 {}
T {gyrator and inner node} 640 140 0 0 0.3 0.3 {}
T {common-mode feedback} 860 -700 0 0 0.3 0.3 {}
P 4 5 -1500 -860 -1000 -860 -1000 -480 -1500 -480 -1500 -860 {dash=5}
P 4 5 -920 -860 -480 -860 -480 -480 -920 -480 -920 -860 {dash=5}
P 4 5 -1180 -160 -160 -160 -160 880 -1180 880 -1180 -160 {dash=5}
P 4 5 -60 -260 560 -260 560 240 -60 240 -60 -260 {dash=5}
P 4 5 620 180 2120 180 2120 640 620 640 620 180 {dash=5}
P 4 5 860 -660 2120 -660 2120 -170 860 -170 860 -660 {dash=5}

C {iopin.sym} -1800 -920 2 0 {name=p1 lab=VDD}
C {iopin.sym} -1800 920 2 0 {name=p2 lab=VSS}
C {ipin.sym} -1800 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} -1800 -20 0 0 {name=p4 lab=INN}
C {opin.sym} 2200 -100 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2200 100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -1800 -680 2 0 {name=p7 lab=IBQ}
C {ipin.sym} -1800 200 0 0 {name=p8 lab=VCM}
C {ipin.sym} -1800 -720 0 0 {name=p9 lab=EN}
C {ipin.sym} -1800 -520 0 0 {name=p10 lab=RST}
C {opin.sym} 2200 -500 0 0 {name=p11 lab=CMOA}
C {ipin.sym} -1800 240 0 0 {name=p12 lab=CMOB}
C {opin.sym} 2200 -300 0 0 {name=p13 lab=CMIA}
C {ipin.sym} -1800 280 0 0 {name=p14 lab=CMIB}

C {biquad_bias.sym} -1300 -700 0 0 {name=XB}
T {bias lines and enable} -1280 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -1300 -800 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1300 -600 3 0 {name=l2 lab=VSS}
N -1800 -720 -1400 -720 {lab=EN}
N -1800 -680 -1400 -680 {lab=IBQ}
C {lab_pin.sym} -1200 -740 2 0 {name=l3 lab=ENB}
C {lab_pin.sym} -1200 -720 2 0 {name=l4 lab=ENI}
C {lab_pin.sym} -1200 -700 2 0 {name=l5 lab=VBP}
C {lab_pin.sym} -1200 -680 2 0 {name=l6 lab=VBPC}
C {lab_pin.sym} -1200 -660 2 0 {name=l7 lab=VBNC}

N -820 -820 -640 -820 {lab=VDD}
C {lab_pin.sym} -820 -820 0 0 {name=l8 lab=VDD}
N -820 -580 -640 -580 {lab=VSS}
C {lab_pin.sym} -820 -580 0 0 {name=l9 lab=VSS}
C {biquad_gm1.sym} -1000 0 0 0 {name=X1}
N -800 -750 -775 -750 {lab=VDD}
N -775 -750 -775 -780 {lab=VDD}
N -775 -780 -800 -780 {lab=VDD}
C {biquad_gm2.sym} -700 350 0 0 {name=X2}
N -800 -650 -775 -650 {lab=VSS}
N -775 -650 -775 -620 {lab=VSS}
N -775 -620 -800 -620 {lab=VSS}
T {reset inverter} -900 -540 0 0 0.2 0.2 {}
N -800 -820 -800 -780 {lab=VDD}
N -800 -620 -800 -580 {lab=VSS}
N -800 -720 -800 -680 {lab=RSTB}
N -840 -750 -860 -750 {lab=RST}
N -860 -750 -860 -650 {lab=RST}
N -860 -650 -840 -650 {lab=RST}
N -1800 -520 -880 -520 {lab=RST}
N -880 -520 -880 -700 {lab=RST}
N -880 -700 -860 -700 {lab=RST}
N -800 -700 -700 -700 {lab=RSTB}
C {lab_wire.sym} -740 -700 0 0 {name=l10 lab=RSTB}
C {biquad_gm3.sym} 800 400 0 0 {name=X3}
N -640 -750 -615 -750 {lab=VDD}
N -615 -750 -615 -780 {lab=VDD}
N -615 -780 -640 -780 {lab=VDD}
C {biquad_gm4.sym} -700 700 0 0 {name=X4}
N -640 -650 -615 -650 {lab=VSS}
N -615 -650 -615 -620 {lab=VSS}
N -615 -620 -640 -620 {lab=VSS}
T {reset buffer} -700 -540 0 0 0.2 0.2 {}
N -640 -820 -640 -780 {lab=VDD}
N -640 -620 -640 -580 {lab=VSS}
N -640 -720 -640 -680 {lab=RSTI}
N -680 -750 -700 -750 {lab=RSTB}
N -700 -750 -700 -650 {lab=RSTB}
N -700 -650 -680 -650 {lab=RSTB}
N -640 -700 -560 -700 {lab=RSTI}
C {lab_pin.sym} -560 -700 2 0 {name=l11 lab=RSTI}

C {biquad_fold.sym} -300 0 0 0 {name=XF}
T {input, crossed into the fold
so OUTP follows INP} -1100 120 0 0 0.2 0.2 {}
N -1800 -40 -1100 -40 {lab=INP}
N -1800 -20 -1100 -20 {lab=INN}
C {lab_pin.sym} -1100 20 0 0 {name=l12 lab=ENI}
C {lab_pin.sym} -1100 40 0 0 {name=l13 lab=IBQ}
C {lab_pin.sym} -1000 100 3 0 {name=l14 lab=VSS}

N -900 20 -850 20 {lab=FP}
N -850 20 -850 -80 {lab=FP}
N -850 -80 -550 -80 {lab=FP}
N -550 -80 -520 -80 {lab=FP}
N -520 -80 -400 -80 {lab=FP}
C {lab_wire.sym} -700 -80 0 0 {name=l15 lab=FP}
N -900 -20 -820 -20 {lab=FN}
N -820 -20 -820 -60 {lab=FN}
N -820 -60 -490 -60 {lab=FN}
N -490 -60 -460 -60 {lab=FN}
N -460 -60 -400 -60 {lab=FN}
C {lab_wire.sym} -700 -60 0 0 {name=l16 lab=FN}

C {biquad_load.sym} 1990 400 0 1 {name=XL}
T {folded cascode output} -380 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -120 1 0 {name=l17 lab=VDD}
C {lab_pin.sym} -300 120 3 0 {name=l18 lab=VSS}
C {lab_pin.sym} -400 -20 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} -400 0 0 0 {name=l20 lab=CMOB}
C {lab_pin.sym} -400 20 0 0 {name=l21 lab=VBPC}
C {lab_pin.sym} -400 60 0 0 {name=l22 lab=IBQ}
C {lab_pin.sym} -400 80 0 0 {name=l23 lab=VBNC}

C {biquad_cmfb.sym} 1100 -500 0 0 {name=XO}
T {damping, sets Q and the gain} -1100 430 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 310 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} -800 330 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} -800 370 0 0 {name=l26 lab=IBQ}
C {lab_pin.sym} -800 390 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} -700 250 1 0 {name=l28 lab=VDD}
C {lab_pin.sym} -700 450 3 0 {name=l29 lab=VSS}
N -600 330 -520 330 {lab=FP}
N -520 330 -520 -80 {lab=FP}
N -600 370 -490 370 {lab=FN}
N -490 370 -490 -60 {lab=FN}

C {biquad_cmfb.sym} 1500 -300 0 0 {name=XI}
T {gyrator, inner node
back to the tank} -1100 780 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 660 0 0 {name=l30 lab=INNP}
C {lab_pin.sym} -800 680 0 0 {name=l31 lab=INNN}
C {lab_pin.sym} -800 720 0 0 {name=l32 lab=IBQ}
C {lab_pin.sym} -800 740 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} -700 600 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} -700 800 3 0 {name=l35 lab=VSS}
N -600 680 -550 680 {lab=FP}
N -550 680 -550 -80 {lab=FP}
N -600 720 -460 720 {lab=FN}
N -460 720 -460 -60 {lab=FN}

N -200 -20 -150 -20 {lab=OUTP}
N -150 -20 -150 -100 {lab=OUTP}
N -150 -100 0 -100 {lab=OUTP}
N 0 -100 100 -100 {lab=OUTP}
N 100 -100 300 -100 {lab=OUTP}
N 300 -100 460 -100 {lab=OUTP}
N 460 -100 640 -100 {lab=OUTP}
N 640 -100 900 -100 {lab=OUTP}
N 900 -100 2000 -100 {lab=OUTP}
N 2000 -100 2200 -100 {lab=OUTP}
N -200 20 -150 20 {lab=OUTN}
N -150 20 -150 100 {lab=OUTN}
N -150 100 0 100 {lab=OUTN}
N 0 100 100 100 {lab=OUTN}
N 100 100 300 100 {lab=OUTN}
N 300 100 460 100 {lab=OUTN}
N 460 100 670 100 {lab=OUTN}
N 670 100 930 100 {lab=OUTN}
N 930 100 2100 100 {lab=OUTN}
N 2100 100 2200 100 {lab=OUTN}

C {sg13g2_pr/cap_cmim.sym} 0 -130 2 0 {name=C1 model=cap_cmim w=5.68u l=5.68u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -160 1 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 130 0 0 {name=C2 model=cap_cmim w=5.68u l=5.68u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -160 1 0 {name=l37 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 400 2 0 {name=C3 model=cap_cmim w=5.68u l=5.68u m=44 spiceprefix=X}
C {lab_pin.sym} 0 160 3 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 530 0 0 {name=C4 model=cap_cmim w=5.68u l=5.68u m=3 spiceprefix=X}
C {lab_pin.sym} 100 160 3 0 {name=l39 lab=VSS}
T {C1, C2: tank, one unit, 50 fF per side;
with C6, C7 and the drawn wiring 0.22 pF.
Four units put 0.32 pF on the tank, which
cost 5 nV/rtHz at ss, 1.08 V and 85 C} -40 -240 0 0 0.2 0.2 {}
T {CP1, CP2: tank wiring as drawn
(extracted 106 and 130 fF)} 120 180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1080 270 2 0 {name=C5 model=cap_cmim w=5.68u l=5.68u m=3 spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l40 lab=RSTI}
C {lab_pin.sym} 300 0 2 0 {name=l41 lab=VSS}
N 300 -30 300 -100 {lab=OUTP}
N 300 30 300 100 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -750 0 0 {name=MR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l42 lab=RSTB}
C {lab_pin.sym} 460 0 2 0 {name=l43 lab=VDD}
N 460 -30 460 -100 {lab=OUTP}
N 460 30 460 100 {lab=OUTN}
T {MS1, MS2: short
the tank in reset} 320 -220 0 0 0.2 0.2 {}

N 640 -100 640 360 {lab=OUTP}
N 640 360 700 360 {lab=OUTP}
N 670 100 670 380 {lab=OUTN}
N 670 380 700 380 {lab=OUTN}

C {sg13g2_pr/sg13_lv_nmos.sym} -820 -650 0 0 {name=MR2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gyrator, tank to
inner node, crossed} 700 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 420 0 0 {name=l44 lab=IBQ}
C {lab_pin.sym} 700 440 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 800 300 1 0 {name=l46 lab=VDD}
C {lab_pin.sym} 800 500 3 0 {name=l47 lab=VSS}

N 900 380 950 380 {lab=INNN}
N 950 380 950 300 {lab=INNN}
N 950 300 1000 300 {lab=INNN}
N 1000 300 1080 300 {lab=INNN}
N 1080 300 1500 300 {lab=INNN}
N 1500 300 1620 300 {lab=INNN}
N 1620 300 1760 300 {lab=INNN}
N 1760 300 1820 300 {lab=INNN}
N 1820 300 1820 380 {lab=INNN}
N 1820 380 1910 380 {lab=INNN}
C {lab_wire.sym} 1180 300 0 0 {name=l48 lab=INNN}
N 900 420 950 420 {lab=INNP}
N 950 420 950 500 {lab=INNP}
N 950 500 1000 500 {lab=INNP}
N 1000 500 1400 500 {lab=INNP}
N 1400 500 1500 500 {lab=INNP}
N 1500 500 1620 500 {lab=INNP}
N 1620 500 1760 500 {lab=INNP}
N 1760 500 1850 500 {lab=INNP}
N 1850 500 1850 420 {lab=INNP}
N 1850 420 1910 420 {lab=INNP}
C {lab_wire.sym} 1180 500 0 0 {name=l49 lab=INNP}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -750 0 0 {name=MR3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 430 1000 500 {lab=INNP}
N 1000 370 1000 300 {lab=INNN}
T {C3: gyrator, 44 units,
floating 2.2 pF} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -650 0 0 {name=MR4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 560 3 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 240 1 0 {name=l51 lab=VSS}
T {C4, C5: gyrator, grounded part
for the common-mode loop, 3 units} 1080 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 2 1 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 560 3 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 2 1 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 240 1 0 {name=l53 lab=VSS}
T {CP3, CP4: inner wiring as drawn
(extracted 174 and 192 fF)} 1520 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1740 400 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=RSTI}
C {lab_pin.sym} 1620 400 2 0 {name=l55 lab=VSS}
N 1620 430 1620 500 {lab=INNP}
N 1620 370 1620 300 {lab=INNN}
C {sg13g2_pr/cap_cpara.sym} 100 -130 2 0 {name=CP1 model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 1720 400 0 0 {name=l56 lab=RSTB}
C {lab_pin.sym} 1760 400 2 0 {name=l57 lab=VDD}
N 1760 370 1760 300 {lab=INNN}
N 1760 430 1760 500 {lab=INNP}
T {MS3, MS4: short the gyrator
capacitor in reset} 1600 200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 100 130 0 0 {name=CP2 model=cparasitic C=120f spiceprefix=X}
T {inner-node sources} 1930 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1990 320 1 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2070 400 2 0 {name=l59 lab=CMIB}
C {lab_pin.sym} 2070 420 2 0 {name=l80 lab=VBP}

N 900 -100 900 -560 {lab=OUTP}
N 900 -560 1000 -560 {lab=OUTP}
N 930 100 930 -540 {lab=OUTN}
N 930 -540 1000 -540 {lab=OUTN}

C {sg13g2_pr/cap_cpara.sym} 1500 530 0 0 {name=CP3 model=cparasitic C=180f spiceprefix=X}
T {tank common mode to VCM} 1040 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -520 0 0 {name=l60 lab=VCM}
C {lab_pin.sym} 1000 -500 0 0 {name=l61 lab=IBQ}
C {lab_pin.sym} 1000 -460 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1000 -440 0 0 {name=l63 lab=ENI}
C {lab_pin.sym} 1100 -600 1 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1100 -400 3 0 {name=l65 lab=VSS}
N 1200 -500 1300 -500 {lab=CMOA}
N 1300 -500 2200 -500 {lab=CMOA}
C {sg13g2_pr/cap_cpara.sym} 1500 270 2 0 {name=CP4 model=cparasitic C=180f spiceprefix=X}
C {lab_pin.sym} 1300 -440 3 0 {name=l66 lab=VSS}
T {control line as drawn, 25 fF} 1320 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1300 -470 0 0 {name=CP5 model=cparasitic C=25f spiceprefix=X}
T {inner common mode to VCM} 1440 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -360 0 0 {name=l67 lab=INNP}
C {lab_pin.sym} 1400 -340 0 0 {name=l68 lab=INNN}
C {lab_pin.sym} 1400 -320 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 1400 -300 0 0 {name=l70 lab=IBQ}
C {lab_pin.sym} 1400 -260 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 1400 -240 0 0 {name=l72 lab=ENI}
C {lab_pin.sym} 1500 -400 1 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1500 -200 3 0 {name=l74 lab=VSS}
N 1600 -300 1680 -300 {lab=CMIA}
N 1680 -300 2200 -300 {lab=CMIA}
C {sg13g2_pr/cap_cpara.sym} 1680 -270 0 0 {name=CP6 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 1680 -240 3 0 {name=l75 lab=VSS}
T {control line as drawn, 26 fF} 1700 -220 0 0 0.2 0.2 {}

T {common-mode lead} 1940 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 2 0 {name=C6 model=cap_cmim w=5.68u l=5.68u m=1 spiceprefix=X}
N 2000 -170 2000 -100 {lab=OUTP}
C {lab_pin.sym} 2000 -230 1 0 {name=l90 lab=CMOA}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C7 model=cap_cmim w=5.68u l=5.68u m=1 spiceprefix=X}
N 2100 170 2100 100 {lab=OUTN}
C {lab_pin.sym} 2100 230 3 0 {name=l91 lab=CMOA}
T {C6, C7: one unit each from the tank to the
common-mode control line. For the difference
CMOA is a virtual ground, so they add to the
tank; for the common mode they feed the tank
past the sense amplifier, a zero that keeps the
loop at 65 degrees at fast with the small tank} 2140 -400 0 0 0.2 0.2 {}
