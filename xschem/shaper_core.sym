v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -220 {}
L 4 0 220 0 240 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 120 40 100 40 {}
L 4 120 60 100 60 {}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
B 5 -122.5 -202.5 -117.5 -197.5 {name=SNEAR dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=SFAR dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=CNEAR dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=CFAR dir=inout}
B 5 -122.5 -112.5 -117.5 -107.5 {name=ST1 dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ST2 dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=ST3 dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ST4 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CT1 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=CT2 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=CT3 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=CT4 dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=TSA dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=TSB dir=inout}
B 5 -122.5 157.5 -117.5 162.5 {name=TCA dir=inout}
B 5 -122.5 177.5 -117.5 182.5 {name=TCB dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=SP dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=SN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=CP dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=CN dir=inout}
T {VSS} -8 202 0 0 0.15 0.15 {}
T {SNEAR} -95 -207 0 0 0.15 0.15 {}
T {SFAR} -95 -187 0 0 0.15 0.15 {}
T {CNEAR} -95 -167 0 0 0.15 0.15 {}
T {CFAR} -95 -147 0 0 0.15 0.15 {}
T {ST1} -95 -117 0 0 0.15 0.15 {}
T {ST2} -95 -97 0 0 0.15 0.15 {}
T {ST3} -95 -77 0 0 0.15 0.15 {}
T {ST4} -95 -57 0 0 0.15 0.15 {}
T {CT1} -95 -27 0 0 0.15 0.15 {}
T {CT2} -95 -7 0 0 0.15 0.15 {}
T {CT3} -95 13 0 0 0.15 0.15 {}
T {CT4} -95 33 0 0 0.15 0.15 {}
T {TSA} -95 113 0 0 0.15 0.15 {}
T {TSB} -95 133 0 0 0.15 0.15 {}
T {TCA} -95 153 0 0 0.15 0.15 {}
T {TCB} -95 173 0 0 0.15 0.15 {}
T {SP} 95 -67 0 1 0.15 0.15 {}
T {SN} 95 -47 0 1 0.15 0.15 {}
T {CP} 95 33 0 1 0.15 0.15 {}
T {CN} 95 53 0 1 0.15 0.15 {}
T {@symname} -20 -20 0 0 0.2 0.2 {}
T {@name} -20 0 0 0 0.2 0.2 {}
