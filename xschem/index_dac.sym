v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -160 100 -160 {}
L 4 120 -140 100 -140 {}
L 4 120 -120 100 -120 {}
L 4 120 -100 100 -100 {}
L 4 120 -80 100 -80 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 40 100 40 {}
L 4 120 60 100 60 {}
L 4 120 80 100 80 {}
L 4 120 100 100 100 {}
L 4 120 120 100 120 {}
L 4 120 160 100 160 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IB_DAC dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INDEX0 dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INDEX1 dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INDEX2 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INDEX3 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INDEX4 dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=ST1 dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=ST2 dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=ST3 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=ST4 dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=CT1 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=CT2 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=CT3 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=CT4 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=IQ dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=IQRET dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=IP dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=IPMID dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=IPRETN dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=IPRETF dir=inout}
B 5 117.5 157.5 122.5 162.5 {name=ISPAN dir=inout}
T {VDD} -8 -175 0 0 0.15 0.15 {}
T {VSS} -8 162 0 0 0.15 0.15 {}
T {IB_DAC} -95 -147 0 0 0.15 0.15 {}
T {INDEX0} -95 -107 0 0 0.15 0.15 {}
T {INDEX1} -95 -87 0 0 0.15 0.15 {}
T {INDEX2} -95 -67 0 0 0.15 0.15 {}
T {INDEX3} -95 -47 0 0 0.15 0.15 {}
T {INDEX4} -95 -27 0 0 0.15 0.15 {}
T {ST1} 95 -167 0 1 0.15 0.15 {}
T {ST2} 95 -147 0 1 0.15 0.15 {}
T {ST3} 95 -127 0 1 0.15 0.15 {}
T {ST4} 95 -107 0 1 0.15 0.15 {}
T {CT1} 95 -87 0 1 0.15 0.15 {}
T {CT2} 95 -67 0 1 0.15 0.15 {}
T {CT3} 95 -47 0 1 0.15 0.15 {}
T {CT4} 95 -27 0 1 0.15 0.15 {}
T {IQ} 95 13 0 1 0.15 0.15 {}
T {IQRET} 95 33 0 1 0.15 0.15 {}
T {IP} 95 53 0 1 0.15 0.15 {}
T {IPMID} 95 73 0 1 0.15 0.15 {}
T {IPRETN} 95 93 0 1 0.15 0.15 {}
T {IPRETF} 95 113 0 1 0.15 0.15 {}
T {ISPAN} 95 153 0 1 0.15 0.15 {}
T {@symname} -80 40 0 0 0.2 0.2 {}
T {@name} -80 60 0 0 0.2 0.2 {}
