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
L 4 120 0 100 0 {}
T {pb} 95 -7 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} -9 -57 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {vss} -9 43 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=pb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 -8 0 0 0.25 0.25 {}
T {@name} -100 -85 0 0 0.2 0.2 {}
