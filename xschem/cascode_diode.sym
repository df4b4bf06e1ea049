v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -20 -20 20 -20 {}
L 4 -20 -20 0 20 {}
L 4 20 -20 0 20 {}
L 4 -20 20 20 20 {}
L 4 20 40 60 40 {}
L 4 60 40 60 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=ANODE dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=CATHODE dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {@symname} 25 -15 0 0 0.2 0.2 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {ANODE} 5 -55 0 0 0.15 0.15 {}
T {CATHODE} 5 45 0 0 0.15 0.15 {}
T {VSS} 65 45 0 0 0.15 0.15 {}
