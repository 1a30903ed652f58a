v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=FP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=FN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCMFB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBPC dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VTN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBNC dir=in}
T {VDD} 4 -96 0 0 0.15 0.15 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
T {FP} -74 -86 0 0 0.15 0.15 {}
T {FN} -74 -66 0 0 0.15 0.15 {}
T {OUTP} 74 -26 0 1 0.15 0.15 {}
T {OUTN} 74 14 0 1 0.15 0.15 {}
T {VBP} -74 -26 0 0 0.15 0.15 {}
T {VCMFB} -74 -6 0 0 0.15 0.15 {}
T {VBPC} -74 14 0 0 0.15 0.15 {}
T {VTN} -74 54 0 0 0.15 0.15 {}
T {VBNC} -74 74 0 0 0.15 0.15 {}
T {@symname} -70 104 0 0 0.2 0.2 {}
T {@name} -70 -120 0 0 0.2 0.2 {}
