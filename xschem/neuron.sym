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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=SPIKE dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=ILEAK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IREFR dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ITHR dir=in}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
T {IN} -75 -46 0 0 0.2 0.2 {}
T {SPIKE} 75 -6 0 1 0.2 0.2 {}
T {ILEAK} -75 -6 0 0 0.2 0.2 {}
T {IREFR} -75 14 0 0 0.2 0.2 {}
T {ITHR} -75 34 0 0 0.2 0.2 {}
