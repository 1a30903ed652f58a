v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=IBQ dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IMFB dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ILP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VCM dir=out}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 64 0 0 0.15 0.15 {}
T {EN} -94 -6 0 0 0.15 0.15 {}
T {IBQ} 94 -46 0 1 0.15 0.15 {}
T {IMFB} 94 -26 0 1 0.15 0.15 {}
T {ILP} 94 -6 0 1 0.15 0.15 {}
T {VCM} 94 34 0 1 0.15 0.15 {}
T {@symname} -90 30 0 0 0.2 0.2 {}
T {@name} -90 -110 0 0 0.2 0.2 {}
