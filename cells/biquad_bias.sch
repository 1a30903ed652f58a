v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad bias distribution and enable logic} -700 -560 0 0 0.5 0.5 {}
T {input diode} -680 -480 0 0 0.3 0.3 {}
T {PMOS source reference} -320 -480 0 0 0.3 0.3 {}
T {fold cascode bias} 20 -480 0 0 0.3 0.3 {}
T {sink cascode bias} 320 -480 0 0 0.3 0.3 {}
T {enable} 620 -480 0 0 0.3 0.3 {}
P 4 5 -680 -440 -330 -440 -330 380 -680 380 -680 -440 {dash=5}
P 4 5 -310 -440 -20 -440 -20 380 -310 380 -310 -440 {dash=5}
P 4 5 0 -440 280 -440 280 380 0 380 0 -440 {dash=5}
P 4 5 300 -440 600 -440 600 380 300 380 300 -440 {dash=5}
P 4 5 620 -440 980 -440 980 380 620 380 620 -440 {dash=5}

C {iopin.sym} -760 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -760 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -300 0 0 {name=p3 lab=EN}
C {iopin.sym} -760 100 2 0 {name=p4 lab=IBQ}
C {opin.sym} 1060 -200 0 0 {name=p5 lab=ENB}
C {opin.sym} 1060 -150 0 0 {name=p6 lab=ENI}
C {opin.sym} 1060 0 0 0 {name=p7 lab=VBP}
C {opin.sym} 1060 60 0 0 {name=p8 lab=VBPC}
C {opin.sym} 1060 100 0 0 {name=p9 lab=VBNC}

N -760 -400 860 -400 {lab=VDD}
N -760 400 860 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=MI1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -420 250 -445 250 {lab=VSS}
N -445 250 -445 280 {lab=VSS}
N -445 280 -420 280 {lab=VSS}
T {two units of 0.25 uA, narrow
and long because wide NMOS
mirrors have a large drain
conductance here} -660 300 0 0 0.2 0.2 {}
N -760 100 -600 100 {lab=IBQ}
N -600 100 -500 100 {lab=IBQ}
N -500 100 -420 100 {lab=IBQ}
N -420 100 -420 220 {lab=IBQ}
N -380 250 -340 250 {lab=IBQ}
N -340 250 -240 250 {lab=IBQ}
N -340 250 -340 190 {lab=IBQ}
N -340 190 -420 190 {lab=IBQ}
N -420 280 -420 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=MI2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 250 0 0 {name=l1 lab=ENB}
N -600 250 -575 250 {lab=VSS}
N -575 250 -575 280 {lab=VSS}
N -575 280 -600 280 {lab=VSS}
T {empties the diode
in power-down} -660 160 0 0 0.2 0.2 {}
N -600 100 -600 220 {lab=IBQ}
N -600 280 -600 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MI3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 160 2 0 {name=l2 lab=VSS}
T {tail gate line to
every transconductor} -560 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=MI4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 250 -175 250 {lab=VSS}
N -175 250 -175 280 {lab=VSS}
N -175 280 -200 280 {lab=VSS}
T {two units} -160 300 0 0 0.2 0.2 {}
N -200 280 -200 400 {lab=VSS}
N -200 130 -200 220 {lab=N1}
C {lab_wire.sym} -200 180 3 0 {name=l3 lab=N1}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 1 {name=MN0 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 100 0 0 {name=l4 lab=ENB}
N -200 100 -175 100 {lab=VBP}
N -175 100 -175 70 {lab=VBP}
N -175 70 -200 70 {lab=VBP}
T {series switch, body on
its source because that
sits a Vsg below VDD} -160 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -620 250 0 0 {name=MN5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -200 -175 -200 {lab=VDD}
N -175 -200 -175 -230 {lab=VDD}
N -175 -230 -200 -230 {lab=VDD}
T {PMOS unit diode,
0.5 uA} -310 -300 0 0 0.2 0.2 {}
N -200 -400 -200 -230 {lab=VDD}
N -200 -170 -200 70 {lab=VBP}
N -240 -200 -260 -200 {lab=VBP}
N -260 -200 -260 -140 {lab=VBP}
N -260 -140 -200 -140 {lab=VBP}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 250 0 0 {name=MN1 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -200 0 0 {name=l5 lab=ENI}
N -60 -200 -35 -200 {lab=VDD}
N -35 -200 -35 -230 {lab=VDD}
N -35 -230 -60 -230 {lab=VDD}
T {turns every PMOS
source off in
power-down} -140 -300 0 0 0.2 0.2 {}
N -60 -400 -60 -230 {lab=VDD}
N -60 -170 -60 -100 {lab=VBP}
N -60 -100 -200 -100 {lab=VBP}

N -200 -40 -140 -40 {lab=VBP}
N -140 -40 -100 -40 {lab=VBP}
C {lab_pin.sym} -100 -40 2 0 {name=l6 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 100 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 30 2 0 {name=l7 lab=VSS}
T {PMOS source gate line} -160 50 0 0 0.2 0.2 {}
N -140 -40 -140 -30 {lab=VBP}

C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 250 0 0 {name=l8 lab=IBQ}
N 100 250 125 250 {lab=VSS}
N 125 250 125 280 {lab=VSS}
N 125 280 100 280 {lab=VSS}
T {one unit} 140 300 0 0 0.2 0.2 {}
N 100 280 100 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -80 -200 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -200 0 0 {name=l9 lab=ENB}
N 100 -200 125 -200 {lab=VDD}
N 125 -200 125 -230 {lab=VDD}
N 125 -230 100 -230 {lab=VDD}
T {supply switch} 140 -250 0 0 0.2 0.2 {}
N 100 -400 100 -230 {lab=VDD}
N 100 -170 100 -80 {lab=N2}
C {lab_wire.sym} 100 -120 3 0 {name=l10 lab=N2}

C {sg13g2_pr/sg13_lv_nmos.sym} 80 250 0 0 {name=MN2 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -50 2 0 {name=l11 lab=VDD}
T {long diode, leaves
about 0.35 V across
the fold sources} 140 -20 0 0 0.2 0.2 {}
N 100 -20 100 220 {lab=VBPC}
N 60 -50 40 -50 {lab=VBPC}
N 40 -50 40 10 {lab=VBPC}
N 40 10 100 10 {lab=VBPC}
N 100 60 160 60 {lab=VBPC}
N 160 60 200 60 {lab=VBPC}
C {lab_pin.sym} 200 60 2 0 {name=l12 lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 120 2 0 {name=l13 lab=VSS}
T {cascode gate line} 140 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 80 -50 0 0 {name=MP5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l14 lab=VBP}
N 400 -200 425 -200 {lab=VDD}
N 425 -200 425 -230 {lab=VDD}
N 425 -230 400 -230 {lab=VDD}
T {half unit} 440 -250 0 0 0.2 0.2 {}
N 400 -400 400 -230 {lab=VDD}
N 400 -170 400 220 {lab=VBNC}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MP7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 250 425 250 {lab=VSS}
N 425 250 425 280 {lab=VSS}
N 425 280 400 280 {lab=VSS}
T {long diode, leaves
about 0.25 V across
the sinks} 310 300 0 0 0.2 0.2 {}
N 400 280 400 400 {lab=VSS}
N 360 250 340 250 {lab=VBNC}
N 340 250 340 190 {lab=VBNC}
N 340 190 400 190 {lab=VBNC}

C {sg13g2_pr/sg13_lv_nmos.sym} 380 250 0 0 {name=MN3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 250 2 0 {name=l15 lab=ENB}
N 520 250 495 250 {lab=VSS}
N 495 250 495 280 {lab=VSS}
N 495 280 520 280 {lab=VSS}
T {power-down
pull-down} 470 160 0 0 0.2 0.2 {}
N 520 220 520 150 {lab=VBNC}
N 520 150 400 150 {lab=VBNC}
N 520 280 520 400 {lab=VSS}

N 400 60 460 60 {lab=VBNC}
N 460 60 500 60 {lab=VBNC}
C {lab_pin.sym} 500 60 2 0 {name=l16 lab=VBNC}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 250 0 1 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 120 2 0 {name=l17 lab=VSS}
T {cascode gate line} 420 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -500 130 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 700 -200 725 -200 {lab=VDD}
N 725 -200 725 -230 {lab=VDD}
N 725 -230 700 -230 {lab=VDD}
C {sg13g2_pr/cap_cpara.sym} -140 0 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
N 700 -100 725 -100 {lab=VSS}
N 725 -100 725 -70 {lab=VSS}
N 725 -70 700 -70 {lab=VSS}
T {enable inverter} 640 -20 0 0 0.2 0.2 {}
N 700 -400 700 -230 {lab=VDD}
N 700 -70 700 400 {lab=VSS}
N 700 -170 700 -130 {lab=ENB}
N 660 -200 640 -200 {lab=EN}
N 640 -200 640 -100 {lab=EN}
N 640 -100 660 -100 {lab=EN}
N 620 -150 640 -150 {lab=EN}
C {lab_pin.sym} 620 -150 0 0 {name=l18 lab=EN}
N 700 -150 800 -150 {lab=ENB}
C {lab_wire.sym} 760 -150 0 0 {name=l19 lab=ENB}

C {sg13g2_pr/cap_cpara.sym} 160 90 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
N 860 -200 885 -200 {lab=VDD}
N 885 -200 885 -230 {lab=VDD}
N 885 -230 860 -230 {lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 460 90 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
N 860 -100 885 -100 {lab=VSS}
N 885 -100 885 -70 {lab=VSS}
N 885 -70 860 -70 {lab=VSS}
T {enable buffer} 820 -20 0 0 0.2 0.2 {}
N 860 -400 860 -230 {lab=VDD}
N 860 -70 860 400 {lab=VSS}
N 860 -170 860 -130 {lab=ENI}
N 820 -200 800 -200 {lab=ENB}
N 800 -200 800 -100 {lab=ENB}
N 800 -100 820 -100 {lab=ENB}
N 860 -150 1060 -150 {lab=ENI}
