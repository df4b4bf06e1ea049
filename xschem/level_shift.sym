v {xschem version=3.4.7 file_version=1.2}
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
L 4 0 60 0 80 {}
L 4 20 -80 20 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDD dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=YB dir=inout}
T {VDD} -27 -55 0 0 0.15 0.15 {}
T {VDDD} 13 -55 0 0 0.15 0.15 {}
T {VSS} -8 42 0 0 0.15 0.15 {}
T {A} -75 -7 0 0 0.15 0.15 {}
T {Y} 65 -27 0 0 0.15 0.15 {}
T {YB} 58 13 0 0 0.15 0.15 {}
T {@symname} -75 -35 0 0 0.2 0.2 {}
T {@name} -75 65 0 0 0.2 0.2 {}
