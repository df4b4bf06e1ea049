v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -120 -170 -100 -170 {}
L 4 -120 -150 -100 -150 {}
L 4 120 -130 100 -130 {}
L 4 120 -110 100 -110 {}
L 4 120 -90 100 -90 {}
L 4 120 -70 100 -70 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 -120 130 -100 130 {}
L 4 -120 150 -100 150 {}
L 4 -120 170 -100 170 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -122.5 -172.5 -117.5 -167.5 {name=RAMPP dir=inout}
B 5 -122.5 -152.5 -117.5 -147.5 {name=RAMPN dir=inout}
B 5 117.5 -132.5 122.5 -127.5 {name=SNEAR dir=inout}
B 5 117.5 -112.5 122.5 -107.5 {name=SFAR dir=inout}
B 5 117.5 -92.5 122.5 -87.5 {name=CNEAR dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=CFAR dir=inout}
B 5 -122.5 -112.5 -117.5 -107.5 {name=IQ dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=IP dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=IPMID dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=QUAD0 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=QUAD1 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=QUAD2 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=QUAD3 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=QUAD4 dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=PHASE0 dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=PHASE1 dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=PHASE2 dir=inout}
B 5 -122.5 127.5 -117.5 132.5 {name=PHASE3 dir=inout}
B 5 -122.5 147.5 -117.5 152.5 {name=PHASE4 dir=inout}
B 5 -122.5 167.5 -117.5 172.5 {name=PHASE5 dir=inout}
T {VDD} -8 -195 0 0 0.15 0.15 {}
T {VSS} -8 182 0 0 0.15 0.15 {}
T {RAMPP} -95 -177 0 0 0.15 0.15 {}
T {RAMPN} -95 -157 0 0 0.15 0.15 {}
T {SNEAR} 95 -137 0 1 0.15 0.15 {}
T {SFAR} 95 -117 0 1 0.15 0.15 {}
T {CNEAR} 95 -97 0 1 0.15 0.15 {}
T {CFAR} 95 -77 0 1 0.15 0.15 {}
T {IQ} -95 -117 0 0 0.15 0.15 {}
T {IP} -95 -97 0 0 0.15 0.15 {}
T {IPMID} -95 -77 0 0 0.15 0.15 {}
T {QUAD0} -95 -47 0 0 0.15 0.15 {}
T {QUAD1} -95 -27 0 0 0.15 0.15 {}
T {QUAD2} -95 -7 0 0 0.15 0.15 {}
T {QUAD3} -95 13 0 0 0.15 0.15 {}
T {QUAD4} -95 33 0 0 0.15 0.15 {}
T {PHASE0} -95 63 0 0 0.15 0.15 {}
T {PHASE1} -95 83 0 0 0.15 0.15 {}
T {PHASE2} -95 103 0 0 0.15 0.15 {}
T {PHASE3} -95 123 0 0 0.15 0.15 {}
T {PHASE4} -95 143 0 0 0.15 0.15 {}
T {PHASE5} -95 163 0 0 0.15 0.15 {}
T {@symname} -20 40 0 0 0.2 0.2 {}
T {@name} -20 60 0 0 0.2 0.2 {}
