v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -70.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
T {VSS} 70.0 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=in}
T {INP} -70.0 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=INN dir=in}
T {INN} 70.0 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTP dir=out}
T {OUTP} -70.0 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
T {OUTN} 70.0 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBQ dir=inout}
T {IBQ} -70.0 54 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VCM dir=in}
T {VCM} 70.0 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
T {EN} -70.0 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=RST dir=in}
T {RST} 70.0 74 0 1 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CMOA dir=out}
T {CMOA} -70.0 94 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=CMOB dir=in}
T {CMOB} 70.0 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CMIA dir=out}
T {CMIA} -70.0 114 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=CMIB dir=in}
T {CMIB} 70.0 114 0 1 0.15 0.15 {}
T {@symname} -60 -16 0 0 0.2 0.2 {}
T {@name} -60 -36 0 0 0.2 0.2 {}
