v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 -120 0 -100 0 {}
T {pb} -95 -7 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {outp} 95 -27 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {outn} 95 13 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} -9 -57 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pb dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {@symname} -60 -8 0 0 0.25 0.25 {}
T {@name} -100 -85 0 0 0.2 0.2 {}
