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
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 120 -100 100 -100 {}
L 4 120 -80 100 -80 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 120 20 100 20 {}
L 4 120 60 100 60 {}
L 4 120 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIP dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=IB_VI dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=TSA dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=TSB dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=TCA dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=TCB dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=GA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=GB dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VCN dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=PC dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=QCO dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=QCI dir=inout}
T {VDD} -8 -115 0 0 0.15 0.15 {}
T {VSS} -8 102 0 0 0.15 0.15 {}
T {VIP} -95 -67 0 0 0.15 0.15 {}
T {VIN} -95 -47 0 0 0.15 0.15 {}
T {IB_VI} -95 13 0 0 0.15 0.15 {}
T {TSA} 95 -107 0 1 0.15 0.15 {}
T {TSB} 95 -87 0 1 0.15 0.15 {}
T {TCA} 95 -67 0 1 0.15 0.15 {}
T {TCB} 95 -47 0 1 0.15 0.15 {}
T {GA} 95 -7 0 1 0.15 0.15 {}
T {GB} 95 13 0 1 0.15 0.15 {}
T {VCN} 95 53 0 1 0.15 0.15 {}
T {PC} 95 73 0 1 0.15 0.15 {}
T {QCO} -95 53 0 0 0.15 0.15 {}
T {QCI} -95 73 0 0 0.15 0.15 {}
T {@symname} -80 60 0 0 0.2 0.2 {}
T {@name} -80 80 0 0 0.2 0.2 {}
