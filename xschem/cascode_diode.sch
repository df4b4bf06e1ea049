v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate offset diode} -250 -220 0 0 0.4 0.4 {}
N 20 -120 20 -30 {lab=ANODE}
N -60 -60 20 -60 {lab=ANODE}
N -60 -60 -60 0 {lab=ANODE}
N -60 0 -20 0 {lab=ANODE}
N 20 30 20 100 {lab=CATHODE}
N 20 0 80 0 {lab=VSS}
N 80 0 80 160 {lab=VSS}
N -140 -60 -60 -60 {lab=ANODE}
N -140 -60 -140 -30 {lab=ANODE}
N -140 30 -140 160 {lab=VSS}
N -140 160 80 160 {lab=VSS}
C {iopin.sym} 20 -120 3 0 {name=p1 lab=ANODE}
C {iopin.sym} 20 100 1 0 {name=p2 lab=CATHODE}
C {iopin.sym} 80 160 1 0 {name=p3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=8 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {one Vbe of collector offset, tracks the cores} 110 -40 0 0 0.2 0.2 {}
T {Nx 8 at 5 uA, 0.51 V at fast_hot} 110 -20 0 0 0.2 0.2 {}
C {capa.sym} -140 0 0 0 {name=CW1 value=50f}
T {wire load estimate} -250 40 0 0 0.2 0.2 {}
