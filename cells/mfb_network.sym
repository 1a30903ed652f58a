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
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=SUM dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=MID dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=GAINB dir=in}
T {VSS} 4 44 0 0 0.15 0.15 {}
T {IN} -54 -26 0 0 0.15 0.15 {}
T {OUT} 54 -26 0 1 0.15 0.15 {}
T {SUM} 54 -6 0 1 0.15 0.15 {}
T {MID} 54 14 0 1 0.15 0.15 {}
T {GAINB} -54 14 0 0 0.15 0.15 {}
T {@symname} -50 64 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
