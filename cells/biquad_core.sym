v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTN dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IBQ dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=RST dir=in}
B 5 117.5 77.5 122.5 82.5 {name=CMOA dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=CMOB dir=in}
B 5 117.5 97.5 122.5 102.5 {name=CMIA dir=out}
B 5 -122.5 97.5 -117.5 102.5 {name=CMIB dir=in}
T {VDD} 4 -136 0 0 0.15 0.15 {}
T {VSS} 4 124 0 0 0.15 0.15 {}
T {INP} -94 -106 0 0 0.15 0.15 {}
T {INN} -94 -86 0 0 0.15 0.15 {}
T {OUTP} 94 -106 0 1 0.15 0.15 {}
T {OUTN} 94 -86 0 1 0.15 0.15 {}
T {IBQ} -94 -26 0 0 0.15 0.15 {}
T {VCM} -94 -6 0 0 0.15 0.15 {}
T {EN} -94 14 0 0 0.15 0.15 {}
T {RST} -94 34 0 0 0.15 0.15 {}
T {CMOA} 94 74 0 1 0.15 0.15 {}
T {CMOB} -94 74 0 0 0.15 0.15 {}
T {CMIA} 94 94 0 1 0.15 0.15 {}
T {CMIB} -94 94 0 0 0.15 0.15 {}
T {@symname} -90 144 0 0 0.2 0.2 {}
T {@name} -90 -160 0 0 0.2 0.2 {}
