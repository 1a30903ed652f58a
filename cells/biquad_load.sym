v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -70.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=INNP dir=inout}
T {INNP} 70.0 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INNN dir=inout}
T {INNN} -70.0 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VCMFB dir=in}
T {VCMFB} 70.0 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
T {VBP} -70.0 34 0 0 0.15 0.15 {}
T {@symname} -60 -16 0 0 0.2 0.2 {}
T {@name} -60 -36 0 0 0.2 0.2 {}
