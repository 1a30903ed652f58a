v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MFB bandpass stage: input source followers, fully differential op-amp, gain switch} -900 -900 0 0 0.5 0.5 {}
T {each network sums into the op-amp input that inverts its own output} -900 -840 0 0 0.25 0.25 {}
T {supply switch} -880 -790 0 0 0.3 0.3 {}
T {enable and gain inverters} -300 -790 0 0 0.3 0.3 {}
T {followers and feedback networks} -880 -340 0 0 0.3 0.3 {}
T {bias input} -880 420 0 0 0.3 0.3 {}
P 4 5 -880 -760 -320 -760 -320 -400 -880 -400 -880 -760 {dash=5}
P 4 5 -300 -760 380 -760 380 -400 -300 -400 -300 -760 {dash=5}
P 4 5 -880 -300 80 -300 80 380 -880 380 -880 -300 {dash=5}
P 4 5 -880 460 -360 460 -360 680 -880 680 -880 460 {dash=5}

C {iopin.sym} -900 -700 2 0 {name=p1 lab=VDD}
C {iopin.sym} -900 700 2 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -900 220 0 0 {name=p4 lab=INN}
C {opin.sym} 700 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} 700 240 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -900 500 2 0 {name=p7 lab=IMFB}
C {ipin.sym} -900 80 0 0 {name=p8 lab=VCM}
C {ipin.sym} -900 -480 0 0 {name=p9 lab=GAIN}
C {ipin.sym} -900 -440 0 0 {name=p10 lab=EN}

N -900 -700 240 -700 {lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -220 -600 0 0 {name=ME1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 -600 0 0 {name=l1 lab=ENB}
N -600 -600 -575 -600 {lab=VDD}
N -575 -600 -575 -630 {lab=VDD}
N -575 -630 -600 -630 {lab=VDD}
T {cuts every supply path in power-down,
about 5 mV drop at 13 uA} -860 -680 0 0 0.2 0.2 {}
N -600 -700 -600 -630 {lab=VDD}
N -600 -570 -600 -520 {lab=VDDI}
N -600 -520 -540 -520 {lab=VDDI}
N -540 -520 -460 -520 {lab=VDDI}
C {lab_pin.sym} -460 -520 2 0 {name=l2 lab=VDDI}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -500 0 0 {name=ME2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -460 2 0 {name=l3 lab=VSS}
T {switched supply} -520 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 60 -600 0 0 {name=MG1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -600 -175 -600 {lab=VDD}
N -175 -600 -175 -630 {lab=VDD}
N -175 -630 -200 -630 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -500 0 0 {name=MG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -500 -175 -500 {lab=VSS}
N -175 -500 -175 -470 {lab=VSS}
N -175 -470 -200 -470 {lab=VSS}
T {enable inverter,
long for low leakage} -290 -430 0 0 0.2 0.2 {}
N -200 -700 -200 -630 {lab=VDD}
N -200 -470 -200 -450 {lab=VSS}
C {lab_pin.sym} -200 -450 2 0 {name=l4 lab=VSS}
N -240 -600 -260 -600 {lab=EN}
N -260 -600 -260 -500 {lab=EN}
N -260 -500 -240 -500 {lab=EN}
N -280 -550 -260 -550 {lab=EN}
C {lab_pin.sym} -280 -550 0 0 {name=l5 lab=EN}
N -200 -570 -200 -530 {lab=ENB}
N -200 -550 -140 -550 {lab=ENB}
C {lab_pin.sym} -140 -550 2 0 {name=l6 lab=ENB}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -600 0 0 {name=MG3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -600 105 -600 {lab=VDD}
N 105 -600 105 -630 {lab=VDD}
N 105 -630 80 -630 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -500 0 0 {name=MG4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -500 105 -500 {lab=VSS}
N 105 -500 105 -470 {lab=VSS}
N 105 -470 80 -470 {lab=VSS}
T {gain inverter} 0 -425 0 0 0.2 0.2 {}
N 80 -700 80 -630 {lab=VDD}
N 80 -470 80 -450 {lab=VSS}
C {lab_pin.sym} 80 -450 2 0 {name=l7 lab=VSS}
N 40 -600 20 -600 {lab=GAIN}
N 20 -600 20 -500 {lab=GAIN}
N 20 -500 40 -500 {lab=GAIN}
N 0 -550 20 -550 {lab=GAIN}
C {lab_pin.sym} 0 -550 0 0 {name=l8 lab=GAIN}
N 80 -570 80 -530 {lab=GAINB}
N 80 -550 180 -550 {lab=GAINB}
C {lab_wire.sym} 150 -550 0 0 {name=l9 lab=GAINB}

C {sg13g2_pr/sg13_lv_nmos.sym} -720 560 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -600 265 -600 {lab=VDD}
N 265 -600 265 -630 {lab=VDD}
N 265 -630 240 -630 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 560 0 0 {name=MB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -500 265 -500 {lab=VSS}
N 265 -500 265 -470 {lab=VSS}
N 265 -470 240 -470 {lab=VSS}
T {gain, true again} 180 -425 0 0 0.2 0.2 {}
N 240 -700 240 -630 {lab=VDD}
N 240 -470 240 -450 {lab=VSS}
C {lab_pin.sym} 240 -450 2 0 {name=l10 lab=VSS}
N 200 -600 180 -600 {lab=GAINB}
N 180 -600 180 -500 {lab=GAINB}
N 180 -500 200 -500 {lab=GAINB}
N 240 -570 240 -530 {lab=GAINI}
N 240 -550 320 -550 {lab=GAINI}
C {lab_pin.sym} 320 -550 2 0 {name=l11 lab=GAINI}

C {sg13g2_pr/sg13_lv_pmos.sym} -620 -600 0 0 {name=MH1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {positive side} -660 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -280 1 0 {name=l12 lab=VDDI}
C {lab_pin.sym} -600 -120 3 0 {name=l13 lab=VSS}
C {lab_pin.sym} -680 -180 0 0 {name=l14 lab=IMFB}
N -900 -220 -680 -220 {lab=INP}
N -520 -200 -380 -200 {lab=FP}
C {lab_wire.sym} -450 -200 0 0 {name=l15 lab=FP}

C {mfb_follower.sym} -600 -200 0 0 {name=XFP}
T {positive side} -340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -160 0 0 {name=l16 lab=GAINB}
C {lab_pin.sym} -300 -100 3 0 {name=l17 lab=VSS}
N -220 -200 700 -200 {lab=OUTP}
N -220 -180 -160 -180 {lab=IP}
C {lab_pin.sym} -160 -180 2 0 {name=l18 lab=IP}
N -220 -160 -100 -160 {lab=DP}
N -100 -160 -100 10 {lab=DP}
C {lab_wire.sym} -100 -80 3 0 {name=l19 lab=DP}

C {mfb_follower.sym} -600 240 0 0 {name=XFN}
C {lab_pin.sym} -140 40 0 0 {name=l20 lab=GAINI}
C {lab_pin.sym} -100 40 2 0 {name=l21 lab=VSS}
T {connects R3 at gain high} -80 80 0 0 0.2 0.2 {}

C {mfb_network.sym} -300 -180 0 0 {name=XNP}
T {negative side} -660 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 160 1 0 {name=l22 lab=VDDI}
C {lab_pin.sym} -600 320 3 0 {name=l23 lab=VSS}
C {lab_pin.sym} -680 260 0 0 {name=l24 lab=IMFB}
N -900 220 -680 220 {lab=INN}
N -520 240 -380 240 {lab=FN}
C {lab_wire.sym} -450 240 0 0 {name=l25 lab=FN}

C {mfb_network.sym} -300 220 2 1 {name=XNN}
T {negative side} -340 310 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 200 0 0 {name=l26 lab=GAINB}
C {lab_pin.sym} -300 140 1 0 {name=l27 lab=VSS}
N -220 240 700 240 {lab=OUTN}
N -220 220 -160 220 {lab=IN}
C {lab_pin.sym} -160 220 2 0 {name=l28 lab=IN}
N -220 200 -100 200 {lab=DN}
N -100 200 -100 70 {lab=DN}
C {lab_wire.sym} -100 150 3 0 {name=l29 lab=DN}

C {sg13g2_pr/sg13_lv_nmos.sym} -120 40 0 0 {name=MW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folded cascode with CMFB} 220 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 0 0 0 {name=l30 lab=VDDI}
C {lab_pin.sym} 400 0 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 200 20 0 0 {name=l32 lab=IN}
C {lab_pin.sym} 400 20 2 0 {name=l33 lab=IP}
C {lab_pin.sym} 200 40 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 400 40 2 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 200 60 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 400 60 2 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 200 80 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 400 80 2 0 {name=l39 lab=IMFB}

N -900 500 -700 500 {lab=IMFB}
N -700 500 -540 500 {lab=IMFB}
N -540 500 -440 500 {lab=IMFB}
N -900 700 -540 700 {lab=VSS}
C {mfb_opamp.sym} 300 0 0 0 {name=XA}
N -700 560 -675 560 {lab=VSS}
N -675 560 -675 590 {lab=VSS}
N -675 590 -700 590 {lab=VSS}
T {unit diode for
the 0.5 uA input} -860 610 0 0 0.2 0.2 {}
N -700 500 -700 530 {lab=IMFB}
N -740 560 -760 560 {lab=IMFB}
N -760 560 -760 515 {lab=IMFB}
N -760 515 -700 515 {lab=IMFB}
N -700 590 -700 700 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -540 -490 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -580 560 0 0 {name=l40 lab=ENB}
N -540 560 -515 560 {lab=VSS}
N -515 560 -515 590 {lab=VSS}
N -515 590 -540 590 {lab=VSS}
T {holds every mirror
off in power-down} -520 610 0 0 0.2 0.2 {}
N -540 500 -540 530 {lab=IMFB}
N -540 590 -540 700 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -440 530 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -440 560 2 0 {name=l41 lab=VSS}
T {bias line} -420 480 0 0 0.2 0.2 {}
