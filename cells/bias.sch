v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta-multiplier reference with start-up, power-down and VCM divider} -1240 -720 0 0 0.6 0.6 {}
T {enable} -1150 -640 0 0 0.3 0.3 {}
T {start-up} -900 -640 0 0 0.3 0.3 {}
T {beta-multiplier core} -620 -640 0 0 0.3 0.3 {}
T {power-down} -240 -640 0 0 0.3 0.3 {}
T {VCM divider} 40 -640 0 0 0.3 0.3 {}
T {current outputs} 480 -640 0 0 0.3 0.3 {}
P 4 5 -1160 -600 -940 -600 -940 380 -1160 380 -1160 -600 {dash=5}
P 4 5 -920 -600 -640 -600 -640 380 -920 380 -920 -600 {dash=5}
P 4 5 -620 -600 -280 -600 -280 380 -620 380 -620 -600 {dash=5}
P 4 5 -260 -600 20 -600 20 380 -260 380 -260 -600 {dash=5}
P 4 5 40 -600 460 -600 460 380 40 380 40 -600 {dash=5}
P 4 5 480 -600 1120 -600 1120 380 480 380 480 -600 {dash=5}

T {core branch about 0.25 uA,
outputs twice that (0.49 uA)} -600 420 0 0 0.25 0.25 {}
T {VCM 0.6 V} 120 420 0 0 0.25 0.25 {}

C {iopin.sym} -1240 -500 2 0 {name=p1 lab=VDD}
C {iopin.sym} -1240 440 2 0 {name=p2 lab=VSS}
C {ipin.sym} -1240 -150 0 0 {name=p3 lab=EN}
C {opin.sym} 1160 -100 0 0 {name=p4 lab=IBQ}
C {opin.sym} 1160 -150 0 0 {name=p5 lab=IMFB}
C {opin.sym} 1160 -200 0 0 {name=p6 lab=ILP}
C {opin.sym} 1160 0 0 0 {name=p7 lab=VCM}

N -1240 -500 1040 -500 {lab=VDD}
N -1240 440 380 440 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -200 0 0 {name=MI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1020 -200 -995 -200 {lab=VDD}
N -995 -200 -995 -230 {lab=VDD}
N -995 -230 -1020 -230 {lab=VDD}
T {enable inverter} -1140 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -100 0 0 {name=MI2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1020 -100 -995 -100 {lab=VSS}
N -995 -100 -995 -70 {lab=VSS}
N -995 -70 -1020 -70 {lab=VSS}
N -1020 -500 -1020 -230 {lab=VDD}
N -1020 -170 -1020 -130 {lab=ENB}
N -1020 -70 -1020 440 {lab=VSS}
N -1060 -200 -1080 -200 {lab=EN}
N -1080 -200 -1080 -100 {lab=EN}
N -1080 -100 -1060 -100 {lab=EN}
N -1240 -150 -1080 -150 {lab=EN}
N -1020 -150 -960 -150 {lab=ENB}
C {lab_pin.sym} -960 -150 2 0 {name=l3 lab=ENB}

C {sg13g2_pr/sg13_lv_nmos.sym} -520 200 0 1 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -250 0 0 {name=l4 lab=ENB}
N -740 -250 -715 -250 {lab=VDD}
N -715 -250 -715 -280 {lab=VDD}
N -715 -280 -740 -280 {lab=VDD}
T {weak pull-up of the
start-up node, about 60 nA} -900 -380 0 0 0.2 0.2 {}
N -740 -500 -740 -280 {lab=VDD}
N -740 -220 -740 70 {lab=SU}
C {lab_wire.sym} -740 -130 3 0 {name=l6 lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=MN2 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -910 100 0 0 {name=l7 lab=ENB}
N -870 100 -845 100 {lab=VSS}
N -845 100 -845 130 {lab=VSS}
N -845 130 -870 130 {lab=VSS}
T {holds start-up
off in power-down} -910 250 0 0 0.2 0.2 {}
N -870 70 -870 40 {lab=SU}
N -870 40 -740 40 {lab=SU}
N -870 130 -870 440 {lab=VSS}
C {sg13g2_pr/rppd.sym} -320 290 0 0 {name=R1 w=0.5u l=113u model=rppd body=VSS spiceprefix=X b=4 m=1}
N -740 100 -765 100 {lab=VSS}
N -765 100 -765 130 {lab=VSS}
N -765 130 -740 130 {lab=VSS}
T {releases start-up
once the core runs} -800 170 0 0 0.2 0.2 {}
N -740 130 -740 440 {lab=VSS}
N -700 100 -540 100 {lab=NG}

C {sg13g2_pr/sg13_lv_pmos.sym} -520 -380 0 1 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 -380 -565 -380 {lab=VDD}
N -565 -380 -565 -410 {lab=VDD}
N -565 -410 -540 -410 {lab=VDD}
T {core mirror, long
for low leakage} -600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -380 0 0 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -320 -380 -295 -380 {lab=VDD}
N -295 -380 -295 -410 {lab=VDD}
N -295 -410 -320 -410 {lab=VDD}
T {core mirror diode} -390 -470 0 0 0.2 0.2 {}
N -540 -500 -540 -410 {lab=VDD}
N -320 -500 -320 -410 {lab=VDD}
N -500 -380 -360 -380 {lab=PG}
N -420 -380 -420 -320 {lab=PG}
N -420 -320 -320 -320 {lab=PG}
N -320 -350 -320 -280 {lab=PG}

C {sg13g2_pr/sg13_lv_pmos.sym} -340 -250 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -250 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} -320 -250 2 0 {name=l13 lab=VDD}
T {cuts the wide NMOS
from PG in power-down} -460 -230 0 0 0.2 0.2 {}
N -320 -220 -320 170 {lab=ND}
C {lab_wire.sym} -320 50 3 0 {name=l14 lab=ND}

C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 0 {name=MO1 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 200 -565 200 {lab=VSS}
N -565 200 -565 230 {lab=VSS}
N -565 230 -540 230 {lab=VSS}
T {unit diode,
weak inversion} -610 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=MO2 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 200 2 0 {name=l16 lab=VSS}
T {eight units,
weak inversion} -300 130 0 0 0.2 0.2 {}
N -540 -350 -540 170 {lab=NG}
C {lab_wire.sym} -540 -200 3 0 {name=l17 lab=NG}
N -500 200 -360 200 {lab=NG}
N -460 200 -460 140 {lab=NG}
N -460 140 -540 140 {lab=NG}
N -540 230 -540 440 {lab=VSS}
N -320 230 -320 260 {lab=NS}
C {lab_wire.sym} -320 245 3 0 {name=l18 lab=NS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=MO3 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets I = n VT ln8 / R} -300 340 0 0 0.2 0.2 {}
N -320 320 -320 440 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -460 -100 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -100 2 0 {name=l19 lab=VSS}
T {start-up path, pulls
ND and PG down into NG} -500 -10 0 0 0.2 0.2 {}
N -740 -100 -480 -100 {lab=SU}
N -440 -130 -440 -160 {lab=ND}
N -440 -160 -320 -160 {lab=ND}
N -440 -70 -440 -40 {lab=NG}
N -440 -40 -540 -40 {lab=NG}

C {sg13g2_pr/sg13_lv_pmos.sym} -760 -250 0 0 {name=MS2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 30 2 0 {name=l20 lab=VSS}
T {core wire} -660 50 0 0 0.2 0.2 {}
N -600 -30 -600 -40 {lab=NG}
N -600 -40 -540 -40 {lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 100 0 1 {name=MS3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -250 20 2 0 {name=l21 lab=VSS}
T {core wire} -230 30 0 0 0.2 0.2 {}
N -250 -40 -320 -40 {lab=ND}

C {sg13g2_pr/sg13_lv_nmos.sym} -890 100 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 310 0 0 {name=l22 lab=ENB}
N -640 310 -615 310 {lab=VSS}
N -615 310 -615 340 {lab=VSS}
N -615 340 -640 340 {lab=VSS}
T {empties the NMOS diode} -760 360 0 0 0.2 0.2 {}
N -640 280 -640 160 {lab=NG}
N -640 160 -540 160 {lab=NG}
N -640 340 -640 440 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 0 {name=MD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -400 0 0 {name=l24 lab=EN}
N -160 -400 -135 -400 {lab=VDD}
N -135 -400 -135 -430 {lab=VDD}
N -135 -430 -160 -430 {lab=VDD}
T {turns every PMOS
mirror off} -180 -480 0 0 0.2 0.2 {}
N -160 -500 -160 -430 {lab=VDD}
N -160 -370 -160 -320 {lab=PG}
N -320 -320 -160 -320 {lab=PG}
N -160 -320 -80 -320 {lab=PG}
N -80 -320 -20 -320 {lab=PG}
C {lab_pin.sym} -20 -320 2 0 {name=l26 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 310 0 0 {name=MD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -260 2 0 {name=l27 lab=VSS}
T {mirror gate line} -140 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MV1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -400 0 0 {name=l28 lab=ENB}
N 100 -400 125 -400 {lab=VDD}
N 125 -400 125 -430 {lab=VDD}
N 125 -430 100 -430 {lab=VDD}
T {divider switch} 160 -380 0 0 0.2 0.2 {}
N 100 -500 100 -430 {lab=VDD}
N 100 -370 100 -230 {lab=VT}
C {lab_wire.sym} 100 -300 3 0 {name=l30 lab=VT}
C {sg13g2_pr/rhigh.sym} 100 -200 0 0 {name=R2 w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=3 m=1}
T {upper half, 2 MOhm} 120 -270 0 0 0.2 0.2 {}
N 100 -170 100 70 {lab=VCM}
N 100 0 300 0 {lab=VCM}
N 300 0 380 0 {lab=VCM}
N 380 0 1160 0 {lab=VCM}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R3 w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=3 m=1}
T {lower half, 2 MOhm} 120 160 0 0 0.2 0.2 {}
N 100 130 100 440 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {VCM decoupling, 2.4 pF} 200 -60 0 0 0.2 0.2 {}
N 300 0 300 30 {lab=VCM}
N 300 90 300 440 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -80 -290 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
T {VCM line} 390 120 0 0 0.2 0.2 {}
N 380 0 380 30 {lab=VCM}
N 380 90 380 440 {lab=VSS}

C {sg13g2_pr/cap_cpara.sym} -600 0 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 -400 0 0 {name=l31 lab=PG}
N 560 -400 585 -400 {lab=VDD}
N 585 -400 585 -430 {lab=VDD}
N 585 -430 560 -430 {lab=VDD}
T {IBQ source,
two units} 580 -360 0 0 0.2 0.2 {}
N 560 -500 560 -430 {lab=VDD}
N 560 -370 560 -100 {lab=IBQ}
N 560 -100 1160 -100 {lab=IBQ}
C {sg13g2_pr/cap_cpara.sym} -250 -10 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -400 0 0 {name=l33 lab=PG}
N 800 -400 825 -400 {lab=VDD}
N 825 -400 825 -430 {lab=VDD}
N 825 -430 800 -430 {lab=VDD}
T {IMFB source,
two units} 820 -360 0 0 0.2 0.2 {}
N 800 -500 800 -430 {lab=VDD}
N 800 -370 800 -150 {lab=IMFB}
N 800 -150 1160 -150 {lab=IMFB}
C {sg13g2_pr/cap_cpara.sym} 380 60 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -400 0 0 {name=l35 lab=PG}
N 1040 -400 1065 -400 {lab=VDD}
N 1065 -400 1065 -430 {lab=VDD}
N 1065 -430 1040 -430 {lab=VDD}
T {ILP source,
two units} 1060 -360 0 0 0.2 0.2 {}
N 1040 -500 1040 -430 {lab=VDD}
N 1040 -370 1040 -200 {lab=ILP}
N 1040 -200 1160 -200 {lab=ILP}
