v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=A}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {core inverter for the complement} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {core inverter pull-down} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {wins over MP1 at 1.08 V gate drive} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {matches MN1} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {weak latch load} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {matches MP1} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {few ns into 50 fF} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
T {few ns into 50 fF} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
T {matches MP3} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=YB}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
T {matches MN3} 160 250 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=CW1 value=30f}
C {lab_pin.sym} 400 170 0 1 {name=l41 lab=A}
C {lab_pin.sym} 400 230 0 1 {name=l42 lab=VSS}
T {wire load estimate} 360 250 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=CW2 value=30f}
C {lab_pin.sym} 600 170 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 600 230 0 1 {name=l44 lab=VSS}
T {wire load estimate} 560 250 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=CW3 value=30f}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=YB}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=VSS}
T {wire load estimate} 760 250 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=CW4 value=5f}
C {lab_pin.sym} 1000 170 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 1000 230 0 1 {name=l48 lab=VSS}
T {latch wire load estimate} 960 250 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=CW5 value=5f}
C {lab_pin.sym} 1200 170 0 1 {name=l49 lab=QB}
C {lab_pin.sym} 1200 230 0 1 {name=l50 lab=VSS}
T {latch wire load estimate} 1160 250 0 0 0.2 0.2 {}
