v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=IPTAT}
C {iopin.sym} -400 -910 0 0 {name=p3 lab=IB_DAC}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=IB_CAS}
C {iopin.sym} -400 -850 0 0 {name=p5 lab=IB_IVI}
C {iopin.sym} -400 -820 0 0 {name=p6 lab=IB_IVQ}
C {iopin.sym} -400 -790 0 0 {name=p7 lab=IB_VI}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {long L, Vov 0.4 V at 10 uA} 40 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MREFC l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=IPTAT}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=IPTAT}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {stacked diode sets cascode gate} 40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MOUT0 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=X0}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {copy of MREF} 40 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MCAS0 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=IB_DAC}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=IPTAT}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=X0}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {copy of MREFC} 40 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MOUT1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=X1}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {copy of MREF} 40 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MCAS1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=IB_CAS}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=IPTAT}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
T {copy of MREFC} 40 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MOUT2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=X2}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
T {copy of MREF} 40 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MCAS2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l29 lab=IB_IVI}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=IPTAT}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=X2}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
T {copy of MREFC} 40 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MOUT3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1310 0 1 {name=l33 lab=X3}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 20 1250 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=VDD}
T {copy of MREF} 40 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MCAS3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=IB_IVQ}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=IPTAT}
C {lab_pin.sym} 20 1410 0 1 {name=l39 lab=X3}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=VDD}
T {copy of MREFC} 40 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MOUT4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1630 0 1 {name=l41 lab=X4}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 20 1570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=VDD}
T {copy of MREF} 40 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MCAS4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1790 0 1 {name=l45 lab=IB_VI}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=IPTAT}
C {lab_pin.sym} 20 1730 0 1 {name=l47 lab=X4}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {copy of MREFC} 40 1795 0 0 0.15 0.15 {}
C {capa.sym} 0 1920 0 0 {name=CW0 value=50f}
C {lab_pin.sym} 0 1890 0 1 {name=l49 lab=IPTAT}
C {lab_pin.sym} 0 1950 0 1 {name=l50 lab=VSS}
T {wire load estimate} 40 1955 0 0 0.15 0.15 {}
C {capa.sym} 0 2080 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 0 2050 0 1 {name=l51 lab=IB_DAC}
C {lab_pin.sym} 0 2110 0 1 {name=l52 lab=VSS}
T {wire load estimate} 40 2115 0 0 0.15 0.15 {}
C {capa.sym} 0 2240 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 0 2210 0 1 {name=l53 lab=IB_CAS}
C {lab_pin.sym} 0 2270 0 1 {name=l54 lab=VSS}
T {wire load estimate} 40 2275 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 0 2370 0 1 {name=l55 lab=IB_IVI}
C {lab_pin.sym} 0 2430 0 1 {name=l56 lab=VSS}
T {wire load estimate} 40 2435 0 0 0.15 0.15 {}
C {capa.sym} 320 0 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 320 -30 0 1 {name=l57 lab=IB_IVQ}
C {lab_pin.sym} 320 30 0 1 {name=l58 lab=VSS}
T {wire load estimate} 360 35 0 0 0.15 0.15 {}
C {capa.sym} 320 160 0 0 {name=CW5 value=50f}
C {lab_pin.sym} 320 130 0 1 {name=l59 lab=IB_VI}
C {lab_pin.sym} 320 190 0 1 {name=l60 lab=VSS}
T {wire load estimate} 360 195 0 0 0.15 0.15 {}
