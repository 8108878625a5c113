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
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rfin dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=base dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vbias dir=in}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {rfin} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {base} 55 -6 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vbias} -55 14 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 45 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
