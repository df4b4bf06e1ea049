v {xschem version=3.4.7 file_version=1.2}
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
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IPTAT dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_DAC dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_CAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=IB_IVI dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IB_IVQ dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=IB_VI dir=inout}
T {VDD} -8 -75 0 0 0.15 0.15 {}
T {VSS} -8 62 0 0 0.15 0.15 {}
T {IPTAT} -75 -7 0 0 0.15 0.15 {}
T {IB_DAC} 75 -47 0 1 0.15 0.15 {}
T {IB_CAS} 75 -27 0 1 0.15 0.15 {}
T {IB_IVI} 75 -7 0 1 0.15 0.15 {}
T {IB_IVQ} 75 13 0 1 0.15 0.15 {}
T {IB_VI} 75 33 0 1 0.15 0.15 {}
T {@symname} -75 -60 0 0 0.2 0.2 {}
T {@name} -75 85 0 0 0.2 0.2 {}
