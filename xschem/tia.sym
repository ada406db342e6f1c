v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 -40 {}
L 4 -80 60 80 40 {}
L 4 80 -40 80 40 {}
L 4 -120 -20 -80 -20 {}
L 4 -120 20 -80 20 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
P 4 4 -105 -25 -95 -20 -105 -15 -105 -25 {fill=true}
P 4 4 -105 15 -95 20 -105 25 -105 15 {fill=true}
T {inp} -75 -32 0 0 0.15 0.15 {layer=7}
T {inn} -75 24 0 0 0.15 0.15 {layer=7}
T {outp} 75 -32 0 1 0.15 0.15 {layer=7}
T {outn} 75 24 0 1 0.15 0.15 {layer=7}
T {vdd} 4 -44 0 0 0.15 0.15 {layer=7}
T {vss} 4 36 0 0 0.15 0.15 {layer=7}
T {@symname} -10 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 10 -78 0 0 0.2 0.2 {}
