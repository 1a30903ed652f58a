v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCM dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VTN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ENI dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 64 0 0 0.15 0.15 {}
T {INP} -74 -66 0 0 0.15 0.15 {}
T {INN} -74 -46 0 0 0.15 0.15 {}
T {VCM} -74 -26 0 0 0.15 0.15 {}
T {VTN} -74 -6 0 0 0.15 0.15 {}
T {ENB} -74 34 0 0 0.15 0.15 {}
T {ENI} -74 54 0 0 0.15 0.15 {}
T {OUT} 74 -6 0 1 0.15 0.15 {}
T {@symname} -70 84 0 0 0.2 0.2 {}
T {@name} -70 -100 0 0 0.2 0.2 {}
