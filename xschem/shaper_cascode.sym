v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 140 -150 120 -150 {}
L 4 140 -130 120 -130 {}
L 4 140 -110 120 -110 {}
L 4 140 -90 120 -90 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 -140 170 -120 170 {}
L 4 140 90 120 90 {}
L 4 140 110 120 110 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -142.5 -152.5 -137.5 -147.5 {name=RAMPP dir=inout}
B 5 -142.5 -132.5 -137.5 -127.5 {name=RAMPN dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IB_CAS dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=SP dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=SN dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=CP dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CN dir=inout}
B 5 137.5 -152.5 142.5 -147.5 {name=XSP dir=inout}
B 5 137.5 -132.5 142.5 -127.5 {name=XSN dir=inout}
B 5 137.5 -112.5 142.5 -107.5 {name=XCP dir=inout}
B 5 137.5 -92.5 142.5 -87.5 {name=XCN dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=CMS dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=CMC dir=inout}
B 5 -142.5 67.5 -137.5 72.5 {name=TSA dir=inout}
B 5 -142.5 87.5 -137.5 92.5 {name=TSB dir=inout}
B 5 -142.5 107.5 -137.5 112.5 {name=TCA dir=inout}
B 5 -142.5 127.5 -137.5 132.5 {name=TCB dir=inout}
B 5 -142.5 147.5 -137.5 152.5 {name=SMID dir=inout}
B 5 -142.5 167.5 -137.5 172.5 {name=CMID dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=DIODE dir=inout}
B 5 137.5 107.5 142.5 112.5 {name=BOT dir=inout}
T {VDD} -8 -175 0 0 0.15 0.15 {}
T {VSS} -8 162 0 0 0.15 0.15 {}
T {RAMPP} -115 -157 0 0 0.15 0.15 {}
T {RAMPN} -115 -137 0 0 0.15 0.15 {}
T {IB_CAS} -115 -107 0 0 0.15 0.15 {}
T {SP} -115 -77 0 0 0.15 0.15 {}
T {SN} -115 -57 0 0 0.15 0.15 {}
T {CP} -115 -37 0 0 0.15 0.15 {}
T {CN} -115 -17 0 0 0.15 0.15 {}
T {XSP} 115 -157 0 1 0.15 0.15 {}
T {XSN} 115 -137 0 1 0.15 0.15 {}
T {XCP} 115 -117 0 1 0.15 0.15 {}
T {XCN} 115 -97 0 1 0.15 0.15 {}
T {CMS} -115 13 0 0 0.15 0.15 {}
T {CMC} -115 33 0 0 0.15 0.15 {}
T {TSA} -115 63 0 0 0.15 0.15 {}
T {TSB} -115 83 0 0 0.15 0.15 {}
T {TCA} -115 103 0 0 0.15 0.15 {}
T {TCB} -115 123 0 0 0.15 0.15 {}
T {SMID} -115 143 0 0 0.15 0.15 {}
T {CMID} -115 163 0 0 0.15 0.15 {}
T {DIODE} 115 83 0 1 0.15 0.15 {}
T {BOT} 115 103 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
