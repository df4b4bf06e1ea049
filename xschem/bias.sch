v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution, cascoded PMOS copies of IPTAT} -300 -420 0 0 0.4 0.4 {}
T {wire load estimate} -190 176 0 0 0.2 0.2 {}
N -300 -300 1730 -300 {lab=VDD}
N -300 300 1620 300 {lab=VSS}
N 20 -160 20 -190 {lab=VDD}
N 20 -190 20 -300 {lab=VDD}
N 20 -130 20 -30 {lab=PB}
N -60 -100 20 -100 {lab=PB}
N -60 -100 -60 -240 {lab=PB}
N -60 -160 -20 -160 {lab=PB}
N -60 -240 1540 -240 {lab=PB}
N -300 70 1540 70 {lab=IPTAT}
N -60 0 -20 0 {lab=IPTAT}
N -60 0 -60 70 {lab=IPTAT}
N 20 30 20 70 {lab=IPTAT}
N 20 0 130 0 {lab=VDD}
N 130 0 130 -300 {lab=VDD}
N -200 70 -200 110 {lab=IPTAT}
N -200 170 -200 300 {lab=VSS}
N 340 -160 340 -190 {lab=VDD}
N 340 -190 340 -300 {lab=VDD}
N 260 -240 260 -160 {lab=PB}
N 260 -160 300 -160 {lab=PB}
N 340 -130 340 -30 {lab=X0}
N 340 0 450 0 {lab=VDD}
N 450 0 450 -300 {lab=VDD}
N 260 70 260 0 {lab=IPTAT}
N 260 0 300 0 {lab=IPTAT}
N 340 30 340 170 {lab=IB_DAC}
N 340 110 430 110 {lab=IB_DAC}
N 340 230 340 300 {lab=VSS}
N 660 -160 660 -190 {lab=VDD}
N 660 -190 660 -300 {lab=VDD}
N 580 -240 580 -160 {lab=PB}
N 580 -160 620 -160 {lab=PB}
N 660 -130 660 -30 {lab=X1}
N 660 0 770 0 {lab=VDD}
N 770 0 770 -300 {lab=VDD}
N 580 70 580 0 {lab=IPTAT}
N 580 0 620 0 {lab=IPTAT}
N 660 30 660 170 {lab=IB_CAS}
N 660 110 750 110 {lab=IB_CAS}
N 660 230 660 300 {lab=VSS}
N 980 -160 980 -190 {lab=VDD}
N 980 -190 980 -300 {lab=VDD}
N 900 -240 900 -160 {lab=PB}
N 900 -160 940 -160 {lab=PB}
N 980 -130 980 -30 {lab=X2}
N 980 0 1090 0 {lab=VDD}
N 1090 0 1090 -300 {lab=VDD}
N 900 70 900 0 {lab=IPTAT}
N 900 0 940 0 {lab=IPTAT}
N 980 30 980 170 {lab=IB_IVI}
N 980 110 1070 110 {lab=IB_IVI}
N 980 230 980 300 {lab=VSS}
N 1300 -160 1300 -190 {lab=VDD}
N 1300 -190 1300 -300 {lab=VDD}
N 1220 -240 1220 -160 {lab=PB}
N 1220 -160 1260 -160 {lab=PB}
N 1300 -130 1300 -30 {lab=X3}
N 1300 0 1410 0 {lab=VDD}
N 1410 0 1410 -300 {lab=VDD}
N 1220 70 1220 0 {lab=IPTAT}
N 1220 0 1260 0 {lab=IPTAT}
N 1300 30 1300 170 {lab=IB_IVQ}
N 1300 110 1390 110 {lab=IB_IVQ}
N 1300 230 1300 300 {lab=VSS}
N 1620 -160 1620 -190 {lab=VDD}
N 1620 -190 1620 -300 {lab=VDD}
N 1540 -240 1540 -160 {lab=PB}
N 1540 -160 1580 -160 {lab=PB}
N 1620 -130 1620 -30 {lab=X4}
N 1620 0 1730 0 {lab=VDD}
N 1730 0 1730 -300 {lab=VDD}
N 1540 70 1540 0 {lab=IPTAT}
N 1540 0 1580 0 {lab=IPTAT}
N 1620 30 1620 170 {lab=IB_VI}
N 1620 110 1710 110 {lab=IB_VI}
N 1620 230 1620 300 {lab=VSS}
C {iopin.sym} -300 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p1 lab=VSS}
C {iopin.sym} -300 70 0 1 {name=p2 lab=IPTAT}
C {iopin.sym} 430 110 0 0 {name=p3 lab=IB_DAC}
C {iopin.sym} 750 110 0 0 {name=p4 lab=IB_CAS}
C {iopin.sym} 1070 110 0 0 {name=p5 lab=IB_IVI}
C {iopin.sym} 1390 110 0 0 {name=p6 lab=IB_IVQ}
C {iopin.sym} 1710 110 0 0 {name=p7 lab=IB_VI}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MREF l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long L, Vov 0.4 V at 10 uA} 30 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREFC l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stacked diode, cascode gate} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -160 0 0 {name=MOUT0 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREF} 350 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MCAS0 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREFC} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -160 0 0 {name=MOUT1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREF} 670 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MCAS1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREFC} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -160 0 0 {name=MOUT2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREF} 990 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MCAS2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREFC} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -160 0 0 {name=MOUT3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREF} 1310 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MCAS3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREFC} 1310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -160 0 0 {name=MOUT4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREF} 1630 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCAS4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MREFC} 1630 40 0 0 0.2 0.2 {}
C {capa.sym} -200 140 0 0 {name=CW0 value=50f}
C {capa.sym} 340 200 0 0 {name=CW1 value=50f}
T {wire load estimate} 350 236 0 0 0.2 0.2 {}
C {capa.sym} 660 200 0 0 {name=CW2 value=50f}
T {wire load estimate} 670 236 0 0 0.2 0.2 {}
C {capa.sym} 980 200 0 0 {name=CW3 value=50f}
T {wire load estimate} 990 236 0 0 0.2 0.2 {}
C {capa.sym} 1300 200 0 0 {name=CW4 value=50f}
T {wire load estimate} 1310 236 0 0 0.2 0.2 {}
C {capa.sym} 1620 200 0 0 {name=CW5 value=50f}
T {wire load estimate} 1630 236 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -60 0 0 {name=l1 lab=PB}
C {lab_wire.sym} 340 -60 0 0 {name=l2 lab=X0}
C {lab_wire.sym} 660 -60 0 0 {name=l3 lab=X1}
C {lab_wire.sym} 980 -60 0 0 {name=l4 lab=X2}
C {lab_wire.sym} 1300 -60 0 0 {name=l5 lab=X3}
C {lab_wire.sym} 1620 -60 0 0 {name=l6 lab=X4}
