v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=IMFB dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VCM dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=GAIN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=EN dir=in}
T {VDD} 4 -96 0 0 0.15 0.15 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
T {INP} -94 -66 0 0 0.15 0.15 {}
T {INN} -94 -46 0 0 0.15 0.15 {}
T {OUTP} 94 -66 0 1 0.15 0.15 {}
T {OUTN} 94 -46 0 1 0.15 0.15 {}
T {IMFB} -94 -6 0 0 0.15 0.15 {}
T {VCM} -94 14 0 0 0.15 0.15 {}
T {GAIN} -94 54 0 0 0.15 0.15 {}
T {EN} -94 74 0 0 0.15 0.15 {}
T {@symname} -90 104 0 0 0.2 0.2 {}
T {@name} -90 -120 0 0 0.2 0.2 {}
