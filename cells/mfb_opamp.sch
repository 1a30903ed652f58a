v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded-cascode op-amp with common-mode feedback} -1000 -900 0 0 0.5 0.5 {}
T {input pair and tail} -910 20 0 0 0.3 0.3 {}
T {folded branches} -370 -660 0 0 0.3 0.3 {}
T {bias} -950 280 0 0 0.3 0.3 {}
T {common-mode feedback} 90 280 0 0 0.3 0.3 {}
P 4 5 -920 -340 -400 -340 -400 70 -920 70 -920 -340 {dash=5}
P 4 5 -380 -670 1000 -670 1000 70 -380 70 -380 -670 {dash=5}
P 4 5 -960 270 -20 270 -20 730 -960 730 -960 270 {dash=5}
P 4 5 80 270 1020 270 1020 730 80 730 80 270 {dash=5}

C {iopin.sym} -1000 -700 2 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 750 2 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -1000 -200 0 0 {name=p4 lab=INN}
C {opin.sym} 1040 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1040 -280 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1000 160 0 0 {name=p7 lab=SENP}
C {ipin.sym} -1000 200 0 0 {name=p8 lab=SENN}
C {ipin.sym} -1000 500 0 0 {name=p9 lab=VCM}
C {ipin.sym} -1000 650 0 0 {name=p10 lab=NB}

N -1000 -700 -280 -700 {lab=VDD}
N -280 -700 -20 -700 {lab=VDD}
N -20 -700 460 -700 {lab=VDD}
N 460 -700 720 -700 {lab=VDD}
N -960 100 -630 100 {lab=VSS}
N -630 100 -20 100 {lab=VSS}
N -20 100 460 100 {lab=VSS}
C {lab_pin.sym} -960 100 0 0 {name=l1 lab=VSS}

N -960 250 -760 250 {lab=VDD}
N -760 250 -500 250 {lab=VDD}
N -500 250 -200 250 {lab=VDD}
N -200 250 310 250 {lab=VDD}
N 310 250 770 250 {lab=VDD}
C {lab_pin.sym} -960 250 0 0 {name=l2 lab=VDD}
N -1000 750 -760 750 {lab=VSS}
N -760 750 -500 750 {lab=VSS}
N -500 750 -200 750 {lab=VSS}
N -200 750 530 750 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -780 650 0 0 {name=MR1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 uA into the
PMOS reference} -730 690 0 0 0.2 0.2 {}
N -760 650 -735 650 {lab=VSS}
N -735 650 -735 680 {lab=VSS}
N -735 680 -760 680 {lab=VSS}
N -760 680 -760 750 {lab=VSS}
N -1000 650 -800 650 {lab=NB}

C {sg13g2_pr/sg13_lv_nmos.sym} -780 500 0 0 {name=MR7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MR1 near the
tail's drain voltage} -740 540 0 0 0.2 0.2 {}
N -1000 500 -800 500 {lab=VCM}
N -760 500 -680 500 {lab=VSS}
C {lab_pin.sym} -680 500 2 0 {name=l3 lab=VSS}
N -760 530 -760 620 {lab=RC}
C {lab_wire.sym} -760 575 0 0 {name=l4 lab=RC}

C {sg13g2_pr/sg13_lv_pmos.sym} -740 350 0 1 {name=MR2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference
diode} -950 310 0 0 0.2 0.2 {}
N -760 250 -760 320 {lab=VDD}
N -760 350 -785 350 {lab=VDD}
N -785 350 -785 320 {lab=VDD}
N -785 320 -760 320 {lab=VDD}
N -760 380 -760 420 {lab=BP}
N -760 420 -760 470 {lab=BP}
N -760 420 -700 420 {lab=BP}
N -700 420 -700 350 {lab=BP}
N -720 350 -700 350 {lab=BP}
N -700 350 -600 350 {lab=BP}
N -600 350 -540 350 {lab=BP}
N -600 350 -600 310 {lab=BP}
C {lab_pin.sym} -600 310 1 0 {name=l5 lab=BP}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 650 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.25 uA for the
PMOS cascode gate} -160 700 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 650 0 0 {name=l6 lab=NB}
N -200 650 -175 650 {lab=VSS}
N -175 650 -175 680 {lab=VSS}
N -175 680 -200 680 {lab=VSS}
N -200 680 -200 750 {lab=VSS}

C {sg13g2_pr/rppd.sym} -200 350 0 0 {name=RR1 w=0.5u l=177u model=rppd body=VSS spiceprefix=X b=9 m=1}
T {0.9 MOhm, leaves I R
across the sources,
140 mV at slow} -360 300 0 0 0.2 0.2 {}
N -200 250 -200 320 {lab=VDD}
N -200 380 -200 470 {lab=RP}
C {lab_wire.sym} -200 425 0 0 {name=l7 lab=RP}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 500 0 1 {name=MR4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the
PMOS cascode} -130 460 0 0 0.2 0.2 {}
N -200 500 -280 500 {lab=VDD}
C {lab_pin.sym} -280 500 0 0 {name=l8 lab=VDD}
N -160 500 -140 500 {lab=CP}
N -140 500 -140 580 {lab=CP}
N -140 580 -200 580 {lab=CP}
N -200 530 -200 580 {lab=CP}
N -200 580 -200 620 {lab=CP}
N -140 580 -80 580 {lab=CP}
C {lab_pin.sym} -80 580 2 0 {name=l9 lab=CP}

C {sg13g2_pr/sg13_lv_pmos.sym} -520 350 0 0 {name=MR5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.25 uA for the
NMOS cascode gate} -480 280 0 0 0.2 0.2 {}
N -500 250 -500 320 {lab=VDD}
N -500 350 -475 350 {lab=VDD}
N -475 350 -475 320 {lab=VDD}
N -475 320 -500 320 {lab=VDD}
N -500 380 -500 420 {lab=CN}
N -500 420 -500 470 {lab=CN}

C {sg13g2_pr/sg13_lv_nmos.sym} -480 500 0 1 {name=MR6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the
NMOS cascode} -430 520 0 0 0.2 0.2 {}
N -500 500 -580 500 {lab=VSS}
C {lab_pin.sym} -580 500 0 0 {name=l10 lab=VSS}
N -460 500 -440 500 {lab=CN}
N -440 500 -440 420 {lab=CN}
N -440 420 -500 420 {lab=CN}
N -440 420 -380 420 {lab=CN}
C {lab_pin.sym} -380 420 2 0 {name=l11 lab=CN}

C {sg13g2_pr/rppd.sym} -500 650 0 0 {name=RR2 w=0.5u l=177u model=rppd body=VSS spiceprefix=X b=9 m=1}
T {0.9 MOhm, leaves I R across
the sinks, 190 mV at slow} -485 695 0 0 0.2 0.2 {}
N -500 530 -500 620 {lab=RN}
C {lab_wire.sym} -500 575 0 0 {name=l12 lab=RN}
N -500 680 -500 750 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -800 -240 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, gm tracks the bias} -770 -310 0 0 0.2 0.2 {}
N -1000 -240 -820 -240 {lab=INP}
N -780 -240 -690 -240 {lab=VSS}
C {lab_pin.sym} -690 -240 2 0 {name=l13 lab=VSS}
N -780 -270 -780 -500 {lab=F1}
N -780 -500 -280 -500 {lab=F1}
N -280 -500 -20 -500 {lab=F1}
C {lab_wire.sym} -600 -500 0 0 {name=l14 lab=F1}
N -780 -210 -780 -180 {lab=T}
N -780 -180 -700 -180 {lab=T}
N -700 -180 -630 -180 {lab=T}
N -630 -180 -480 -180 {lab=T}
C {lab_wire.sym} -560 -180 0 0 {name=l15 lab=T}

C {sg13g2_pr/sg13_lv_nmos.sym} -460 -240 0 1 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -240 2 0 {name=l16 lab=INN}
N -480 -240 -570 -240 {lab=VSS}
C {lab_pin.sym} -570 -240 0 0 {name=l17 lab=VSS}
N -480 -270 -480 -460 {lab=F2}
N -480 -460 460 -460 {lab=F2}
C {lab_wire.sym} -400 -460 0 0 {name=l18 lab=F2}
N -480 -210 -480 -180 {lab=T}

C {sg13g2_pr/sg13_lv_nmos.sym} -650 -80 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 uA tail} -600 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -670 -80 0 0 {name=l19 lab=NB}
N -630 -180 -630 -110 {lab=T}
N -630 -80 -605 -80 {lab=VSS}
N -605 -80 -605 -50 {lab=VSS}
N -605 -50 -630 -50 {lab=VSS}
N -630 -50 -630 100 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 1 {name=M5 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5, M6: fixed 2 uA} 40 -570 0 0 0.2 0.2 {}
N -20 -700 -20 -610 {lab=VDD}
N -20 -580 -45 -580 {lab=VDD}
N -45 -580 -45 -610 {lab=VDD}
N -45 -610 -20 -610 {lab=VDD}
N -20 -550 -20 -500 {lab=F1}
N -20 -500 -20 -430 {lab=F1}
N -20 -430 -20 -390 {lab=F1}

C {sg13g2_pr/sg13_lv_pmos.sym} 440 -580 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -700 460 -610 {lab=VDD}
N 460 -580 485 -580 {lab=VDD}
N 485 -580 485 -610 {lab=VDD}
N 485 -610 460 -610 {lab=VDD}
N 460 -550 460 -460 {lab=F2}
N 460 -460 460 -430 {lab=F2}
N 460 -430 460 -390 {lab=F2}
N 20 -580 220 -580 {lab=BP}
N 220 -580 420 -580 {lab=BP}
N 220 -580 220 -620 {lab=BP}
C {lab_pin.sym} 220 -620 1 0 {name=l20 lab=BP}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -580 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 uA set by the
common-mode loop} -500 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -580 0 0 {name=l21 lab=CMC}
N -280 -700 -280 -610 {lab=VDD}
N -280 -580 -255 -580 {lab=VDD}
N -255 -580 -255 -610 {lab=VDD}
N -255 -610 -280 -610 {lab=VDD}
N -280 -550 -280 -500 {lab=F1}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -580 0 1 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 uA set by the
common-mode loop} 820 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -580 2 0 {name=l22 lab=CMC}
N 720 -700 720 -610 {lab=VDD}
N 720 -580 695 -580 {lab=VDD}
N 695 -580 695 -610 {lab=VDD}
N 695 -610 720 -610 {lab=VDD}
N 720 -550 720 -460 {lab=F2}
N 720 -460 460 -460 {lab=F2}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 1 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9, M10: PMOS cascode} 40 -350 0 0 0.2 0.2 {}
N -20 -360 -120 -360 {lab=VDD}
C {lab_pin.sym} -120 -360 0 0 {name=l23 lab=VDD}
N -20 -330 -20 -280 {lab=OUTN}
N -20 -280 -20 -190 {lab=OUTN}
N -20 -280 320 -280 {lab=OUTN}
N 320 -280 1040 -280 {lab=OUTN}

C {sg13g2_pr/sg13_lv_pmos.sym} 440 -360 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -360 560 -360 {lab=VDD}
C {lab_pin.sym} 560 -360 2 0 {name=l24 lab=VDD}
N 460 -330 460 -240 {lab=OUTP}
N 460 -240 460 -190 {lab=OUTP}
N 460 -240 800 -240 {lab=OUTP}
N 800 -240 1040 -240 {lab=OUTP}
N 20 -360 220 -360 {lab=CP}
N 220 -360 420 -360 {lab=CP}
N 220 -360 220 -400 {lab=CP}
C {lab_pin.sym} 220 -400 1 0 {name=l25 lab=CP}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 1 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M11, M12: NMOS cascode} 40 -150 0 0 0.2 0.2 {}
N -20 -160 -120 -160 {lab=VSS}
C {lab_pin.sym} -120 -160 0 0 {name=l26 lab=VSS}
N -20 -130 -20 -30 {lab=S1}
C {lab_wire.sym} -20 -80 0 0 {name=l27 lab=S1}

C {sg13g2_pr/sg13_lv_nmos.sym} 440 -160 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 -160 560 -160 {lab=VSS}
C {lab_pin.sym} 560 -160 2 0 {name=l28 lab=VSS}
N 460 -130 460 -30 {lab=S2}
C {lab_wire.sym} 460 -80 2 0 {name=l29 lab=S2}
N 20 -160 220 -160 {lab=CN}
N 220 -160 420 -160 {lab=CN}
N 220 -160 220 -120 {lab=CN}
C {lab_pin.sym} 220 -120 3 0 {name=l30 lab=CN}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M13, M14: 0.5 uA sink} 40 10 0 0 0.2 0.2 {}
N -20 0 -45 0 {lab=VSS}
N -45 0 -45 30 {lab=VSS}
N -45 30 -20 30 {lab=VSS}
N -20 30 -20 100 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 0 485 0 {lab=VSS}
N 485 0 485 30 {lab=VSS}
N 485 30 460 30 {lab=VSS}
N 460 30 460 100 {lab=VSS}
N 20 0 220 0 {lab=NB}
N 220 0 420 0 {lab=NB}
N 220 0 220 40 {lab=NB}
C {lab_pin.sym} 220 40 3 0 {name=l31 lab=NB}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sense, weak inversion} 190 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 520 0 0 {name=l32 lab=SENP}
N 180 520 260 520 {lab=VSS}
C {lab_pin.sym} 260 520 2 0 {name=l33 lab=VSS}
N 180 490 180 440 {lab=CMX}
N 180 440 310 440 {lab=CMX}
N 310 440 440 440 {lab=CMX}
C {lab_wire.sym} 240 440 0 0 {name=l34 lab=CMX}
N 180 550 180 590 {lab=TC}
N 180 590 440 590 {lab=TC}
C {lab_wire.sym} 300 590 0 0 {name=l35 lab=TC}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sense} 450 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 520 0 0 {name=l36 lab=SENN}
N 440 520 520 520 {lab=VSS}
C {lab_pin.sym} 520 520 2 0 {name=l37 lab=VSS}
N 440 440 440 490 {lab=CMX}
N 440 550 440 590 {lab=TC}
N 440 590 530 590 {lab=TC}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side} 670 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 520 0 0 {name=l38 lab=VCM}
N 660 520 740 520 {lab=VSS}
C {lab_pin.sym} 740 520 2 0 {name=l39 lab=VSS}
N 660 490 660 440 {lab=CMC}
N 660 440 770 440 {lab=CMC}
N 770 440 880 440 {lab=CMC}
N 660 550 660 590 {lab=TC}
N 530 590 660 590 {lab=TC}

C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side} 890 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 520 0 0 {name=l40 lab=VCM}
N 880 520 960 520 {lab=VSS}
C {lab_pin.sym} 960 520 2 0 {name=l41 lab=VSS}
N 880 440 880 490 {lab=CMC}
N 880 550 880 590 {lab=TC}
N 660 590 880 590 {lab=TC}

C {sg13g2_pr/sg13_lv_nmos.sym} 510 660 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 uA tail} 570 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 490 660 0 0 {name=l42 lab=NB}
N 530 590 530 630 {lab=TC}
N 530 660 555 660 {lab=VSS}
N 555 660 555 690 {lab=VSS}
N 555 690 530 690 {lab=VSS}
N 530 690 530 750 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 290 350 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense load} 330 290 0 0 0.2 0.2 {}
N 310 250 310 320 {lab=VDD}
N 310 350 335 350 {lab=VDD}
N 335 350 335 320 {lab=VDD}
N 335 320 310 320 {lab=VDD}
N 310 380 310 410 {lab=CMX}
N 310 410 310 440 {lab=CMX}
N 270 350 250 350 {lab=CMX}
N 250 350 250 410 {lab=CMX}
N 250 410 310 410 {lab=CMX}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 350 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control diode, drives M7 and M8} 790 290 0 0 0.2 0.2 {}
N 770 250 770 320 {lab=VDD}
N 770 350 795 350 {lab=VDD}
N 795 350 795 320 {lab=VDD}
N 795 320 770 320 {lab=VDD}
N 770 380 770 410 {lab=CMC}
N 770 410 770 440 {lab=CMC}
N 730 350 710 350 {lab=CMC}
N 710 350 710 410 {lab=CMC}
N 710 410 770 410 {lab=CMC}
N 710 350 620 350 {lab=CMC}
N 620 350 580 350 {lab=CMC}
C {lab_pin.sym} 580 350 0 0 {name=l43 lab=CMC}

C {sg13g2_pr/cap_cpara.sym} -200 -400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {folding node} -330 -420 0 0 0.2 0.2 {}
N -20 -430 -200 -430 {lab=F1}
C {lab_pin.sym} -200 -370 0 0 {name=l44 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 640 -400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {folding node} 720 -410 0 0 0.2 0.2 {}
N 460 -430 640 -430 {lab=F2}
C {lab_pin.sym} 640 -370 2 0 {name=l45 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 800 -210 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {output wire} 820 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -180 0 0 {name=l46 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 320 -250 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
T {output wire} 340 -205 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -220 0 0 {name=l47 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 620 410 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {control line} 510 395 0 0 0.2 0.2 {}
N 620 350 620 380 {lab=CMC}
C {lab_pin.sym} 620 440 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} -700 -150 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
T {tail wire} -800 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 -120 0 0 {name=l49 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} -600 410 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {bias line} -585 445 0 0 0.2 0.2 {}
N -600 350 -600 380 {lab=BP}
C {lab_pin.sym} -600 440 0 0 {name=l50 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} -80 610 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
T {bias line} -65 645 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 640 0 0 {name=l51 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} -380 450 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
T {bias line} -365 485 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 480 0 0 {name=l52 lab=VSS}
