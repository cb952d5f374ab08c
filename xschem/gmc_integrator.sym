v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 76 0 0 0.25 0.25 {}
T {gm} -24 -12 0 0 0.35 0.35 {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -40 -20 -80 {}
L 4 -20 40 -20 80 {}
L 4 20 -20 20 -80 {}
L 4 20 20 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 55 -6 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VP dir=inout}
T {VP} -16 -76 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VN dir=inout}
T {VN} -16 62 0 0 0.2 0.2 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VNW dir=inout}
T {VNW} 24 -76 0 0 0.2 0.2 {}
B 5 17.5 77.5 22.5 82.5 {name=VSUB dir=inout}
T {VSUB} 24 62 0 0 0.2 0.2 {}
