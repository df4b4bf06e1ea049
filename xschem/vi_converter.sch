v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=VIP}
C {iopin.sym} -400 -910 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=IB_VI}
C {iopin.sym} -400 -850 0 0 {name=p5 lab=TSA}
C {iopin.sym} -400 -820 0 0 {name=p6 lab=TSB}
C {iopin.sym} -400 -790 0 0 {name=p7 lab=TCA}
C {iopin.sym} -400 -760 0 0 {name=p8 lab=TCB}
C {iopin.sym} -400 -730 0 0 {name=p9 lab=GA}
C {iopin.sym} -400 -700 0 0 {name=p10 lab=GB}
C {iopin.sym} -400 -670 0 0 {name=p11 lab=VCN}
C {iopin.sym} -400 -640 0 0 {name=p12 lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNREF l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_VI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_VI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long L for mirror accuracy} 40 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNPD l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=PC}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=IB_VI}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {copy of MNREF} 40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPD l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=PG}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {pmos unit, Vov 0.3 V} 40 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPDC l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=PC}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {stacked diode for cascode gate} 40 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MTAIL0 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=S}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {PTAT tail unit, 10 uA at 27 C, no cascode for headroom} 40 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MTAIL1 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=S}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
T {PTAT tail unit, 10 uA at 27 C, no cascode for headroom} 40 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MTAIL2 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=S}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
T {PTAT tail unit, 10 uA at 27 C, no cascode for headroom} 40 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MTAIL3 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l29 lab=S}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
T {PTAT tail unit, 10 uA at 27 C, no cascode for headroom} 40 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MTAIL4 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1310 0 1 {name=l33 lab=S}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 20 1250 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=VDD}
T {PTAT tail unit, 10 uA at 27 C, no cascode for headroom} 40 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MTAIL5 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=S}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=PGC}
C {lab_pin.sym} 20 1410 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MTAIL6 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1630 0 1 {name=l41 lab=S}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=PGC}
C {lab_pin.sym} 20 1570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MTAIL7 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1790 0 1 {name=l45 lab=S}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=PGC}
C {lab_pin.sym} 20 1730 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MTAIL8 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1950 0 1 {name=l49 lab=S}
C {lab_pin.sym} -20 1920 0 0 {name=l50 lab=PGC}
C {lab_pin.sym} 20 1890 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 1920 0 1 {name=l52 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MTAIL9 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2110 0 1 {name=l53 lab=S}
C {lab_pin.sym} -20 2080 0 0 {name=l54 lab=PGC}
C {lab_pin.sym} 20 2050 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l56 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MTAIL10 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2270 0 1 {name=l57 lab=S}
C {lab_pin.sym} -20 2240 0 0 {name=l58 lab=PGC}
C {lab_pin.sym} 20 2210 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 2240 0 1 {name=l60 lab=VDD}
T {Vbe/R tail unit, 10 uA at 27 C, no cascode for headroom} 40 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 160 0 0 {name=MSUB0 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 190 0 1 {name=l69 lab=Y0}
C {lab_pin.sym} 300 160 0 0 {name=l70 lab=PGC}
C {lab_pin.sym} 340 130 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 340 160 0 1 {name=l72 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 320 0 0 {name=MSUBC0 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 350 0 1 {name=l73 lab=TSA}
C {lab_pin.sym} 300 320 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 340 290 0 1 {name=l75 lab=Y0}
C {lab_pin.sym} 340 320 0 1 {name=l76 lab=VDD}
T {cascode} 360 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=MSUB1 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 510 0 1 {name=l77 lab=Y1}
C {lab_pin.sym} 300 480 0 0 {name=l78 lab=PGC}
C {lab_pin.sym} 340 450 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 340 480 0 1 {name=l80 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 640 0 0 {name=MSUBC1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 670 0 1 {name=l81 lab=TSA}
C {lab_pin.sym} 300 640 0 0 {name=l82 lab=PC}
C {lab_pin.sym} 340 610 0 1 {name=l83 lab=Y1}
C {lab_pin.sym} 340 640 0 1 {name=l84 lab=VDD}
T {cascode} 360 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=MSUB2 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 830 0 1 {name=l85 lab=Y2}
C {lab_pin.sym} 300 800 0 0 {name=l86 lab=PGC}
C {lab_pin.sym} 340 770 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 340 800 0 1 {name=l88 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 960 0 0 {name=MSUBC2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 990 0 1 {name=l89 lab=TSA}
C {lab_pin.sym} 300 960 0 0 {name=l90 lab=PC}
C {lab_pin.sym} 340 930 0 1 {name=l91 lab=Y2}
C {lab_pin.sym} 340 960 0 1 {name=l92 lab=VDD}
T {cascode} 360 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1440 0 0 {name=MSUB4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1470 0 1 {name=l101 lab=Y4}
C {lab_pin.sym} 300 1440 0 0 {name=l102 lab=PG}
C {lab_pin.sym} 340 1410 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 340 1440 0 1 {name=l104 lab=VDD}
T {PTAT half unit, 5 uA, leaves I0 = 2 PTAT units} 360 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1600 0 0 {name=MSUBC4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1630 0 1 {name=l105 lab=TSA}
C {lab_pin.sym} 300 1600 0 0 {name=l106 lab=PC}
C {lab_pin.sym} 340 1570 0 1 {name=l107 lab=Y4}
C {lab_pin.sym} 340 1600 0 1 {name=l108 lab=VDD}
T {cascode} 360 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1760 0 0 {name=MSUB5 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1790 0 1 {name=l109 lab=Y5}
C {lab_pin.sym} 300 1760 0 0 {name=l110 lab=PGC}
C {lab_pin.sym} 340 1730 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 340 1760 0 1 {name=l112 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1920 0 0 {name=MSUBC5 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1950 0 1 {name=l113 lab=TSB}
C {lab_pin.sym} 300 1920 0 0 {name=l114 lab=PC}
C {lab_pin.sym} 340 1890 0 1 {name=l115 lab=Y5}
C {lab_pin.sym} 340 1920 0 1 {name=l116 lab=VDD}
T {cascode} 360 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=MSUB6 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2110 0 1 {name=l117 lab=Y6}
C {lab_pin.sym} 300 2080 0 0 {name=l118 lab=PGC}
C {lab_pin.sym} 340 2050 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 340 2080 0 1 {name=l120 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2240 0 0 {name=MSUBC6 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2270 0 1 {name=l121 lab=TSB}
C {lab_pin.sym} 300 2240 0 0 {name=l122 lab=PC}
C {lab_pin.sym} 340 2210 0 1 {name=l123 lab=Y6}
C {lab_pin.sym} 340 2240 0 1 {name=l124 lab=VDD}
T {cascode} 360 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2400 0 0 {name=MSUB7 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2430 0 1 {name=l125 lab=Y7}
C {lab_pin.sym} 300 2400 0 0 {name=l126 lab=PGC}
C {lab_pin.sym} 340 2370 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 340 2400 0 1 {name=l128 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 360 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MSUBC7 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 30 0 1 {name=l129 lab=TSB}
C {lab_pin.sym} 620 0 0 0 {name=l130 lab=PC}
C {lab_pin.sym} 660 -30 0 1 {name=l131 lab=Y7}
C {lab_pin.sym} 660 0 0 1 {name=l132 lab=VDD}
T {cascode} 680 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=MSUB9 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 510 0 1 {name=l141 lab=Y9}
C {lab_pin.sym} 620 480 0 0 {name=l142 lab=PG}
C {lab_pin.sym} 660 450 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 660 480 0 1 {name=l144 lab=VDD}
T {PTAT half unit, 5 uA, leaves I0 = 2 PTAT units} 680 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 640 0 0 {name=MSUBC9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 670 0 1 {name=l145 lab=TSB}
C {lab_pin.sym} 620 640 0 0 {name=l146 lab=PC}
C {lab_pin.sym} 660 610 0 1 {name=l147 lab=Y9}
C {lab_pin.sym} 660 640 0 1 {name=l148 lab=VDD}
T {cascode} 680 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=MSUB10 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 830 0 1 {name=l149 lab=Y10}
C {lab_pin.sym} 620 800 0 0 {name=l150 lab=PGC}
C {lab_pin.sym} 660 770 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 660 800 0 1 {name=l152 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 680 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=MSUBC10 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 990 0 1 {name=l153 lab=TCA}
C {lab_pin.sym} 620 960 0 0 {name=l154 lab=PC}
C {lab_pin.sym} 660 930 0 1 {name=l155 lab=Y10}
C {lab_pin.sym} 660 960 0 1 {name=l156 lab=VDD}
T {cascode} 680 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1120 0 0 {name=MSUB11 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1150 0 1 {name=l157 lab=Y11}
C {lab_pin.sym} 620 1120 0 0 {name=l158 lab=PGC}
C {lab_pin.sym} 660 1090 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 660 1120 0 1 {name=l160 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 680 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1280 0 0 {name=MSUBC11 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1310 0 1 {name=l161 lab=TCA}
C {lab_pin.sym} 620 1280 0 0 {name=l162 lab=PC}
C {lab_pin.sym} 660 1250 0 1 {name=l163 lab=Y11}
C {lab_pin.sym} 660 1280 0 1 {name=l164 lab=VDD}
T {cascode} 680 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1440 0 0 {name=MSUB12 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1470 0 1 {name=l165 lab=Y12}
C {lab_pin.sym} 620 1440 0 0 {name=l166 lab=PGC}
C {lab_pin.sym} 660 1410 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 660 1440 0 1 {name=l168 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 680 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1600 0 0 {name=MSUBC12 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1630 0 1 {name=l169 lab=TCA}
C {lab_pin.sym} 620 1600 0 0 {name=l170 lab=PC}
C {lab_pin.sym} 660 1570 0 1 {name=l171 lab=Y12}
C {lab_pin.sym} 660 1600 0 1 {name=l172 lab=VDD}
T {cascode} 680 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2080 0 0 {name=MSUB14 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2110 0 1 {name=l181 lab=Y14}
C {lab_pin.sym} 620 2080 0 0 {name=l182 lab=PG}
C {lab_pin.sym} 660 2050 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 660 2080 0 1 {name=l184 lab=VDD}
T {PTAT half unit, 5 uA, leaves I0 = 2 PTAT units} 680 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2240 0 0 {name=MSUBC14 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2270 0 1 {name=l185 lab=TCA}
C {lab_pin.sym} 620 2240 0 0 {name=l186 lab=PC}
C {lab_pin.sym} 660 2210 0 1 {name=l187 lab=Y14}
C {lab_pin.sym} 660 2240 0 1 {name=l188 lab=VDD}
T {cascode} 680 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2400 0 0 {name=MSUB15 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2430 0 1 {name=l189 lab=Y15}
C {lab_pin.sym} 620 2400 0 0 {name=l190 lab=PGC}
C {lab_pin.sym} 660 2370 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 660 2400 0 1 {name=l192 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 680 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MSUBC15 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 30 0 1 {name=l193 lab=TCB}
C {lab_pin.sym} 940 0 0 0 {name=l194 lab=PC}
C {lab_pin.sym} 980 -30 0 1 {name=l195 lab=Y15}
C {lab_pin.sym} 980 0 0 1 {name=l196 lab=VDD}
T {cascode} 1000 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 160 0 0 {name=MSUB16 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 190 0 1 {name=l197 lab=Y16}
C {lab_pin.sym} 940 160 0 0 {name=l198 lab=PGC}
C {lab_pin.sym} 980 130 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 980 160 0 1 {name=l200 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 1000 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 320 0 0 {name=MSUBC16 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 350 0 1 {name=l201 lab=TCB}
C {lab_pin.sym} 940 320 0 0 {name=l202 lab=PC}
C {lab_pin.sym} 980 290 0 1 {name=l203 lab=Y16}
C {lab_pin.sym} 980 320 0 1 {name=l204 lab=VDD}
T {cascode} 1000 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 480 0 0 {name=MSUB17 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 510 0 1 {name=l205 lab=Y17}
C {lab_pin.sym} 940 480 0 0 {name=l206 lab=PGC}
C {lab_pin.sym} 980 450 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 980 480 0 1 {name=l208 lab=VDD}
T {Vbe/R subtract unit, tracks the tail's Vbe/R part} 1000 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 640 0 0 {name=MSUBC17 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 670 0 1 {name=l209 lab=TCB}
C {lab_pin.sym} 940 640 0 0 {name=l210 lab=PC}
C {lab_pin.sym} 980 610 0 1 {name=l211 lab=Y17}
C {lab_pin.sym} 980 640 0 1 {name=l212 lab=VDD}
T {cascode} 1000 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1120 0 0 {name=MSUB19 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1150 0 1 {name=l221 lab=Y19}
C {lab_pin.sym} 940 1120 0 0 {name=l222 lab=PG}
C {lab_pin.sym} 980 1090 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 980 1120 0 1 {name=l224 lab=VDD}
T {PTAT half unit, 5 uA, leaves I0 = 2 PTAT units} 1000 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1280 0 0 {name=MSUBC19 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1310 0 1 {name=l225 lab=TCB}
C {lab_pin.sym} 940 1280 0 0 {name=l226 lab=PC}
C {lab_pin.sym} 980 1250 0 1 {name=l227 lab=Y19}
C {lab_pin.sym} 980 1280 0 1 {name=l228 lab=VDD}
T {cascode} 1000 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1440 0 0 {name=MVCN l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1470 0 1 {name=l229 lab=YVCN}
C {lab_pin.sym} 940 1440 0 0 {name=l230 lab=PG}
C {lab_pin.sym} 980 1410 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 980 1440 0 1 {name=l232 lab=VDD}
T {unit feed} 1000 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1600 0 0 {name=MVCNC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1630 0 1 {name=l233 lab=VCN}
C {lab_pin.sym} 940 1600 0 0 {name=l234 lab=PC}
C {lab_pin.sym} 980 1570 0 1 {name=l235 lab=YVCN}
C {lab_pin.sym} 980 1600 0 1 {name=l236 lab=VDD}
T {cascode} 1000 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1760 0 0 {name=MVCND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1730 0 1 {name=l237 lab=VCN}
C {lab_pin.sym} 940 1760 0 0 {name=l238 lab=VCN}
C {lab_pin.sym} 980 1790 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l240 lab=VSS}
T {weak diode, Vgs + 2 Vov} 1000 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1920 0 0 {name=MQ1P l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1950 0 1 {name=l241 lab=GA}
C {lab_pin.sym} 940 1920 0 0 {name=l242 lab=G1P}
C {lab_pin.sym} 980 1890 0 1 {name=l243 lab=S}
C {lab_pin.sym} 980 1920 0 1 {name=l244 lab=S}
T {long L for square law} 1000 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=MQ1N l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2110 0 1 {name=l245 lab=GB}
C {lab_pin.sym} 940 2080 0 0 {name=l246 lab=G1N}
C {lab_pin.sym} 980 2050 0 1 {name=l247 lab=S}
C {lab_pin.sym} 980 2080 0 1 {name=l248 lab=S}
T {quad device} 1000 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2240 0 0 {name=MQ2P l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2270 0 1 {name=l249 lab=GB}
C {lab_pin.sym} 940 2240 0 0 {name=l250 lab=G2P}
C {lab_pin.sym} 980 2210 0 1 {name=l251 lab=S}
C {lab_pin.sym} 980 2240 0 1 {name=l252 lab=S}
T {quad device} 1000 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2400 0 0 {name=MQ2N l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2430 0 1 {name=l253 lab=GA}
C {lab_pin.sym} 940 2400 0 0 {name=l254 lab=G2N}
C {lab_pin.sym} 980 2370 0 1 {name=l255 lab=S}
C {lab_pin.sym} 980 2400 0 1 {name=l256 lab=S}
T {quad device} 1000 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MSHP l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 30 0 1 {name=l257 lab=G2P}
C {lab_pin.sym} 1260 0 0 0 {name=l258 lab=PGM}
C {lab_pin.sym} 1300 -30 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l260 lab=VDD}
T {copy of constant-gm current} 1320 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 160 0 0 {name=RSHP w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 130 0 1 {name=l261 lab=G2P}
C {lab_pin.sym} 1280 190 0 1 {name=l262 lab=VIP}
T {half of Vf, matches RB} 1320 195 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=RSLP w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 290 0 1 {name=l263 lab=VIP}
C {lab_pin.sym} 1280 350 0 1 {name=l264 lab=G1P}
T {half of Vf} 1320 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MSLP l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 450 0 1 {name=l265 lab=G1P}
C {lab_pin.sym} 1260 480 0 0 {name=l266 lab=NGM}
C {lab_pin.sym} 1300 510 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l268 lab=VSS}
T {returns string current} 1320 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 640 0 0 {name=MSHN l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 670 0 1 {name=l269 lab=G2N}
C {lab_pin.sym} 1260 640 0 0 {name=l270 lab=PGM}
C {lab_pin.sym} 1300 610 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1300 640 0 1 {name=l272 lab=VDD}
T {copy of constant-gm current} 1320 675 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 800 0 0 {name=RSHN w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 770 0 1 {name=l273 lab=G2N}
C {lab_pin.sym} 1280 830 0 1 {name=l274 lab=VIN}
T {half of Vf, matches RB} 1320 835 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 960 0 0 {name=RSLN w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 930 0 1 {name=l275 lab=VIN}
C {lab_pin.sym} 1280 990 0 1 {name=l276 lab=G1N}
T {half of Vf} 1320 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1120 0 0 {name=MSLN l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1090 0 1 {name=l277 lab=G1N}
C {lab_pin.sym} 1260 1120 0 0 {name=l278 lab=NGM}
C {lab_pin.sym} 1300 1150 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1300 1120 0 1 {name=l280 lab=VSS}
T {returns string current} 1320 1155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1280 0 0 {name=MGA l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1310 0 1 {name=l281 lab=PGM}
C {lab_pin.sym} 1260 1280 0 0 {name=l282 lab=PGM}
C {lab_pin.sym} 1300 1250 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1300 1280 0 1 {name=l284 lab=VDD}
T {same unit as quad, k tracks} 1320 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1440 0 0 {name=MGB0 l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1470 0 1 {name=l285 lab=NGM}
C {lab_pin.sym} 1260 1440 0 0 {name=l286 lab=PGM}
C {lab_pin.sym} 1300 1410 0 1 {name=l287 lab=RSB}
C {lab_pin.sym} 1300 1440 0 1 {name=l288 lab=RSB}
T {4x of MGA} 1320 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1600 0 0 {name=MGB1 l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1630 0 1 {name=l289 lab=NGM}
C {lab_pin.sym} 1260 1600 0 0 {name=l290 lab=PGM}
C {lab_pin.sym} 1300 1570 0 1 {name=l291 lab=RSB}
C {lab_pin.sym} 1300 1600 0 1 {name=l292 lab=RSB}
T {4x of MGA} 1320 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1760 0 0 {name=MGB2 l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1790 0 1 {name=l293 lab=NGM}
C {lab_pin.sym} 1260 1760 0 0 {name=l294 lab=PGM}
C {lab_pin.sym} 1300 1730 0 1 {name=l295 lab=RSB}
C {lab_pin.sym} 1300 1760 0 1 {name=l296 lab=RSB}
T {4x of MGA} 1320 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1920 0 0 {name=MGB3 l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1950 0 1 {name=l297 lab=NGM}
C {lab_pin.sym} 1260 1920 0 0 {name=l298 lab=PGM}
C {lab_pin.sym} 1300 1890 0 1 {name=l299 lab=RSB}
C {lab_pin.sym} 1300 1920 0 1 {name=l300 lab=RSB}
T {4x of MGA} 1320 1955 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 2080 0 0 {name=RB w=1e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2050 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1280 2110 0 1 {name=l302 lab=RSB}
T {sets k Vf as 1/R} 1320 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2240 0 0 {name=MGNB l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2210 0 1 {name=l303 lab=NGM}
C {lab_pin.sym} 1260 2240 0 0 {name=l304 lab=NGM}
C {lab_pin.sym} 1300 2270 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 1300 2240 0 1 {name=l306 lab=VSS}
T {long L, loop mirror} 1320 2275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2400 0 0 {name=MGNA l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2370 0 1 {name=l307 lab=PGM}
C {lab_pin.sym} 1260 2400 0 0 {name=l308 lab=NGM}
C {lab_pin.sym} 1300 2430 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 1300 2400 0 1 {name=l310 lab=VSS}
T {loop mirror} 1320 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSU1 l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 1 {name=l311 lab=SU}
C {lab_pin.sym} 1580 0 0 0 {name=l312 lab=VSS}
C {lab_pin.sym} 1620 -30 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l314 lab=VDD}
T {weak pull-up, about 1 uA} 1640 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 130 0 1 {name=l315 lab=SU}
C {lab_pin.sym} 1580 160 0 0 {name=l316 lab=NGM}
C {lab_pin.sym} 1620 190 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l318 lab=VSS}
T {clears SU once the loop runs} 1640 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MSU3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 290 0 1 {name=l319 lab=PGM}
C {lab_pin.sym} 1580 320 0 0 {name=l320 lab=SU}
C {lab_pin.sym} 1620 350 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l322 lab=VSS}
T {kicks PGM low from zero state} 1640 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MMCGB l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 450 0 1 {name=l323 lab=GB}
C {lab_pin.sym} 1580 480 0 0 {name=l324 lab=VCN}
C {lab_pin.sym} 1620 510 0 1 {name=l325 lab=ZGB}
C {lab_pin.sym} 1620 480 0 1 {name=l326 lab=VSS}
T {cascode} 1640 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=MMBGB l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 610 0 1 {name=l327 lab=ZGB}
C {lab_pin.sym} 1580 640 0 0 {name=l328 lab=GB}
C {lab_pin.sym} 1620 670 0 1 {name=l329 lab=NGB}
C {lab_pin.sym} 1620 640 0 1 {name=l330 lab=VSS}
T {upper of two in series, 16 fingers of 5u/2u, the tail copy unit} 1640 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MMCTSA l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 1 {name=l331 lab=TSA}
C {lab_pin.sym} 1580 800 0 0 {name=l332 lab=VCN}
C {lab_pin.sym} 1620 830 0 1 {name=l333 lab=ZTSA}
C {lab_pin.sym} 1620 800 0 1 {name=l334 lab=VSS}
T {cascode} 1640 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MMBTSA l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 930 0 1 {name=l335 lab=ZTSA}
C {lab_pin.sym} 1580 960 0 0 {name=l336 lab=GB}
C {lab_pin.sym} 1620 990 0 1 {name=l337 lab=NTSA}
C {lab_pin.sym} 1620 960 0 1 {name=l338 lab=VSS}
T {copy, two in series of 16 x 5u/2u like the input} 1640 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1440 0 0 {name=MMCGA l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1410 0 1 {name=l347 lab=GA}
C {lab_pin.sym} 1580 1440 0 0 {name=l348 lab=VCN}
C {lab_pin.sym} 1620 1470 0 1 {name=l349 lab=ZGA}
C {lab_pin.sym} 1620 1440 0 1 {name=l350 lab=VSS}
T {cascode} 1640 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MMBGA l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1570 0 1 {name=l351 lab=ZGA}
C {lab_pin.sym} 1580 1600 0 0 {name=l352 lab=GA}
C {lab_pin.sym} 1620 1630 0 1 {name=l353 lab=NGA}
C {lab_pin.sym} 1620 1600 0 1 {name=l354 lab=VSS}
T {upper of two in series, 16 fingers of 5u/2u, the tail copy unit} 1640 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1760 0 0 {name=MMCTSB l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1730 0 1 {name=l355 lab=TSB}
C {lab_pin.sym} 1580 1760 0 0 {name=l356 lab=VCN}
C {lab_pin.sym} 1620 1790 0 1 {name=l357 lab=ZTSB}
C {lab_pin.sym} 1620 1760 0 1 {name=l358 lab=VSS}
T {cascode} 1640 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1920 0 0 {name=MMBTSB l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1890 0 1 {name=l359 lab=ZTSB}
C {lab_pin.sym} 1580 1920 0 0 {name=l360 lab=GA}
C {lab_pin.sym} 1620 1950 0 1 {name=l361 lab=NTSB}
C {lab_pin.sym} 1620 1920 0 1 {name=l362 lab=VSS}
T {copy, two in series of 16 x 5u/2u like the input} 1640 1955 0 0 0.15 0.15 {}
C {capa.sym} 1600 2400 0 0 {name=CW0 value=50f}
C {lab_pin.sym} 1600 2370 0 1 {name=l371 lab=VIP}
C {lab_pin.sym} 1600 2430 0 1 {name=l372 lab=VSS}
T {wire load estimate} 1640 2435 0 0 0.15 0.15 {}
C {capa.sym} 1920 0 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 1920 -30 0 1 {name=l373 lab=VIN}
C {lab_pin.sym} 1920 30 0 1 {name=l374 lab=VSS}
T {wire load estimate} 1960 35 0 0 0.15 0.15 {}
C {capa.sym} 1920 160 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 1920 130 0 1 {name=l375 lab=IB_VI}
C {lab_pin.sym} 1920 190 0 1 {name=l376 lab=VSS}
T {wire load estimate} 1960 195 0 0 0.15 0.15 {}
C {capa.sym} 1920 320 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 1920 290 0 1 {name=l377 lab=TSA}
C {lab_pin.sym} 1920 350 0 1 {name=l378 lab=VSS}
T {wire load estimate} 1960 355 0 0 0.15 0.15 {}
C {capa.sym} 1920 480 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 1920 450 0 1 {name=l379 lab=TSB}
C {lab_pin.sym} 1920 510 0 1 {name=l380 lab=VSS}
T {wire load estimate} 1960 515 0 0 0.15 0.15 {}
C {capa.sym} 1920 640 0 0 {name=CW5 value=50f}
C {lab_pin.sym} 1920 610 0 1 {name=l381 lab=TCA}
C {lab_pin.sym} 1920 670 0 1 {name=l382 lab=VSS}
T {wire load estimate} 1960 675 0 0 0.15 0.15 {}
C {capa.sym} 1920 800 0 0 {name=CW6 value=50f}
C {lab_pin.sym} 1920 770 0 1 {name=l383 lab=TCB}
C {lab_pin.sym} 1920 830 0 1 {name=l384 lab=VSS}
T {wire load estimate} 1960 835 0 0 0.15 0.15 {}
C {capa.sym} 1920 960 0 0 {name=CW7 value=50f}
C {lab_pin.sym} 1920 930 0 1 {name=l400 lab=GA}
C {lab_pin.sym} 1920 990 0 1 {name=l401 lab=VSS}
T {wire load estimate} 1960 995 0 0 0.15 0.15 {}
C {capa.sym} 1920 1120 0 0 {name=CW8 value=50f}
C {lab_pin.sym} 1920 1090 0 1 {name=l402 lab=GB}
C {lab_pin.sym} 1920 1150 0 1 {name=l403 lab=VSS}
T {wire load estimate} 1960 1155 0 0 0.15 0.15 {}
C {capa.sym} 1920 1280 0 0 {name=CW9 value=50f}
C {lab_pin.sym} 1920 1250 0 1 {name=l404 lab=VCN}
C {lab_pin.sym} 1920 1310 0 1 {name=l405 lab=VSS}
T {wire load estimate} 1960 1315 0 0 0.15 0.15 {}
C {capa.sym} 1920 1440 0 0 {name=CW10 value=50f}
C {lab_pin.sym} 1920 1410 0 1 {name=l406 lab=PC}
C {lab_pin.sym} 1920 1470 0 1 {name=l407 lab=VSS}
T {wire load estimate} 1960 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MMBGBL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 -30 0 1 {name=l500 lab=NGB}
C {lab_pin.sym} 2220 0 0 0 {name=l501 lab=GB}
C {lab_pin.sym} 2260 30 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l503 lab=VSS}
T {lower of two in series, 16 fingers of 5u/2u} 2280 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 160 0 0 {name=MMBTSAL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 130 0 1 {name=l504 lab=NTSA}
C {lab_pin.sym} 2220 160 0 0 {name=l505 lab=GB}
C {lab_pin.sym} 2260 190 0 1 {name=l506 lab=VSS}
C {lab_pin.sym} 2260 160 0 1 {name=l507 lab=VSS}
T {lower of two in series, 16 fingers of 5u/2u} 2280 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 320 0 0 {name=MMBGAL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 290 0 1 {name=l508 lab=NGA}
C {lab_pin.sym} 2220 320 0 0 {name=l509 lab=GA}
C {lab_pin.sym} 2260 350 0 1 {name=l510 lab=VSS}
C {lab_pin.sym} 2260 320 0 1 {name=l511 lab=VSS}
T {lower of two in series, 16 fingers of 5u/2u} 2280 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 480 0 0 {name=MMBTSBL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 450 0 1 {name=l512 lab=NTSB}
C {lab_pin.sym} 2220 480 0 0 {name=l513 lab=GA}
C {lab_pin.sym} 2260 510 0 1 {name=l514 lab=VSS}
C {lab_pin.sym} 2260 480 0 1 {name=l515 lab=VSS}
T {lower of two in series, 16 fingers of 5u/2u} 2280 515 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2560 0 0 0 {name=MCQ l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 30 0 1 {name=l1001 lab=YCQ}
C {lab_pin.sym} 2540 0 0 0 {name=l1002 lab=PG}
C {lab_pin.sym} 2580 -30 0 1 {name=l1003 lab=VDD}
C {lab_pin.sym} 2580 0 0 1 {name=l1004 lab=VDD}
T {PTAT unit, collector bias of QC} 2600 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 160 0 0 {name=MCQC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 190 0 1 {name=l1005 lab=NQC}
C {lab_pin.sym} 2540 160 0 0 {name=l1006 lab=PC}
C {lab_pin.sym} 2580 130 0 1 {name=l1007 lab=YCQ}
C {lab_pin.sym} 2580 160 0 1 {name=l1008 lab=VDD}
T {cascode} 2600 195 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2560 320 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2580 290 0 1 {name=l1009 lab=NQC}
C {lab_pin.sym} 2540 320 0 0 {name=l1010 lab=NB}
C {lab_pin.sym} 2580 350 0 1 {name=l1011 lab=VSS}
C {lab_pin.sym} 2580 320 0 1 {name=l1012 lab=VSS}
T {Vbe reference at 10 uA PTAT, self-heating off as in the cores} 2600 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 480 0 0 {name=MNF l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 450 0 1 {name=l1013 lab=PGC}
C {lab_pin.sym} 2540 480 0 0 {name=l1014 lab=NQC}
C {lab_pin.sym} 2580 510 0 1 {name=l1015 lab=NB}
C {lab_pin.sym} 2580 480 0 1 {name=l1016 lab=VSS}
T {follower that forces Vbe across RC} 2600 515 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2560 640 0 0 {name=RC w=1e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 610 0 1 {name=l1018 lab=NB}
C {lab_pin.sym} 2560 670 0 1 {name=l1019 lab=VSS}
T {Vbe/R of 10 uA at 27 C, long unit so the body TC dominates} 2600 675 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 640 0 0 {name=CNB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 610 0 1 {name=l1026 lab=NB}
C {lab_pin.sym} 2440 670 0 1 {name=l1027 lab=VSS}
T {200 fF across RC, because the solver lost QC in the start-up without it} 2300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 800 0 0 {name=MPGC l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 830 0 1 {name=l1020 lab=PGC}
C {lab_pin.sym} 2540 800 0 0 {name=l1021 lab=PGC}
C {lab_pin.sym} 2580 770 0 1 {name=l1022 lab=VDD}
C {lab_pin.sym} 2580 800 0 1 {name=l1023 lab=VDD}
T {Vbe/R diode, same unit as the tail} 2600 835 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 960 0 0 {name=CQC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 930 0 1 {name=l1024 lab=NQC}
C {lab_pin.sym} 2560 990 0 1 {name=l1025 lab=VDD}
T {1 pF dominant pole on the loop's collector node, to VDD so that NQC rises with the supply and the loop starts with it} 2600 995 0 0 0.15 0.15 {}
