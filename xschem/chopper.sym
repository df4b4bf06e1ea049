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
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 120 20 100 20 {}
L 4 120 40 100 40 {}
L 4 120 60 100 60 {}
L 4 120 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CHOP dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VIP dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VIN dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=XSP dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=XSN dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=XCP dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=XCN dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=ISP dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=ISN dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=IQP dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=IQN dir=inout}
T {VDD} -8 -115 0 0 0.15 0.15 {}
T {VSS} -8 102 0 0 0.15 0.15 {}
T {CHOP} -95 -107 0 0 0.15 0.15 {}
T {INP} -95 -67 0 0 0.15 0.15 {}
T {INN} -95 -47 0 0 0.15 0.15 {}
T {VIP} 95 -67 0 1 0.15 0.15 {}
T {VIN} 95 -47 0 1 0.15 0.15 {}
T {XSP} -95 13 0 0 0.15 0.15 {}
T {XSN} -95 33 0 0 0.15 0.15 {}
T {XCP} -95 53 0 0 0.15 0.15 {}
T {XCN} -95 73 0 0 0.15 0.15 {}
T {ISP} 95 13 0 1 0.15 0.15 {}
T {ISN} 95 33 0 1 0.15 0.15 {}
T {IQP} 95 53 0 1 0.15 0.15 {}
T {IQN} 95 73 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
