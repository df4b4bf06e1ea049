v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=CHOP}
C {iopin.sym} -400 -910 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -850 0 0 {name=p5 lab=VIP}
C {iopin.sym} -400 -820 0 0 {name=p6 lab=VIN}
C {iopin.sym} -400 -790 0 0 {name=p7 lab=XSP}
C {iopin.sym} -400 -760 0 0 {name=p8 lab=XSN}
C {iopin.sym} -400 -730 0 0 {name=p9 lab=XCP}
C {iopin.sym} -400 -700 0 0 {name=p10 lab=XCN}
C {iopin.sym} -400 -670 0 0 {name=p11 lab=ISP}
C {iopin.sym} -400 -640 0 0 {name=p12 lab=ISN}
C {iopin.sym} -400 -610 0 0 {name=p13 lab=IQP}
C {iopin.sym} -400 -580 0 0 {name=p14 lab=IQN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CHOP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum logic inverter} 40 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=CB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=CHOP}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {minimum logic inverter} 40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=CH}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=CB}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {minimum logic inverter} 40 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=CH}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=CB}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {minimum logic inverter} 40 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPD1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=DS}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=CB}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {long L slows the edge} 40 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=DS}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=CB}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {long L slows the edge} 40 835 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l25 lab=DS}
C {lab_pin.sym} 0 990 0 1 {name=l26 lab=VSS}
T {sets the overlap near 10 ns} 40 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l27 lab=DB}
C {lab_pin.sym} -20 1120 0 0 {name=l28 lab=DS}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 1120 0 1 {name=l30 lab=VDD}
T {minimum logic inverter} 40 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 1 {name=l31 lab=DB}
C {lab_pin.sym} -20 1280 0 0 {name=l32 lab=DS}
C {lab_pin.sym} 20 1310 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l34 lab=VSS}
T {minimum logic inverter} 40 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l35 lab=CHD}
C {lab_pin.sym} -20 1440 0 0 {name=l36 lab=DB}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 1440 0 1 {name=l38 lab=VDD}
T {minimum logic inverter} 40 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 1 {name=l39 lab=CHD}
C {lab_pin.sym} -20 1600 0 0 {name=l40 lab=DB}
C {lab_pin.sym} 20 1630 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l42 lab=VSS}
T {minimum logic inverter} 40 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MPNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1790 0 1 {name=l43 lab=SON}
C {lab_pin.sym} -20 1760 0 0 {name=l44 lab=CH}
C {lab_pin.sym} 20 1730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l46 lab=VDD}
T {nand, pull-up} 40 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MPNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1950 0 1 {name=l47 lab=SON}
C {lab_pin.sym} -20 1920 0 0 {name=l48 lab=CHD}
C {lab_pin.sym} 20 1890 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 1920 0 1 {name=l50 lab=VDD}
T {nand, pull-up} 40 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MNNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2050 0 1 {name=l51 lab=SON}
C {lab_pin.sym} -20 2080 0 0 {name=l52 lab=CH}
C {lab_pin.sym} 20 2110 0 1 {name=l53 lab=NS}
C {lab_pin.sym} 20 2080 0 1 {name=l54 lab=VSS}
T {nand, stacked 2x} 40 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2240 0 0 {name=MNNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2210 0 1 {name=l55 lab=NS}
C {lab_pin.sym} -20 2240 0 0 {name=l56 lab=CHD}
C {lab_pin.sym} 20 2270 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l58 lab=VSS}
T {nand, stacked 2x} 40 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2430 0 1 {name=l59 lab=SOFF}
C {lab_pin.sym} -20 2400 0 0 {name=l60 lab=SON}
C {lab_pin.sym} 20 2370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l62 lab=VDD}
T {minimum logic inverter} 40 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l63 lab=SOFF}
C {lab_pin.sym} 300 0 0 0 {name=l64 lab=SON}
C {lab_pin.sym} 340 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l66 lab=VSS}
T {minimum logic inverter} 360 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 160 0 0 {name=MPOA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 190 0 1 {name=l67 lab=PS}
C {lab_pin.sym} 300 160 0 0 {name=l68 lab=CH}
C {lab_pin.sym} 340 130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 340 160 0 1 {name=l70 lab=VDD}
T {nor, stacked 2x} 360 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 320 0 0 {name=MPOB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 350 0 1 {name=l71 lab=XOFF}
C {lab_pin.sym} 300 320 0 0 {name=l72 lab=CHD}
C {lab_pin.sym} 340 290 0 1 {name=l73 lab=PS}
C {lab_pin.sym} 340 320 0 1 {name=l74 lab=VDD}
T {nor, stacked 2x} 360 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=MNOA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 450 0 1 {name=l75 lab=XOFF}
C {lab_pin.sym} 300 480 0 0 {name=l76 lab=CH}
C {lab_pin.sym} 340 510 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l78 lab=VSS}
T {nor, pull-down} 360 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 640 0 0 {name=MNOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 610 0 1 {name=l79 lab=XOFF}
C {lab_pin.sym} 300 640 0 0 {name=l80 lab=CHD}
C {lab_pin.sym} 340 670 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 340 640 0 1 {name=l82 lab=VSS}
T {nor, pull-down} 360 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=MPX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 830 0 1 {name=l83 lab=XON}
C {lab_pin.sym} 300 800 0 0 {name=l84 lab=XOFF}
C {lab_pin.sym} 340 770 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 340 800 0 1 {name=l86 lab=VDD}
T {minimum logic inverter} 360 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 960 0 0 {name=MNX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 930 0 1 {name=l87 lab=XON}
C {lab_pin.sym} 300 960 0 0 {name=l88 lab=XOFF}
C {lab_pin.sym} 340 990 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 340 960 0 1 {name=l90 lab=VSS}
T {minimum logic inverter} 360 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1120 0 0 {name=MNIPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1090 0 1 {name=l91 lab=INP}
C {lab_pin.sym} 300 1120 0 0 {name=l92 lab=CB}
C {lab_pin.sym} 340 1150 0 1 {name=l93 lab=VIP}
C {lab_pin.sym} 340 1120 0 1 {name=l94 lab=VSS}
T {in series with a gate only} 360 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1280 0 0 {name=MPIPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1310 0 1 {name=l95 lab=INP}
C {lab_pin.sym} 300 1280 0 0 {name=l96 lab=CH}
C {lab_pin.sym} 340 1250 0 1 {name=l97 lab=VIP}
C {lab_pin.sym} 340 1280 0 1 {name=l98 lab=VDD}
T {in series with a gate only} 360 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1440 0 0 {name=MNINN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1410 0 1 {name=l99 lab=INN}
C {lab_pin.sym} 300 1440 0 0 {name=l100 lab=CB}
C {lab_pin.sym} 340 1470 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 340 1440 0 1 {name=l102 lab=VSS}
T {in series with a gate only} 360 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1600 0 0 {name=MPINN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1630 0 1 {name=l103 lab=INN}
C {lab_pin.sym} 300 1600 0 0 {name=l104 lab=CH}
C {lab_pin.sym} 340 1570 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 340 1600 0 1 {name=l106 lab=VDD}
T {in series with a gate only} 360 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1760 0 0 {name=MNIPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1730 0 1 {name=l107 lab=INP}
C {lab_pin.sym} 300 1760 0 0 {name=l108 lab=CH}
C {lab_pin.sym} 340 1790 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 340 1760 0 1 {name=l110 lab=VSS}
T {in series with a gate only} 360 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1920 0 0 {name=MPIPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1950 0 1 {name=l111 lab=INP}
C {lab_pin.sym} 300 1920 0 0 {name=l112 lab=CB}
C {lab_pin.sym} 340 1890 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 340 1920 0 1 {name=l114 lab=VDD}
T {in series with a gate only} 360 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2080 0 0 {name=MNINP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2050 0 1 {name=l115 lab=INN}
C {lab_pin.sym} 300 2080 0 0 {name=l116 lab=CH}
C {lab_pin.sym} 340 2110 0 1 {name=l117 lab=VIP}
C {lab_pin.sym} 340 2080 0 1 {name=l118 lab=VSS}
T {in series with a gate only} 360 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2240 0 0 {name=MPINP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2270 0 1 {name=l119 lab=INN}
C {lab_pin.sym} 300 2240 0 0 {name=l120 lab=CB}
C {lab_pin.sym} 340 2210 0 1 {name=l121 lab=VIP}
C {lab_pin.sym} 340 2240 0 1 {name=l122 lab=VDD}
T {in series with a gate only} 360 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2400 0 0 {name=MNSXSP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2370 0 1 {name=l123 lab=XSP}
C {lab_pin.sym} 300 2400 0 0 {name=l124 lab=SON}
C {lab_pin.sym} 340 2430 0 1 {name=l125 lab=ISP}
C {lab_pin.sym} 340 2400 0 1 {name=l126 lab=VSS}
T {Ron near 1 kohm, small charge} 360 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPSXSP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 30 0 1 {name=l127 lab=XSP}
C {lab_pin.sym} 620 0 0 0 {name=l128 lab=SOFF}
C {lab_pin.sym} 660 -30 0 1 {name=l129 lab=ISP}
C {lab_pin.sym} 660 0 0 1 {name=l130 lab=VDD}
T {Ron near 1 kohm, small charge} 680 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 160 0 0 {name=MNSXSN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 130 0 1 {name=l131 lab=XSN}
C {lab_pin.sym} 620 160 0 0 {name=l132 lab=SON}
C {lab_pin.sym} 660 190 0 1 {name=l133 lab=ISN}
C {lab_pin.sym} 660 160 0 1 {name=l134 lab=VSS}
T {Ron near 1 kohm, small charge} 680 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 320 0 0 {name=MPSXSN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 350 0 1 {name=l135 lab=XSN}
C {lab_pin.sym} 620 320 0 0 {name=l136 lab=SOFF}
C {lab_pin.sym} 660 290 0 1 {name=l137 lab=ISN}
C {lab_pin.sym} 660 320 0 1 {name=l138 lab=VDD}
T {Ron near 1 kohm, small charge} 680 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MNSXCP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 450 0 1 {name=l139 lab=XCP}
C {lab_pin.sym} 620 480 0 0 {name=l140 lab=SON}
C {lab_pin.sym} 660 510 0 1 {name=l141 lab=IQP}
C {lab_pin.sym} 660 480 0 1 {name=l142 lab=VSS}
T {Ron near 1 kohm, small charge} 680 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 640 0 0 {name=MPSXCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 670 0 1 {name=l143 lab=XCP}
C {lab_pin.sym} 620 640 0 0 {name=l144 lab=SOFF}
C {lab_pin.sym} 660 610 0 1 {name=l145 lab=IQP}
C {lab_pin.sym} 660 640 0 1 {name=l146 lab=VDD}
T {Ron near 1 kohm, small charge} 680 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MNSXCN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 770 0 1 {name=l147 lab=XCN}
C {lab_pin.sym} 620 800 0 0 {name=l148 lab=SON}
C {lab_pin.sym} 660 830 0 1 {name=l149 lab=IQN}
C {lab_pin.sym} 660 800 0 1 {name=l150 lab=VSS}
T {Ron near 1 kohm, small charge} 680 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=MPSXCN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 990 0 1 {name=l151 lab=XCN}
C {lab_pin.sym} 620 960 0 0 {name=l152 lab=SOFF}
C {lab_pin.sym} 660 930 0 1 {name=l153 lab=IQN}
C {lab_pin.sym} 660 960 0 1 {name=l154 lab=VDD}
T {Ron near 1 kohm, small charge} 680 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1120 0 0 {name=MNXXSP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1090 0 1 {name=l155 lab=XSP}
C {lab_pin.sym} 620 1120 0 0 {name=l156 lab=XON}
C {lab_pin.sym} 660 1150 0 1 {name=l157 lab=ISN}
C {lab_pin.sym} 660 1120 0 1 {name=l158 lab=VSS}
T {Ron near 1 kohm, small charge} 680 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1280 0 0 {name=MPXXSP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1310 0 1 {name=l159 lab=XSP}
C {lab_pin.sym} 620 1280 0 0 {name=l160 lab=XOFF}
C {lab_pin.sym} 660 1250 0 1 {name=l161 lab=ISN}
C {lab_pin.sym} 660 1280 0 1 {name=l162 lab=VDD}
T {Ron near 1 kohm, small charge} 680 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1440 0 0 {name=MNXXSN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1410 0 1 {name=l163 lab=XSN}
C {lab_pin.sym} 620 1440 0 0 {name=l164 lab=XON}
C {lab_pin.sym} 660 1470 0 1 {name=l165 lab=ISP}
C {lab_pin.sym} 660 1440 0 1 {name=l166 lab=VSS}
T {Ron near 1 kohm, small charge} 680 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1600 0 0 {name=MPXXSN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1630 0 1 {name=l167 lab=XSN}
C {lab_pin.sym} 620 1600 0 0 {name=l168 lab=XOFF}
C {lab_pin.sym} 660 1570 0 1 {name=l169 lab=ISP}
C {lab_pin.sym} 660 1600 0 1 {name=l170 lab=VDD}
T {Ron near 1 kohm, small charge} 680 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1760 0 0 {name=MNXXCP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1730 0 1 {name=l171 lab=XCP}
C {lab_pin.sym} 620 1760 0 0 {name=l172 lab=XON}
C {lab_pin.sym} 660 1790 0 1 {name=l173 lab=IQN}
C {lab_pin.sym} 660 1760 0 1 {name=l174 lab=VSS}
T {Ron near 1 kohm, small charge} 680 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1920 0 0 {name=MPXXCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1950 0 1 {name=l175 lab=XCP}
C {lab_pin.sym} 620 1920 0 0 {name=l176 lab=XOFF}
C {lab_pin.sym} 660 1890 0 1 {name=l177 lab=IQN}
C {lab_pin.sym} 660 1920 0 1 {name=l178 lab=VDD}
T {Ron near 1 kohm, small charge} 680 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2080 0 0 {name=MNXXCN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2050 0 1 {name=l179 lab=XCN}
C {lab_pin.sym} 620 2080 0 0 {name=l180 lab=XON}
C {lab_pin.sym} 660 2110 0 1 {name=l181 lab=IQP}
C {lab_pin.sym} 660 2080 0 1 {name=l182 lab=VSS}
T {Ron near 1 kohm, small charge} 680 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2240 0 0 {name=MPXXCN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2270 0 1 {name=l183 lab=XCN}
C {lab_pin.sym} 620 2240 0 0 {name=l184 lab=XOFF}
C {lab_pin.sym} 660 2210 0 1 {name=l185 lab=IQP}
C {lab_pin.sym} 660 2240 0 1 {name=l186 lab=VDD}
T {Ron near 1 kohm, small charge} 680 2275 0 0 0.15 0.15 {}
C {capa.sym} 640 2400 0 0 {name=CW0 value=50f}
C {lab_pin.sym} 640 2370 0 1 {name=l187 lab=CHOP}
C {lab_pin.sym} 640 2430 0 1 {name=l188 lab=VSS}
T {wire load estimate} 680 2435 0 0 0.15 0.15 {}
C {capa.sym} 960 0 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 960 -30 0 1 {name=l189 lab=INP}
C {lab_pin.sym} 960 30 0 1 {name=l190 lab=VSS}
T {wire load estimate} 1000 35 0 0 0.15 0.15 {}
C {capa.sym} 960 160 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 960 130 0 1 {name=l191 lab=INN}
C {lab_pin.sym} 960 190 0 1 {name=l192 lab=VSS}
T {wire load estimate} 1000 195 0 0 0.15 0.15 {}
C {capa.sym} 960 320 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 960 290 0 1 {name=l193 lab=VIP}
C {lab_pin.sym} 960 350 0 1 {name=l194 lab=VSS}
T {wire load estimate} 1000 355 0 0 0.15 0.15 {}
C {capa.sym} 960 480 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 960 450 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} 960 510 0 1 {name=l196 lab=VSS}
T {wire load estimate} 1000 515 0 0 0.15 0.15 {}
C {capa.sym} 960 640 0 0 {name=CW5 value=50f}
C {lab_pin.sym} 960 610 0 1 {name=l197 lab=XSP}
C {lab_pin.sym} 960 670 0 1 {name=l198 lab=VSS}
T {wire load estimate} 1000 675 0 0 0.15 0.15 {}
C {capa.sym} 960 800 0 0 {name=CW6 value=50f}
C {lab_pin.sym} 960 770 0 1 {name=l199 lab=XSN}
C {lab_pin.sym} 960 830 0 1 {name=l200 lab=VSS}
T {wire load estimate} 1000 835 0 0 0.15 0.15 {}
C {capa.sym} 960 960 0 0 {name=CW7 value=50f}
C {lab_pin.sym} 960 930 0 1 {name=l201 lab=XCP}
C {lab_pin.sym} 960 990 0 1 {name=l202 lab=VSS}
T {wire load estimate} 1000 995 0 0 0.15 0.15 {}
C {capa.sym} 960 1120 0 0 {name=CW8 value=50f}
C {lab_pin.sym} 960 1090 0 1 {name=l203 lab=XCN}
C {lab_pin.sym} 960 1150 0 1 {name=l204 lab=VSS}
T {wire load estimate} 1000 1155 0 0 0.15 0.15 {}
C {capa.sym} 960 1280 0 0 {name=CW9 value=50f}
C {lab_pin.sym} 960 1250 0 1 {name=l205 lab=ISP}
C {lab_pin.sym} 960 1310 0 1 {name=l206 lab=VSS}
T {wire load estimate} 1000 1315 0 0 0.15 0.15 {}
C {capa.sym} 960 1440 0 0 {name=CW10 value=50f}
C {lab_pin.sym} 960 1410 0 1 {name=l207 lab=ISN}
C {lab_pin.sym} 960 1470 0 1 {name=l208 lab=VSS}
T {wire load estimate} 1000 1475 0 0 0.15 0.15 {}
C {capa.sym} 960 1600 0 0 {name=CW11 value=50f}
C {lab_pin.sym} 960 1570 0 1 {name=l209 lab=IQP}
C {lab_pin.sym} 960 1630 0 1 {name=l210 lab=VSS}
T {wire load estimate} 1000 1635 0 0 0.15 0.15 {}
C {capa.sym} 960 1760 0 0 {name=CW12 value=50f}
C {lab_pin.sym} 960 1730 0 1 {name=l211 lab=IQN}
C {lab_pin.sym} 960 1790 0 1 {name=l212 lab=VSS}
T {wire load estimate} 1000 1795 0 0 0.15 0.15 {}
