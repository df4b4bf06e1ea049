v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 80 -100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 40 -100 40 {}
L 4 120 40 100 40 {}
L 4 -120 -100 -100 -100 {}
L 4 120 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=IB dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=OUTN dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=FBP dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=FBN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=CMO dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CMI dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=ICO dir=inout}
T {VDD} -8 -115 0 0 0.15 0.15 {}
T {VSS} -8 102 0 0 0.15 0.15 {}
T {IB} -95 73 0 0 0.15 0.15 {}
T {INP} -95 -47 0 0 0.15 0.15 {}
T {INN} -95 -7 0 0 0.15 0.15 {}
T {OUTP} 95 -47 0 1 0.15 0.15 {}
T {OUTN} 95 -7 0 1 0.15 0.15 {}
T {FBP} -95 -87 0 0 0.15 0.15 {}
T {FBN} -95 33 0 0 0.15 0.15 {}
T {CMO} 95 33 0 1 0.15 0.15 {}
T {CMI} -95 -107 0 0 0.15 0.15 {}
T {ICO} 95 73 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 -10 0 0 0.2 0.2 {}
