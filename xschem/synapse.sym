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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} -24 -56 0 0 0.2 0.2 {}
T {VPP} 16 -56 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
T {IN} -75 -26 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
