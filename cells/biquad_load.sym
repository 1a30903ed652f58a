v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=INNP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=INNN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCMFB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=in}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {INNP} 54 14 0 1 0.15 0.15 {}
T {INNN} 54 -26 0 1 0.15 0.15 {}
T {VCMFB} -54 -6 0 0 0.15 0.15 {}
T {VBP} -54 14 0 0 0.15 0.15 {}
T {@symname} -50 64 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
