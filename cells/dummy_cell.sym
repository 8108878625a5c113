v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 80 0 60 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
T {@symname} -55 25 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
