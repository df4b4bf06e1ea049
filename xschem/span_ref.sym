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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ISPAN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=RSPANP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=RSPANN dir=inout}
T {VDD} -8 -55 0 0 0.15 0.15 {}
T {VSS} -8 42 0 0 0.15 0.15 {}
T {ISPAN} -75 -7 0 0 0.15 0.15 {}
T {RSPANP} 75 -27 0 1 0.15 0.15 {}
T {RSPANN} 75 13 0 1 0.15 0.15 {}
T {@symname} -75 -40 0 0 0.2 0.2 {}
T {@name} -75 65 0 0 0.2 0.2 {}
