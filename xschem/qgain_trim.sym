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
L 4 -120 -80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 120 -40 100 -40 {}
L 4 120 40 100 40 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=GA dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=GB dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VCN dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PC dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=TCA dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=TCB dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=QGAIN0 dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=QGAIN1 dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=QGAIN2 dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=QGAIN3 dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=QGAIN4 dir=inout}
T {VDD} -8 -115 0 0 0.15 0.15 {}
T {VSS} -8 102 0 0 0.15 0.15 {}
T {GA} -95 -107 0 0 0.15 0.15 {}
T {GB} -95 -87 0 0 0.15 0.15 {}
T {VCN} -95 -57 0 0 0.15 0.15 {}
T {PC} -95 -37 0 0 0.15 0.15 {}
T {TCA} 95 -47 0 1 0.15 0.15 {}
T {TCB} 95 33 0 1 0.15 0.15 {}
T {QGAIN0} -95 3 0 0 0.15 0.15 {}
T {QGAIN1} -95 23 0 0 0.15 0.15 {}
T {QGAIN2} -95 43 0 0 0.15 0.15 {}
T {QGAIN3} -95 63 0 0 0.15 0.15 {}
T {QGAIN4} -95 83 0 0 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {}
T {@name} 0 0 0 0 0.2 0.2 {}
